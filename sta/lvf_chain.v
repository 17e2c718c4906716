// The chain that sta/lvf_path.tcl times: inv_1 -> a22oi_1 (A1, with A2 high and the B
// pair low) -> buf_4. Port a drives the chain, y is its output.
module lvf_chain (a, y);
  input a;
  output y;
  wire n1, n2;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__a22oi_1 u2 (.A1(n1), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n2));
  sky130_fd_sc_hd__buf_4 u3 (.A(n2), .X(y));
endmodule
