// Small parts for the Yosys mapping check, each needing one or two cell functions.

module part_inv (input a, b, output y0, y1);
  assign y0 = ~a;
  assign y1 = ~b;
endmodule

// Yosys keeps no buffer for a plain connection, so these ports get theirs from insbuf
module part_buf (input a, output y0, y1);
  assign y0 = a;
  assign y1 = a;
endmodule

module part_invbuf (input a, b, output y0, y1, y2);
  assign y0 = ~a;
  assign y1 = ~a;
  assign y2 = ~~b;
endmodule

module part_xor (input a, b, output y);
  assign y = a ^ b;
endmodule

// Extract matches by structure, so this part and the two below copy their patterns term for term
module part_aoi22 (input a1, a2, b1, b2, output y);
  assign y = ~(a1 & a2 | b1 & b2);
endmodule

module part_maji (input a, b, c, output y);
  assign y = ~(a & b | a & c | b & c);
endmodule

module part_fa (input a, b, ci, output con, sn);
  assign con = ~(a & b | a & ci | b & ci);
  assign sn = ~(a ^ b ^ ci);
endmodule

// Registers, mapped by dfflibmap, which puts an inverter after QN
module part_dff_rise (input clk, d, output reg q);
  always @(posedge clk) q <= d;
endmodule

module part_dff_fall (input clk, d, output reg q);
  always @(negedge clk) q <= d;
endmodule
