module escaped(a, y);
  input a;
  output y;
  wire \u1.y ;
endmodule
