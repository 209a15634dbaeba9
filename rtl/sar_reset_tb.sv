// Reset test for sar: unknown outputs and step counter just after a power-on reset with the clock
// held, then at every rising edge
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real CLOCK_PERIOD_NS = 10000.0;
  localparam int  CONVERSIONS_FIRST = 25;
  localparam int  CONVERSIONS_AFTER_SECOND_RESET = 10;
  localparam int  STATE_BITS = 21;

  logic       clk = 1'b0;
  bit         clock_running = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [7:0] trial;
  logic [7:0] code;
  logic       valid;

  logic [15:0] pattern = 16'hACE1;
  bit          released = 1'b0;
  int          unknown_outputs = 0;
  int          unknown_at_release = 0;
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

  // The clock stays low through the power-on reset, so no register is flushed by clocking
  always #(CLOCK_PERIOD_NS / 2.0) if (clock_running) clk = ~clk;

  // Comparator decisions from a fixed LFSR, unknown until the first release
  always @(negedge clk) begin
    if (released) begin
      pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      cmp <= pattern[0];
    end
  end

  // Every output, and the step counter, which no output shows until it is clocked
  function automatic logic [STATE_BITS-1:0] state();
    return {dut.step, valid, code, trial};
  endfunction

  function automatic int unknown_bits(input logic [STATE_BITS-1:0] bits);
    unknown_bits = 0;
    for (int bit_index = 0; bit_index < STATE_BITS; bit_index++)
      if (bits[bit_index] === 1'bx || bits[bit_index] === 1'bz) unknown_bits++;
  endfunction

  // State just after each rising edge
  always @(posedge clk) begin
    #1;
    if (released) begin
      edges_checked++;
      unknown_outputs += unknown_bits(state());
    end
  end

  initial begin
    rst_n = 1'b1;
    cmp = 1'bx;

    // Power-up state, then the power-on reset, asserted and released with the clock held
    #(CLOCK_PERIOD_NS);
    unknown_before_reset = unknown_bits(state());
    rst_n = 1'b0;
    #(CLOCK_PERIOD_NS);
    rst_n = 1'b1;
    #1;
    unknown_at_release = unknown_bits(state());
    unknown_outputs += unknown_at_release;
    released = 1'b1;

    // The clock starts, first rising edge half a period after release
    clock_running = 1'b1;

    repeat (10 * CONVERSIONS_FIRST + 4) @(negedge clk);

    // Second reset in mid-conversion, across one edge
    #(CLOCK_PERIOD_NS / 4.0) rst_n = 1'b0;
    @(negedge clk);
    #(CLOCK_PERIOD_NS / 10.0) rst_n = 1'b1;

    repeat (10 * CONVERSIONS_AFTER_SECOND_RESET) @(negedge clk);
    @(posedge clk);
    #2;

    // An x-free state before reset means this simulator hides what the test looks for
    if (unknown_before_reset == 0) $fatal(1, "no state bit was unknown before reset");
    if (edges_checked != 10 * CONVERSIONS_FIRST + 4 + 1 + 10 * CONVERSIONS_AFTER_SECOND_RESET + 1)
      $fatal(1, "checked %0d rising edges, not the planned count", edges_checked);

    $display("unknown state bits before the power-on reset: %0d", unknown_before_reset);
    $display("unknown state bits just after release, clock held: %0d", unknown_at_release);
    $display("rising edges checked after release: %0d", edges_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
