// Pulse on the RX divider reset, made and released in the TX domain.
`timescale 1ps/1ps

module divider_reset #(
  parameter int PULSE_WORDS = 4,
  parameter int SETTLE_WORDS = 4
) (
  input  logic clk,          // tx_ck1
  input  logic rst,
  input  logic request,      // from the RX domain
  output logic rx_div_rst,
  output logic acknowledge   // to the RX domain
);

  typedef enum logic [1:0] {IDLE, PULSE, SETTLE, ANSWER} state_t;

  state_t     state;
  logic [3:0] remaining;
  logic       request_synced;

  synchroniser request_sync (
    .clk(clk), .rst(rst), .level_in(request), .level_out(request_synced)
  );

  // HANDSHAKE
  // The RX clocks stop while rx_div_rst is high, so the acknowledge is
  // raised only after the RX divider has run again for a few words, and it
  // falls when the request does.
  always_ff @(posedge clk)
    if (rst) begin
      state       <= IDLE;
      remaining   <= '0;
      rx_div_rst  <= 1'b0;
      acknowledge <= 1'b0;
    end else
      case (state)
        IDLE:
          if (request_synced) begin
            rx_div_rst <= 1'b1;
            remaining  <= 4'(PULSE_WORDS - 1);
            state      <= PULSE;
          end
        PULSE:
          if (remaining == '0) begin
            rx_div_rst <= 1'b0;
            remaining  <= 4'(SETTLE_WORDS - 1);
            state      <= SETTLE;
          end else
            remaining <= remaining - 1'b1;
        SETTLE:
          if (remaining == '0) begin
            acknowledge <= 1'b1;
            state       <= ANSWER;
          end else
            remaining <= remaining - 1'b1;
        ANSWER:
          if (!request_synced) begin
            acknowledge <= 1'b0;
            state       <= IDLE;
          end
      endcase

endmodule
