`timescale 1ns / 1ps

// Compiled with -gspecify, so the model's path delays set which output rail rises first.
module dffr_first_rail_tb;
  localparam real PERIOD = 6.0, HIGH = 4.0, ARRIVAL = 0.1, DELTA = 0.3, RESET_END = 0.5, FIRST_RISE = 1.0;
  localparam integer COUNT = 7;
  // captured in this order, so every launch after the first follows a repeated or a changed bit
  localparam [0:COUNT - 1] BITS = 7'b0011010;

  reg d = 1'b0, d_n = 1'b0, clk = 1'b0, reset_b = 1'b0;
  wire q, q_n;
  real clock_rise, q_rise, q_n_rise, started;
  integer launch = 0;

  TEL_DFFR dut (.D(d), .D_N(d_n), .CLK(clk), .RESET_B(reset_b), .Q(q), .Q_N(q_n));

  // first rise of each output after the CLK rise, -1 until it comes
  always @(posedge clk) begin
    clock_rise = $realtime;
    q_rise = -1.0;
    q_n_rise = -1.0;
  end
  always @(posedge q) if (clk && q_rise < 0) q_rise = $realtime;
  always @(posedge q_n) if (clk && q_n_rise < 0) q_n_rise = $realtime;

  task show_launch;
    begin
      $write("launch %0d bit %0d clock %0.3f q ", launch, BITS[launch - 1], clock_rise);
      if (q_rise < 0) $write("none"); else $write("%0.3f", q_rise);
      $write(" q_n ");
      if (q_n_rise < 0) $write("none"); else $write("%0.3f", q_n_rise);
      $write("\n");
    end
  endtask

  // the pair of one high phase: the rail of bit first, the other delta later, both low after the fall
  task pair(input bit_value);
    begin
      #(ARRIVAL);
      if (bit_value) d = 1'b1; else d_n = 1'b1;
      #(DELTA);
      if (bit_value) d_n = 1'b1; else d = 1'b1;
    end
  endtask

  initial begin
    #(RESET_END) reset_b = 1'b1;
    #(FIRST_RISE - RESET_END);

    // cycle 0 captures the first bit; cycle k launches the bit of cycle k - 1
    repeat (COUNT + 1) begin
      started = $realtime;
      clk = 1'b1;
      if (launch < COUNT) pair(BITS[launch]);
      #(HIGH - ($realtime - started));
      if (launch > 0) show_launch;
      clk = 1'b0;
      #(ARRIVAL) {d, d_n} = 2'b00;
      #(PERIOD - HIGH - ARRIVAL);
      launch = launch + 1;
    end
    $display("finished %0d", COUNT);
    $finish;
  end
endmodule
