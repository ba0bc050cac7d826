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

  logic [WIDTH-1:0] goal;

  assign goal    = (target > WIDTH'(LAST)) ? WIDTH'(LAST) : target;
  assign settled = (code == goal);

  // STEP
  // The thermometer is a shift register, so exactly one output bit changes
  // per step and no decoder can glitch on the way.
  always_ff @(posedge clk)
    if (rst) begin
      code        <= WIDTH'(RESET_CODE);
      thermometer <= {{(LAST - RESET_CODE){1'b0}}, {RESET_CODE{1'b1}}};
    end else if (code < goal) begin
      code        <= code + 1'b1;
      thermometer <= {thermometer[LAST-2:0], 1'b1};
    end else if (code > goal) begin
      code        <= code - 1'b1;
      thermometer <= {1'b0, thermometer[LAST-1:1]};
    end

endmodule
