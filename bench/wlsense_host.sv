`timescale 1ns/1ps
// gelram_wlsense_host: the sequencer rtl/gelram_seq.sv for the wlsense bench, run inside ngspice
// through d_cosim (Icarus). The deck drives every input from sources of its own (CLK, RST_N and the
// ACT and PRE strobes), so that all timing is the analog simulator's: the host only holds the
// sequencer, with RA fixed at row 5 (an anti row, which the deck fills with the checkerboard).
// Ports, each at most 32 bits (ngspice's Icarus link carries one 32-bit value per port):
// din = {PRE, ACT, RST_N, DR[3:0], CLK}; dout = {DW[3:0], WE, LPRE_N, CSL[3:0], ROWEN, BRA[3:0]}.
module gelram_wlsense_host (
  input  wire [7:0]  din,
  output wire [14:0] dout
);
  wire       CLK   = din[0];
  wire [3:0] DR    = din[4:1];
  wire       RST_N = din[5];
  wire       ACT   = din[6];
  wire       PRE   = din[7];
  wire [3:0] DOUT, BRA, CSL, DW;
  wire       REFUSED, IDLE, ROWEN, LPRE_N, WE;

  gelram_seq u_seq (
    .CLK(CLK), .RST_N(RST_N), .ACT(ACT), .RD(1'b0), .WR(1'b0), .PRE(PRE), .REF(1'b0),
    .RA(4'd5), .CA(2'd0), .DIN(4'd0), .DR(DR),
    .DOUT(DOUT), .REFUSED(REFUSED), .IDLE(IDLE), .BRA(BRA), .ROWEN(ROWEN), .CSL(CSL),
    .LPRE_N(LPRE_N), .WE(WE), .DW(DW)
  );

  assign dout = {DW, WE, LPRE_N, CSL, ROWEN, BRA};
endmodule
