// every spelling of a one-bit constant
module constants(a, y0, y1, y2, y3);
  input a;
  output y0;
  output y1;
  output y2;
  output y3;
  sky130_fd_sc_hd__nand3b_1 u0 (.A_N(1'b0), .B(1'd1), .C(a), .Y(y0));
  sky130_fd_sc_hd__nand3b_1 u1 (.A_N(1'h1), .B(1'b1), .C(a), .Y(y1));
  sky130_fd_sc_hd__nand3b_1 u2 (.A_N(1'd0), .B(a), .C(1'h1), .Y(y2));
  /* older Yosys leaves out the wire lines of ports */
  sky130_fd_sc_hd__inv_1 u3 (.A(a), .Y(y3));
endmodule
