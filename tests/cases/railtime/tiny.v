module tiny (clk,
    e,
    k,
    s,
    s_n);
 input clk;
 input [0:0] e;
 input [0:0] k;
 output [1:0] s;
 output [1:0] s_n;

 wire clknet_0_clk;
 wire reset_off;
 wire \core/and_0_y ;
 wire \core/and_0_y_n ;
 wire \core/inv_1_y ;
 wire \core/inv_1_y_n ;
 wire [0:0] e_held;
 wire [0:0] e_pair;
 wire [0:0] e_pair_n;
 wire [0:0] k_held;
 wire [0:0] k_pair;
 wire [0:0] k_pair_n;
 wire [1:0] s_pair;
 wire [1:0] s_pair_n;

 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_tiehi tie_reset (.L_HI(reset_off));
 sg13g2_dllrq_1 latch_e_0 (.D(e[0]),
    .GATE_N(clk),
    .RESET_B(reset_off),
    .Q(e_held[0]));
 sg13g2_dllrq_1 latch_k_0 (.D(k[0]),
    .GATE_N(clk),
    .RESET_B(reset_off),
    .Q(k_held[0]));
 SR2TEL_X1 convert_e_0 (.D(e_held[0]),
    .CLK(clknet_0_clk),
    .Y(e_pair[0]),
    .Y_N(e_pair_n[0]));
 SR2TEL_X1 convert_k_0 (.D(k_held[0]),
    .CLK(clknet_0_clk),
    .Y(k_pair[0]),
    .Y_N(k_pair_n[0]));
 TEL_AND2 \core/and_0  (.A(e_pair[0]),
    .A_N(e_pair_n[0]),
    .B(k_pair[0]),
    .B_N(k_pair_n[0]),
    .CLK(clknet_0_clk),
    .Y(\core/and_0_y ),
    .Y_N(\core/and_0_y_n ));
 TEL_INV \core/inv_0  (.A(\core/and_0_y ),
    .A_N(\core/and_0_y_n ),
    .CLK(clknet_0_clk),
    .Y(s_pair[0]),
    .Y_N(s_pair_n[0]));
 TEL_AND2 \core/and_1  (.A(e_pair_n[0]),
    .A_N(e_pair[0]),
    .B(k_pair_n[0]),
    .B_N(k_pair[0]),
    .CLK(clknet_0_clk),
    .Y(s_pair[1]),
    .Y_N(s_pair_n[1]));
 TEL_INV \core/inv_1  (.A(\core/and_0_y_n ),
    .A_N(\core/and_0_y ),
    .CLK(clknet_0_clk),
    .Y(\core/inv_1_y ),
    .Y_N(\core/inv_1_y_n ));
 TEL_DFFR flop_s_0 (.D(s_pair[0]),
    .D_N(s_pair_n[0]),
    .CLK(clknet_0_clk),
    .RESET_B(reset_off),
    .Q(s[0]),
    .Q_N(s_n[0]));
 TEL_DFFR flop_s_1 (.D(s_pair[1]),
    .D_N(s_pair_n[1]),
    .CLK(clknet_0_clk),
    .RESET_B(reset_off),
    .Q(s[1]),
    .Q_N(s_n[1]));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
