// Clock gate model for Icarus

`timescale 1ns / 1ps

// Behaviour of the kit's sky130_fd_sc_hd__dlclkp_1, for simulation only. The flow reads the
// kit's own cell instead.
module sky130_fd_sc_hd__dlclkp_1 (
    output logic GCLK,
    input  logic GATE,
    input  logic CLK
);

  logic enabled;

  // pass the enable while the clock is low
  always_latch
    if (!CLK)
      enabled = GATE;

  assign GCLK = CLK & enabled;

endmodule
