// Error and ones counts of one slicer over a window of words.
`timescale 1ps/1ps

module slicer_window (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,          // count after the discarded words
  input  logic [4:0]  discard_words,
  input  logic [6:0]  count_words,
  input  logic        monitor,        // keep counting errors after a window
  input  logic        clear,          // clears the error count
  input  logic [3:0]  word_errors,
  input  logic [3:0]  word_ones,
  output logic        done,           // one word after the last counted word
  output logic [15:0] errors,         // saturating
  output logic [9:0]  ones
);

  // DISCARD
  // The discard runs apart from the count, so a sweep may start the next
  // window while the words of the last one are still being counted.
  logic [4:0] delay;
  logic       first;

  assign first = (start && discard_words == '0) || (delay == 5'd1);

  always_ff @(posedge clk)
    if (rst)
      delay <= '0;
    else if (start)
      delay <= discard_words;
    else if (delay != '0)
      delay <= delay - 1'b1;

  // COUNT
  logic [6:0] remaining;
  logic       counting;

  always_ff @(posedge clk)
    if (rst) begin
      counting  <= 1'b0;
      remaining <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (first) begin
        counting  <= 1'b1;
        remaining <= count_words;
      end else if (counting) begin
        remaining <= remaining - 1'b1;
        if (remaining == 7'd1) begin
          counting <= 1'b0;
          done     <= 1'b1;
        end
      end
    end

  // SUMS
  // Both sums restart with the first counted word of a window. The error sum
  // selects its upper twelve bits by the carry out of the lower four, so the
  // long increment runs beside the short add rather than after it.
  logic [4:0]  errors_low;
  logic [12:0] errors_high_next;
  logic [15:0] errors_sum;
  logic        errors_full;

  assign errors_low       = {1'b0, errors[3:0]} + 5'(word_errors);
  assign errors_high_next = {1'b0, errors[15:4]} + 13'd1;
  assign errors_full      = errors_low[4] && errors_high_next[12];
  assign errors_sum       = {errors_low[4] ? errors_high_next[11:0] : errors[15:4], errors_low[3:0]};

  always_ff @(posedge clk)
    if (rst || clear || first) begin
      errors <= '0;
      ones   <= '0;
    end else if (counting || monitor) begin
      errors <= errors_full ? '1 : errors_sum;
      ones   <= ones + 10'(word_ones);
    end

endmodule
