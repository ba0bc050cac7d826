// Reference search of one slicer for a ones density between 40 and 60 percent.
`timescale 1ps/1ps

module density_search #(
  parameter int STEP_WORDS = 19,       // words at each measured code
  parameter int STRIDE = 4             // codes between measured codes of a coarse scan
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
  output logic [5:0] lowest,         // measured codes with a density inside the limits
  output logic [5:0] highest
);

  // 40 and 60 percent of 128 bits
  localparam logic [9:0] FEWEST_ONES = 10'd52;
  localparam logic [9:0] MOST_ONES = 10'd76;
  localparam logic [5:0] LAST = 6'd63;

  typedef enum logic [3:0] {
    IDLE, FIRST, SEEK_UP, SEEK_DOWN, SCAN_UP, SCAN_DOWN, FINE, TURN, CENTRE, RETURN
  } phase_t;

  phase_t     phase;
  logic       stepping;        // the scan moves on after STEP_WORDS words at each code
  logic       walking;         // on the way to the next measured code
  logic       downward;
  logic       fine;            // one code at a time
  logic [5:0] end_code;        // last code of the present scan
  logic [4:0] dwell;
  logic [5:0] measured;        // code of the next window to finish
  logic [5:0] previous;        // code of the window before it
  logic [1:0] pending;         // windows started and not yet finished
  logic       started_inside;
  logic       found;           // a code inside the limits in the fine scan
  logic       resume_down;     // scan that TURN starts
  logic       resume_fine;
  logic [5:0] resume_code;
  logic [5:0] resume_end;
  phase_t     resume_phase;
  logic       too_many, too_few, in_limits, at_end;
  logic [5:0] next_code, remaining;

  // A higher reference reads fewer ones.
  assign too_many  = ones > MOST_ONES;
  assign too_few   = ones < FEWEST_ONES;
  assign in_limits = !too_many && !too_few;
  assign at_end    = (measured == end_code);

  // Windows still running when a scan stops would be taken by the next
  // step, so the search ends only when none is left.
  assign done = (phase == RETURN) && settled && (pending == '0);

  // NEXT CODE
  // A coarse scan measures every STRIDE-th code and the end of the range.
  // A fine scan stops at its own last code and never reaches the clamp.
  function automatic logic [5:0] advance(input logic [5:0] from, input logic down,
                                         input logic single);
    logic [5:0] stride;
    stride = single ? 6'd1 : 6'(STRIDE);
    if (down)
      return (from < stride) ? '0 : from - stride;
    else
      return (from > LAST - stride) ? LAST : from + stride;
  endfunction

  assign next_code = advance(code, downward, fine);
  assign remaining = downward ? code - target : target - code;

  task automatic scan(input logic down, input logic single, input logic [5:0] last);
    downward <= down;
    fine     <= single;
    end_code <= last;
    stepping <= 1'b1;
    walking  <= 1'b0;
    dwell    <= '0;
  endtask

  task automatic resume(input logic [5:0] from, input logic down, input logic single,
                        input logic [5:0] last, input phase_t next_phase);
    stepping     <= 1'b0;
    walking      <= 1'b0;
    resume_code  <= from;
    resume_down  <= down;
    resume_fine  <= single;
    resume_end   <= last;
    resume_phase <= next_phase;
    phase        <= TURN;
  endtask

  task automatic give_up;
    stepping <= 1'b0;
    walking  <= 1'b0;
    failed   <= 1'b1;
    phase    <= CENTRE;
  endtask

  task automatic finish;
    stepping <= 1'b0;
    walking  <= 1'b0;
    phase    <= CENTRE;
  endtask

  always_ff @(posedge clk)
    if (rst || !enable) begin
      phase          <= IDLE;
      stepping       <= 1'b0;
      walking        <= 1'b0;
      downward       <= 1'b0;
      fine           <= 1'b0;
      end_code       <= '0;
      dwell          <= '0;
      measured       <= '0;
      previous       <= '0;
      pending        <= '0;
      started_inside <= 1'b0;
      found          <= 1'b0;
      resume_down    <= 1'b0;
      resume_fine    <= 1'b0;
      resume_code    <= '0;
      resume_end     <= '0;
      resume_phase   <= IDLE;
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
      // After STEP_WORDS words at a code the code walks one step per word to
      // the next measured code. The window starts on the word the code
      // arrives, or one word later after a single step, so each window
      // counts after the words still in the pipeline and results arrive in
      // code order while the scan goes on.
      if (stepping) begin
        if (dwell != '0)
          dwell <= dwell - 1'b1;
        else if (walking) begin
          if (remaining <= 6'd2) begin
            window_start <= 1'b1;
            walking      <= 1'b0;
            dwell        <= 5'(STEP_WORDS - 1);
          end
        end else if (settled && code != end_code) begin
          target  <= next_code;
          walking <= 1'b1;
        end else if (settled)
          stepping <= 1'b0;
      end
      pending <= pending + 2'(window_start) - 2'(window_done);
      if (window_done) begin
        previous <= measured;
        measured <= advance(measured, downward, fine);
      end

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

        FIRST:
          if (window_done) begin
            if (in_limits) begin
              lowest         <= measured;
              highest        <= measured;
              started_inside <= 1'b1;
              if (measured == '0) begin
                phase    <= SCAN_UP;
                measured <= advance(measured, 1'b0, 1'b0);
                scan(1'b0, 1'b0, LAST);
              end else begin
                phase    <= SCAN_DOWN;
                measured <= advance(measured, 1'b1, 1'b0);
                scan(1'b1, 1'b0, '0);
              end
            end else if ((too_many && measured == LAST) || (too_few && measured == '0))
              give_up();
            else begin
              if (too_many) phase <= SEEK_UP;
              else phase <= SEEK_DOWN;
              measured <= too_many ? advance(measured, 1'b0, 1'b0)
                                   : advance(measured, 1'b1, 1'b0);
              scan(!too_many, 1'b0, too_many ? LAST : '0);
            end
          end

        // A seek that crosses both limits between two measured codes scans
        // the codes between them one by one, down after seeking up and up
        // after seeking down.
        SEEK_UP:
          if (window_done) begin
            if (in_limits) begin
              lowest  <= measured;
              highest <= measured;
              if (at_end) finish();
              else phase <= SCAN_UP;
            end else if (too_few && measured > previous + 1'b1)
              resume(measured - 1'b1, 1'b1, 1'b1, previous + 1'b1, FINE);
            else if (too_few || at_end)
              give_up();
          end

        SEEK_DOWN:
          if (window_done) begin
            if (in_limits) begin
              lowest  <= measured;
              highest <= measured;
              if (at_end) finish();
              else phase <= SCAN_DOWN;
            end else if (too_many && measured + 1'b1 < previous)
              resume(measured + 1'b1, 1'b0, 1'b1, previous - 1'b1, FINE);
            else if (too_many || at_end)
              give_up();
          end

        SCAN_UP:
          if (window_done) begin
            if (in_limits) highest <= measured;
            if (!in_limits || at_end) finish();
          end

        // Starting inside, the scan goes down first and then up from above
        // the first code.
        SCAN_DOWN:
          if (window_done) begin
            if (in_limits) lowest <= measured;
            if ((!in_limits || at_end) && started_inside && highest != LAST)
              resume(advance(highest, 1'b0, 1'b0), 1'b0, 1'b0, LAST, SCAN_UP);
            else if (!in_limits || at_end)
              finish();
          end

        FINE:
          if (window_done) begin
            if (in_limits) begin
              found <= 1'b1;
              if (!found || downward) lowest <= measured;
              if (!found || !downward) highest <= measured;
            end
            if (at_end) begin
              if (found || in_limits) finish();
              else give_up();
            end
          end

        TURN: begin
          target <= resume_code;
          if (!stepping && pending == '0 && settled && code == resume_code) begin
            phase          <= resume_phase;
            measured       <= code;
            started_inside <= 1'b0;
            found          <= 1'b0;
            window_start   <= 1'b1;
            scan(resume_down, resume_fine, resume_end);
            dwell          <= 5'(STEP_WORDS - 1);
          end
        end

        CENTRE: begin
          stepping <= 1'b0;
          walking  <= 1'b0;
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
