Vm probe, sky130_fd_sc_hd__xnor2_1 A to Y with B high, crossings of Y = A at Vdd 1.8 V and 0.3 V
.lib {{models}} tt
.include {{fixtures}}/sky130_fd_sc_hd__xnor2_1.spice
.temp 25

* supplies, B tied to VPWR
vpwr vpwr 0 1.8
vgnd vgnd 0 0

va a 0 0

xcell a vpwr vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__xnor2_1

.control
set num_threads=1
dc va 0 1.8 0.1m
let above = v(y) - v(a)
let last = length(v(y)) - 1
let y_at_a_low = v(y)[0]
let y_at_a_high = v(y)[last]
echo y_at_a_low = $&y_at_a_low
echo y_at_a_high = $&y_at_a_high
meas dc cross_1 when above=0 cross=1
meas dc cross_2 when above=0 cross=2
meas dc cross_3 when above=0 cross=3
meas dc cross_4 when above=0 cross=4

alter vpwr dc = 0.3
dc va 0 0.3 0.01m
let above = v(y) - v(a)
let last = length(v(y)) - 1
let low_y_at_a_low = v(y)[0]
let low_y_at_a_high = v(y)[last]
echo low_y_at_a_low = $&low_y_at_a_low
echo low_y_at_a_high = $&low_y_at_a_high
meas dc low_cross_1 when above=0 cross=1
meas dc low_cross_2 when above=0 cross=2
meas dc low_cross_3 when above=0 cross=3
meas dc low_cross_4 when above=0 cross=4
.endc
.end
