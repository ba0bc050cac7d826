// Testbench flagging any unknown output of the lane logic after reset.
`timescale 1ps/1ps

module reset_tb;

  logic        ck2 = 1'b0;
  logic        ck1 = 1'b0;
  logic        rst = 1'b1;
  logic [3:0]  slip = 4'd5;
  logic [15:0] source_word;
  logic [7:0]  tx_byte;
  logic [15:0] rx_word;
  logic        rx_valid;
  logic        skip_reset = 1'b0;
  int          unknown_count = 0;
  int          checked_cycles = 0;

  always #250 ck2 = ~ck2;
  always @(posedge ck2) ck1 <= #20 ~ck1;

  prbs9_gen generator (.clk(ck1), .rst(rst), .word(source_word));

  ser16to8 serializer (
    .ck2(ck2), .ck1(ck1), .rst(rst), .word(source_word), .byte_out(tx_byte)
  );

  des8to16 deserializer (
    .ck2(ck2), .rst(rst), .slip(slip), .byte_in(tx_byte),
    .word(rx_word), .word_valid(rx_valid)
  );

  // CHECK
  task automatic check(input string name, input logic [15:0] value, input int width);
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) begin
        $display("unknown %s[%0d] at %0t", name, i, $time);
        unknown_count++;
      end
  endtask

  always @(negedge ck2)
    if (!rst) begin
      check("prbs9_gen.word", source_word, 16);
      check("ser16to8.byte_out", {8'h00, tx_byte}, 8);
      check("des8to16.word", rx_word, 16);
      check("des8to16.word_valid", {15'h0000, rx_valid}, 1);
      checked_cycles++;
    end

  initial begin
    skip_reset = $test$plusargs("skip_reset");
    if (skip_reset)
      rst = 1'b0;
    repeat (4) @(posedge ck1);
    #100 rst = 1'b0;
    repeat (40) @(posedge ck2);
    $display("checked cycles %0d", checked_cycles);
    $display("unknown outputs %0d", unknown_count);
    $finish;
  end

endmodule
