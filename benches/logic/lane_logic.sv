// Transmit and receive logic of the lane bench in one co-simulation instance.
`timescale 1ps/1ps

module lane_logic (
  input  logic [12:0] controls,
  output logic [23:0] outputs
);

  // ngspice runs a single d_cosim instance per deck
  lane_tx transmit (.controls(controls[12:10]), .tx_d(outputs[23:16]));
  lane_rx receive (.controls(controls[9:0]), .word(outputs[15:0]));

endmodule
