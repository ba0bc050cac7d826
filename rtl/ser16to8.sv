// Serializer from the 16-bit word at 1 GHz to bytes at 2 GHz.
`timescale 1ps/1ps

module ser16to8 (
  input  logic        ck2,
  input  logic        ck1,
  input  logic        rst,
  input  logic [15:0] word,
  output logic [7:0]  byte_out
);

  // WORD REGISTER
  logic [15:0] word_held;

  always_ff @(posedge ck1)
    if (rst)
      word_held <= '0;
    else
      word_held <= word;

  // BYTE SELECT
  // ck1 is sampled as data. It is launched by a ck2 rising edge in the TX
  // divider, so this is an ordinary same-clock path, and phase low marks
  // the ck2 edge at which ck1 falls. That edge lies half a word period away
  // from both updates of word_held, whichever ck2 edge releases reset.
  // ck1 must lag ck2, as the divider makes it do, because edges that
  // coincide make the sampled phase ambiguous.
  logic       phase;
  logic [7:0] upper_half;

  always_ff @(posedge ck2)
    if (rst) begin
      phase      <= 1'b1;
      upper_half <= '0;
      byte_out   <= '0;
    end else begin
      phase <= ck1;
      if (!phase) begin
        byte_out   <= word_held[7:0];
        upper_half <= word_held[15:8];
      end else begin
        byte_out <= upper_half;
      end
    end

endmodule
