module pair(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire n1;
  sky130_fd_sc_hd__nand3b_1 u1 (
    .A_N(1'h0),
    .B(a),
    .C(b),
    .Y(n1)
  );
  sky130_fd_sc_hd__xnor2_1 u$2 (
    .A(n1),
    .B(a),
    .Y(y)
  );
endmodule
