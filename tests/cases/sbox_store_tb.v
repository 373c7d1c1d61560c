`timescale 1ns / 1ps

module sbox_store_tb;
  reg clk;
  reg [5:0] e, k;
  wire [3:0] s, s_n;
  integer e_value, k_value;

  sbox_tel dut (.clk(clk), .e(e), .k(k), .s(s), .s_n(s_n));

  wire [3:0] stored = {dut.flop_s_3.stored, dut.flop_s_2.stored, dut.flop_s_1.stored, dut.flop_s_0.stored};

  initial begin
    clk = 1'b0;
    for (e_value = 0; e_value < 64; e_value = e_value + 1)
      for (k_value = 0; k_value < 64; k_value = k_value + 1) begin
        // the block's clock: 2 ns low, in which the latches take the vector, and 4 ns high
        #0.5 e = e_value;
        k = k_value;
        #0.5 clk = 1'b1;

        // every late rail has risen long before the fall, where the flops store
        #4 clk = 1'b0;
        #1 $display("stored %0d %0d %b", e_value, k_value, stored);
      end
    $finish;
  end
endmodule
