`timescale 1ns / 1ps

module damfi_encoder_reset_tb;

  logic       clk      = 1'bx;
  logic       rst_n    = 1'bx;
  logic [7:0] fine     = 'x;
  logic [7:0] coarse   = 'x;
  logic       range_hi = 1'bx;
  logic       range_lo = 1'bx;
  logic [5:0] dout;
  logic       ovr;

  int unknown = 0;

  damfi_encoder dut (.*);

  task automatic count_unknown(input string label);
    logic [6:0] outputs;
    outputs = {dout, ovr};
    for (int i = 0; i < 7; i++)
      if ($isunknown(outputs[i])) begin
        unknown++;
        $display("%s: bit %0d of {dout, ovr} is %b", label, i, outputs[i]);
      end
  endtask

  initial begin
    // RESET WITH UNKNOWN AND MOVING INPUTS
    #1 rst_n = 1'b0;
    #2;
    count_unknown("reset with clock unknown");
    clk = 1'b1;
    repeat (4) begin
      #5 clk = 1'b0;
      fine   = $urandom;
      coarse = 'x;
      #5 clk = 1'b1;
      range_hi = $urandom;
      range_lo = 1'bz;
    end
    count_unknown("reset with inputs moving");

    // RELEASE BETWEEN EDGES
    fine     = 8'b0001_1111;
    coarse   = 8'b0000_0111;
    range_hi = 1'b0;
    range_lo = 1'b0;
    #2 rst_n = 1'b1;
    #1;
    count_unknown("after release");
    #2 clk = 1'b0;
    #2;
    count_unknown("after the first falling edge");

    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
