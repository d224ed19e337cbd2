module slew_merge (in, tie, out);
  input in;
  input tie;
  output out;

  XOR2 gate (.A(in), .B(tie), .Y(out));
endmodule
