// Receive logic of the lane run on the bytes sampled from the transistor deck.
`timescale 1ps/1ps

module rx_replay;

  // BYTES
  // Each line of rx_bytes.txt gives a rising edge of rx_ck2 and the byte held
  // on rx_d just before it.
  logic ck2 = 1'b0;
  logic rst = 1'b1;
  logic [7:0] rx_d = '0;

  lane_rx receive (.controls({rst, ck2, rx_d}), .word());

  int byte_file, count;
  longint edge_ps, release_ps;
  logic [7:0] value;

  initial begin
    if (!$value$plusargs("release_ps=%d", release_ps))
      $fatal(1, "rx_replay needs +release_ps");
    byte_file = $fopen("rx_bytes.txt", "r");
    if (byte_file == 0)
      $fatal(1, "cannot open rx_bytes.txt");
    while ($fscanf(byte_file, "%d %h\n", edge_ps, value) == 2) begin
      if (edge_ps <= $time)
        $fatal(1, "rx_bytes.txt is not in time order at %0d ps", edge_ps);
      #(edge_ps - $time - 10);
      rx_d = value;
      rst = (edge_ps < release_ps);
      #10 ck2 = 1'b1;
      #100 ck2 = 1'b0;
      count++;
    end
    if (!$feof(byte_file))
      $fatal(1, "rx_bytes.txt has a garbled line after %0d bytes", count);
    #1000 $finish;
  end

endmodule
