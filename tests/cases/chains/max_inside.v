// test case: both inputs of a nand2 switch with IN, so its output is the max of two
// arcs, and that output drives a further stage, which the path check refuses
module c (IN, Y);
  input IN;
  output Y;
  wire n1;
  sky130_fd_sc_hd__nand2_1 u1 (.A(IN), .B(IN), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(Y));
endmodule
