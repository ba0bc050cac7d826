// Transmit logic of the lane run ahead of the transistor deck on the lane's clock edges.
`timescale 1ps/1ps

module tx_replay;

  // TIMING
  // The TX divider leaves reset on a known edge, so its 2 GHz rising edges
  // fall at first_edge_ps plus whole periods. ck1 follows each rising edge
  // of ck2 after a short divider delay, as on the transistors.
  longint first_edge_ps, release_ps, stop_ps;
  localparam longint Ck2PeriodPs = 500;
  localparam longint Ck1DelayPs = 20;

  logic ck2 = 1'b0;
  logic ck1 = 1'b0;
  logic rst = 1'b1;
  logic [7:0] tx_d;

  lane_tx transmit (.controls({rst, ck1, ck2}), .tx_d(tx_d));

  initial begin
    if (!$value$plusargs("first_edge_ps=%d", first_edge_ps) ||
        !$value$plusargs("release_ps=%d", release_ps) ||
        !$value$plusargs("stop_ps=%d", stop_ps))
      $fatal(1, "tx_replay needs +first_edge_ps, +release_ps and +stop_ps");
    #(first_edge_ps);
    forever begin
      ck2 = 1'b1;
      #(Ck1DelayPs) ck1 = ~ck1;
      #(Ck2PeriodPs / 2 - Ck1DelayPs) ck2 = 1'b0;
      #(Ck2PeriodPs / 2);
    end
  end

  initial begin
    #(release_ps) rst = 1'b0;
  end

  // BYTES
  // Each line gives the ck2 rising edge and the byte that it launches.
  int byte_file;

  initial begin
    byte_file = $fopen("tx_bytes.txt", "w");
    if (byte_file == 0)
      $fatal(1, "cannot open tx_bytes.txt");
    #(stop_ps);
    $fclose(byte_file);
    $finish;
  end

  always @(posedge ck2) begin
    longint edge_ps;
    edge_ps = $time;
    #1 $fdisplay(byte_file, "%0d %02h", edge_ps, tx_d);
  end

endmodule
