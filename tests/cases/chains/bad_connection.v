// test case: a positional connection, which the reader does not take
module c (IN, Y);
  input IN;
  output Y;
  sky130_fd_sc_hd__inv_1 u1 (IN, Y);
endmodule
