module enable(a, c, en, z, y, w);
  input a;
  wire a;
  input c;
  wire c;
  input en;
  wire en;
  output z;
  wire z;
  output y;
  wire y;
  output w;
  wire w;
  wire f;
  sky130_fd_sc_hd__einvp_1 u1 (
    .A(a),
    .TE(en),
    .Z(z)
  );
  sky130_fd_sc_hd__einvp_1 u2 (
    .A(c),
    .TE(en),
    .Z(f)
  );
  sky130_fd_sc_hd__xnor2_1 u3 (
    .A(a),
    .B(f),
    .Y(y)
  );
  sky130_fd_sc_hd__einvp_1 u4 (
    .A(c),
    .TE(a),
    .Z(w)
  );
endmodule
