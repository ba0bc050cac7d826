// Sweep of every code, keeping the middle of the longest clean run.
`timescale 1ps/1ps

module code_sweep #(
  parameter int WIDTH = 7,
  parameter int LAST = 80,
  parameter int STEP_WORDS = 19,       // words at each code
  parameter bit CENTRE_CUT = 1'b0      // centre a cut run on the peer's length
) (
  input  logic             clk,
  input  logic             rst,
  input  logic             enable,        // low returns to idle
  input  logic             start,
  input  logic [WIDTH-1:0] code,
  input  logic             settled,
  output logic [WIDTH-1:0] target,
  output logic             window_start,
  input  logic             window_done,
  input  logic             clean,         // no error in the window
  input  logic [WIDTH-1:0] margin,        // clean codes needed on each side
  output logic             done,
  output logic             failed,        // no clean code
  output logic             margin_ok,
  output logic             at_end,        // the run touches an end of the sweep
  output logic [WIDTH-1:0] run_first,     // lowest code of the run
  output logic [WIDTH:0]   run_length,
  output logic             measured_all,  // run_first and run_length are final
  input  logic             peer_measured,
  input  logic [WIDTH:0]   peer_length
);

  localparam logic [WIDTH-1:0] LAST_CODE = WIDTH'(LAST);

  typedef enum logic [2:0] {IDLE, WALK, SWEEP, CHOOSE, PAIR, RESULT, RETURN, FINISHED} state_t;

  state_t           state;
  logic             downward;      // sweep from the top code
  logic [4:0]       dwell;         // words left at the present code
  logic             stepping;      // codes still to be stepped through
  logic [WIDTH-1:0] measured;      // code of the next window to finish
  logic [WIDTH-1:0] run_start;     // code where the present run began
  logic [WIDTH:0]   length;        // length of the present run
  logic [WIDTH-1:0] best_start;    // first code of the best run in sweep order
  logic [WIDTH-1:0] run_last;      // highest code of the run
  logic [WIDTH-1:0] half_length;   // half the run, rounded down
  logic [WIDTH-1:0] middle;
  logic [WIDTH-1:0] half_peer;     // half the peer's run, rounded down
  logic             cut_low;       // centre from the top of a run cut at code 0
  logic             cut_high;      // centre from the bottom of a run cut at LAST
  logic [WIDTH-1:0] centre;

  assign done = (state == FINISHED);
  assign measured_all = (state == PAIR) || (state == RESULT) || (state == RETURN)
                        || (state == FINISHED);

  // SWEEP
  // The code steps every STEP_WORDS words whatever the results, and each
  // window counts after the words still in the pipeline, so the count of
  // one code overlaps the discard of the next. The sweep starts from the
  // nearer end, so the walk there is at most half the range.
  always_ff @(posedge clk)
    if (rst || !enable) begin
      state        <= IDLE;
      target       <= code;
      window_start <= 1'b0;
      downward     <= 1'b0;
      dwell        <= '0;
      stepping     <= 1'b0;
      measured     <= '0;
      run_start    <= '0;
      length       <= '0;
      best_start   <= '0;
      run_last     <= '0;
      half_length  <= '0;
      middle       <= '0;
      if (rst) begin
        failed     <= 1'b0;
        margin_ok  <= 1'b0;
        at_end     <= 1'b0;
        run_first  <= '0;
        run_length <= '0;
      end
    end else begin
      window_start <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            downward   <= (code > LAST_CODE / 2);
            target     <= (code > LAST_CODE / 2) ? LAST_CODE : '0;
            measured   <= (code > LAST_CODE / 2) ? LAST_CODE : '0;
            length     <= '0;
            run_length <= '0;
            failed     <= 1'b0;
            margin_ok  <= 1'b0;
            at_end     <= 1'b0;
            state      <= WALK;
          end

        WALK:
          if (settled) begin
            window_start <= 1'b1;
            dwell        <= 5'(STEP_WORDS - 1);
            stepping     <= 1'b1;
            state        <= SWEEP;
          end

        SWEEP: begin
          if (stepping) begin
            if (dwell != '0)
              dwell <= dwell - 1'b1;
            else if (code == (downward ? '0 : LAST_CODE))
              stepping <= 1'b0;
            else begin
              target       <= downward ? code - 1'b1 : code + 1'b1;
              window_start <= 1'b1;
              dwell        <= 5'(STEP_WORDS - 1);
            end
          end

          if (window_done) begin
            if (clean) begin
              if (length == '0) run_start <= measured;
              length <= length + 1'b1;
              if (length + 1'b1 > run_length) begin
                run_length <= length + 1'b1;
                best_start <= (length == '0) ? measured : run_start;
              end
            end else
              length <= '0;
            if (measured == (downward ? '0 : LAST_CODE))
              state <= CHOOSE;
            else
              measured <= downward ? measured - 1'b1 : measured + 1'b1;
          end
        end

        // A run is kept by its observed length even where it touches an end.
        CHOOSE: begin
          run_first   <= downward ? best_start - WIDTH'(run_length - 1'b1) : best_start;
          run_last    <= downward ? best_start : best_start + WIDTH'(run_length - 1'b1);
          half_length <= WIDTH'((run_length - 1'b1) >> 1);
          state       <= PAIR;
        end

        // The peer's sweep may still be counting its last codes. The middle
        // is registered here and the flags in RESULT, because the whole
        // choice does not fit one rx_ck1 cycle.
        PAIR: begin
          middle <= centre;
          if (!CENTRE_CUT || peer_measured)
            state <= RESULT;
        end

        RESULT: begin
          if (run_length != '0)
            target <= middle;
          failed    <= (run_length == '0);
          margin_ok <= (run_length != '0) && (middle - run_first >= margin)
                       && (run_last - middle >= margin);
          at_end    <= (run_length != '0) && (run_first == '0 || run_last == LAST_CODE);
          state     <= RETURN;
        end

        RETURN:
          if (settled)
            state <= FINISHED;

        default: ;
      endcase
    end

  // CENTRE
  // A run cut by one end of the ladder is centred half the eye height from its inner
  // edge. Both slicers see the same eye, so the longer of the two runs gives that
  // height; with both runs cut it is a lower bound.
  assign half_peer = WIDTH'((peer_length - 1'b1) >> 1);
  assign cut_low   = CENTRE_CUT && peer_length > run_length && run_first == '0
                     && run_last != LAST_CODE;
  assign cut_high  = CENTRE_CUT && peer_length > run_length && run_last == LAST_CODE
                     && run_first != '0;

  always_comb
    if (cut_low)
      centre = (run_last > half_peer) ? run_last - half_peer : '0;
    else if (cut_high)
      centre = (LAST_CODE - run_first > half_peer) ? run_first + half_peer : LAST_CODE;
    else
      centre = run_first + half_length;

endmodule
