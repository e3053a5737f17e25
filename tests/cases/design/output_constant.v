module output_constant(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
  sky130_fd_sc_hd__inv_1 u2 (.A(a), .Y(1'b0));
endmodule
