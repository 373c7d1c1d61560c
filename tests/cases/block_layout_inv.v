module sbox_tel_core (clk, e, e_n, s, s_n);
  input clk;
  input [1:0] e, e_n;
  output [1:0] s, s_n;
  TEL_INV first (.A(e[0]), .A_N(e_n[0]), .CLK(clk), .Y(s_n[0]), .Y_N(s[0]));
  TEL_INV second (.A(e[1]), .A_N(e_n[1]), .CLK(clk), .Y(s_n[1]), .Y_N(s[1]));
endmodule

module sbox_tel (clk, e, e_n, s, s_n);
  input clk;
  input [1:0] e, e_n;
  output [1:0] s, s_n;
  sbox_tel_core core (.clk(clk), .e(e), .e_n(e_n), .s(s), .s_n(s_n));
endmodule
