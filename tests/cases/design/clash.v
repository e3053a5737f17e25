module clash(n_u1_A, y);
  input n_u1_A;
  output y;
  sky130_fd_sc_hd__inv_1 u1 (.A(n_u1_A), .Y(y));
endmodule
