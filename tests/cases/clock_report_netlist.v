module sbox_tel (clk,
    e,
    s);
 input clk;
 input [1:0] e;
 output [1:0] s;

 wire clknet_0_clk;

 sg13g2_buf_16 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 TEL_INV \core/first  (.A(e[0]),
    .A_N(e[1]),
    .CLK(clknet_0_clk),
    .Y(s[1]),
    .Y_N(s[0]));
 TEL_AND2 \core/and_0  (.A(e[0]),
    .A_N(e[1]),
    .B(e[0]),
    .B_N(e[1]),
    .CLK(clknet_0_clk));
 SR2TEL_X1 convert_e_0 (.D(e[0]),
    .CLK(clknet_0_clk));
 sg13g2_dllrq_1 latch_e_0 (.D(e[0]),
    .GATE_N(clknet_0_clk));
endmodule
