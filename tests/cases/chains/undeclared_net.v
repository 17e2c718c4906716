// test case: an instance connects a net that is not declared
module c (IN, Y);
  input IN;
  output Y;
  sky130_fd_sc_hd__inv_1 u1 (.A(IN), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(Y));
endmodule
