// Testbench printing the words of prbs9_gen after reset.
`timescale 1ps/1ps

module prbs9_gen_tb;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic [15:0] word;
  int          word_count = 64;

  prbs9_gen generator (.clk(clk), .rst(rst), .word(word));

  always #500 clk = ~clk;

  initial begin
    void'($value$plusargs("words=%d", word_count));
    repeat (3) @(posedge clk);
    rst <= 1'b0;
    @(posedge clk);
    repeat (word_count) begin
      $display("word %04h", word);
      @(posedge clk);
    end
    $finish;
  end

endmodule
