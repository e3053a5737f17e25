module loop(a, y);
  input a;
  output y;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__xnor2_1 u1 (.A(a), .B(n2), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(y));
endmodule
