module reconverge(a, s, t, u, y);
  input a;
  wire a;
  input s;
  wire s;
  input t;
  wire t;
  input u;
  wire u;
  output y;
  wire y;
  wire sn;
  wire tu_n;
  wire n;
  wire m;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(s),
    .Y(sn)
  );
  sky130_fd_sc_hd__nand2_1 u2 (
    .A(t),
    .B(u),
    .Y(tu_n)
  );
  sky130_fd_sc_hd__nand3b_1 u3 (
    .A_N(a),
    .B(sn),
    .C(tu_n),
    .Y(n)
  );
  sky130_fd_sc_hd__xnor2_1 u4 (
    .A(a),
    .B(n),
    .Y(m)
  );
  sky130_fd_sc_hd__inv_1 u5 (
    .A(m),
    .Y(y)
  );
endmodule
