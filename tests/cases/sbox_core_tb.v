`timescale 1ns / 1ps

`ifndef DUT
`define DUT sbox_tel_core
`endif

module sbox_core_tb;
  reg clk;
  reg [5:0] e, e_n, k, k_n;
  wire [3:0] s, s_n;
  reg [7:0] discharged, waiting, window, settled;
  integer e_value, k_value;

  `DUT dut (.clk(clk), .e(e), .e_n(e_n), .k(k), .k_n(k_n), .s(s), .s_n(s_n));

  initial begin
    for (e_value = 0; e_value < 64; e_value = e_value + 1)
      for (k_value = 0; k_value < 64; k_value = k_value + 1) begin
        // discharge
        clk = 1'b0;
        {e, e_n, k, k_n} = 24'd0;
        #1 discharged = {s, s_n};

        // evaluation before any input rail
        clk = 1'b1;
        #1 waiting = {s, s_n};

        // asserted rails
        e = e_value;
        e_n = ~e_value;
        k = k_value;
        k_n = ~k_value;
        #1 window = {s, s_n};

        // late rails
        {e, e_n, k, k_n} = {24{1'b1}};
        #1 settled = {s, s_n};

        $display("vector %0d %0d %h %h %h %h", e_value, k_value, discharged, waiting, window, settled);
      end
    $finish;
  end
endmodule
