// test case: two cells drive Y
module c (IN, Y);
  input IN;
  output Y;
  sky130_fd_sc_hd__inv_1 u1 (.A(IN), .Y(Y));
  sky130_fd_sc_hd__buf_4 u2 (.A(IN), .X(Y));
endmodule
