// Reset test for sar: unknown output bits at every rising edge after reset is released
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real CLOCK_PERIOD_NS = 10000.0;
  localparam int  CLOCKS_BEFORE_RESET = 3;
  localparam int  CONVERSIONS_FIRST = 25;
  localparam int  CONVERSIONS_AFTER_SECOND_RESET = 10;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [7:0] trial;
  logic [7:0] code;
  logic       valid;

  logic [15:0] pattern = 16'hACE1;
  bit          released = 1'b0;
  int          unknown_outputs = 0;
  int          unknown_before_reset = 0;
  int          edges_checked = 0;

  sar dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .trial (trial),
    .code  (code),
    .valid (valid)
  );

  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

  // Comparator decisions from a fixed LFSR, unknown until the first release
  always @(negedge clk) begin
    if (released) begin
      pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      cmp <= pattern[0];
    end
  end

  function automatic int unknown_bits(input logic [16:0] outputs);
    unknown_bits = 0;
    for (int bit_index = 0; bit_index < 17; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown_bits++;
  endfunction

  // Outputs just after each rising edge
  always @(posedge clk) begin
    #1;
    if (released) begin
      edges_checked++;
      unknown_outputs += unknown_bits({valid, code, trial});
    end else begin
      unknown_before_reset += unknown_bits({valid, code, trial});
    end
  end

  initial begin
    rst_n = 1'b1;
    cmp = 1'bx;

    // Unreset state first, then the power-on reset, released between edges
    repeat (CLOCKS_BEFORE_RESET) @(negedge clk);
    #(CLOCK_PERIOD_NS / 10.0) rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #(CLOCK_PERIOD_NS / 10.0) rst_n = 1'b1;
    released = 1'b1;

    repeat (10 * CONVERSIONS_FIRST + 4) @(negedge clk);

    // Second reset in mid-conversion, across one edge
    #(CLOCK_PERIOD_NS / 4.0) rst_n = 1'b0;
    @(negedge clk);
    #(CLOCK_PERIOD_NS / 10.0) rst_n = 1'b1;

    repeat (10 * CONVERSIONS_AFTER_SECOND_RESET) @(negedge clk);
    @(posedge clk);
    #2;

    // An x-free state before reset means this simulator hides what the test looks for
    if (unknown_before_reset == 0) $fatal(1, "no output was unknown before reset");
    if (edges_checked != 10 * CONVERSIONS_FIRST + 4 + 1 + 10 * CONVERSIONS_AFTER_SECOND_RESET + 1)
      $fatal(1, "checked %0d rising edges, not the planned count", edges_checked);

    $display("unknown output bits before the first reset: %0d", unknown_before_reset);
    $display("rising edges checked after release: %0d", edges_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
