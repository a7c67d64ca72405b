// One sg13g2_mux2_1
module top (a0, a1, s, x);
  input a0, a1, s;
  output x;
  sg13g2_mux2_1 u1 (.A0(a0), .A1(a1), .S(s), .X(x));
endmodule
