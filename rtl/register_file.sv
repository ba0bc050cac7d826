// Registers of the slice logic, read and written on rx_ck1.
`timescale 1ps/1ps

module register_file #(
  parameter logic [6:0] RESET_MARGIN = 7'd9,
  parameter logic [4:0] RESET_DISCARD = 5'd8
) (
  input  logic        clk,
  input  logic        rst,
  input  logic [3:0]  reg_addr,
  input  logic        reg_we,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // CONTROL
  output logic        hold,
  output logic        hold_fixed_word,
  output logic        hold_free_run,
  output logic [6:0]  margin,
  output logic [4:0]  discard,
  output logic        clear_errors_a,
  output logic        clear_errors_b,

  // CODES IN HOLD
  output logic [6:0]  trim_target,
  output logic [5:0]  ref_a_target,
  output logic [5:0]  ref_b_target,
  output logic [3:0]  slip_hold,

  // STATE
  input  logic [6:0]  trim_code,
  input  logic [5:0]  ref_a_code,
  input  logic [5:0]  ref_b_code,
  input  logic [3:0]  slip,
  input  logic        codes_settled,
  input  logic [3:0]  step,
  input  logic        locked,
  input  logic        failed,
  input  logic [3:0]  failed_step,
  input  logic [3:0]  failure_cause,
  input  logic        trim_at_end,
  input  logic [15:0] errors_a,
  input  logic [15:0] errors_b,
  input  logic [6:0]  trim_run_first,
  input  logic [7:0]  trim_run_length,
  input  logic [5:0]  ref_a_run_first,
  input  logic [6:0]  ref_a_run_length,
  input  logic [5:0]  ref_b_run_first,
  input  logic [6:0]  ref_b_run_length,
  input  logic [15:0] training_words
);

  // ADDRESSES
  localparam logic [3:0] CONTROL = 4'h0;
  localparam logic [3:0] STATUS = 4'h1;
  localparam logic [3:0] TRIM = 4'h2;
  localparam logic [3:0] REF_A = 4'h3;
  localparam logic [3:0] REF_B = 4'h4;
  localparam logic [3:0] SLIP = 4'h5;
  localparam logic [3:0] MARGIN = 4'h6;
  localparam logic [3:0] ERRORS_A = 4'h7;
  localparam logic [3:0] ERRORS_B = 4'h8;
  localparam logic [3:0] TRIM_RUN = 4'h9;
  localparam logic [3:0] REF_A_RUN = 4'hA;
  localparam logic [3:0] REF_B_RUN = 4'hB;
  localparam logic [3:0] FAILURE = 4'hC;
  localparam logic [3:0] WORDS = 4'hD;
  localparam logic [3:0] DISCARD = 4'hE;

  logic writing_control;

  assign writing_control = reg_we && reg_addr == CONTROL;
  assign clear_errors_a  = reg_we && reg_addr == ERRORS_A;
  assign clear_errors_b  = reg_we && reg_addr == ERRORS_B;

  // WRITES
  // Outside hold the code registers follow the codes, so setting hold
  // leaves every code where it is until a new value is written.
  always_ff @(posedge clk)
    if (rst) begin
      hold            <= 1'b0;
      hold_fixed_word <= 1'b0;
      hold_free_run   <= 1'b0;
      margin          <= RESET_MARGIN;
      discard         <= RESET_DISCARD;
      trim_target     <= '0;
      ref_a_target    <= '0;
      ref_b_target    <= '0;
      slip_hold       <= '0;
    end else begin
      if (writing_control) begin
        hold            <= reg_wdata[0];
        hold_fixed_word <= reg_wdata[1];
        hold_free_run   <= reg_wdata[2];
      end
      if (reg_we && reg_addr == MARGIN)
        margin <= reg_wdata[6:0];
      if (reg_we && reg_addr == DISCARD)
        discard <= reg_wdata[4:0];

      if (hold && reg_we && reg_addr == TRIM)
        trim_target <= (reg_wdata[6:0] > 7'd80) ? 7'd80 : reg_wdata[6:0];
      else if (!hold)
        trim_target <= trim_code;
      if (hold && reg_we && reg_addr == REF_A)
        ref_a_target <= reg_wdata[5:0];
      else if (!hold)
        ref_a_target <= ref_a_code;
      if (hold && reg_we && reg_addr == REF_B)
        ref_b_target <= reg_wdata[5:0];
      else if (!hold)
        ref_b_target <= ref_b_code;
      if (hold && reg_we && reg_addr == SLIP)
        slip_hold <= reg_wdata[3:0];
      else if (!hold)
        slip_hold <= slip;
    end

  // READS
  // The read data leaves a flop, so a read shows the register addressed at the
  // previous rx_ck1 edge and no path runs from the state to the port.
  logic [15:0] read_value;

  always_comb
    case (reg_addr)
      CONTROL:   read_value = {13'd0, hold_free_run, hold_fixed_word, hold};
      STATUS:    read_value = {8'd0, trim_at_end, codes_settled, failed, locked, step};
      TRIM:      read_value = {9'd0, trim_code};
      REF_A:     read_value = {10'd0, ref_a_code};
      REF_B:     read_value = {10'd0, ref_b_code};
      SLIP:      read_value = {12'd0, slip};
      MARGIN:    read_value = {9'd0, margin};
      ERRORS_A:  read_value = errors_a;
      ERRORS_B:  read_value = errors_b;
      TRIM_RUN:  read_value = {trim_run_length, 1'b0, trim_run_first};
      REF_A_RUN: read_value = {1'b0, ref_a_run_length, 2'd0, ref_a_run_first};
      REF_B_RUN: read_value = {1'b0, ref_b_run_length, 2'd0, ref_b_run_first};
      FAILURE:   read_value = {8'd0, failure_cause, failed_step};
      WORDS:     read_value = training_words;
      DISCARD:   read_value = {11'd0, discard};
      default:   read_value = '0;
    endcase

  always_ff @(posedge clk)
    if (rst)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;

endmodule
