module assign_statement(a, y);
  input a;
  wire a;
  output y;
  wire y;
  assign y = a;
endmodule
