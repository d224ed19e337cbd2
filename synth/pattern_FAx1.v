// Extract pattern for FAx1, both outputs inverted as on the cell.
module FAx1 (input A, B, CI, output CON, SN);
  assign CON = ~(A & B | A & CI | B & CI);
  assign SN = ~(A ^ B ^ CI);
endmodule
