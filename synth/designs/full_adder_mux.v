// full adder, sum through a 2:1 mux on the carry in
module full_adder_mux (
  input  a, b, c,
  output sum, carry
);
  wire p = a ^ b;

  assign sum   = c ? ~p : p;
  assign carry = (a & b) | (a & c) | (b & c);
endmodule
