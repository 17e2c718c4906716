// The pair that sta/tristate_load.tcl times: einvp_1 drives net z, and z drives one
// inv_1 with nothing else on it. Ports a and te drive einvp_1's A and TE.
module tristate_load (a, te, y);
  input a, te;
  output y;
  wire z;
  sky130_fd_sc_hd__einvp_1 u1 (.A(a), .TE(te), .Z(z));
  sky130_fd_sc_hd__inv_1 u2 (.A(z), .Y(y));
endmodule
