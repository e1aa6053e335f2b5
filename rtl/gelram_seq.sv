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
//   PRE   : ROWEN <= 0                                                   ACT/REF at k+2 (tRP = 2)
//   REF   : BRA <= rcnt, ROWEN <= 1     (busy)   k+2: ROWEN <= 0, rcnt++  k+4 (tRP after the auto-PRE)
//   REF with a row open, at or after the row's tRAS (design review F4):
//           ROWEN <= 0 (the host's row precharged, as a PRE)  (busy)
//           k+2 (tRP): BRA <= rcnt, ROWEN <= 1   k+4: ROWEN <= 0, rcnt++  k+6 (tRP after the auto-PRE)
//
// REFUSED is a one-cycle pulse, and nothing else changes, for a command while a sequence runs,
// ACT with a row open, RD/WR/PRE with none open, RD/WR/PRE/REF before tRCD/tRAS (a REF with a
// row open before the row's tRAS), ACT/REF before tRP (the edge after a PRE or a REF's
// auto-PRE), and two or more strobes at once. A REF that finds a row open at or after its tRAS
// (when a PRE would be taken) is accepted, without REFUSED: it precharges the host's row, so an
// RD, WR or PRE after it is refused (no row open), and the refresh walk goes on however long the
// host keeps a row open, CLK running or stopped, as long as it issues a REF every 0.5 ms (16 rows
// every 8 ms). IDLE is high when no sequence runs, tRP included (a row may be open; CLK may
// stop); it is low in reset and through the two edges of the release.
//
// Registers (32 flops, 6 clock gates):
//   on CLK, always clocked (they change in every ACT-PRE cycle): ROWEN, early (tRCD/tRAS),
//     late (tRP)                                                                              3
//   on gclk_seq (u_cg_seq on CLK): reset synchroniser (2), ref1, ref2 (REF phases), refp (a
//     REF with a row open waits for tRP), busy (IDLE = ~(busy | late)), REFUSED; enabled by a
//     strobe that is not an accepted ACT or PRE, busy, REFUSED, or the synchroniser not yet
//     released                                                                                7
//   on gclk_seq (their enables imply en_seq): {CSL[3:0], WE, LPRE_N} on RD/WR and their end
//     edge; DW on WR; DOUT on a RD's end edge; refresh counter on the REF's auto-PRE edge      18
//   on CLK: BRA on ACT/REF                                                                    4
// An ACT-PRE cycle therefore clocks ROWEN, early, late and two gate latches (u_cg_seq, u_cg_bra) at
// each of its four edges, and BRA once; an idle edge clocks the same three flops and two latches.
// The clock tree (flow/cts.tcl) is one root buffer on CLK for the three flops and two gates; each
// gate drives its registers directly, gclk_seq (7 flops and 4 gates, over the Liberty's fanout
// limit of 8) through two buffers.
// Every register is reset to 0 (the kit's sg13g2_dfrbp has a reset, no set), so the active-low
// LPRE_N is low (precharging) and IDLE is high in reset.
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
  // Clocked through u_cg_seq, which stays enabled while rsync[1] is low (after a reset rsync
  // is 00, then 01, then 11; at 11 it would not change).
  reg [1:0] rsync;
  wire gclk_seq;
  always @(posedge gclk_seq or negedge RST_N)
    if (!RST_N) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire rst_n = rsync[1];

  // ---- state and timer flops -----------------------------------------------------------
  reg early;   // set by ACT: the next edge is before tRCD/tRAS
  reg late;    // set by PRE, a REF with a row open, or a REF's auto-PRE: the next edge is before
               // tRP (revision 2: the LV equalizer needs two cycles at ss, -40 C; design review S3)
  reg ref1;    // REF phase 1 (edge k+1): busy
  reg ref2;    // REF phase 2 (edge k+2): auto-PRE, counter + 1
  reg refp;    // a REF taken with a row open: that row was precharged, and the refresh's own
               // activate waits for tRP (set at k, held at k+1 while late is high)
  reg busy;    // a sequence runs at the next edge (RD/WR end, REF phases)
  reg [3:0] rcnt;

  // a precharge's tRP counts as part of a sequence, and so does reset with its release: the two
  // edges after RST_N rises take no command (the synchroniser still holds the state in reset), so
  // IDLE stays low until the first edge that can take one
  assign IDLE = rst_n & ~(busy | late);

  // ---- command decode ------------------------------------------------------------------
  // exactly one strobe (two or more at once are refused)
  // (written as AND-OR terms rather than a 3-bit sum: fewer XOR cells toggling with each strobe)
  wire any   = ACT | RD | WR | PRE | REF;
  wire multi = (ACT & (RD | WR | PRE | REF)) | (RD & (WR | PRE | REF))
             | (WR & (PRE | REF)) | (PRE & REF);
  wire one   = any & ~multi;
  wire free = one & ~busy;

  wire acc_act = free & ACT & ~ROWEN & ~late;  // tRP = 2
  wire acc_rfc = free & REF & ~ROWEN & ~late;  // tRP = 2 (REF with no row open)
  wire acc_rd  = free & RD  &  ROWEN & ~early; // tRCD = 2
  wire acc_wr  = free & WR  &  ROWEN & ~early; // tRCD = 2
  wire acc_pre = free & PRE &  ROWEN & ~early; // tRAS = 2; tWR met: a WR's k+1 is busy
  wire acc_rfo = free & REF &  ROWEN & ~early; // REF with a row open, from tRAS: as a PRE, then a REF
  wire acc_rw  = acc_rd | acc_wr;
  wire acc     = acc_act | acc_rfc | acc_rfo | acc_rw | acc_pre;   // the host's command taken
  // a refresh activate: a REF taken with no row open, or tRP after one taken with a row open
  wire acc_ref = acc_rfc | (refp & ~late);

  // ROWEN, early and late change in every ACT-PRE cycle: on the tree's root (one buffer behind the
  // CLK pin), not behind a gate, whose own latch would be clocked at every edge too (entry 19).
  always @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      ROWEN   <= 1'b0;
      early   <= 1'b0;
      late    <= 1'b0;
    end else begin
      if (acc_act | acc_ref)             ROWEN <= 1'b1;
      else if (acc_pre | acc_rfo | ref2) ROWEN <= 1'b0;
      early   <= acc_act;
      late    <= acc_pre | acc_rfo | ref2;
    end

  // The rest of the state holds still through ACT-PRE cycles and idle edges. With en_seq low
  // (no strobe, or one strobe that is an accepted ACT or PRE; busy and REFUSED low; rsync 11):
  // ref1, ref2 and refp are 0 (each implies busy), acc_rw = acc_ref = acc_rfo = 0 and the
  // strobe, if any, is accepted, so busy, ref1, ref2, refp and REFUSED stay 0 and the edge can be
  // dropped.
  wire en_seq = (any & ~(acc_act | acc_pre)) | busy | REFUSED | ~rsync[1];
  gelram_cg u_cg_seq (.CLK(CLK), .GATE(en_seq), .GCLK(gclk_seq));

  always @(posedge gclk_seq or negedge rst_n)
    if (!rst_n) begin
      ref1    <= 1'b0;
      ref2    <= 1'b0;
      refp    <= 1'b0;
      busy    <= 1'b0;
      REFUSED <= 1'b0;
    end else begin
      ref1    <= acc_ref;
      ref2    <= ref1;
      refp    <= acc_rfo | (refp & late);
      // k+1 of RD/WR; k+1, k+2 of a refresh activate; k+1, k+2 of a REF with a row open (then
      // its refresh activate's own)
      busy    <= acc_rw | acc_ref | ref1 | acc_rfo | refp;
      REFUSED <= any & ~acc;
    end

  // ---- gated registers -------------------------------------------------------------------
  // Each enable is formed before the rising edge and held by the gate's latch while CLK is high.
  // u_cg_col, u_cg_dw, u_cg_dout and u_cg_rcnt hang off gclk_seq, so that their latches rest
  // through ACT-PRE cycles and idle edges: each enable implies en_seq (acc_rw and acc_wr are
  // strobes other than an accepted ACT or PRE; LPRE_N high and ref2 imply busy).
  wire en_col  = acc_rw | LPRE_N;            // LPRE_N high = a RD/WR ends at this edge
  wire en_dw   = acc_wr;
  wire en_dout = LPRE_N & ~WE;               // the end edge of a RD
  wire en_bra  = acc_act | acc_ref;
  wire en_rcnt = ref2;

  wire gclk_col, gclk_dw, gclk_dout, gclk_bra, gclk_rcnt;
  gelram_cg u_cg_col  (.CLK(gclk_seq), .GATE(en_col),  .GCLK(gclk_col));
  gelram_cg u_cg_dw   (.CLK(gclk_seq), .GATE(en_dw),   .GCLK(gclk_dw));
  gelram_cg u_cg_dout (.CLK(gclk_seq), .GATE(en_dout), .GCLK(gclk_dout));
  gelram_cg u_cg_bra  (.CLK(CLK), .GATE(en_bra),  .GCLK(gclk_bra));
  gelram_cg u_cg_rcnt (.CLK(gclk_seq), .GATE(en_rcnt), .GCLK(gclk_rcnt));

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
