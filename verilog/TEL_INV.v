`timescale 1ns / 1ps

module TEL_INV (A, A_N, CLK, Y, Y_N);
  input A;
  input A_N;
  input CLK;
  output Y;
  output Y_N;

  and (Y, CLK, A_N);
  and (Y_N, CLK, A);
endmodule
