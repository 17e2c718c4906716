// A chain whose second cell no library holds (a made-up name): sta/ssta.tcl must
// fail at link, naming it, and never time a path around a black box.
module lvf_unknown_cell (a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__buf_4 u1 (.A(a), .X(n1));
  sifta_no_such_cell u2 (.A(n1), .Y(y));
endmodule
