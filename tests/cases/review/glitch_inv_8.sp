Glitch probe, sky130_fd_sc_hd__inv_8 A to Y, full 1.8 V glitch on A (10 ps edges, 20 ps wide at half height) with 1.035 pF on Y
.lib {{models}} tt
.include {{fixtures}}/sky130_fd_sc_hd__inv_8.spice
.temp 25

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

va a 0 pwl(0 0 100p 0 110p 1.8 120p 1.8 130p 0)

xcell a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_8
cload y 0 1.035p

.control
set num_threads=1
tran 0.05p 2n 0 0.05p
meas tran width trig v(a) val=0.9 rise=1 targ v(a) val=0.9 fall=1
meas tran y_least min v(y)
meas tran y_end find v(y) at=2n
.endc
.end
