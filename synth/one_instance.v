// One instance of each cell
module one_instance (
  nand3b_a_n, nand3b_b, nand3b_c, nand3b_y,
  buf_a, buf_x,
  xor_a, xor_b, xor_x,
  mux_a0, mux_a1, mux_s, mux_x,
  a22oi_a1, a22oi_a2, a22oi_b1, a22oi_b2, a22oi_y,
  o21ai_a1, o21ai_a2, o21ai_b1, o21ai_y
);
  input nand3b_a_n, nand3b_b, nand3b_c;
  input buf_a;
  input xor_a, xor_b;
  input mux_a0, mux_a1, mux_s;
  input a22oi_a1, a22oi_a2, a22oi_b1, a22oi_b2;
  input o21ai_a1, o21ai_a2, o21ai_b1;
  output nand3b_y, buf_x, xor_x, mux_x, a22oi_y, o21ai_y;

  sg13g2_nand3b_1 nand3b (.A_N(nand3b_a_n), .B(nand3b_b), .C(nand3b_c), .Y(nand3b_y));
  sg13g2_buf_8 buffer (.A(buf_a), .X(buf_x));
  sg13g2_xor2_1 xor2 (.A(xor_a), .B(xor_b), .X(xor_x));
  sg13g2_mux2_1 mux2 (.A0(mux_a0), .A1(mux_a1), .S(mux_s), .X(mux_x));
  sg13g2_a22oi_1 a22oi (.A1(a22oi_a1), .A2(a22oi_a2), .B1(a22oi_b1), .B2(a22oi_b2), .Y(a22oi_y));
  sg13g2_o21ai_1 o21ai (.A1(o21ai_a1), .A2(o21ai_a2), .B1(o21ai_b1), .Y(o21ai_y));
endmodule
