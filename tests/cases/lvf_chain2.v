// Two stages that the committed ss sample holds with LVF (a22oi_1 A1->Y and buf_4
// A->X, the CI sample's groups): tests/test_lvf_sta.py times it with sta/ssta.tcl.
module lvf_chain2 (a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__a22oi_1 u1 (.A1(a), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n1));
  sky130_fd_sc_hd__buf_4 u2 (.A(n1), .X(y));
endmodule
