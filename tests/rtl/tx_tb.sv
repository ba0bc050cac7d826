// Testbench of tx_logic switching from PRBS9 to the fixed word and back.
`timescale 1ps/1ps

module tx_tb;

  logic       ck2 = 1'b0;
  logic       ck1 = 1'b0;
  logic       rst = 1'b1;
  logic       fixed_request = 1'b0;
  logic [7:0] tx_d;

  always #250 ck2 = ~ck2;
  always @(posedge ck2) ck1 <= #20 ~ck1;

  tx_logic transmit (
    .tx_ck2(ck2), .tx_ck1(ck1), .tx_rst(rst), .fixed_request(fixed_request), .tx_d(tx_d)
  );

  // A word is logged at the ck2 edge that launches its low byte.
  always @(posedge ck2)
    if (!rst && !transmit.serializer.phase)
      $display("sent %04h", transmit.serializer.word_held);

  initial begin
    repeat (4) @(posedge ck1);
    #100 rst = 1'b0;
    repeat (12) @(posedge ck1);
    #333 fixed_request = 1'b1;
    repeat (20) @(posedge ck1);
    #333 fixed_request = 1'b0;
    repeat (20) @(posedge ck1);
    $finish;
  end

endmodule
