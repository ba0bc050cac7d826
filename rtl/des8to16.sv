// Deserializer from bytes at 2 GHz to 16-bit words, with a bit slip.
`timescale 1ps/1ps

module des8to16 (
  input  logic        ck2,
  input  logic        rst,
  input  logic [3:0]  slip,
  input  logic [7:0]  byte_in,
  output logic [15:0] word,
  output logic        word_valid
);

  // CAPTURE
  // rx_d changes shortly after the rising edge of ck2, so the byte is taken
  // on the falling edge, half a period away from that change. Its reset is
  // the one sampled on the rising edge before, so the reset port reaches
  // flops on rising edges only. For a release just before a rising edge, as
  // the divider release rule makes it, the captures are unchanged.
  logic [7:0] byte_captured;
  logic       capture_rst;

  always_ff @(posedge ck2)
    capture_rst <= rst;

  always_ff @(negedge ck2)
    if (capture_rst)
      byte_captured <= '0;
    else
      byte_captured <= byte_in;

  // HISTORY
  // Bit 0 is the oldest received bit. The newest byte enters at the top
  // with its bit 0, the earliest in time, below its bit 7.
  logic [31:0] history;
  logic        phase;

  // SLIP
  // The slip comes from rx_ck1 logic. It is taken into a ck2 flop first and
  // decoded to one-hot on the next edge, so that the rx_ck1 tree delay only
  // meets a flop-to-flop path and each select bit drives only 16 gates.
  // Word bit i is history bit slip + i.
  logic [3:0]  slip_used;
  logic [15:0] slip_select;
  logic [15:0] slipped;

  always_comb
    for (int i = 0; i < 16; i++)
      slipped[i] = |(slip_select & history[i +: 16]);

  always_ff @(posedge ck2)
    if (rst) begin
      history     <= '0;
      phase       <= 1'b0;
      slip_used   <= '0;
      slip_select <= 16'd1;
      word        <= '0;
      word_valid  <= 1'b0;
    end else begin
      history     <= {byte_captured, history[31:8]};
      phase       <= ~phase;
      slip_used   <= slip;
      slip_select <= 16'd1 << slip_used;
      word_valid  <= phase;
      if (phase)
        word <= slipped;
    end

endmodule
