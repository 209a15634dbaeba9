// Self-checking bench for sar against a comparator model of the converter's transitions
`timescale 1ns / 1ps

module sar_tb;

  localparam real PERIOD_100K_NS  = 10000.0;
  localparam real PERIOD_250K_NS  = 4000.0;
  localparam int  CLOCKS_PER_CODE = 10;

  // Comparator decision after each change of trial or input, the same at both clocks: the
  // resolve bench's decision_us at ss_cold, its slowest corner (2.751 us), rounded up. It must
  // follow that figure, which the decision_time_250k row holds within 3 us of the 4 us bit.
  parameter real CMP_DELAY_NS = 2760.0;

  real        clock_period_ns = PERIOD_100K_NS;
  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [7:0] trial;
  logic [7:0] code;
  logic       valid;

  // Entry 0 is the empty trial, so that cmp is defined while every branch is off
  real transition_na [0:255];
  real iin_na = 0.0;

  int         failures = 0;
  int         conversions = 0;
  string      part = "";
  logic [7:0] last_code = 8'd0;

  sar dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .trial (trial),
    .code  (code),
    .valid (valid)
  );

  always #(clock_period_ns / 2.0) clk = ~clk;

  // Comparator with a transport delay after every change of trial or input
  always @(trial or iin_na) begin
    cmp <= #(CMP_DELAY_NS) (iin_na > transition_na[trial]);
  end

  // Transition file
  task automatic read_error(input string message);
    $display("error: %s", message);
    $fatal(1, "the transitions file could not be used");
  endtask

  // Icarus reads \r in a string literal as a plain r, so bytes are compared by value
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  task automatic read_transitions(input string path);
    int    file;
    int    count;
    int    items;
    int    line_number;
    int    first;
    string line;
    string rest;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) read_error($sformatf("cannot open %s", path));

    transition_na[0] = 0.0;
    count = 0;
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      first = 0;
      while (first < line.len() && is_space(line[first])) first++;
      if (first == line.len() || line[first] == "#") continue;

      rest = "";
      items = $sscanf(line, "%f %s", value, rest);
      if (items != 1) read_error($sformatf("%s line %0d is not one number", path, line_number));
      count++;
      if (count > 255) read_error($sformatf("%s holds more than 255 values", path));
      if (value <= transition_na[count - 1])
        read_error($sformatf("%s line %0d: T(%0d) = %g nA is not above T(%0d) = %g nA",
                             path, line_number, count, value, count - 1, transition_na[count - 1]));
      transition_na[count] = value;
    end
    $fclose(file);

    if (count != 255) read_error($sformatf("%s holds %0d values, not 255", path, count));
    $display("read 255 transitions from %s, T(1) = %g nA, T(255) = %g nA",
             path, transition_na[1], transition_na[255]);
  endtask

  // Reference search result
  function automatic int expected_code(input real input_na);
    expected_code = 0;
    for (int k = 1; k <= 255; k++)
      if (input_na > transition_na[k]) expected_code = k;
  endfunction

  function automatic real middle_of_code(input int k);
    if (k == 255) return transition_na[255] + (transition_na[255] - transition_na[254]) / 2.0;
    return (transition_na[k] + transition_na[k + 1]) / 2.0;
  endfunction

  function automatic void fail(input string message);
    failures++;
    $display("FAIL at %0d ns, %s: %s", $time, part, message);
  endfunction

  // Trial register after clock edge edge_count of a conversion, from the one before it: edge 1
  // clears it, edge 2 sets bit 7, and each later edge keeps or clears the bit under test by the
  // comparator model and sets the next lower bit
  function automatic logic [7:0] trial_after(input int edge_count, input logic [7:0] previous,
                                             input real input_na);
    logic [7:0] tested;
    if (edge_count == 1) return 8'd0;
    if (edge_count == 2) return 8'h80;
    tested = 8'd1 << (CLOCKS_PER_CODE - edge_count);
    return ((input_na > transition_na[previous]) ? previous : (previous & ~tested)) | (tested >> 1);
  endfunction

  // Clock edges of a conversion, counted from the end of the last one
  task automatic run_edges(input int edges, input real input_na);
    logic [7:0] expected_trial;
    expected_trial = 8'd0;
    iin_na = input_na;
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      expected_trial = trial_after(edge_count, expected_trial, input_na);
      @(negedge clk);
      if (trial !== expected_trial)
        fail($sformatf("%g nA: trial %0d after clock edge %0d, expected %0d",
                       input_na, trial, edge_count, expected_trial));
      if (valid !== (edge_count == CLOCKS_PER_CODE))
        fail($sformatf("%g nA: valid = %b after clock edge %0d of %0d",
                       input_na, valid, edge_count, CLOCKS_PER_CODE));
      if (edge_count < CLOCKS_PER_CODE && code !== last_code)
        fail($sformatf("%g nA: code moved from %0d to %0d without valid",
                       input_na, last_code, code));
    end
  endtask

  task automatic convert(input real input_na, input int expected);
    run_edges(CLOCKS_PER_CODE, input_na);
    conversions++;
    if (code !== expected)
      fail($sformatf("%g nA: code %0d, expected %0d", input_na, code, expected));
    last_code = code;
  endtask

  // Whole sequence at one clock, from a power-on reset
  task automatic run_part(input string name, input real period_ns);
    int failures_before;
    int conversions_before;

    part = name;
    failures_before = failures;
    conversions_before = conversions;
    $display("%s part: clock period %0.0f ns, comparator delay %0.0f ns", name, period_ns, CMP_DELAY_NS);

    // Power-on reset, released between edges
    rst_n = 1'b0;
    clock_period_ns = period_ns;
    iin_na = middle_of_code(0);
    last_code = 8'd0;
    repeat (2) @(negedge clk);
    #(clock_period_ns / 10.0) rst_n = 1'b1;

    // Every code at the middle of its step
    for (int k = 0; k <= 255; k++) begin
      if (expected_code(middle_of_code(k)) != k)
        read_error($sformatf("the middle of code %0d does not lie between its transitions", k));
      convert(middle_of_code(k), k);
    end

    // Above full scale
    convert(200000.0, expected_code(200000.0));
    convert(210000.0, expected_code(210000.0));
    convert(250000.0, expected_code(250000.0));

    // Reset in mid-conversion, held across one edge and released between edges
    run_edges(5, middle_of_code(100));
    #(clock_period_ns / 4.0) rst_n = 1'b0;
    iin_na = middle_of_code(173);
    #(clock_period_ns / 100.0);
    if (trial !== 8'd0 || code !== 8'd0 || valid !== 1'b0)
      fail($sformatf("in reset: trial %0d, code %0d, valid %b", trial, code, valid));
    @(negedge clk);
    #(clock_period_ns / 10.0) rst_n = 1'b1;
    last_code = 8'd0;

    convert(middle_of_code(173), 173);
    convert(middle_of_code(86), 86);

    $display("%s part: %0d conversions checked, %0d failures", name,
             conversions - conversions_before, failures - failures_before);
  endtask

  initial begin
    string path;

    rst_n = 1'b0;
    if (!$value$plusargs("transitions=%s", path)) read_error("no +transitions=PATH given");
    read_transitions(path);

    run_part("100 kHz", PERIOD_100K_NS);
    run_part("250 kHz", PERIOD_250K_NS);

    $display("conversions checked: %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
