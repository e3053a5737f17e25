module no_driver(a, y);
  input a;
  output y;
  wire _00_;
  sky130_fd_sc_hd__xnor2_1 u1 (
    .A(a),
    .B(_00_),
    .Y(y)
  );
endmodule
