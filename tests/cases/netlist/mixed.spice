* X instances and M devices in one file
.subckt x_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt m_inv A VGND VNB VPB VPWR Y
M0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15
M1 Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.18
.ends
