xu1 vgnd n_u1_B n_u1_C vgnd vgnd vpwr vpwr n_u1_Y sky130_fd_sc_hd__nand3b_1
xu_2 n_u_2_A n_u_2_B vgnd vgnd vpwr vpwr n_u_2_Y sky130_fd_sc_hd__xnor2_1
c1 n_u1_B vgnd 1e-15
c2 n_u_2_B vgnd 1e-15
r1 a n_u1_B 12.5
r2 a n_u_2_B 12.5
c3 n_u1_C vgnd 1.5e-15
r3 b n_u1_C 12.5
c4 y vgnd 1.5e-15
r4 n_u_2_Y y 12.5
c5 n_u_2_A vgnd 1.5e-15
r5 n_u1_Y n_u_2_A 12.5
