`timescale 1ns / 1ps

module sbox_top_tb;
  localparam VECTORS = 8;
  // the block's clock: 2 ns low, 4 ns high in 1 ps steps
  localparam LOW_NS = 2;
  localparam HIGH_STEPS = 4000;

  reg clk;
  reg [5:0] e, k;
  wire [3:0] s, s_n;
  reg [11:0] vectors [0:VECTORS - 1];
  reg [11:0] held_at_rise;
  integer index, step, position, held_changes;
  integer pair_true [0:11];
  integer pair_false [0:11];
  integer output_true [0:3];
  integer output_false [0:3];

  sbox_tel dut (.clk(clk), .e(e), .k(k), .s(s), .s_n(s_n));

  // core input pairs and converter inputs, bits 0 to 5 from e, 6 to 11 from k
  wire [11:0] core_true = {dut.core.k, dut.core.e};
  wire [11:0] core_false = {dut.core.k_n, dut.core.e_n};
  wire [3:0] result = dut.core.s;
  wire [3:0] result_n = dut.core.s_n;
  wire [11:0] converter_d = {dut.convert_k_5.D, dut.convert_k_4.D, dut.convert_k_3.D, dut.convert_k_2.D,
                             dut.convert_k_1.D, dut.convert_k_0.D, dut.convert_e_5.D, dut.convert_e_4.D,
                             dut.convert_e_3.D, dut.convert_e_2.D, dut.convert_e_1.D, dut.convert_e_0.D};

  initial begin
    // both values at every bit of e and k
    vectors[0] = {6'd0, 6'd0};
    vectors[1] = {6'd63, 6'd63};
    vectors[2] = {6'h15, 6'h2a};
    vectors[3] = {6'h2a, 6'h15};
    vectors[4] = {6'd0, 6'h1b};
    vectors[5] = {6'd0, 6'd63};
    vectors[6] = {6'd63, 6'd0};
    vectors[7] = {6'h0c, 6'h33};

    clk = 1'b0;
    {k, e} = vectors[0];
    for (index = 0; index < VECTORS; index = index + 1) begin
      #LOW_NS $display("discharge %h %h %h %h", core_true, core_false, result, result_n);
      clk = 1'b1;
      held_at_rise = converter_d;
      held_changes = 0;
      for (position = 0; position < 12; position = position + 1) begin
        pair_true[position] = -1;
        pair_false[position] = -1;
      end
      for (position = 0; position < 4; position = position + 1) begin
        output_true[position] = -1;
        output_false[position] = -1;
      end

      // the next vector arrives 50 ps into the evaluation, inside the hold of every converter
      for (step = 0; step < HIGH_STEPS; step = step + 1) begin
        if (step == 50)
          {k, e} = index + 1 < VECTORS ? vectors[index + 1] : ~vectors[index];
        if (converter_d !== held_at_rise)
          held_changes = held_changes + 1;
        for (position = 0; position < 12; position = position + 1) begin
          if (core_true[position] === 1'b1 && pair_true[position] < 0) pair_true[position] = step;
          if (core_false[position] === 1'b1 && pair_false[position] < 0) pair_false[position] = step;
        end
        for (position = 0; position < 4; position = position + 1) begin
          if (result[position] === 1'b1 && output_true[position] < 0) output_true[position] = step;
          if (result_n[position] === 1'b1 && output_false[position] < 0) output_false[position] = step;
        end
        #0.001;
      end

      $display("vector %0d %0d held %h changes %0d", vectors[index][5:0], vectors[index][11:6], held_at_rise,
               held_changes);
      for (position = 0; position < 12; position = position + 1)
        $display("pair %0d %0d %0d", position, pair_true[position], pair_false[position]);
      for (position = 0; position < 4; position = position + 1)
        $display("output %0d %0d %0d", position, output_true[position], output_false[position]);
      clk = 1'b0;
    end
    $finish;
  end
endmodule
