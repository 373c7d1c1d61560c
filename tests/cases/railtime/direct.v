module direct (clk,
    e,
    k,
    s,
    s_n);
 input clk;
 input [5:0] e;
 input [5:0] k;
 output [1:0] s;
 output [1:0] s_n;

 wire reset_off;
 wire \core/inv_0_y ;
 wire \core/inv_0_y_n ;
 wire [5:0] e_held;
 wire [5:0] e_pair;
 wire [5:0] e_pair_n;
 wire [5:0] k_held;
 wire [5:0] k_pair;
 wire [5:0] k_pair_n;

 sg13g2_dllrq_1 latch_e_0 (.D(e[0]),
    .GATE_N(clk),
    .RESET_B(reset_off),
    .Q(e_held[0]));
 sg13g2_dllrq_1 latch_k_0 (.D(k[0]),
    .GATE_N(clk),
    .RESET_B(reset_off),
    .Q(k_held[0]));
 SR2TEL_X1 convert_e_0 (.D(e_held[0]),
    .CLK(clk),
    .Y(e_pair[0]),
    .Y_N(e_pair_n[0]));
 SR2TEL_X1 convert_k_0 (.D(k_held[0]),
    .CLK(clk),
    .Y(k_pair[0]),
    .Y_N(k_pair_n[0]));
 TEL_DFFR flop_s_0 (.D(e_pair[0]),
    .D_N(e_pair_n[0]),
    .CLK(clk),
    .RESET_B(reset_off),
    .Q(s[0]),
    .Q_N(s_n[0]));
 TEL_DFFR flop_s_1 (.D(k_pair[0]),
    .D_N(k_pair_n[0]),
    .CLK(clk),
    .RESET_B(reset_off),
    .Q(s[1]),
    .Q_N(s_n[1]));
 TEL_INV \core/inv_0  (.A(e_pair[0]),
    .A_N(e_pair_n[0]),
    .CLK(clk),
    .Y(\core/inv_0_y ),
    .Y_N(\core/inv_0_y_n ));
 sg13g2_tiehi tie_reset (.L_HI(reset_off));
endmodule
