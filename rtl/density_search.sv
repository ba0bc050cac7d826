// Reference search of one slicer for a ones density between 40 and 60 percent.
`timescale 1ps/1ps

module density_search #(
  parameter int STEP_WORDS = 19        // words at each code
) (
  input  logic       clk,
  input  logic       rst,
  input  logic       enable,         // low returns to idle
  input  logic       start,
  input  logic [5:0] code,
  input  logic       settled,
  output logic [5:0] target,
  output logic       window_start,
  input  logic       window_done,
  input  logic [9:0] ones,           // over 16 words, 128 bits of this slicer
  output logic       done,
  output logic       failed,
  output logic [5:0] lowest,         // codes with a density inside the limits
  output logic [5:0] highest
);

  // 40 and 60 percent of 128 bits
  localparam logic [9:0] FEWEST_ONES = 10'd52;
  localparam logic [9:0] MOST_ONES = 10'd76;
  localparam logic [5:0] LAST = 6'd63;

  typedef enum logic [3:0] {
    IDLE, FIRST, SEEK_UP, SEEK_DOWN, SCAN_UP, SCAN_DOWN, TURN, CENTRE, RETURN
  } phase_t;

  phase_t     phase;
  logic       stepping;        // the scan moves on every STEP_WORDS words
  logic       downward;
  logic [4:0] dwell;
  logic [5:0] measured;        // code of the next window to finish
  logic [1:0] pending;         // windows started and not yet finished
  logic       started_inside;
  logic       too_many, too_few, in_limits, at_bottom, at_top;

  // A higher reference reads fewer ones.
  assign too_many  = ones > MOST_ONES;
  assign too_few   = ones < FEWEST_ONES;
  assign in_limits = !too_many && !too_few;
  assign at_bottom = (measured == '0);
  assign at_top    = (measured == LAST);

  // Windows still running when a scan stops would be taken by the next
  // step, so the search ends only when none is left.
  assign done = (phase == RETURN) && settled && (pending == '0);

  task automatic scan(input logic down);
    downward <= down;
    stepping <= 1'b1;
    dwell    <= '0;
  endtask

  always_ff @(posedge clk)
    if (rst || !enable) begin
      phase          <= IDLE;
      stepping       <= 1'b0;
      downward       <= 1'b0;
      dwell          <= '0;
      measured       <= '0;
      pending        <= '0;
      started_inside <= 1'b0;
      target         <= code;
      window_start   <= 1'b0;
      if (rst) begin
        failed  <= 1'b0;
        lowest  <= '0;
        highest <= '0;
      end
    end else begin
      window_start <= 1'b0;

      // SCAN
      // The code steps every STEP_WORDS words in one direction, and each
      // window counts after the words still in the pipeline, so results
      // arrive in code order while the scan goes on.
      if (stepping) begin
        if (dwell != '0)
          dwell <= dwell - 1'b1;
        else if (settled && (downward ? code != '0 : code != LAST)) begin
          target       <= downward ? code - 1'b1 : code + 1'b1;
          window_start <= 1'b1;
          dwell        <= 5'(STEP_WORDS - 1);
        end else if (settled)
          stepping <= 1'b0;
      end
      pending <= pending + 2'(window_start) - 2'(window_done);
      if (window_done)
        measured <= downward ? measured - 1'b1 : measured + 1'b1;

      // RESULTS
      case (phase)
        IDLE:
          if (start) begin
            phase        <= FIRST;
            target       <= code;
            measured     <= code;
            failed       <= 1'b0;
            window_start <= 1'b1;
          end

        // A reversal while seeking means the density jumps across both
        // limits between two codes.
        FIRST:
          if (window_done) begin
            if (in_limits) begin
              lowest         <= measured;
              highest        <= measured;
              started_inside <= 1'b1;
              if (at_bottom) begin
                phase    <= SCAN_UP;
                measured <= measured + 1'b1;
                scan(1'b0);
              end else begin
                phase    <= SCAN_DOWN;
                measured <= measured - 1'b1;
                scan(1'b1);
              end
            end else if ((too_many && at_top) || (too_few && at_bottom)) begin
              failed <= 1'b1;
              phase  <= CENTRE;
            end else begin
              if (too_many) phase <= SEEK_UP;
              else phase <= SEEK_DOWN;
              measured <= too_many ? measured + 1'b1 : measured - 1'b1;
              scan(!too_many);
            end
          end

        SEEK_UP:
          if (window_done) begin
            if (in_limits) begin
              lowest  <= measured;
              highest <= measured;
              if (at_top) phase <= CENTRE;
              else phase <= SCAN_UP;
            end else if (too_few || at_top) begin
              failed <= 1'b1;
              phase  <= CENTRE;
            end
          end

        SEEK_DOWN:
          if (window_done) begin
            if (in_limits) begin
              lowest  <= measured;
              highest <= measured;
              if (at_bottom) phase <= CENTRE;
              else phase <= SCAN_DOWN;
            end else if (too_many || at_bottom) begin
              failed <= 1'b1;
              phase  <= CENTRE;
            end
          end

        SCAN_UP:
          if (window_done) begin
            if (in_limits) highest <= measured;
            if (!in_limits || at_top) phase <= CENTRE;
          end

        // Starting inside, the scan goes down first and then up from above
        // the first code.
        SCAN_DOWN:
          if (window_done) begin
            if (in_limits) lowest <= measured;
            if ((!in_limits || at_bottom) && started_inside && highest != LAST)
              phase <= TURN;
            else if (!in_limits || at_bottom)
              phase <= CENTRE;
          end

        TURN: begin
          stepping <= 1'b0;
          target   <= highest + 1'b1;
          if (!stepping && pending == '0 && settled && code == highest + 1'b1) begin
            phase          <= SCAN_UP;
            measured       <= code;
            started_inside <= 1'b0;
            window_start   <= 1'b1;
            scan(1'b0);
            dwell          <= 5'(STEP_WORDS - 1);
          end
        end

        CENTRE: begin
          stepping <= 1'b0;
          if (!failed)
            target <= 6'((7'(lowest) + 7'(highest)) >> 1);
          else
            target <= code;
          phase <= RETURN;
        end

        default: ;
      endcase
    end

endmodule
