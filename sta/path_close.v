// The path check's close chain: two three-cell paths from IN, the inverting one to Y1 and
// the non-inverting one to Y2, so that one output falls while the other rises.
module path_close (IN, Y1, Y2);
  input IN;
  output Y1, Y2;
  wire p1, p2, q1, q2;

  sky130_fd_sc_hd__inv_1 p1_inv (.A(IN), .Y(p1));
  sky130_fd_sc_hd__inv_1 p2_inv (.A(p1), .Y(p2));
  sky130_fd_sc_hd__inv_1 p3_inv (.A(p2), .Y(Y1));
  sky130_fd_sc_hd__buf_4 q1_buf (.A(IN), .X(q1));
  sky130_fd_sc_hd__inv_1 q2_inv (.A(q1), .Y(q2));
  sky130_fd_sc_hd__inv_1 q3_inv (.A(q2), .Y(Y2));
endmodule
