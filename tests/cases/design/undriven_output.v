module undriven_output(a, y, z);
  input a;
  output y;
  output z;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
endmodule
