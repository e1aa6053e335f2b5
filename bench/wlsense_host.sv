`timescale 1ns/1ps
// gelram_wlsense_host: the command host of the wlsense bench, run inside ngspice through d_cosim
// (Icarus). It holds the sequencer rtl/gelram_seq.sv, resets it, and issues one ACT on row 5 (an
// anti row that the deck fills with the checkerboard) and, after tRAS, the PRE that closes it.
// Then a second ACT on row 5, and RST_N falls 6 ns after its edge, while the wordline rises and
// before the sense amplifiers fire (case 3 of the second design review: a reset during an
// activate must not destroy the open row).
// Ports as in bench/pattern_host.sv, each at most 32 bits (ngspice's Icarus link carries one
// 32-bit value per port): din[0] = CLK0, din[4:1] = DR[3:0];
// dout = {DW[3:0], WE, LPRE_N, CSL[3:0], ROWEN, BRA[3:0]}; dstat = {ACT strobe, CLK}.
// CLK rises at 10 ns + k x 20 ns: the ACT is sampled at 150 ns, the PRE at 270 ns, the second ACT
// at 330 ns, and RST_N falls at 336 ns.
module gelram_wlsense_host (
  input  wire [4:0]  din,
  output wire [14:0] dout,
  output wire [1:0]  dstat
);
  wire       CLK = din[0];
  wire [3:0] DR  = din[4:1];
  reg        RST_N = 1'b1, ACT = 1'b0, PRE = 1'b0;
  reg  [3:0] RA = 4'd0;
  wire [3:0] DOUT, BRA, CSL, DW;
  wire       REFUSED, IDLE, ROWEN, LPRE_N, WE;

  gelram_seq u_seq (
    .CLK(CLK), .RST_N(RST_N), .ACT(ACT), .RD(1'b0), .WR(1'b0), .PRE(PRE), .REF(1'b0),
    .RA(RA), .CA(2'd0), .DIN(4'd0), .DR(DR),
    .DOUT(DOUT), .REFUSED(REFUSED), .IDLE(IDLE), .BRA(BRA), .ROWEN(ROWEN), .CSL(CSL),
    .LPRE_N(LPRE_N), .WE(WE), .DW(DW)
  );

  assign dout  = {DW, WE, LPRE_N, CSL, ROWEN, BRA};
  assign dstat = {ACT, CLK};

  integer k;
  initial begin
    // reset: a falling RST_N edge (asynchronous assert), released after two CLK cycles
    #1 RST_N = 1'b0;
    for (k = 0; k < 2; k = k + 1) @(posedge CLK);
    @(negedge CLK) RST_N = 1'b1;
    for (k = 0; k < 5; k = k + 1) @(negedge CLK);
    RA = 4'd5; ACT = 1'b1;              // sampled at the rising edge at 150 ns
    @(negedge CLK) ACT = 1'b0;
    for (k = 0; k < 5; k = k + 1) @(negedge CLK);
    PRE = 1'b1;                         // sampled at 270 ns, 6 cycles after the ACT, past tRAS
    @(negedge CLK) PRE = 1'b0;
    for (k = 0; k < 2; k = k + 1) @(negedge CLK);
    ACT = 1'b1;                         // sampled at 330 ns
    @(posedge CLK) #6 RST_N = 1'b0;     // 6 ns after that edge: the activate is under way
    @(negedge CLK) ACT = 1'b0;
  end
endmodule
