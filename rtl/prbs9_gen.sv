// Parallel PRBS9 source, sixteen bits per word clock.
`timescale 1ps/1ps

module prbs9_gen #(
  parameter logic [8:0] SEED = 9'h100  // reset state, bit k is stage k+1
) (
  input  logic        clk,
  input  logic        rst,
  output logic [15:0] word
);

  localparam int ORDER = 9;
  localparam int WIDTH = 16;

  // An all-zero register never leaves zero.
  if (SEED == '0) begin : zero_seed
    $error("prbs9_gen: SEED must not be zero");
  end

  // TRANSITION MATRIX
  // State bit k is stage k+1 of the serial register. One serial step is
  // s' = T s with s'[0] = s[4] ^ s[8] and s'[k] = s[k-1], and the serial
  // output is s[8]. A row r of T^p is built as r T T ... T, using
  // (r T)[j] = r[j+1] ^ (r[0] when j is 4 or 8).

  function automatic logic [ORDER-1:0] step_row(input logic [ORDER-1:0] row);
    logic [ORDER-1:0] result;
    result = {1'b0, row[ORDER-1:1]};
    result[4] = result[4] ^ row[0];
    result[8] = result[8] ^ row[0];
    return result;
  endfunction

  function automatic logic [ORDER-1:0] power_row(input int row, input int power);
    logic [ORDER-1:0] result;
    result = '0;
    result[row] = 1'b1;
    for (int p = 0; p < power; p++)
      result = step_row(result);
    return result;
  endfunction

  // STATE
  logic [ORDER-1:0] state;
  logic [ORDER-1:0] state_next;

  for (genvar k = 0; k < ORDER; k++) begin : next_state
    localparam logic [ORDER-1:0] ROW = power_row(k, WIDTH);
    assign state_next[k] = ^(ROW & state);
  end

  always_ff @(posedge clk)
    if (rst)
      state <= SEED;
    else
      state <= state_next;

  // OUTPUT WORD
  // Bit i is the serial output i steps after the current state.
  for (genvar i = 0; i < WIDTH; i++) begin : output_bit
    localparam logic [ORDER-1:0] ROW = power_row(ORDER - 1, i);
    assign word[i] = ^(ROW & state);
  end

endmodule
