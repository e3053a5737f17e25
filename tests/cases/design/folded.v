module folded(a, A, y, z);
  input a;
  input A;
  output y;
  output z;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
  sky130_fd_sc_hd__inv_1 u2 (.A(A), .Y(z));
endmodule
