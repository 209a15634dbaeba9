// d_cosim wrapper for sar: inputs = {rst_n, cmp, clk}, outputs = {valid, code[7:0], trial[7:0]}, MSB first in the instance's node lists
module sar_cosim (
  input  logic [2:0]  inputs,
  output logic [16:0] outputs
);

  sar core (
    .clk   (inputs[0]),
    .rst_n (inputs[2]),
    .cmp   (inputs[1]),
    .trial (outputs[7:0]),
    .code  (outputs[15:8]),
    .valid (outputs[16])
  );

endmodule
