module bus(a, y);
  input [3:0] a;
  output y;
endmodule
