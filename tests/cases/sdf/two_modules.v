// Buses, escaped names and two modules
(* top = 1 *)
module top(a, s, \x.q , y);
  input [1:0] a;
  wire [1:0] a;
  input s;
  output \x.q ;
  output [1:0] y;
  wire [1:0] w;
  sg13g2_mux2_1 \u1.m  (.A0(a[0]), .A1(a[1]), .S(s), .X(w[0]));
  half u2 (.a(w[0]), .y(\x.q ));
  sg13g2_buf_8 u3 (.A(a[1]), .X(w[1]));
  assign y = {w[1], s};
endmodule

module half(a, y);
  input a;
  output y;
  sg13g2_buf_8 u0 (.A(a), .X(y));
endmodule
