module choose (a, b, c, y, z, w, bus);
  input a;
  input b;
  input c;
  output y;
  output z;
  output w;
  output bus;
  wire n1;
  inv u1 (
    .A(a),
    .Y(n1)
  );
  xnor2 u2 (
    .A(n1),
    .B(b),
    .Y(y)
  );
  nand3b u3 (
    .A_N(c),
    .B(a),
    .C(b),
    .Y(z)
  );
  xnor2 u4 (
    .A(a),
    .B(n1),
    .Y(w)
  );
  einvp u5 (
    .A(b),
    .TE(c),
    .Z(bus)
  );
endmodule
