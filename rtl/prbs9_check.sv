// PRBS9 checker of one slicer, eight bits per word through T^8.
`timescale 1ps/1ps

module prbs9_check (
  input  logic       clk,
  input  logic       rst,
  input  logic [7:0] bits,         // this slicer's bits of one word, bit 0 earliest
  input  logic       free_run,     // predict from the checker's own state
  output logic [3:0] word_errors,  // bits in error, plus one for a constant span
  output logic [3:0] word_ones
);

  localparam int ORDER = 9;
  localparam int WIDTH = 8;

  // TRANSITION MATRIX
  // The same register as prbs9_gen: state bit k is stage k+1, one serial
  // step is s' = T s, and the serial output is s[8]. Every other bit of
  // PRBS9 obeys the same recurrence, so one slicer's bits form PRBS9 too.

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

  // PREDICTION
  // The state holds the last nine bits of the slicer, the newest in stage 1
  // (bit 0). Bit j of the next word is the output of T^(9+j) applied to it.
  logic [ORDER-1:0] state;
  logic [WIDTH-1:0] predicted;

  for (genvar j = 0; j < WIDTH; j++) begin : predict_bit
    localparam logic [ORDER-1:0] ROW = power_row(ORDER - 1, ORDER + j);
    assign predicted[j] = ^(ROW & state);
  end

  // NEXT STATE
  // Shifting eight new bits into the nine-bit window equals T^8 applied to
  // the state. Received bits seed the window; in free run the predicted
  // bits advance it, so each bit error counts once.
  logic [WIDTH-1:0] source;
  logic [ORDER-1:0] state_next;

  assign source = free_run ? predicted : bits;

  assign state_next[ORDER-1] = state[0];

  for (genvar k = 0; k < WIDTH; k++) begin : next_bit
    assign state_next[k] = source[WIDTH-1-k];
  end

  // CONSTANT SPAN
  // Sixteen equal bits of one slicer never occur in PRBS9, and an all-zero
  // stream would otherwise pass, since zero is the fixed point of T.
  logic [WIDTH-1:0] previous;
  logic             constant;

  assign constant = (bits == previous) && (bits == '0 || bits == '1);

  // WORD FIGURES
  logic [WIDTH-1:0] mismatch;

  assign mismatch = predicted ^ bits;

  // Ones of a byte plus one extra bit, as a tree of full adders. Adders
  // written with + are mapped as ripple chains, which do not fit one word.
  function automatic logic [1:0] full_add(input logic a, input logic b, input logic c);
    return {(a & b) | (a & c) | (b & c), a ^ b ^ c};
  endfunction

  function automatic logic [3:0] ones_of(input logic [WIDTH-1:0] value, input logic extra);
    logic [1:0] low, middle, high, units, twos, fours;
    logic       twos_carry;
    low        = full_add(value[0], value[1], value[2]);
    middle     = full_add(value[3], value[4], value[5]);
    high       = full_add(value[6], value[7], extra);
    units      = full_add(low[0], middle[0], high[0]);
    twos       = full_add(low[1], middle[1], high[1]);
    twos_carry = twos[0] & units[1];
    fours      = {twos[1] & twos_carry, twos[1] ^ twos_carry};
    return {fours, twos[0] ^ units[1], units[0]};
  endfunction

  always_ff @(posedge clk)
    if (rst) begin
      state       <= '0;
      previous    <= '0;
      word_errors <= '0;
      word_ones   <= '0;
    end else begin
      state       <= state_next;
      previous    <= bits;
      word_errors <= ones_of(mismatch, constant);
      word_ones   <= ones_of(bits, 1'b0);
    end

endmodule
