// The path check's tied chain: six cells of six kinds in a row, each side input tied as a
// designer ties it to pass one input through (mux2i_1 selecting A0, xor2_1 and maj3_1 as
// buffers, a22oi_1 and nand2_1 as inverters).
module path_tied (IN, X);
  input IN;
  output X;
  wire n1, n2, n3, n4, n5;

  sky130_fd_sc_hd__mux2i_1 u1 (.A0(IN), .A1(1'b0), .S(1'b0), .Y(n1));
  sky130_fd_sc_hd__xor2_1 u2 (.A(n1), .B(1'b0), .X(n2));
  sky130_fd_sc_hd__maj3_1 u3 (.A(n2), .B(1'b1), .C(1'b0), .X(n3));
  sky130_fd_sc_hd__a22oi_1 u4 (.A1(n3), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n4));
  sky130_fd_sc_hd__buf_4 u5 (.A(n4), .X(n5));
  sky130_fd_sc_hd__nand2_1 u6 (.A(n5), .B(1'b1), .Y(X));
endmodule
