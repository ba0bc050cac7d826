// Testbench of ser16to8 looped back into des8to16.
`timescale 1ps/1ps

module loopback_tb;

  localparam int HALF_CK2 = 250;
  localparam int DIVIDER_DELAY = 20;  // ck1 lags ck2 as in the TX divider
  localparam int LINE_DELAY = 180;

  logic        ck2 = 1'b0;
  logic        ck1 = 1'b0;
  logic        rx_ck2;
  logic        rst = 1'b1;
  logic [3:0]  slip = '0;
  logic [15:0] source_word;
  logic [7:0]  tx_byte;
  logic [7:0]  rx_byte;
  logic [15:0] rx_word;
  logic        rx_valid;
  int          word_count = 80;

  // CLOCKS
  always #HALF_CK2 ck2 = ~ck2;
  always @(posedge ck2) ck1 <= #DIVIDER_DELAY ~ck1;
  assign #LINE_DELAY rx_byte = tx_byte;
  assign rx_ck2 = ck2;

  // DESIGN
  prbs9_gen generator (.clk(ck1), .rst(rst), .word(source_word));

  ser16to8 serializer (
    .ck2(ck2), .ck1(ck1), .rst(rst), .word(source_word), .byte_out(tx_byte)
  );

  des8to16 deserializer (
    .ck2(rx_ck2), .rst(rst), .slip(slip), .byte_in(rx_byte),
    .word(rx_word), .word_valid(rx_valid)
  );

  // LOGS
  always @(posedge ck2)
    if (!rst && !serializer.phase)
      $display("sent %04h", serializer.word_held);

  always @(negedge rx_ck2)
    if (rx_valid)
      $display("received %04h", rx_word);

  initial begin
    void'($value$plusargs("slip=%d", slip));
    void'($value$plusargs("words=%d", word_count));
    repeat (4) @(posedge ck1);
    #100 rst = 1'b0;
    repeat (word_count) @(posedge ck1);
    $finish;
  end

endmodule
