module unconnected(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__xnor2_1 u1 (
    .A(a),
    .Y(y)
  );
endmodule
