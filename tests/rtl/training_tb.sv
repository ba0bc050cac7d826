// Testbench of the training sequence on an ideal loopback with set eye windows.
`timescale 1ps/1ps

module training_tb;

  localparam int MAX_BITS = 262144;
  localparam real UI_PS = 62.5;

  // CASES
  // Each slicer reads 1 with its reference below the density window, 0
  // above it, the sent bit inside the clean windows, and the sent bit with
  // one flip in four elsewhere.
  int density_low[2] = '{14, 22};
  int density_high[2] = '{44, 56};
  int clean_ref_low[2] = '{20, 30};
  int clean_ref_high[2] = '{40, 50};
  int clean_trim_low[2] = '{22, 26};
  int clean_trim_high[2] = '{58, 62};
  int lag_bits = 37;             // TX bit n is receiver sample n + lag_bits
  int restart_shift_ps = 187;    // RX clock phase change at the divider reset
  int rx_phase_ps = 130;
  int dead = 0;
  int stuck_b = 0;
  int margin_codes = -1;
  int max_words = 9000;
  int seed = 7;
  int error_step = -1;           // step in which one bit in error_bytes bytes flips
  int error_bytes = 0;

  // CLOCKS
  logic tx_ck2 = 1'b0, tx_ck1 = 1'b0, rx_ck2 = 1'b0, rx_ck1 = 1'b0;
  logic tx_rst = 1'b1, rx_rst = 1'b1;
  logic rx_div_rst;

  always #250 tx_ck2 = ~tx_ck2;
  always @(posedge tx_ck2) tx_ck1 <= #20 ~tx_ck1;

  // The RX divider stops both clocks while its reset is high and restarts
  // with ck1 low, on a shifted phase.
  initial begin
    #(rx_phase_ps);
    forever begin
      if (rx_div_rst) begin
        rx_ck1 = 1'b0;
        wait (!rx_div_rst);
        #(restart_shift_ps);
      end
      rx_ck2 = 1'b1;
      #20 rx_ck1 = ~rx_ck1;
      #230 rx_ck2 = 1'b0;
      #250;
    end
  end

  // DESIGN
  logic [7:0]  tx_d, rx_d = '0;
  logic [15:0] rx_word, reg_rdata, reg_wdata = '0;
  logic        rx_word_valid, locked, failed, reg_we = 1'b0;
  logic [79:0] trim;
  logic [5:0]  ref_a, ref_b;
  logic [3:0]  reg_addr = '0, step, slip;

  stolvo_logic dut (
    .tx_ck2(tx_ck2), .tx_ck1(tx_ck1), .tx_rst(tx_rst), .tx_d(tx_d),
    .rx_ck2(rx_ck2), .rx_ck1(rx_ck1), .rx_rst(rx_rst), .rx_d(rx_d),
    .rx_word(rx_word), .rx_word_valid(rx_word_valid), .trim(trim),
    .ref_a(ref_a), .ref_b(ref_b), .rx_div_rst(rx_div_rst),
    .locked(locked), .failed(failed), .reg_addr(reg_addr), .reg_rdata(reg_rdata),
    .reg_we(reg_we), .reg_wdata(reg_wdata), .step(step), .slip(slip)
  );

  // SENT BITS
  logic tx_bits [MAX_BITS];
  int   tx_byte_count = 0;

  always @(posedge tx_ck2) begin
    #100;
    for (int j = 0; j < 8; j++)
      if (8 * tx_byte_count + j < MAX_BITS)
        tx_bits[8 * tx_byte_count + j] = tx_d[j];
    tx_byte_count++;
  end

  // RECEIVER
  int random_state;

  function automatic int trim_code(input logic [79:0] thermometer);
    int count;
    count = 0;
    for (int i = 0; i < 80; i++)
      count += int'(thermometer[i]);
    return count;
  endfunction

  function automatic logic decide(input int slicer, input logic sent, input int reference,
                                  input int trim_now);
    logic flip;
    if (dead != 0 || (slicer == 1 && stuck_b != 0))
      return 1'b0;
    if (reference < density_low[slicer])
      return 1'b1;
    if (reference > density_high[slicer])
      return 1'b0;
    flip = ($random(random_state) & 3) == 0;
    if (trim_now >= clean_trim_low[slicer] && trim_now <= clean_trim_high[slicer] &&
        reference >= clean_ref_low[slicer] && reference <= clean_ref_high[slicer])
      flip = 1'b0;
    return sent ^ flip;
  endfunction

  // The decisions of a byte use the codes of one byte earlier, as the
  // deserialisers delay the samples by about that much.
  logic [5:0] used_ref_a = 6'd32, used_ref_b = 6'd32;
  int         used_trim = 40;

  always @(posedge rx_ck2) begin
    longint last_sample, sample, bit_index;
    logic [7:0] value;
    last_sample = longint'($realtime / UI_PS);
    last_sample = last_sample - (last_sample % 2);
    for (int j = 0; j < 8; j++) begin
      sample = last_sample - 8 + j;
      bit_index = sample - lag_bits;
      value[j] = decide(j % 2, (bit_index >= 0 && bit_index < 8 * tx_byte_count)
                        ? tx_bits[bit_index] : 1'b0,
                        (j % 2 == 0) ? int'(used_ref_a) : int'(used_ref_b), used_trim);
    end
    if (int'(step) == error_step && ($random(random_state) % error_bytes) == 0)
      value[0] = ~value[0];
    rx_d <= #30 value;
    used_ref_a = ref_a;
    used_ref_b = ref_b;
    used_trim = trim_code(trim);
  end

  // CODE STEPS
  // Every code may move by one step per word at most.
  int jumps = 0;
  logic [79:0] last_trim;
  logic [5:0]  last_ref_a, last_ref_b;
  logic        compare_codes = 1'b0;

  always @(posedge rx_ck1) begin
    #300;
    if (compare_codes) begin
      if ((trim ^ last_trim) & ((trim ^ last_trim) - 80'd1))
        jumps++;
      if (trim_code(trim) != 0 && trim != (80'd1 << trim_code(trim)) - 80'd1)
        jumps++;
      if (int'(ref_a) - int'(last_ref_a) > 1 || int'(last_ref_a) - int'(ref_a) > 1)
        jumps++;
      if (int'(ref_b) - int'(last_ref_b) > 1 || int'(last_ref_b) - int'(ref_b) > 1)
        jumps++;
    end
    last_trim = trim;
    last_ref_a = ref_a;
    last_ref_b = ref_b;
    compare_codes = !rx_rst;
  end

  // STEP LOG
  logic [3:0] last_step = '0;
  int         words = 0;
  int         step_began = 0;

  always @(posedge rx_ck1) begin
    if (!rx_rst)
      words++;
    if (!rx_rst && step !== last_step) begin
      $display("step %0d words %0d", last_step, words - step_began);
      if (last_step == 4'd1)
        $display("density codes ref_a %0d ref_b %0d", ref_a, ref_b);
      step_began = words;
      last_step = step;
    end
  end

  // REGISTER ACCESS
  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge rx_ck1);
    reg_addr = address;
    @(negedge rx_ck1);
    value = reg_rdata;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge rx_ck1);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge rx_ck1);
    reg_we = 1'b0;
  endtask

  // ALIGNMENT AFTER LOCK
  // A received word is aligned when it equals sixteen sent bits that start
  // at a whole word.
  logic [15:0] sent_words [MAX_BITS / 16];

  always @(posedge tx_ck2) begin
    #200;
    if (tx_byte_count % 2 == 0 && tx_byte_count > 0)
      for (int i = 0; i < 16; i++)
        sent_words[tx_byte_count / 2 - 1][i] = tx_bits[8 * tx_byte_count - 16 + i];
  end

  function automatic int word_is_aligned(input logic [15:0] word);
    int found;
    found = 0;
    for (int w = 4; w < tx_byte_count / 2; w++)
      if (sent_words[w] == word)
        found = 1;
    return found;
  endfunction

  initial begin
    logic [15:0] value, errors_a, errors_b, failure, status;
    int aligned, compared, argument;
    void'($value$plusargs("lag_bits=%d", lag_bits));
    void'($value$plusargs("restart_shift_ps=%d", restart_shift_ps));
    void'($value$plusargs("margin=%d", margin_codes));
    if ($value$plusargs("density_low_a=%d", argument)) density_low[0] = argument;
    if ($value$plusargs("density_low_b=%d", argument)) density_low[1] = argument;
    if ($value$plusargs("density_high_a=%d", argument)) density_high[0] = argument;
    if ($value$plusargs("density_high_b=%d", argument)) density_high[1] = argument;
    if ($value$plusargs("clean_ref_low_a=%d", argument)) clean_ref_low[0] = argument;
    if ($value$plusargs("clean_ref_low_b=%d", argument)) clean_ref_low[1] = argument;
    if ($value$plusargs("clean_ref_high_a=%d", argument)) clean_ref_high[0] = argument;
    if ($value$plusargs("clean_ref_high_b=%d", argument)) clean_ref_high[1] = argument;
    if ($value$plusargs("clean_trim_low_a=%d", argument)) clean_trim_low[0] = argument;
    if ($value$plusargs("clean_trim_low_b=%d", argument)) clean_trim_low[1] = argument;
    if ($value$plusargs("clean_trim_high_a=%d", argument)) clean_trim_high[0] = argument;
    if ($value$plusargs("clean_trim_high_b=%d", argument)) clean_trim_high[1] = argument;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("error_step=%d", error_step));
    void'($value$plusargs("error_bytes=%d", error_bytes));
    dead = $test$plusargs("dead");
    stuck_b = $test$plusargs("stuck_b");
    random_state = seed;

    repeat (4) @(posedge tx_ck1);
    #100 tx_rst = 1'b0;
    rx_rst = 1'b0;
    if (margin_codes >= 0)
      write_register(4'h6, 16'(margin_codes));
    if ($value$plusargs("discard=%d", argument))
      write_register(4'hE, 16'(argument));

    // Codes written in hold walk there one step per word, and training
    // never runs.
    if ($test$plusargs("hold_codes")) begin
      write_register(4'h0, 16'h0001);
      write_register(4'h2, 16'd10);
      write_register(4'h3, 16'd5);
      write_register(4'h4, 16'd60);
      write_register(4'h5, 16'd9);
      repeat (100) @(posedge rx_ck1);
      read_register(4'h1, status);
      $display("hold status %04h", status);
      $display("hold codes trim %0d ref_a %0d ref_b %0d slip %0d", trim_code(trim), ref_a, ref_b, slip);
      if ($test$plusargs("restart"))
        write_register(4'h0, 16'h0000);
    end

    while (!locked && !failed && words < max_words
           && !($test$plusargs("hold_codes") && !$test$plusargs("restart")))
      @(posedge rx_ck1);

    // Errors and alignment over 200 words after the end of training
    aligned = 0;
    compared = 0;
    repeat (200) begin
      @(posedge rx_ck1);
      #100;
      if (locked) begin
        compared++;
        aligned += word_is_aligned(rx_word);
      end
    end
    read_register(4'h7, errors_a);
    read_register(4'h8, errors_b);
    read_register(4'hC, failure);
    read_register(4'h1, status);
    read_register(4'h9, value);
    $display("trim run first %0d length %0d", value[6:0], value[15:8]);
    read_register(4'hA, value);
    $display("ref_a run first %0d length %0d", value[5:0], value[14:8]);
    read_register(4'hB, value);
    $display("ref_b run first %0d length %0d", value[5:0], value[14:8]);
    read_register(4'hD, value);
    $display("training words %0d", value);
    $display("failure step %0d cause %0d", failure[3:0], failure[7:4]);
    $display("result locked %0d failed %0d trim %0d ref_a %0d ref_b %0d slip %0d",
             locked, failed, trim_code(trim), ref_a, ref_b, slip);
    $display("errors after lock a %0d b %0d", errors_a, errors_b);
    $display("aligned words %0d of %0d", aligned, compared);
    $display("code jumps %0d", jumps);
    $finish;
  end

endmodule
