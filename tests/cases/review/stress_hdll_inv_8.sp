Stress parameters probe, sky130_fd_sc_hdll__inv_8 A to Y normalised with and without sa, sb and sd, 100 ps input slew, 20 fF load
.lib {{models}} tt
.include {{fixtures}}/sky130_fd_sc_hdll__inv_8.spice
.temp 25

.subckt hdll_inv_8_without_stress A VGND VNB VPB VPWR Y
XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=8 mult=1
XMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=1
.ends

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* input ramp from rail to rail over slew/0.6, rising at 20 ps and falling at 1 ns
va a 0 pwl(0 0 20p 0 186.667p 1.8 1n 1.8 1.166667n 0)

xwith a vgnd vgnd vpwr vpwr y_with sky130_fd_sc_hdll__inv_8
xwithout a vgnd vgnd vpwr vpwr y_without hdll_inv_8_without_stress
cload_with y_with 0 20f
cload_without y_without 0 20f

.control
set num_threads=1
tran 0.05p 2n 0 0.05p
meas tran cell_rise_with trig v(a) val=0.9 fall=1 targ v(y_with) val=0.9 rise=1
meas tran cell_rise_without trig v(a) val=0.9 fall=1 targ v(y_without) val=0.9 rise=1
meas tran rise_transition_with trig v(y_with) val=0.36 rise=1 targ v(y_with) val=1.44 rise=1
meas tran rise_transition_without trig v(y_without) val=0.36 rise=1 targ v(y_without) val=1.44 rise=1
meas tran cell_fall_with trig v(a) val=0.9 rise=1 targ v(y_with) val=0.9 fall=1
meas tran cell_fall_without trig v(a) val=0.9 rise=1 targ v(y_without) val=0.9 fall=1
meas tran fall_transition_with trig v(y_with) val=1.44 fall=1 targ v(y_with) val=0.36 fall=1
meas tran fall_transition_without trig v(y_without) val=1.44 fall=1 targ v(y_without) val=0.36 fall=1
let cell_rise_change_pct = 100 * (cell_rise_without / cell_rise_with - 1)
let rise_transition_change_pct = 100 * (rise_transition_without / rise_transition_with - 1)
let cell_fall_change_pct = 100 * (cell_fall_without / cell_fall_with - 1)
let fall_transition_change_pct = 100 * (fall_transition_without / fall_transition_with - 1)
echo cell_rise_change_pct = $&cell_rise_change_pct
echo rise_transition_change_pct = $&rise_transition_change_pct
echo cell_fall_change_pct = $&cell_fall_change_pct
echo fall_transition_change_pct = $&fall_transition_change_pct

dc va 0 1.8 0.1m
meas dc vm_with when v(y_with)=v(a) cross=1
meas dc vm_without when v(y_without)=v(a) cross=1
.endc
.end
