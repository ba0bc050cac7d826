// Two-flop synchroniser of one level into the clock domain of clk.
`timescale 1ps/1ps

module synchroniser (
  input  logic clk,
  input  logic rst,
  input  logic level_in,
  output logic level_out
);

  logic first;

  always_ff @(posedge clk)
    if (rst) begin
      first     <= 1'b0;
      level_out <= 1'b0;
    end else begin
      first     <= level_in;
      level_out <= first;
    end

endmodule
