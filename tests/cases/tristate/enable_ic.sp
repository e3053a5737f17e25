* enable edge of sky130_fd_sc_hd__einvp_1, A low, 0.05 ns slew, 0.02 pF, Z set low by .ic
.lib {{models}} tt
.include {{netlist}}
.temp 25

vpower power 0 1.8
vnwell nwell 0 1.8
vground ground 0 0
vpwell pwell 0 0
vdata data 0 0
venable enable 0 pulse(0 1.8 100p 83.3333p 83.3333p 10n 20n)
xcell data enable ground pwell nwell power output sky130_fd_sc_hd__einvp_1
cout output 0 20f

* the operating point holds the output low, and the transient releases it while the cell is off
.ic v(output)=0

.control
set num_threads=1
tran 2p 1.5n
meas tran start find v(output) at=100p
meas tran delay trig v(enable) val=0.9 rise=1 targ v(output) val=0.9 rise=1
echo "point = 0 start = $&start delay = $&delay" >> measure.txt
.endc
.end
