* enable edge of sky130_fd_sc_hd__einvp_1, A high, 1.016 fF, Z set high by .ic, TE ramp ending at {{ramp_end}}
.lib {{models}} tt
.include {{netlist}}
.temp 25

vpower power 0 1.8
vnwell nwell 0 1.8
vground ground 0 0
vpwell pwell 0 0
vdata data 0 1.8
venable enable 0 pwl(0 0 100p 0 {{ramp_end}} 1.8)
xcell data enable ground pwell nwell power output sky130_fd_sc_hd__einvp_1
cout output 0 1.016f

* the operating point settles every inner node with the output high, and the transient releases it
.ic v(output)=1.8

.control
set num_threads=1
tran 0.5p 2.5n
meas tran start find v(output) at=100p
meas tran delay trig v(enable) val=0.9 rise=1 targ v(output) val=0.9 fall=1
echo "point = 0 start = $&start delay = $&delay" >> measure.txt
.endc
.end
