// Extract pattern for AOI22xp5.
module AOI22xp5 (input A1, A2, B1, B2, output Y);
  assign Y = ~(A1 & A2 | B1 & B2);
endmodule
