`timescale 1ns / 1ps

module dffr_model_tb;
  localparam [1:0] NONE = 2'b00, RAIL_D = 2'b10, RAIL_D_N = 2'b01, BOTH = 2'b11;

  reg d = 1'b0, d_n = 1'b0, clk = 1'b0, reset_b = 1'b1;
  wire q, q_n;

  TEL_DFFR dut (.D(d), .D_N(d_n), .CLK(clk), .RESET_B(reset_b), .Q(q), .Q_N(q_n));

  // one TEL cycle with the rails rising in the order given, ending in discharge
  task evaluate(input [1:0] first, input [1:0] second);
    begin
      clk = 1'b1;
      #1 {d, d_n} = {d, d_n} | first;
      #1 {d, d_n} = {d, d_n} | second;
      #1 clk = 1'b0;
      #1 {d, d_n} = NONE;
      #1;
    end
  endtask

  task show(input [8 * 32 - 1:0] name);
    $display("case %0s %b %b %b", name, dut.stored, q, q_n);
  endtask

  initial begin
    #1 show("power_up");
    reset_b = 1'b0;
    #1 show("reset_at_power_up");
    reset_b = 1'b1;
    #1;

    // first rail wins, second ignored
    evaluate(RAIL_D, RAIL_D_N);
    show("d_first");
    evaluate(RAIL_D_N, RAIL_D);
    show("d_n_first");
    evaluate(RAIL_D, NONE);
    show("d_alone");
    evaluate(NONE, NONE);
    show("no_rail_after_1");
    evaluate(RAIL_D_N, NONE);
    show("d_n_alone");
    evaluate(NONE, NONE);
    show("no_rail_after_0");
    evaluate(BOTH, NONE);
    show("both_at_once");

    // the bit holds through the high phase and changes at the fall
    evaluate(RAIL_D, NONE);
    clk = 1'b1;
    #1 show("high_before_rails");
    d_n = 1'b1;
    #1 d = 1'b1;
    #1 show("high_after_decision");
    clk = 1'b0;
    #1 show("after_fall");
    {d, d_n} = NONE;
    #1;

    // reset while clk is low
    evaluate(RAIL_D, NONE);
    show("before_reset_low");
    reset_b = 1'b0;
    #1 show("reset_in_low_phase");
    reset_b = 1'b1;
    #1 show("released_in_low_phase");

    // reset while clk is high, with no decision
    evaluate(RAIL_D, NONE);
    show("before_reset_high");
    clk = 1'b1;
    #1 reset_b = 1'b0;
    #1 show("reset_in_high_phase");
    reset_b = 1'b1;
    #1 clk = 1'b0;
    #1 show("fall_after_reset");

    // reset held over the rise and released in the high phase, with no decision
    evaluate(RAIL_D, NONE);
    reset_b = 1'b0;
    #1 clk = 1'b1;
    #1 reset_b = 1'b1;
    #1 clk = 1'b0;
    #1 show("released_in_high_phase");

    // reset while clk is high after a decision, which the fall still takes
    evaluate(RAIL_D_N, NONE);
    clk = 1'b1;
    #1 d = 1'b1;
    #1 reset_b = 1'b0;
    #1 show("reset_after_decision");
    reset_b = 1'b1;
    #1 clk = 1'b0;
    #1 show("fall_after_decided_reset");
    d = 1'b0;
    #1;

    // reset held through a whole cycle
    reset_b = 1'b0;
    evaluate(RAIL_D, NONE);
    show("reset_through_cycle");
    reset_b = 1'b1;
    #1 show("released_after_cycle");
    $finish;
  end
endmodule
