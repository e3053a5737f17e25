module fanout(a, y1, y3);
  input a;
  wire a;
  output y1;
  wire y1;
  output y3;
  wire y3;
  wire dangling;
  wire spare;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a),
    .Y(y1)
  );
  sky130_fd_sc_hd__inv_1 u2 (
    .A(a),
    .Y(dangling)
  );
  sky130_fd_sc_hd__xnor2_1 u3 (
    .A(a),
    .B(1'h1),
    .Y(y3)
  );
endmodule
