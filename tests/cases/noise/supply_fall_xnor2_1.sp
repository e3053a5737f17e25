* outputs of sky130_fd_sc_hd__xnor2_1 B to Y with A low at Vdd 0.3 V under a fallen supply, VPWR in 1 mV steps
.lib {{models}} tt
.include {{netlist}}
.temp 25

* A low and B at 0 V hold Y high, B at the nominal 0.3 V holds Y low; the n-well follows VPWR
vsupply VPWR 0 0.3
vnwell VPB VPWR 0
vground VGND 0 0
vpwell VNB 0 0
va A 0 0
vb B 0 0
xcell A B VGND VNB VPB VPWR Y sky130_fd_sc_hd__xnor2_1

.control
set num_threads=1
dc vsupply 0.15 0.3 0.001
meas dc high_24 find v(Y) at=0.24
meas dc high_20 find v(Y) at=0.2
meas dc high_16 find v(Y) at=0.16
* the measures of the first sweep stay in its plot, so they are kept as variables
set high_24 = "$&high_24"
set high_20 = "$&high_20"
set high_16 = "$&high_16"
alter vb = 0.3
dc vsupply 0.15 0.3 0.001
meas dc low_24 find v(Y) at=0.24
meas dc low_20 find v(Y) at=0.2
meas dc low_16 find v(Y) at=0.16
echo "point = 0 high_24 = $high_24 high_20 = $high_20 high_16 = $high_16 low_24 = $&low_24 low_20 = $&low_20 low_16 = $&low_16" >> measure.txt
.endc
.end
