module two_drivers(a, b, y);
  input a;
  input b;
  output y;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
  sky130_fd_sc_hd__inv_1 u2 (
    .A(b),
    .Y(y)
  );
endmodule
