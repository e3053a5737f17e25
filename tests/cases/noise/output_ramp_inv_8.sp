* output capacitance of sky130_fd_sc_hd__inv_8 with A low, by charge on 10 mV ramps of Y down and up
.lib {{models}} tt
.include {{netlist}}
.temp 25
.options reltol=1e-6 vntol=1e-9

* the kit's PMOS swaps drain and source at Y = VPWR, where its charge partition changes,
* so the capacitance differs on each side and only the mean of the two compares with the AC figure
vsupply VPWR 0 1.8
vnwell VPB 0 1.8
vground VGND 0 0
vpwell VNB 0 0
vin A 0 0
vdown down 0 pwl(0 1.8 100p 1.8 200p 1.79 400p 1.79)
vup up 0 pwl(0 1.8 100p 1.8 200p 1.81 400p 1.81)
xdown A VGND VNB VPB VPWR down sky130_fd_sc_hd__inv_8
xup A VGND VNB VPB VPWR up sky130_fd_sc_hd__inv_8

.control
set num_threads=1
tran 0.01p 400p 0 0.1p
let down_current = -i(vdown)
let up_current = -i(vup)
meas tran down_settled find down_current at=399p
meas tran up_settled find up_current at=399p
let down_deficit = down_current - down_settled / (-0.01) * (v(down) - 1.8)
let up_deficit = up_current - up_settled / 0.01 * (v(up) - 1.8)
meas tran down_charge integ down_deficit from=100p to=399p
meas tran up_charge integ up_deficit from=100p to=399p
let down_capacitance = down_charge / (-0.01)
let up_capacitance = up_charge / 0.01
echo "point = 0 down_capacitance = $&down_capacitance up_capacitance = $&up_capacitance" >> measure.txt
.endc
.end
