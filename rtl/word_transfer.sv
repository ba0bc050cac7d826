// Hands the received word from rx_ck2 to rx_ck1 away from both clock edges.
`timescale 1ps/1ps

module word_transfer (
  input  logic        ck2,
  input  logic        ck1,
  input  logic        rst,
  input  logic [15:0] word_in,
  output logic [15:0] word_out
);

  // ck1 is sampled as data, as in ser16to8. It toggles just after each
  // rising edge of ck2, so when the previous sample is low, ck1 falls at
  // this edge. The word is loaded there, half a word period away from the
  // rising edges of ck1 that read it, whatever the phase of des8to16.
  logic ck1_before;

  always_ff @(posedge ck2)
    if (rst) begin
      ck1_before <= 1'b1;
      word_out   <= '0;
    end else begin
      ck1_before <= ck1;
      if (!ck1_before)
        word_out <= word_in;
    end

endmodule
