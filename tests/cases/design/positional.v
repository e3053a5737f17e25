module positional(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__inv_1 u1 (a, y);
endmodule
