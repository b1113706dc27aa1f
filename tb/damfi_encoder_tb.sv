`timescale 1ns / 1ps

module damfi_encoder_tb;

  logic       clk      = 1'b1;
  logic       rst_n    = 1'b0;
  logic [7:0] fine     = '0;
  logic [7:0] coarse   = '0;
  logic       range_hi = 1'b0;
  logic       range_lo = 1'b0;
  logic [5:0] dout;
  logic       ovr;

  int cases    = 0;
  int failures = 0;
  int shown    = 0;

  logic [6:0] held = '0;  // {dout, ovr} the register holds now

  damfi_encoder dut (.*);

  // REFERENCE MODEL
  function automatic logic [6:0] reference(input logic [7:0] t, input logic [7:0] c,
                                           input logic hi, input logic lo);
    int ring[16];
    int filtered[8];
    int ones, fold_code, count, period;
    bit msb;

    for (int k = 0; k < 8; k++) begin
      ring[k]     = t[k];
      ring[k + 8] = !t[k];
    end
    ones = 0;
    for (int m = 0; m < 8; m++) begin
      filtered[m] = (ring[(m + 15) % 16] + ring[m] + ring[m + 1]) >= 2;
      ones += filtered[m];
    end
    msb       = filtered[7];
    fold_code = msb ? 16 - ones : ones;

    count = 0;
    for (int i = 0; i < 8; i++) count += c[i];
    period = count / 2 - ((count % 2 == 0 && msb) ? 1 : 0);

    if (hi) return {6'd63, 1'b1};
    if (lo) return {6'd0, 1'b1};
    if (period > 3) return {6'd63, 1'b1};
    if (period < 0) return {6'd0, 1'b1};
    return {6'(16 * period + fold_code), 1'b0};
  endfunction

  // INPUT GEOMETRY
  // Code c stands for an input at tap c + 0.5, so no threshold is ever hit exactly.
  function automatic logic [7:0] fine_at(input int c);
    int k;
    k = ((c % 16) + 16) % 16;
    for (int m = 0; m < 8; m++) fine_at[m] = (k >= m + 1) && (k <= m + 8);
  endfunction

  int offset[8];  // coarse thresholds away from their taps

  function automatic logic [7:0] coarse_at(input int c);
    for (int i = 0; i < 8; i++) coarse_at[i] = c >= 8 * i + 4 + offset[i];
  endfunction

  function automatic logic [6:0] ideal(input int c);
    if (c < 0) return {6'd0, 1'b1};
    if (c > 63) return {6'd63, 1'b1};
    return {6'(c), 1'b0};
  endfunction

  // APPLY ONE SAMPLE
  // Inputs change while CLK is high, and the register must hold its code until the falling edge.
  task automatic apply(input logic [7:0] t, input logic [7:0] c, input logic hi, input logic lo,
                       input logic [6:0] want, input string label);
    fine     = t;
    coarse   = c;
    range_hi = hi;
    range_lo = lo;
    #2;
    if ({dout, ovr} !== held) begin
      failures++;
      if (shown++ < 20)
        $display("%s: output moved before the clock edge, %b now, %b held", label, {dout, ovr}, held);
    end
    #3 clk = 1'b0;
    #2;
    cases++;
    if ({dout, ovr} !== want) begin
      failures++;
      if (shown++ < 20)
        $display("%s: fine %b coarse %b hi %b lo %b gave dout %0d ovr %b, expected dout %0d ovr %b",
                 label, t, c, hi, lo, dout, ovr, want[6:1], want[0]);
    end
    held = {dout, ovr};
    #3 clk = 1'b1;
  endtask

  // Geometric cases also check the reference model against the ideal code.
  task automatic apply_geometric(input logic [7:0] t, input logic [7:0] c, input logic hi,
                                 input logic lo, input int code, input string label);
    if (reference(t, c, hi, lo) !== ideal(code)) begin
      failures++;
      if (shown++ < 20)
        $display("%s: reference model gives %0d at code %0d", label, reference(t, c, hi, lo) >> 1, code);
    end
    apply(t, c, hi, lo, ideal(code), label);
  endtask

  int         high_offset, low_offset;
  logic [7:0] t, c;

  initial begin
    foreach (offset[i]) offset[i] = 0;

    // RESET
    repeat (3) begin
      fine   = $urandom;
      coarse = $urandom;
      #5 clk = 1'b0;
      #5 clk = 1'b1;
    end
    cases++;
    if ({dout, ovr} !== 7'd0) begin
      failures++;
      $display("reset: dout %b ovr %b", dout, ovr);
    end
    rst_n = 1'b1;

    // EVERY FINE AND COARSE PATTERN
    for (int f = 0; f < 256; f++)
      for (int k = 0; k < 256; k++)
        apply(8'(f), 8'(k), 1'b0, 1'b0, reference(8'(f), 8'(k), 1'b0, 1'b0), "pattern");

    // WORKED EXAMPLES
    apply_geometric(fine_at(37), coarse_at(37), 1'b0, 1'b0, 37, "example 37");
    apply_geometric(fine_at(14), coarse_at(14), 1'b0, 1'b0, 14, "example 14");
    apply_geometric(fine_at(16), coarse_at(16), 1'b0, 1'b0, 16, "example 16");
    apply_geometric(fine_at(63), coarse_at(63), 1'b0, 1'b0, 63, "example 63");
    apply_geometric(fine_at(64), coarse_at(64), 1'b0, 1'b0, 64, "example 64");

    // RAMPS WITH COARSE AND RANGE THRESHOLDS WITHIN 4 LSB OF THEIR TAPS
    // The fine code folds from tap -16 to tap 72 and is random beyond.
    for (int set = 0; set < 204; set++) begin
      for (int i = 0; i < 8; i++)
        case (set)
          0:       offset[i] = 0;
          1:       offset[i] = -4;
          2:       offset[i] = 4;
          3:       offset[i] = (i % 2) ? 4 : -4;
          default: offset[i] = $urandom_range(8) - 4;
        endcase
      high_offset = (set < 3) ? offset[0] : $urandom_range(8) - 4;
      low_offset  = (set < 3) ? offset[0] : $urandom_range(8) - 4;
      for (int step = 0; step < 2 * 105; step++) begin
        int code;
        code = (step < 105) ? step - 24 : 80 - (step - 105);
        t    = (code < -16 || code > 72) ? 8'($urandom) : fine_at(code);
        apply_geometric(t, coarse_at(code), code >= 68 + high_offset,
                        code < -4 + low_offset, code, "ramp");
      end
    end
    foreach (offset[i]) offset[i] = 0;

    // SINGLE FINE BUBBLES
    // A bubble is taken where both neighbours on either side of it agree, so the filter
    // can restore it without moving a thermometer edge.
    for (int code = -16; code <= 72; code++)
      for (int m = 0; m < 8; m++) begin
        logic [15:0] ring;
        t    = fine_at(code);
        ring = {~t, t};
        if (ring[(m + 14) % 16] == ring[(m + 15) % 16] && ring[(m + 15) % 16] == ring[m + 1]
            && ring[m + 1] == ring[m + 2]) begin
          t[m] = !t[m];
          apply_geometric(t, coarse_at(code), code >= 68, code < -4, code, "bubble");
        end
      end

    // NEIGHBOURS TRIPPING OUT OF ORDER
    // Between codes c - 1 and c + 1 the two fine transitions come in the wrong order,
    // so t7 trips before t6 and alike at every fold boundary. The filter must give c.
    for (int code = -15; code <= 71; code++) begin
      t = fine_at(code - 1) ^ fine_at(code + 1) ^ fine_at(code);
      apply_geometric(fine_at(code - 1), coarse_at(code - 1), code - 1 >= 68, code - 1 < -4,
                      code - 1, "swap before");
      apply_geometric(t, coarse_at(code), code >= 68, code < -4, code, "swap");
      apply_geometric(fine_at(code + 1), coarse_at(code + 1), code + 1 >= 68, code + 1 < -4,
                      code + 1, "swap after");
    end

    // RANGE COMPARATORS OVER RANDOM DECISIONS
    repeat (4000) begin
      t = $urandom;
      c = $urandom;
      apply(t, c, 1'b1, 1'b0, {6'd63, 1'b1}, "range high");
      apply(t, c, 1'b0, 1'b1, {6'd0, 1'b1}, "range low");
      apply(t, c, 1'b1, 1'b1, reference(t, c, 1'b1, 1'b1), "both ranges");
    end

    // ASYNCHRONOUS RESET BETWEEN EDGES
    apply(fine_at(37), coarse_at(37), 1'b0, 1'b0, ideal(37), "before reset");
    #1 rst_n = 1'b0;
    #1;
    cases++;
    if ({dout, ovr} !== 7'd0) begin
      failures++;
      $display("reset between edges: dout %b ovr %b", dout, ovr);
    end
    held = '0;
    rst_n = 1'b1;
    apply(fine_at(21), coarse_at(21), 1'b0, 1'b0, ideal(21), "after reset");

    if (cases == 0) failures++;
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
