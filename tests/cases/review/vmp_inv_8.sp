V_mp probe, sky130_fd_sc_hd__inv_8 A to Y, VPWR raised with A held at 1.0 V and at 0
.lib {{models}} tt
.include {{fixtures}}/sky130_fd_sc_hd__inv_8.spice
.temp 25

* supplies
vpwr vpwr 0 1.0
vgnd vgnd 0 0

* inputs
vinput_high input_high 0 1.0
vinput_low input_low 0 0

* A at Vdd, then A at 0
xinput_high input_high vgnd vgnd vpwr vpwr y_input_high sky130_fd_sc_hd__inv_8
xinput_low input_low vgnd vgnd vpwr vpwr y_input_low sky130_fd_sc_hd__inv_8

.control
set num_threads=1
dc vpwr 1.0 3.0 1m
let ratio_input_high = v(y_input_high)/v(vpwr)
let ratio_input_low = v(y_input_low)/v(vpwr)
meas dc ratio_input_high_min min ratio_input_high
meas dc ratio_input_high_max max ratio_input_high
meas dc ratio_input_low_min min ratio_input_low
meas dc ratio_input_low_max max ratio_input_low
meas dc half_vpwr_input_high when ratio_input_high=0.5 cross=1
meas dc half_vpwr_input_low when ratio_input_low=0.5 cross=1
meas dc half_vdd_input_high when v(y_input_high)=0.5 cross=1
meas dc half_vdd_input_low when v(y_input_low)=0.5 cross=1
let last = length(v(vpwr)) - 1
let y_input_high_start = v(y_input_high)[0]
let y_input_low_start = v(y_input_low)[0]
let vpwr_end = v(vpwr)[last]
let y_input_high_end = v(y_input_high)[last]
let y_input_low_end = v(y_input_low)[last]
echo y_input_high_start = $&y_input_high_start
echo y_input_low_start = $&y_input_low_start
echo vpwr_end = $&vpwr_end
echo y_input_high_end = $&y_input_high_end
echo y_input_low_end = $&y_input_low_end
.endc
.end
