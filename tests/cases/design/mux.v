module mux(d0, d1, s, y);
  input d0;
  input d1;
  input s;
  output y;
  sky130_fd_sc_hd__mux2i_1 u1 (.A0(d0), .A1(d1), .S(s), .Y(y));
endmodule
