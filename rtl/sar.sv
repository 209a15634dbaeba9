// We run one conversion every 10 clocks, searching the trial current from the MSB down to the LSB.
// Clock 0 turns every branch off, clock 1 sets bit 7, and each later clock keeps the bit set on
// the clock before when cmp is high, clears it when cmp is low, and sets the next lower bit.
// Clock 9 decides bit 0, loads code with the decided bits and asserts valid for one clock.
module sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [7:0] trial,
  output logic [7:0] code,
  output logic       valid
);

  logic [3:0] step;
  logic [3:0] step_next;
  logic [7:0] trial_next;
  logic [7:0] code_next;
  logic       valid_next;
  logic [7:0] decided_bit;
  logic [7:0] next_bit;

  // Bit under test
  always_comb begin
    decided_bit = 8'd0;
    if (step >= 4'd2 && step <= 4'd9) begin
      decided_bit = 8'd1 << (4'd9 - step);
    end
    next_bit = decided_bit >> 1;
  end

  // Next state
  always_comb begin
    step_next  = step + 4'd1;
    trial_next = trial;
    code_next  = code;
    valid_next = 1'b0;

    case (step)
      4'd0: trial_next = 8'd0;
      4'd1: trial_next = 8'h80;

      4'd9: begin
        trial_next = cmp ? trial : (trial & ~decided_bit);
        code_next  = (trial & ~decided_bit) | {7'd0, cmp};
        valid_next = 1'b1;
        step_next  = 4'd0;
      end

      default: begin
        if (step > 4'd9) begin
          trial_next = 8'd0;
          step_next  = 4'd0;
        end else begin
          trial_next = (cmp ? trial : (trial & ~decided_bit)) | next_bit;
        end
      end
    endcase
  end

  // Registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step  <= 4'd0;
      trial <= 8'd0;
      code  <= 8'd0;
      valid <= 1'b0;
    end else begin
      step  <= step_next;
      trial <= trial_next;
      code  <= code_next;
      valid <= valid_next;
    end
  end

endmodule
