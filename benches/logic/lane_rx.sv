// Receive logic of the lane, wrapped for d_cosim.
`timescale 1ps/1ps

module lane_rx (
  input  logic [9:0]  controls,  // {rst, ck2, rx_d[7:0]}, so the deck lists rst ck2 rx_d7 ... rx_d0
  output logic [15:0] word       // the deck lists word15 first
);

  // INPUT LEVELS
  // adc_bridge reports an unknown level on every edge, and a clock that
  // goes 0, x, 1 would clock every flop twice. Each bit keeps its last
  // known level instead.
  logic [9:0] known = 10'b10_0000_0000;
  logic [9:0] update;

  always @(controls) begin
    update = known;
    for (int i = 0; i < 10; i++)
      if (controls[i] === 1'b0 || controls[i] === 1'b1)
        update[i] = controls[i];
    known = update;
  end

  logic       ck2, rst;
  logic [7:0] rx_d;
  assign {rst, ck2, rx_d} = known;

  // LOGIC
  // The lane aligns its own comparison, so the slip stays at zero.
  logic word_valid;

  des8to16 deserializer (
    .ck2(ck2), .rst(rst), .slip(4'd0), .byte_in(rx_d),
    .word(word), .word_valid(word_valid)
  );

  // RECEIVED WORDS
  // A word is logged half a ck2 period after it appears, with the time of
  // the ck2 edge that made it.
  int      log_file;
  longint  update_time;

  initial begin
    log_file = $fopen("received_words.txt", "w");
    if (log_file == 0)
      $fatal(1, "cannot open received_words.txt");
  end

  always @(posedge ck2)
    if (!rst && deserializer.phase)
      update_time = $time;

  always @(negedge ck2)
    if (word_valid) begin
      $fdisplay(log_file, "%0d %04h", update_time, word);
      $fflush(log_file);
    end

endmodule
