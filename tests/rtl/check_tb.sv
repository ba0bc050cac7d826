// Testbench of two prbs9_check instances fed with the slicer bits of a PRBS9 stream.
`timescale 1ps/1ps

module check_tb;

  localparam int WORDS = 120;
  localparam int STREAM_BITS = 16 * (WORDS + 2);

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic free_run = 1'b0;
  logic [7:0] bits_a, bits_b;
  logic [3:0] errors_a, errors_b, ones_a, ones_b;

  always #500 clk = ~clk;

  prbs9_check check_a (
    .clk(clk), .rst(rst), .bits(bits_a), .free_run(free_run),
    .word_errors(errors_a), .word_ones(ones_a)
  );

  prbs9_check check_b (
    .clk(clk), .rst(rst), .bits(bits_b), .free_run(free_run),
    .word_errors(errors_b), .word_ones(ones_b)
  );

  // STREAM
  // Serial PRBS9 by its recurrence b[n + 9] = b[n + 4] ^ b[n]; word k holds
  // bits 16 k + offset onward, and slicer A takes its even bits.
  logic stream [STREAM_BITS];
  int   offset = 0;
  int   error_period = 0;      // flip one bit every error_period words
  int   error_bit = 0;         // word bit flipped, even for A and odd for B
  int   first_error_word = 20;
  int   free_run_word = -1;    // word from which the checkers run free
  int   stuck_a = -1;          // 0 or 1 holds slicer A at that level
  int   zero_words = 0;        // words of zeros before PRBS9
  int   injected = 0;

  initial begin
    logic [15:0] word;
    void'($value$plusargs("offset=%d", offset));
    void'($value$plusargs("error_period=%d", error_period));
    void'($value$plusargs("error_bit=%d", error_bit));
    void'($value$plusargs("free_run_word=%d", free_run_word));
    void'($value$plusargs("stuck_a=%d", stuck_a));
    void'($value$plusargs("zero_words=%d", zero_words));

    for (int n = 0; n < 9; n++)
      stream[n] = (n == 0);
    for (int n = 9; n < STREAM_BITS; n++)
      stream[n] = stream[n - 5] ^ stream[n - 9];

    bits_a = '0;
    bits_b = '0;
    repeat (3) @(posedge clk);
    rst <= 1'b0;
    for (int k = 0; k < WORDS; k++) begin
      for (int i = 0; i < 16; i++)
        word[i] = (k < zero_words) ? 1'b0 : stream[16 * k + offset + i];
      if (error_period > 0 && k >= first_error_word && (k - first_error_word) % error_period == 0) begin
        word[error_bit] = ~word[error_bit];
        injected++;
      end
      for (int j = 0; j < 8; j++) begin
        bits_a[j] = (stuck_a >= 0) ? 1'(stuck_a) : word[2 * j];
        bits_b[j] = word[2 * j + 1];
      end
      free_run <= (free_run_word >= 0 && k >= free_run_word);
      @(posedge clk);
      #1 $display("word %0d errors_a %0d errors_b %0d ones_a %0d ones_b %0d",
                  k, errors_a, errors_b, ones_a, ones_b);
    end
    $display("injected %0d", injected);
    $finish;
  end

endmodule
