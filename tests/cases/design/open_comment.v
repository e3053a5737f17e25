module open_comment(a, y);
  input a;
  /* output y;
  output y;
endmodule
