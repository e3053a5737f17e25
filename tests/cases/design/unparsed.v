module unparsed(a, y);
  input a;
  output y;
  reg y;
endmodule
