// Testbench of the two reference sweeps, each clean over its own band of codes.
`timescale 1ps/1ps

module code_sweep_pair_tb #(
  parameter int START_A = 0,
  parameter int START_B = 32
);

  localparam int WINDOW_WORDS = 4;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic start = 1'b0;
  int   low_a, high_a, low_b, high_b;

  always #500 clk = ~clk;

  logic [5:0] code_a, target_a, run_first_a, code_b, target_b, run_first_b;
  logic [6:0] run_length_a, run_length_b;
  logic       settled_a, window_start_a, window_done_a, clean_a;
  logic       settled_b, window_start_b, window_done_b, clean_b;
  logic       done_a, failed_a, margin_ok_a, measured_a;
  logic       done_b, failed_b, margin_ok_b, measured_b;

  // SLICER A

  code_walk #(.WIDTH(6), .LAST(63), .RESET_CODE(START_A)) walk_a (
    .clk(clk), .rst(rst), .target(target_a), .code(code_a), .thermometer(),
    .settled(settled_a)
  );

  window_model window_a (
    .clk(clk), .rst(rst), .start(window_start_a), .code(code_a), .low(low_a),
    .high(high_a), .done(window_done_a), .clean(clean_a)
  );

  code_sweep #(.WIDTH(6), .LAST(63), .CENTRE_CUT(1'b1)) sweep_a (
    .clk(clk), .rst(rst), .enable(1'b1), .start(start), .code(code_a), .settled(settled_a),
    .target(target_a), .window_start(window_start_a), .window_done(window_done_a),
    .clean(clean_a), .margin(6'd2), .done(done_a), .failed(failed_a),
    .margin_ok(margin_ok_a), .at_end(), .run_first(run_first_a), .run_length(run_length_a),
    .measured_all(measured_a), .peer_measured(measured_b), .peer_length(run_length_b)
  );

  // SLICER B
  code_walk #(.WIDTH(6), .LAST(63), .RESET_CODE(START_B)) walk_b (
    .clk(clk), .rst(rst), .target(target_b), .code(code_b), .thermometer(),
    .settled(settled_b)
  );

  window_model window_b (
    .clk(clk), .rst(rst), .start(window_start_b), .code(code_b), .low(low_b),
    .high(high_b), .done(window_done_b), .clean(clean_b)
  );

  code_sweep #(.WIDTH(6), .LAST(63), .CENTRE_CUT(1'b1)) sweep_b (
    .clk(clk), .rst(rst), .enable(1'b1), .start(start), .code(code_b), .settled(settled_b),
    .target(target_b), .window_start(window_start_b), .window_done(window_done_b),
    .clean(clean_b), .margin(6'd2), .done(done_b), .failed(failed_b),
    .margin_ok(margin_ok_b), .at_end(), .run_first(run_first_b), .run_length(run_length_b),
    .measured_all(measured_b), .peer_measured(measured_a), .peer_length(run_length_a)
  );

  // RUN
  int cycles;
  int finished_a, finished_b;

  initial begin
    if (!$value$plusargs("low_a=%d", low_a) || !$value$plusargs("high_a=%d", high_a)
        || !$value$plusargs("low_b=%d", low_b) || !$value$plusargs("high_b=%d", high_b)) begin
      $display("error: +low_a +high_a +low_b +high_b are needed");
      $finish;
    end
    repeat (3) @(posedge clk);
    rst <= 1'b0;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    finished_a = -1;
    finished_b = -1;
    for (cycles = 0; cycles < 4000 && !(done_a && done_b); cycles++) begin
      @(posedge clk);
      if (measured_a && finished_a < 0) finished_a = cycles;
      if (measured_b && finished_b < 0) finished_b = cycles;
    end
    if (!(done_a && done_b))
      $display("error: the sweeps did not finish");
    else begin
      $display("measured a %0d b %0d", finished_a, finished_b);
      $display("a %0d %0d %0d %0d %0d", code_a, run_first_a, run_length_a, margin_ok_a, failed_a);
      $display("b %0d %0d %0d %0d %0d", code_b, run_first_b, run_length_b, margin_ok_b, failed_b);
    end
    $finish;
  end

endmodule

// Window of a slicer that is clean for codes low to high. The code is read two words after
// the window starts, once the walk has stepped, and the verdict comes some words later.
module window_model #(
  parameter int DELAY_WORDS = 6
) (
  input  logic       clk,
  input  logic       rst,
  input  logic       start,
  input  logic [5:0] code,
  input  int         low,
  input  int         high,
  output logic       done,
  output logic       clean
);

  logic [DELAY_WORDS-1:0] pending;
  logic                   verdict;

  always_ff @(posedge clk)
    if (rst) begin
      pending <= '0;
      verdict <= 1'b0;
      done    <= 1'b0;
      clean   <= 1'b0;
    end else begin
      pending <= {pending[DELAY_WORDS-2:0], start};
      if (pending[1])
        verdict <= (int'(code) >= low) && (int'(code) <= high);
      done <= pending[DELAY_WORDS-1];
      if (pending[DELAY_WORDS-1])
        clean <= verdict;
    end

endmodule
