// Testbench flagging any unknown output of stolvo_logic after reset.
`timescale 1ps/1ps

module logic_reset_tb;

  logic tx_ck2 = 1'b0, tx_ck1 = 1'b0, rx_ck2 = 1'b0, rx_ck1 = 1'b0;
  logic tx_rst = 1'b1, rx_rst = 1'b1;
  logic skip_reset = 1'b0;
  int   cycles = 200;

  always #250 tx_ck2 = ~tx_ck2;
  always @(posedge tx_ck2) tx_ck1 <= #20 ~tx_ck1;

  initial begin
    #130;
    forever begin
      rx_ck2 = 1'b1;
      #20 rx_ck1 = ~rx_ck1;
      #230 rx_ck2 = 1'b0;
      #250;
    end
  end

  // DESIGN
  logic [7:0]  tx_d, rx_d = '0;
  logic [15:0] rx_word, reg_rdata, reg_wdata = '0;
  logic        rx_word_valid, locked, failed, rx_div_rst, reg_we = 1'b0;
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

  // INPUTS
  // rx_d carries a known pattern from a small register of the testbench,
  // and the read address visits every register.
  logic [8:0] pattern = 9'h1;

  always @(posedge rx_ck2) begin
    pattern = {pattern[7:0], pattern[8] ^ pattern[4]};
    rx_d <= #30 pattern[7:0];
  end

  always @(negedge rx_ck1)
    reg_addr <= reg_addr + 1'b1;

  // CHECK
  int unknown_count = 0;
  int checked_cycles = 0;
  logic checking = 1'b0;

  task automatic check(input string name, input logic [79:0] value, input int width);
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz) begin
        if (unknown_count < 20)
          $display("unknown %s[%0d] at %0t", name, i, $time);
        unknown_count++;
      end
  endtask

  task automatic check_all();
    check("tx_d", 80'(tx_d), 8);
    check("rx_word", 80'(rx_word), 16);
    check("rx_word_valid", 80'(rx_word_valid), 1);
    check("trim", trim, 80);
    check("ref_a", 80'(ref_a), 6);
    check("ref_b", 80'(ref_b), 6);
    check("rx_div_rst", 80'(rx_div_rst), 1);
    check("locked", 80'(locked), 1);
    check("failed", 80'(failed), 1);
    check("reg_rdata", 80'(reg_rdata), 16);
    check("step", 80'(step), 4);
    check("slip", 80'(slip), 4);
    checked_cycles++;
  endtask

  always @(negedge rx_ck2)
    if (checking)
      check_all();

  always @(negedge tx_ck2)
    if (checking)
      check_all();

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    skip_reset = $test$plusargs("skip_reset");
    if (skip_reset) begin
      tx_rst = 1'b0;
      rx_rst = 1'b0;
    end
    repeat (4) @(posedge tx_ck1);
    #100;
    tx_rst = 1'b0;
    rx_rst = 1'b0;
    checking = 1'b1;
    repeat (cycles) @(posedge rx_ck2);
    checking = 1'b0;
    $display("checked cycles %0d", checked_cycles);
    $display("unknown outputs %0d", unknown_count);
    $finish(0);
  end

endmodule
