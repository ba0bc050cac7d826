// Transmit logic: PRBS9 or the fixed word, serialised to bytes.
`timescale 1ps/1ps

module tx_logic #(
  parameter logic [15:0] FIXED_WORD = 16'hDA94
) (
  input  logic       tx_ck2,
  input  logic       tx_ck1,
  input  logic       tx_rst,
  input  logic       fixed_request,   // from the RX domain
  output logic [7:0] tx_d
);

  logic [15:0] prbs_word;
  logic [15:0] word;
  logic        fixed;

  prbs9_gen generator (.clk(tx_ck1), .rst(tx_rst), .word(prbs_word));

  synchroniser fixed_sync (
    .clk(tx_ck1), .rst(tx_rst), .level_in(fixed_request), .level_out(fixed)
  );

  // The generator keeps running while the fixed word is sent.
  assign word = fixed ? FIXED_WORD : prbs_word;

  ser16to8 serializer (
    .ck2(tx_ck2), .ck1(tx_ck1), .rst(tx_rst), .word(word), .byte_out(tx_d)
  );

endmodule
