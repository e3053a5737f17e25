* made-up model file for the FET cut: three subcircuits, the middle one unused
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w}
.model nshort_model.0 nmos level=54 version=4.5
.ends sky130_fd_pr__nfet_01v8

* an unused device
.subckt sky130_fd_pr__nfet_20v0 d g s b mult=1
.model nhv_model.0 nmos level=54
.ends sky130_fd_pr__nfet_20v0

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b mult=1
msky130_fd_pr__pfet_01v8_hvt d g s b phighvt_model
.model phighvt_model.0 pmos level=54 version=4.5
.ends sky130_fd_pr__pfet_01v8_hvt
