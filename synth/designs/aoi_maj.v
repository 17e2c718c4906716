// and-or-invert of two pairs beside a majority vote
module aoi_maj (
  input  a1, a2, b1, b2, c,
  output y, m
);
  assign y = ~((a1 & a2) | (b1 & b2));
  assign m = (a1 & b1) | (a1 & c) | (b1 & c);
endmodule
