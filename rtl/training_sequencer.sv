// Training steps of the slice, with a time-out on every step.
`timescale 1ps/1ps

module training_sequencer #(
  parameter logic [15:0] FIXED_WORD = 16'hDA94
) (
  input  logic        clk,                 // rx_ck1
  input  logic        rst,
  input  logic        hold,                // codes from the registers, no training
  input  logic        tx_ready,            // TX out of reset, synchronised
  input  logic [4:0]  discard_words,       // pipeline words after a change

  // STEP STARTS
  output logic [3:0]  step,
  output logic        step_start,          // first word of a step
  output logic        in_density,          // decoded copies of step
  output logic        in_deskew,           // either deskew
  output logic        in_reference,
  output logic        in_check,

  // LOOP RESULTS
  input  logic        density_done,        // both slicers
  input  logic        density_failed,      // either slicer
  input  logic        deskew_done,
  input  logic        deskew_failed,
  input  logic        deskew_margin_ok,
  input  logic        reference_done,      // both slicers
  input  logic        reference_failed,    // either slicer
  input  logic        reference_margin_ok, // both slicers

  // CHECK
  output logic        check_start,
  output logic        free_run,
  input  logic        check_done,
  input  logic        check_clean,

  // WORD BOUNDARY
  input  logic [15:0] rx_word,
  output logic [3:0]  slip,
  output logic        fixed_request,

  // DIVIDER RESET
  output logic        divider_request,
  input  logic        divider_acknowledge, // synchronised

  // STATUS
  output logic        locked,
  output logic        failed,
  output logic [3:0]  failed_step,
  output logic [3:0]  failure_cause,
  output logic [15:0] training_words
);

  // STEPS
  localparam logic [3:0] START = 4'd0;
  localparam logic [3:0] DENSITY = 4'd1;
  localparam logic [3:0] DESKEW = 4'd2;
  localparam logic [3:0] REFERENCE = 4'd3;
  localparam logic [3:0] DESKEW_AGAIN = 4'd4;
  localparam logic [3:0] DIVIDER = 4'd5;
  localparam logic [3:0] BOUNDARY = 4'd6;
  localparam logic [3:0] CHECK = 4'd7;
  localparam logic [3:0] LOCK = 4'd8;
  localparam logic [3:0] FAIL = 4'd9;
  localparam logic [3:0] HOLD = 4'd10;

  // FAILURE CAUSES
  localparam logic [3:0] TIME_OUT = 4'd1;
  localparam logic [3:0] NO_DENSITY = 4'd2;
  localparam logic [3:0] NO_CLEAN_TRIM = 4'd3;
  localparam logic [3:0] NO_CLEAN_REFERENCE = 4'd4;
  localparam logic [3:0] REFERENCE_MARGIN = 4'd5;
  localparam logic [3:0] TRIM_MARGIN = 4'd6;
  localparam logic [3:0] CHECK_ERRORS = 4'd7;

  // Words of the fixed pattern or PRBS9 still in flight after TX switches
  localparam logic [5:0] ARRIVAL_WORDS = 6'd16;
  localparam logic [5:0] BOUNDARY_MATCHES = 6'd8;
  // Words from the release of TX reset until PRBS9 reaches the checkers
  localparam logic [5:0] FIRST_WORDS = 6'd16;

  // TIME-OUTS
  // Each is 30 percent above the step's budget in words.
  function automatic logic [11:0] time_out(input logic [3:0] of_step);
    case (of_step)
      DENSITY:      return 12'd1040;
      DESKEW:       return 12'd2340;
      REFERENCE:    return 12'd1690;
      DESKEW_AGAIN: return 12'd2340;
      DIVIDER:      return 12'd65;
      BOUNDARY:     return 12'd260;
      CHECK:        return 12'd130;
      default:      return 12'hFFF;
    endcase
  endfunction

  logic [11:0] step_words;
  logic        timed_out;
  logic        training;

  assign training  = (step >= DENSITY) && (step <= CHECK);
  assign timed_out = training && (step_words == time_out(step));

  // SEQUENCE
  logic [5:0] waiting;        // words left before comparing or counting
  logic [5:0] matched;
  logic       divider_answered;
  // The references are swept once more at the trim of the second deskew. A run
  // cut by an end of the ladder is centred on the other slicer's run, and the two
  // eyes differ least in height where the second deskew puts the trim.
  logic       second_reference;

  // Every change of step goes through here, so the decoded copies never
  // differ from it. They save the decode on the paths into the loops.
  task automatic set_step(input logic [3:0] next_step);
    step         <= next_step;
    in_density   <= (next_step == DENSITY);
    in_deskew    <= (next_step == DESKEW) || (next_step == DESKEW_AGAIN);
    in_reference <= (next_step == REFERENCE);
    in_check     <= (next_step == CHECK);
  endtask

  task automatic enter(input logic [3:0] next_step);
    set_step(next_step);
    step_start <= 1'b1;
    step_words <= '0;
    locked     <= 1'b0;
  endtask

  task automatic fail_with(input logic [3:0] cause);
    set_step(FAIL);
    failed          <= 1'b1;
    failed_step     <= step;
    failure_cause   <= cause;
    fixed_request   <= 1'b0;
    divider_request <= 1'b0;
    free_run        <= 1'b0;
  endtask

  always_ff @(posedge clk)
    if (rst) begin
      step             <= START;
      in_density       <= 1'b0;
      in_deskew        <= 1'b0;
      in_reference     <= 1'b0;
      in_check         <= 1'b0;
      step_start       <= 1'b0;
      locked           <= 1'b0;
      step_words       <= '0;
      check_start      <= 1'b0;
      free_run         <= 1'b0;
      slip             <= '0;
      fixed_request    <= 1'b0;
      divider_request  <= 1'b0;
      divider_answered <= 1'b0;
      failed           <= 1'b0;
      failed_step      <= '0;
      failure_cause    <= '0;
      training_words   <= '0;
      waiting          <= FIRST_WORDS;
      matched          <= '0;
      second_reference <= 1'b0;
    end else begin
      step_start  <= 1'b0;
      check_start <= 1'b0;
      if (step_words != '1)
        step_words <= step_words + 1'b1;
      if (training && training_words != '1)
        training_words <= training_words + 1'b1;

      if (hold) begin
        if (step != HOLD) begin
          enter(HOLD);
          waiting         <= FIRST_WORDS;
          fixed_request   <= 1'b0;
          divider_request <= 1'b0;
          free_run        <= 1'b0;
        end
      end else if (timed_out)
        fail_with(TIME_OUT);
      else
        case (step)
          // Training starts on the release of reset or of hold, once PRBS9
          // has had time to arrive.
          START, HOLD:
            if (!tx_ready)
              waiting <= FIRST_WORDS;
            else if (waiting != '0)
              waiting <= waiting - 1'b1;
            else begin
              enter(DENSITY);
              failed         <= 1'b0;
              failed_step    <= '0;
              failure_cause  <= '0;
              training_words <= '0;
              slip           <= '0;
              second_reference <= 1'b0;
            end

          DENSITY:
            if (density_done) begin
              if (density_failed) fail_with(NO_DENSITY);
              else enter(DESKEW);
            end

          DESKEW:
            if (deskew_done && !step_start) begin
              if (deskew_failed) fail_with(NO_CLEAN_TRIM);
              else enter(REFERENCE);
            end

          REFERENCE:
            if (reference_done && !step_start) begin
              if (reference_failed) fail_with(NO_CLEAN_REFERENCE);
              else if (!reference_margin_ok) fail_with(REFERENCE_MARGIN);
              else if (!second_reference) enter(DESKEW_AGAIN);
              else begin
                enter(DIVIDER);
                divider_request  <= 1'b1;
                divider_answered <= 1'b0;
              end
            end

          DESKEW_AGAIN:
            if (deskew_done && !step_start) begin
              if (deskew_failed) fail_with(NO_CLEAN_TRIM);
              else if (!deskew_margin_ok) fail_with(TRIM_MARGIN);
              else begin
                enter(REFERENCE);
                second_reference <= 1'b1;
              end
            end

          // Four-phase handshake with the TX domain
          DIVIDER:
            if (!divider_answered) begin
              if (divider_acknowledge) begin
                divider_answered <= 1'b1;
                divider_request  <= 1'b0;
              end
            end else if (!divider_acknowledge) begin
              enter(BOUNDARY);
              fixed_request <= 1'b1;
              waiting       <= ARRIVAL_WORDS;
              matched       <= '0;
            end

          // A wrong slip shows a rotation of the fixed word, which never
          // equals it, so the slip steps on the first mismatch and waits
          // for the words still in the pipeline.
          BOUNDARY:
            if (waiting != '0)
              waiting <= waiting - 1'b1;
            else if (rx_word == FIXED_WORD) begin
              if (matched == BOUNDARY_MATCHES - 1'b1) begin
                enter(CHECK);
                fixed_request <= 1'b0;
                waiting       <= ARRIVAL_WORDS;
              end else
                matched <= matched + 1'b1;
            end else begin
              slip    <= slip + 1'b1;
              matched <= '0;
              waiting <= 6'(discard_words);
            end

          // The checkers seed themselves while PRBS9 returns, then run free
          // over the counted words.
          CHECK:
            if (waiting != '0) begin
              waiting <= waiting - 1'b1;
              if (waiting == 6'd1) begin
                free_run    <= 1'b1;
                check_start <= 1'b1;
              end
            end else if (check_done) begin
              if (check_clean) begin
                set_step(LOCK);
                locked <= 1'b1;
              end else
                fail_with(CHECK_ERRORS);
            end

          default: ;
        endcase
    end

endmodule
