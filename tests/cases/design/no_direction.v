module no_direction(a,
    y);
  input a;
  wire a;
  wire y;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a),
    .Y(y)
  );
endmodule
