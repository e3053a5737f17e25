* supply crossings of sky130_fd_sc_hd__xnor2_1 B to Y with A high at Vdd 0.4 V, VPWR in 1 mV steps
.lib {{models}} tt
.include {{netlist}}
.temp 25

* A and B at the nominal 0.4 V hold Y high; the n-well follows VPWR
vsupply VPWR 0 0.4
vnwell VPB VPWR 0
vground VGND 0 0
vpwell VNB 0 0
va A 0 0.4
vb B 0 0.4
xcell A B VGND VNB VPB VPWR Y sky130_fd_sc_hd__xnor2_1

.control
set num_threads=1
dc vsupply 0.4 3.4 0.001
meas dc flip when v(Y)=0.1657 fall=1
meas dc back when v(Y)=0.1657 rise=1
echo "point = 0 flip = $&flip back = $&back" >> measure.txt
.endc
.end
