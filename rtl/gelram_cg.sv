`timescale 1ns/1ps
// gelram_cg: integrated clock gate for the GELRAM sequencer.
// Synthesis (SYNTHESIS defined) maps it to the kit's sg13g2_lgcp_1: a latch transparent while
// CLK is low holds GATE, and GCLK = CLK & latched GATE, so GCLK never glitches.
// Simulation uses the same function behaviourally (the kit's Verilog model relies on specify
// delayed signals that Icarus leaves undriven).
module gelram_cg (
  input  wire CLK,
  input  wire GATE,
  output wire GCLK
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 u_icg (.GCLK(GCLK), .CLK(CLK), .GATE(GATE));
`else
  reg en_l;
  always @(CLK or GATE)
    if (!CLK) en_l = GATE;   // transparent-low latch
  assign GCLK = CLK & en_l;
`endif
endmodule
