// The path check's distinct chain: buf_4 drives xor2_1 (B tied low) and maj3_1's B, and
// xor2_1 drives maj3_1's A, so X is the later of two branches of unequal delay.
module path_distinct (IN, C, X);
  input IN, C;
  output X;
  wire n1, n2;

  sky130_fd_sc_hd__buf_4 u1 (.A(IN), .X(n1));
  sky130_fd_sc_hd__xor2_1 u2 (.A(n1), .B(1'b0), .X(n2));
  sky130_fd_sc_hd__maj3_1 u3 (.A(n2), .B(n1), .C(C), .X(X));
endmodule
