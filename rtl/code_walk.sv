// Code register that walks one step per word toward its target.
`timescale 1ps/1ps

module code_walk #(
  parameter int WIDTH = 7,
  parameter int LAST = 80,
  parameter int RESET_CODE = 40
) (
  input  logic             clk,
  input  logic             rst,
  input  logic [WIDTH-1:0] target,
  output logic [WIDTH-1:0] code,
  output logic [LAST-1:0]  thermometer,  // code c drives bits c-1 down to 0
  output logic             settled
);

  // GOAL
  // The goal is the target clamped to LAST. Each comparison is made against
  // both and then chosen, which keeps the clamp out of the path from the
  // target multiplexers to the loops.
  logic beyond, below, above;

  assign beyond  = (target > WIDTH'(LAST));
  assign settled = beyond ? (code == WIDTH'(LAST)) : (code == target);
  assign below   = beyond ? (code < WIDTH'(LAST)) : (code < target);
  assign above   = beyond ? (code > WIDTH'(LAST)) : (code > target);

  // STEP
  // The thermometer is a shift register, so exactly one output bit changes
  // per step and no decoder can glitch on the way.
  always_ff @(posedge clk)
    if (rst) begin
      code        <= WIDTH'(RESET_CODE);
      thermometer <= {{(LAST - RESET_CODE){1'b0}}, {RESET_CODE{1'b1}}};
    end else if (below) begin
      code        <= code + 1'b1;
      thermometer <= {thermometer[LAST-2:0], 1'b1};
    end else if (above) begin
      code        <= code - 1'b1;
      thermometer <= {1'b0, thermometer[LAST-1:1]};
    end

endmodule
