// Transmit logic of the lane, wrapped for d_cosim.
`timescale 1ps/1ps

module lane_tx (
  input  logic [2:0] controls,  // {rst, ck1, ck2}, so the deck lists rst ck1 ck2
  output logic [7:0] tx_d       // the deck lists tx_d7 first
);

  // INPUT LEVELS
  // adc_bridge reports an unknown level on every edge, and a clock that
  // goes 0, x, 1 would clock every flop twice. Each bit keeps its last
  // known level instead.
  logic [2:0] known = 3'b100;
  logic [2:0] update;

  always @(controls) begin
    update = known;
    for (int i = 0; i < 3; i++)
      if (controls[i] === 1'b0 || controls[i] === 1'b1)
        update[i] = controls[i];
    known = update;
  end

  logic ck2, ck1, rst;
  assign {rst, ck1, ck2} = known;

  // LOGIC
  logic [15:0] word;

  prbs9_gen generator (.clk(ck1), .rst(rst), .word(word));

  ser16to8 serializer (
    .ck2(ck2), .ck1(ck1), .rst(rst), .word(word), .byte_out(tx_d)
  );

  // SENT WORDS
  // A word is logged at the ck2 edge that launches its low byte.
  int log_file;

  initial begin
    log_file = $fopen("sent_words.txt", "w");
    if (log_file == 0)
      $fatal(1, "cannot open sent_words.txt");
  end

  always @(posedge ck2)
    if (!rst && !serializer.phase) begin
      $fdisplay(log_file, "%0d %04h", $time, serializer.word_held);
      $fflush(log_file);
    end

endmodule
