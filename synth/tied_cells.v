// Mapping-only cells onto library cells with a tied input

module vicorner_map_inverter (A, Y);
  input A;
  output Y;
  sg13g2_xor2_1 _TECHMAP_REPLACE_ (.A(A), .B(1'b1), .X(Y));
endmodule

module vicorner_map_nand2 (A, B, Y);
  input A, B;
  output Y;
  sg13g2_nand3b_1 _TECHMAP_REPLACE_ (.A_N(1'b0), .B(A), .C(B), .Y(Y));
endmodule
