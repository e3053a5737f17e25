.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.model nshort_model.0 nmos level=54
