// Small combinational block for gate-level timing
module corner_block (a0, a1, a2, a3, b0, b1, b2, b3, s, c, y0, y1, y2, y3);
  input a0, a1, a2, a3, b0, b1, b2, b3, s, c;
  output y0, y1, y2, y3;

  wire sum = a0 ^ b0 ^ c;
  wire pick = s ? a1 : b1;
  wire both = (a2 & b2) | (a3 & b3);

  assign y0 = sum;
  assign y1 = ~((pick | a2) & sum);
  assign y2 = ~both;
  assign y3 = ~(~s & b3 & pick);
endmodule
