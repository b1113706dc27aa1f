// Folding decode of the comparator decisions into the registered output code.
`timescale 1ns / 1ps

module damfi_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] fine,
    input  logic [7:0] coarse,
    input  logic       range_hi,
    input  logic       range_lo,
    output logic [5:0] dout,
    output logic       ovr
);

  logic [15:0]       ring;       // t0..t7, then ~t0..~t7
  logic [7:0]        thermo;
  logic [3:0]        fine_ones;
  logic [3:0]        fine_code;
  logic              fmsb;
  logic [3:0]        coarse_ones;
  logic signed [3:0] period;
  logic [1:0]        period_bits;
  logic [5:0]        code;
  logic              over;

  // MAJORITY FILTER
  // Filter before counting, because two fine comparators that trip out of
  // order at a fold boundary would otherwise give a 2 LSB decrease.
  assign ring = {~fine, fine};

  always_comb begin
    for (int m = 0; m < 8; m++)
      thermo[m] = (ring[(m + 15) % 16] & ring[m]) | (ring[m] & ring[m + 1])
                | (ring[(m + 15) % 16] & ring[m + 1]);
  end

  // FINE CODE
  always_comb begin
    fine_ones = '0;
    for (int m = 0; m < 8; m++) fine_ones = fine_ones + 4'(thermo[m]);
  end

  assign fmsb      = thermo[7];
  assign fine_code = fmsb ? 4'(5'd16 - 5'(fine_ones)) : fine_ones;

  // COARSE PERIOD
  // Count the ones, because coarse thresholds may cross within their
  // tolerance and leave a bubble.
  always_comb begin
    coarse_ones = '0;
    for (int i = 0; i < 8; i++) coarse_ones = coarse_ones + 4'(coarse[i]);
  end

  assign period      = $signed({1'b0, coarse_ones[3:1]}) - $signed({3'b000, ~coarse_ones[0] & fmsb});
  assign period_bits = period[1:0];

  // OUTPUT CODE
  always_comb begin
    if (range_hi) begin
      code = 6'd63;
      over = 1'b1;
    end else if (range_lo) begin
      code = 6'd0;
      over = 1'b1;
    end else if (period > 4'sd3) begin
      code = 6'd63;
      over = 1'b1;
    end else if (period < 4'sd0) begin
      code = 6'd0;
      over = 1'b1;
    end else begin
      code = {period_bits, fine_code};
      over = 1'b0;
    end
  end

  // OUTPUT REGISTER
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout <= '0;
      ovr  <= 1'b0;
    end else begin
      dout <= code;
      ovr  <= over;
    end
  end

endmodule
