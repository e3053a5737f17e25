module drives_input(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u1 (.A(y), .Y(a));
endmodule
