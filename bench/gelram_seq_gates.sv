`timescale 1ns/1ps
// gelram_seq_gates: the synthesized sequencer (make logic: build/logic/gelram_seq_syn.v, whose
// ports Yosys split into single bits) behind the RTL's vector ports, for the Icarus benches'
// gate-level runs (seq_tb and seqreset_tb compiled with GATES defined).
module gelram_seq_gates (
  input  wire       CLK, RST_N, ACT, RD, WR, PRE, REF,
  input  wire [3:0] RA,
  input  wire [1:0] CA,
  input  wire [3:0] DIN, DR,
  output wire [3:0] DOUT,
  output wire       REFUSED, IDLE,
  output wire [3:0] BRA,
  output wire       ROWEN,
  output wire [3:0] CSL,
  output wire       LPRE_N, WE,
  output wire [3:0] DW
);
  gelram_seq u (.CLK(CLK), .RST_N(RST_N), .ACT(ACT), .RD(RD), .WR(WR), .PRE(PRE), .REF(REF),
    .\RA[0] (RA[0]), .\RA[1] (RA[1]), .\RA[2] (RA[2]), .\RA[3] (RA[3]),
    .\CA[0] (CA[0]), .\CA[1] (CA[1]),
    .\DIN[0] (DIN[0]), .\DIN[1] (DIN[1]), .\DIN[2] (DIN[2]), .\DIN[3] (DIN[3]),
    .\DR[0] (DR[0]), .\DR[1] (DR[1]), .\DR[2] (DR[2]), .\DR[3] (DR[3]),
    .\DOUT[0] (DOUT[0]), .\DOUT[1] (DOUT[1]), .\DOUT[2] (DOUT[2]), .\DOUT[3] (DOUT[3]),
    .REFUSED(REFUSED), .IDLE(IDLE),
    .\BRA[0] (BRA[0]), .\BRA[1] (BRA[1]), .\BRA[2] (BRA[2]), .\BRA[3] (BRA[3]),
    .ROWEN(ROWEN),
    .\CSL[0] (CSL[0]), .\CSL[1] (CSL[1]), .\CSL[2] (CSL[2]), .\CSL[3] (CSL[3]),
    .LPRE_N(LPRE_N), .WE(WE),
    .\DW[0] (DW[0]), .\DW[1] (DW[1]), .\DW[2] (DW[2]), .\DW[3] (DW[3]));
endmodule
