module sbox (
  input  [5:0] e,
  input  [5:0] k,
  output [3:0] s
);

  // bit 5 is the leftmost bit of the standard's numbering
  wire [5:0] x = e ^ k;
  wire [1:0] row = {x[5], x[0]};
  wire [3:0] column = x[4:1];

  // S1 of FIPS PUB 46-3, one row a word, column 0 in the top nibble
  localparam [63:0] ROW0 = 64'hE4D12FB83A6C5907;
  localparam [63:0] ROW1 = 64'h0F74E2D1A6CB9538;
  localparam [63:0] ROW2 = 64'h41E8D62BFC973A50;
  localparam [63:0] ROW3 = 64'hFC8249175B3EA06D;

  reg [63:0] selected;
  always @* begin
    case (row)
      2'd0: selected = ROW0;
      2'd1: selected = ROW1;
      2'd2: selected = ROW2;
      default: selected = ROW3;
    endcase
  end

  assign s = selected[60 - 4 * column +: 4];
endmodule
