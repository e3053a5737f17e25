Floating output probe, sky130_fd_sc_hd__einvp_1 with A and TE low and Z unloaded, DC operating point at 1.8 V
.lib {{models}} tt
.include {{fixtures}}/sky130_fd_sc_hd__einvp_1.spice
.temp 25

* supplies
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* A and TE tied low
xcell vgnd vgnd vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__einvp_1

.control
set num_threads=1
op
echo z = $&v(z)
.endc
.end
