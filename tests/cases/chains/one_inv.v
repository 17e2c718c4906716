// test case: one inverter, the shortest chain
module c (IN, Y);
  input IN;
  output Y;
  sky130_fd_sc_hd__inv_1 u1 (.A(IN), .Y(Y));
endmodule
