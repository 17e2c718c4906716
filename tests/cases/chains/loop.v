// test case: two cells in a loop, neither reached from IN
module c (IN, Y);
  input IN;
  output Y;
  wire n1;
  sky130_fd_sc_hd__nand2_1 u1 (.A(IN), .B(Y), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(Y));
endmodule
