// Logic of the slice: TX words, RX words, checkers, training and registers.
`timescale 1ps/1ps

module stolvo_logic #(
  parameter logic [15:0] FIXED_WORD = 16'hDA94
) (
  input  logic        tx_ck2,
  input  logic        tx_ck1,
  input  logic        tx_rst,
  output logic [7:0]  tx_d,
  input  logic        rx_ck2,
  input  logic        rx_ck1,
  input  logic        rx_rst,
  input  logic [7:0]  rx_d,
  output logic [15:0] rx_word,
  output logic        rx_word_valid,
  output logic [79:0] trim,
  output logic [5:0]  ref_a,
  output logic [5:0]  ref_b,
  output logic        rx_div_rst,
  output logic        locked,
  output logic        failed,
  input  logic [3:0]  reg_addr,
  output logic [15:0] reg_rdata,
  input  logic        reg_we,
  input  logic [15:0] reg_wdata,
  output logic [3:0]  step,
  output logic [3:0]  slip
);

  // TX DOMAIN
  logic fixed_request;
  logic divider_request;
  logic divider_acknowledge;

  tx_logic #(.FIXED_WORD(FIXED_WORD)) transmit (
    .tx_ck2(tx_ck2), .tx_ck1(tx_ck1), .tx_rst(tx_rst),
    .fixed_request(fixed_request), .tx_d(tx_d)
  );

  divider_reset divider (
    .clk(tx_ck1), .rst(tx_rst), .request(divider_request),
    .rx_div_rst(rx_div_rst), .acknowledge(divider_acknowledge)
  );

  // RX WORDS
  logic [15:0] des_word;
  logic [15:0] held_word;
  logic [2:0]  fill_words;
  logic [3:0]  slip_selected;

  des8to16 deserializer (
    .ck2(rx_ck2), .rst(rx_rst), .slip(slip_selected), .byte_in(rx_d),
    .word(des_word), .word_valid()
  );

  word_transfer transfer (
    .ck2(rx_ck2), .ck1(rx_ck1), .rst(rx_rst), .word_in(des_word), .word_out(held_word)
  );

  // rx_word_valid rises once the reset contents have left the pipeline.
  always_ff @(posedge rx_ck1)
    if (rx_rst) begin
      rx_word       <= '0;
      rx_word_valid <= 1'b0;
      fill_words    <= '0;
    end else begin
      rx_word <= held_word;
      if (fill_words != '1)
        fill_words <= fill_words + 1'b1;
      rx_word_valid <= (fill_words == '1);
    end

  // SLICER BITS
  // Even bits of rx_d come from slicer A. An odd slip moves them to the odd
  // bits of the word. The choice follows odd_slip, a copy of slip_selected
  // that leaves that flop to des8to16 alone, and it changes before the first
  // word at the new slip reaches rx_word.
  logic [7:0] bits_a, bits_b;
  logic       odd_slip;

  always_ff @(posedge rx_ck1)
    if (rx_rst)
      odd_slip <= 1'b0;
    else
      odd_slip <= slip_selected[0];

  for (genvar j = 0; j < 8; j++) begin : slicer_bit
    assign bits_a[j] = odd_slip ? rx_word[2 * j + 1] : rx_word[2 * j];
    assign bits_b[j] = odd_slip ? rx_word[2 * j] : rx_word[2 * j + 1];
  end

  // CHECKERS
  logic       free_run, training_free_run, hold_free_run;
  logic [3:0] word_errors_a, word_ones_a, word_errors_b, word_ones_b;

  prbs9_check check_a (
    .clk(rx_ck1), .rst(rx_rst), .bits(bits_a), .free_run(free_run),
    .word_errors(word_errors_a), .word_ones(word_ones_a)
  );

  prbs9_check check_b (
    .clk(rx_ck1), .rst(rx_rst), .bits(bits_b), .free_run(free_run),
    .word_errors(word_errors_b), .word_ones(word_ones_b)
  );

  // WINDOWS
  logic        hold;
  logic        check_start;
  logic        window_start_a, window_start_b, window_done_a, window_done_b;
  logic [4:0]  discard_words, discard;
  logic        in_density, in_deskew, in_reference, in_check;
  logic [6:0]  count_words;
  logic        clear_errors_a, clear_errors_b;
  logic [15:0] errors_a, errors_b;
  logic [9:0]  ones_a, ones_b;
  logic        density_start_a, density_start_b;
  logic        sweep_start_a, sweep_start_b, deskew_start;

  assign window_start_a = density_start_a | sweep_start_a | deskew_start | check_start;
  assign window_start_b = density_start_b | sweep_start_b | deskew_start | check_start;
  assign discard_words  = in_check ? 5'd0 : discard;
  assign count_words    = in_check ? 7'd64 : 7'd16;

  slicer_window window_a (
    .clk(rx_ck1), .rst(rx_rst), .start(window_start_a), .discard_words(discard_words),
    .count_words(count_words), .monitor(locked | hold), .clear(clear_errors_a),
    .word_errors(word_errors_a), .word_ones(word_ones_a),
    .done(window_done_a), .errors(errors_a), .ones(ones_a)
  );

  slicer_window window_b (
    .clk(rx_ck1), .rst(rx_rst), .start(window_start_b), .discard_words(discard_words),
    .count_words(count_words), .monitor(locked | hold), .clear(clear_errors_b),
    .word_errors(word_errors_b), .word_ones(word_ones_b),
    .done(window_done_b), .errors(errors_b), .ones(ones_b)
  );

  // CODES
  logic [6:0] trim_code, trim_target, trim_hold, deskew_target;
  logic [5:0] ref_a_target, ref_b_target, ref_a_hold, ref_b_hold;
  logic [5:0] density_target_a, density_target_b, sweep_target_a, sweep_target_b;
  logic       trim_settled, ref_a_settled, ref_b_settled;

  // At most one step flag is set, so each target looks only at its own.
  always_comb begin
    trim_target  = trim_code;
    ref_a_target = ref_a;
    ref_b_target = ref_b;
    if (hold) begin
      trim_target  = trim_hold;
      ref_a_target = ref_a_hold;
      ref_b_target = ref_b_hold;
    end else begin
      if (in_deskew)
        trim_target = deskew_target;
      if (in_density) begin
        ref_a_target = density_target_a;
        ref_b_target = density_target_b;
      end
      if (in_reference) begin
        ref_a_target = sweep_target_a;
        ref_b_target = sweep_target_b;
      end
    end
  end

  code_walk #(.WIDTH(7), .LAST(80), .RESET_CODE(40)) trim_walk (
    .clk(rx_ck1), .rst(rx_rst), .target(trim_target),
    .code(trim_code), .thermometer(trim), .settled(trim_settled)
  );

  code_walk #(.WIDTH(6), .LAST(63), .RESET_CODE(32)) ref_a_walk (
    .clk(rx_ck1), .rst(rx_rst), .target(ref_a_target),
    .code(ref_a), .thermometer(), .settled(ref_a_settled)
  );

  code_walk #(.WIDTH(6), .LAST(63), .RESET_CODE(32)) ref_b_walk (
    .clk(rx_ck1), .rst(rx_rst), .target(ref_b_target),
    .code(ref_b), .thermometer(), .settled(ref_b_settled)
  );

  // DENSITY
  logic       step_start;
  logic       density_done_a, density_done_b, density_failed_a, density_failed_b;
  logic [5:0] density_lowest_a, density_highest_a, density_lowest_b, density_highest_b;

  density_search density_a (
    .clk(rx_ck1), .rst(rx_rst), .enable(in_density && !hold),
    .start(in_density && step_start), .code(ref_a), .settled(ref_a_settled),
    .target(density_target_a), .window_start(density_start_a), .window_done(window_done_a),
    .ones(ones_a), .done(density_done_a), .failed(density_failed_a),
    .lowest(density_lowest_a), .highest(density_highest_a)
  );

  density_search density_b (
    .clk(rx_ck1), .rst(rx_rst), .enable(in_density && !hold),
    .start(in_density && step_start), .code(ref_b), .settled(ref_b_settled),
    .target(density_target_b), .window_start(density_start_b), .window_done(window_done_b),
    .ones(ones_b), .done(density_done_b), .failed(density_failed_b),
    .lowest(density_lowest_b), .highest(density_highest_b)
  );

  // REFERENCE SWEEPS
  logic       sweep_done_a, sweep_done_b, sweep_failed_a, sweep_failed_b;
  logic       sweep_margin_ok_a, sweep_margin_ok_b;
  logic [5:0] ref_a_run_first, ref_b_run_first;
  logic [6:0] ref_a_run_length, ref_b_run_length;
  logic       sweep_measured_a, sweep_measured_b;

  code_sweep #(.WIDTH(6), .LAST(63), .CENTRE_CUT(1'b1)) sweep_a (
    .clk(rx_ck1), .rst(rx_rst), .enable(in_reference && !hold),
    .start(in_reference && step_start), .code(ref_a), .settled(ref_a_settled),
    .target(sweep_target_a), .window_start(sweep_start_a), .window_done(window_done_a),
    .clean(errors_a == '0), .margin(6'd2), .done(sweep_done_a), .failed(sweep_failed_a),
    .margin_ok(sweep_margin_ok_a), .at_end(), .run_first(ref_a_run_first),
    .run_length(ref_a_run_length), .measured_all(sweep_measured_a),
    .peer_measured(sweep_measured_b), .peer_length(ref_b_run_length)
  );

  code_sweep #(.WIDTH(6), .LAST(63), .CENTRE_CUT(1'b1)) sweep_b (
    .clk(rx_ck1), .rst(rx_rst), .enable(in_reference && !hold),
    .start(in_reference && step_start), .code(ref_b), .settled(ref_b_settled),
    .target(sweep_target_b), .window_start(sweep_start_b), .window_done(window_done_b),
    .clean(errors_b == '0), .margin(6'd2), .done(sweep_done_b), .failed(sweep_failed_b),
    .margin_ok(sweep_margin_ok_b), .at_end(), .run_first(ref_b_run_first),
    .run_length(ref_b_run_length), .measured_all(sweep_measured_b),
    .peer_measured(sweep_measured_a), .peer_length(ref_a_run_length)
  );

  // DESKEW
  logic       deskew_done, deskew_failed, deskew_margin_ok, trim_at_end;
  logic [6:0] margin, trim_run_first;
  logic [7:0] trim_run_length;

  code_sweep #(.WIDTH(7), .LAST(80)) deskew (
    .clk(rx_ck1), .rst(rx_rst), .enable(in_deskew && !hold),
    .start(in_deskew && step_start), .code(trim_code), .settled(trim_settled),
    .target(deskew_target), .window_start(deskew_start),
    .window_done(window_done_a & window_done_b),
    .clean(errors_a == '0 && errors_b == '0), .margin(margin), .done(deskew_done),
    .failed(deskew_failed), .margin_ok(deskew_margin_ok), .at_end(trim_at_end),
    .run_first(trim_run_first), .run_length(trim_run_length), .measured_all(),
    .peer_measured(1'b1), .peer_length('0)
  );

  // SEQUENCE
  logic        tx_ready, tx_in_reset, acknowledge_synced;
  logic [3:0]  training_slip, slip_hold;
  logic        training_fixed, hold_fixed_word;
  logic [3:0]  failed_step, failure_cause;
  logic [15:0] training_words;

  synchroniser tx_reset_sync (
    .clk(rx_ck1), .rst(rx_rst), .level_in(!tx_rst), .level_out(tx_ready)
  );

  synchroniser acknowledge_sync (
    .clk(rx_ck1), .rst(rx_rst), .level_in(divider_acknowledge), .level_out(acknowledge_synced)
  );

  training_sequencer #(.FIXED_WORD(FIXED_WORD)) sequencer (
    .clk(rx_ck1), .rst(rx_rst), .hold(hold), .tx_ready(tx_ready), .discard_words(discard),
    .step(step), .step_start(step_start), .in_density(in_density), .in_deskew(in_deskew),
    .in_reference(in_reference), .in_check(in_check),
    .density_done(density_done_a & density_done_b),
    .density_failed(density_failed_a | density_failed_b),
    .deskew_done(deskew_done), .deskew_failed(deskew_failed),
    .deskew_margin_ok(deskew_margin_ok),
    .reference_done(sweep_done_a & sweep_done_b),
    .reference_failed(sweep_failed_a | sweep_failed_b),
    .reference_margin_ok(sweep_margin_ok_a & sweep_margin_ok_b),
    .check_start(check_start), .free_run(training_free_run),
    .check_done(window_done_a & window_done_b),
    .check_clean(errors_a == '0 && errors_b == '0),
    .rx_word(rx_word), .slip(training_slip), .fixed_request(training_fixed),
    .divider_request(divider_request), .divider_acknowledge(acknowledge_synced),
    .locked(locked), .failed(failed), .failed_step(failed_step),
    .failure_cause(failure_cause), .training_words(training_words)
  );

  assign slip     = hold ? slip_hold : training_slip;
  assign free_run = hold ? hold_free_run : training_free_run;

  // The slip leaves a flop toward des8to16 and the checkers, because the
  // rx_ck1 tree is late against rx_ck2 and the hold multiplexer would
  // otherwise sit on that short path. A slip change reaches rx_word within
  // four words, inside the discard.
  always_ff @(posedge rx_ck1)
    if (rx_rst)
      slip_selected <= '0;
    else
      slip_selected <= slip;

  // The request crosses to tx_ck1, so it leaves a flop and never a gate.
  always_ff @(posedge rx_ck1)
    if (rx_rst)
      fixed_request <= 1'b0;
    else
      fixed_request <= hold ? hold_fixed_word : training_fixed;

  // REGISTERS
  register_file registers (
    .clk(rx_ck1), .rst(rx_rst), .reg_addr(reg_addr), .reg_we(reg_we),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .hold(hold), .hold_fixed_word(hold_fixed_word), .hold_free_run(hold_free_run),
    .margin(margin), .discard(discard), .clear_errors_a(clear_errors_a), .clear_errors_b(clear_errors_b),
    .trim_target(trim_hold), .ref_a_target(ref_a_hold), .ref_b_target(ref_b_hold),
    .slip_hold(slip_hold),
    .trim_code(trim_code), .ref_a_code(ref_a), .ref_b_code(ref_b), .slip(slip),
    .codes_settled(trim_settled & ref_a_settled & ref_b_settled),
    .step(step), .locked(locked), .failed(failed), .failed_step(failed_step),
    .failure_cause(failure_cause), .trim_at_end(trim_at_end),
    .errors_a(errors_a), .errors_b(errors_b),
    .trim_run_first(trim_run_first), .trim_run_length(trim_run_length),
    .ref_a_run_first(ref_a_run_first), .ref_a_run_length(ref_a_run_length),
    .ref_b_run_first(ref_b_run_first), .ref_b_run_length(ref_b_run_length),
    .training_words(training_words)
  );

endmodule
