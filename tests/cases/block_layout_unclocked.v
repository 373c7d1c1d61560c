module sbox_tel_core (clk, e, e_n, s, s_n);
  input clk;
  input [1:0] e, e_n;
  output [1:0] s, s_n;
  TEL_INV first (.A(e[0]), .A_N(e_n[0]), .CLK(clk), .Y(s_n[0]), .Y_N(s[0]));
  TEL_INV second (.A(e[1]), .A_N(e_n[1]), .CLK(clk), .Y(s_n[1]), .Y_N(s[1]));
endmodule

module sbox_tel (clk, e, s, s_n);
  input clk;
  input [1:0] e;
  output [1:0] s, s_n;
  wire [1:0] e_held, e_pair, e_pair_n;
  wire reset_off;
  sg13g2_tiehi tie_reset (.L_HI(reset_off));
  sg13g2_dllrq_1 latch_e_0 (.D(e[0]), .GATE_N(clk), .RESET_B(reset_off), .Q(e_held[0]));
  sg13g2_dllrq_1 latch_e_1 (.D(e[1]), .GATE_N(clk), .RESET_B(reset_off), .Q(e_held[1]));
  TEL_INV rail_e_0 (.A(e_held[0]), .A_N(e_held[0]), .CLK(clk), .Y(e_pair_n[0]), .Y_N(e_pair[0]));
  TEL_INV rail_e_1 (.A(e_held[1]), .A_N(e_held[1]), .CLK(e[1]), .Y(e_pair_n[1]), .Y_N(e_pair[1]));
  sbox_tel_core core (.clk(clk), .e(e_pair), .e_n(e_pair_n), .s(s), .s_n(s_n));
endmodule
