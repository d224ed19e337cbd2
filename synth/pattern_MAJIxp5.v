// Extract pattern for MAJIxp5.
module MAJIxp5 (input A, B, C, output Y);
  assign Y = ~(A & B | A & C | B & C);
endmodule
