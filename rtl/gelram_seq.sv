`timescale 1ns/1ps
// gelram_seq: command sequencer of the GELRAM bank (256-bit 1T1C eDRAM, 16 rows x 16 folded
// columns, 4:1 mux to a 4-bit word). One command a rising CLK edge; a command is a strobe
// sampled high at the edge. The bank times its own activate and precharge; this block only
// orders commands, counts refresh rows and refuses what the protocol forbids.
//
//   edge k (accept)                      edge k+1                       next command
//   ACT r : BRA <= r, ROWEN <= 1                                         RD/WR/PRE at k+2 (tRCD = tRAS = 2)
//   RD  w : LPRE_N <= 1, CSL[w] <= 1    DOUT <= DR, CSL <= 0, LPRE_N <= 0   k+2
//   WR  w : LPRE_N, WE <= 1, DW <= DIN, CSL[w] <= 1   CSL, WE, LPRE_N <= 0  k+2 (PRE: k+1+tWR)
//   PRE   : ROWEN <= 0                                                   ACT/REF at k+1 (tRP = 1)
//   REF   : BRA <= rcnt, ROWEN <= 1     (busy)   k+2: ROWEN <= 0, rcnt++  k+3
//
// REFUSED is a one-cycle pulse, and nothing else changes, for a command while a sequence runs,
// ACT/REF with a row open, RD/WR/PRE with none open, RD/WR/PRE before tRCD/tRAS, and two or more
// strobes at once. IDLE is high when no sequence runs (a row may be open; CLK may stop).
//
// Registers (30 flops, 5 clock gates):
//   always clocked (state and timers): reset synchroniser (2), ROWEN, early (tRCD/tRAS),
//     ref1, ref2 (REF phases), busy (IDLE = ~busy), REFUSED                                  8
//   gated: {CSL[3:0], WE, LPRE_N} on RD/WR and their end edge; DW on WR; DOUT on a RD's end
//     edge; BRA on ACT/REF; refresh counter on the REF's auto-PRE edge                      22
// An ACT-PRE cycle therefore clocks the 8 state flops, the 5 gate latches and BRA once.
// Every register is reset to 0 (the kit's sg13g2_dfrbp has a reset, no set), so the active-low
// LPRE_N is low (precharging) and IDLE (= ~busy) is high in reset.
module gelram_seq (
  input  wire       CLK,
  input  wire       RST_N,     // asynchronous assert, synchronous release
  input  wire       ACT,
  input  wire       RD,
  input  wire       WR,
  input  wire       PRE,
  input  wire       REF,
  input  wire [3:0] RA,
  input  wire [1:0] CA,
  input  wire [3:0] DIN,
  input  wire [3:0] DR,        // read data from the bank's io latches
  output reg  [3:0] DOUT,
  output reg        REFUSED,
  output wire       IDLE,
  output reg  [3:0] BRA,       // latched row address to the bank
  output reg        ROWEN,
  output reg  [3:0] CSL,
  output reg        LPRE_N,
  output reg        WE,
  output reg  [3:0] DW
);

  // ---- reset synchroniser: RST_N low clears at once, release waits two CLK edges ----------
  reg [1:0] rsync;
  always @(posedge CLK or negedge RST_N)
    if (!RST_N) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire rst_n = rsync[1];

  // ---- state and timer flops (always clocked) ------------------------------------------
  reg early;   // set by ACT: the next edge is before tRCD/tRAS
  reg ref1;    // REF phase 1 (edge k+1): busy
  reg ref2;    // REF phase 2 (edge k+2): auto-PRE, counter + 1
  reg busy;    // a sequence runs at the next edge (RD/WR end, REF phases)
  reg [3:0] rcnt;

  assign IDLE = ~busy;

  // ---- command decode ------------------------------------------------------------------
  // exactly one strobe (two or more at once are refused)
  wire [2:0] nstb = ACT + RD + WR + PRE + REF;
  wire one = (nstb == 3'd1);
  wire any = (nstb != 3'd0);
  wire free = one & ~busy;

  wire acc_act = free & ACT & ~ROWEN;          // tRP = 1: nothing to wait for after PRE
  wire acc_ref = free & REF & ~ROWEN;
  wire acc_rd  = free & RD  &  ROWEN & ~early; // tRCD = 2
  wire acc_wr  = free & WR  &  ROWEN & ~early; // tRCD = 2
  wire acc_pre = free & PRE &  ROWEN & ~early; // tRAS = 2; tWR met: a WR's k+1 is busy
  wire acc_rw  = acc_rd | acc_wr;
  wire acc     = acc_act | acc_ref | acc_rw | acc_pre;

  always @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      ROWEN   <= 1'b0;
      early   <= 1'b0;
      ref1    <= 1'b0;
      ref2    <= 1'b0;
      busy    <= 1'b0;
      REFUSED <= 1'b0;
    end else begin
      if (acc_act | acc_ref)      ROWEN <= 1'b1;
      else if (acc_pre | ref2)    ROWEN <= 1'b0;
      early   <= acc_act;
      ref1    <= acc_ref;
      ref2    <= ref1;
      busy    <= acc_rw | acc_ref | ref1;   // k+1 of RD/WR; k+1, k+2 of REF
      REFUSED <= any & ~acc;
    end

  // ---- gated registers -------------------------------------------------------------------
  // Each enable is formed before the rising edge and held by the gate's latch while CLK is high.
  wire en_col  = acc_rw | LPRE_N;            // LPRE_N high = a RD/WR ends at this edge
  wire en_dw   = acc_wr;
  wire en_dout = LPRE_N & ~WE;               // the end edge of a RD
  wire en_bra  = acc_act | acc_ref;
  wire en_rcnt = ref2;

  wire gclk_col, gclk_dw, gclk_dout, gclk_bra, gclk_rcnt;
  gelram_cg u_cg_col  (.CLK(CLK), .GATE(en_col),  .GCLK(gclk_col));
  gelram_cg u_cg_dw   (.CLK(CLK), .GATE(en_dw),   .GCLK(gclk_dw));
  gelram_cg u_cg_dout (.CLK(CLK), .GATE(en_dout), .GCLK(gclk_dout));
  gelram_cg u_cg_bra  (.CLK(CLK), .GATE(en_bra),  .GCLK(gclk_bra));
  gelram_cg u_cg_rcnt (.CLK(CLK), .GATE(en_rcnt), .GCLK(gclk_rcnt));

  // column strobes: set on RD/WR accept, cleared on the end edge (the only other enabled edge)
  always @(posedge gclk_col or negedge rst_n)
    if (!rst_n) begin
      CSL    <= 4'b0000;
      WE     <= 1'b0;
      LPRE_N <= 1'b0;
    end else begin
      CSL    <= acc_rw ? (4'b0001 << CA) : 4'b0000;
      WE     <= acc_wr;
      LPRE_N <= acc_rw;    // LIO precharge off while a column is joined (review R2)
    end

  always @(posedge gclk_dw or negedge rst_n)
    if (!rst_n) DW <= 4'b0000;
    else        DW <= DIN;

  always @(posedge gclk_dout or negedge rst_n)
    if (!rst_n) DOUT <= 4'b0000;
    else        DOUT <= DR;

  always @(posedge gclk_bra or negedge rst_n)
    if (!rst_n) BRA <= 4'b0000;
    else        BRA <= acc_ref ? rcnt : RA;

  always @(posedge gclk_rcnt or negedge rst_n)
    if (!rst_n) rcnt <= 4'b0000;
    else        rcnt <= rcnt + 4'd1;   // walks all 16 rows

endmodule
