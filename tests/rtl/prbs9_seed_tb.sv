// Testbench printing the reset state and the tx_d bytes of lane_logic.
`timescale 1ps/1ps

module prbs9_seed_tb;

  parameter logic [8:0] SEED = 9'h100;

  localparam int HALF_CK2 = 250;
  localparam int DIVIDER_DELAY = 20;  // ck1 lags ck2 as in the TX divider

  logic        ck2 = 1'b0;
  logic        ck1 = 1'b0;
  logic        rst = 1'b1;
  logic [23:0] outputs;
  logic        started = 1'b0;
  int          byte_count = 64;

  // CLOCKS
  always #HALF_CK2 ck2 = ~ck2;
  always @(posedge ck2) ck1 <= #DIVIDER_DELAY ~ck1;

  // DESIGN
  // The RX side stays in reset.
  lane_logic #(.SEED(SEED)) lane (
    .controls({rst, ck1, ck2, 1'b1, 1'b0, 8'h00}), .outputs(outputs)
  );

  // LOGS
  // The first byte printed is the one launched on the edge that takes the
  // low half of the first word.
  always @(posedge ck2)
    if (!rst && !lane.serializer.phase)
      started = 1'b1;

  always @(negedge ck2)
    if (started && byte_count > 0) begin
      $display("byte %02h", outputs[23:16]);
      byte_count--;
    end

  initial begin
    void'($value$plusargs("bytes=%d", byte_count));
    repeat (4) @(posedge ck1);
    $display("state %03h", lane.generator.state);
    #100 rst = 1'b0;
    wait (byte_count == 0);
    $finish;
  end

endmodule
