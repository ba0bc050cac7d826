// Transmit and receive logic of the lane in one d_cosim instance.
`timescale 1ps/1ps

module lane_logic #(
  parameter int SLIP = 0,               // bit slip of des8to16, set at build time
  parameter logic [8:0] SEED = 9'h100,  // reset state of the PRBS9 generator
  parameter int TX_CK2_INSERTION = 0,   // clock tree insertion delays in ps, set at build time
  parameter int TX_CK1_INSERTION = 0,
  parameter int RX_CK2_INSERTION = 0
) (
  input  logic [12:0] controls,  // {tx_rst, tx_ck1, tx_ck2, rx_rst, rx_ck2, rx_d[7:0]}, deck lists tx_rst first
  output logic [23:0] outputs    // {tx_d[7:0], word[15:0]}, deck lists tx_d7 first
);

  // INPUT LEVELS
  // adc_bridge reports an unknown level on every edge, and a clock that
  // goes 0, x, 1 would clock every flop twice. Each bit keeps its last
  // known level instead, starting with both resets asserted.
  logic [12:0] known = 13'b1_0010_0000_0000;
  logic [12:0] update;

  always @(controls) begin
    update = known;
    for (int i = 0; i < 13; i++)
      if (controls[i] === 1'b0 || controls[i] === 1'b1)
        update[i] = controls[i];
    known = update;
  end

  logic       tx_rst, tx_ck1, tx_ck2, rx_rst, rx_ck2;
  logic [7:0] rx_d;
  assign {tx_rst, tx_ck1, tx_ck2, rx_rst, rx_ck2, rx_d} = known;

  // CLOCK TREES
  // The flops see each port clock behind the insertion delay of its routed
  // tree. Transport delays keep every edge.
  logic tx_ck2_tree = 1'b0;
  logic tx_ck1_tree = 1'b0;
  logic rx_ck2_tree = 1'b0;

  always @(tx_ck2) tx_ck2_tree <= #(TX_CK2_INSERTION) tx_ck2;
  always @(tx_ck1) tx_ck1_tree <= #(TX_CK1_INSERTION) tx_ck1;
  always @(rx_ck2) rx_ck2_tree <= #(RX_CK2_INSERTION) rx_ck2;

  // TRANSMIT
  logic [15:0] tx_word;
  logic [7:0]  tx_d;

  prbs9_gen #(.SEED(SEED)) generator (.clk(tx_ck1_tree), .rst(tx_rst), .word(tx_word));

  // ser16to8 also samples ck1 as data on ck2. In the routed logic that sample
  // is a path from the tx_ck1 port, held past the ck2 tree edge, so it takes
  // the level from before the tx_ck2 edge. The tree copy of ck1 gives the
  // same level here while its edges trail the ck2 tree edge, which the lane
  // checks with the simulated divider delay.
  ser16to8 serializer (
    .ck2(tx_ck2_tree), .ck1(tx_ck1_tree), .rst(tx_rst), .word(tx_word), .byte_out(tx_d)
  );

  // RECEIVE
  logic [15:0] word;
  logic        word_valid;

  des8to16 deserializer (
    .ck2(rx_ck2_tree), .rst(rx_rst), .slip(4'(SLIP)), .byte_in(rx_d),
    .word(word), .word_valid(word_valid)
  );

  assign outputs = {tx_d, word};

  // LOGS
  int byte_file, sent_file, received_file;

  initial begin
    byte_file = $fopen("tx_bytes.txt", "w");
    sent_file = $fopen("sent_words.txt", "w");
    received_file = $fopen("received_words.txt", "w");
    if (byte_file == 0 || sent_file == 0 || received_file == 0)
      $fatal(1, "cannot open the logs");
  end

  // Each byte is logged with the tree edge of tx_ck2 that launched it, once
  // it is stable on the falling edge.
  longint byte_time;

  always @(posedge tx_ck2_tree)
    byte_time = $time;

  always @(negedge tx_ck2_tree)
    if (byte_time > 0) begin
      $fdisplay(byte_file, "%0d %02h", byte_time, tx_d);
      $fflush(byte_file);
    end

  always @(posedge tx_ck2_tree)
    if (!tx_rst && !serializer.phase) begin
      $fdisplay(sent_file, "%0d %04h", $time, serializer.word_held);
      $fflush(sent_file);
    end

  // word_valid rises with each new word and falls one ck2 period later,
  // whichever ck2 edge des8to16 uses. The word is read at the fall, when
  // it is stable, and logged with the time of the rise.
  longint word_time;

  always @(posedge word_valid)
    word_time = $time;

  always @(negedge word_valid)
    if (!rx_rst) begin
      $fdisplay(received_file, "%0d %04h", word_time, word);
      $fflush(received_file);
    end

endmodule
