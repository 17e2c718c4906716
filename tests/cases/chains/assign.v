// test case: a continuous assignment, which the reader does not take
module c (IN, Y);
  input IN;
  output Y;
  assign Y = !IN;
endmodule
