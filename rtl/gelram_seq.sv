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
// ACT with a row open, RD/WR/PRE with none open, RD/WR/PRE/REF before tRCD/tRAS (REF with a
// row open before its tRAS), ACT/REF before tRP (the edge after a PRE or a REF's auto-PRE), and
// two or more strobes at once. A REF that finds a row open past its tRAS is accepted (no
// REFUSED): it closes the host's row, so an RD, WR or PRE after it is refused (no row open), and
// the refresh walk goes on however long the host keeps a row open, CLK running or stopped, as
// long as it issues a REF every 0.5 ms (16 rows every 8 ms). IDLE is high when no sequence runs,
// tRP included (a row may be open; CLK may stop); it is low in reset and through the two edges
// of the release.
//
// Registers (30 flops, 6 clock gates), each behind the gate that lets it rest whenever it does
// not change (design review E1: every clock pin behind the CLK pin is charged by the bank), and
// every clock net with at most 8 sinks (the kit's Liberty fanout limit; flow/cts.tcl builds the
// tree):
//   on CLK (the tree's root buffer), clocked at every edge (they change in every ACT-PRE cycle):
//     ROWEN and t, the timer (set by an accepted ACT, PRE, REF with a row open, or a REF's
//     auto-PRE: the edge after it is before tRCD/tRAS with the row open, before tRP with none);
//     the gate u_cg_main                                                                      2
//   on gclk_main (u_cg_main): BRA, loaded on ACT and a refresh activate and kept at the others;
//     busy (IDLE = ~(busy | late)), REFUSED; the gates u_cg_seq and u_cg_col; enabled at an ACT
//     and wherever u_cg_seq is                                                                 6
//   on gclk_seq (u_cg_seq): reset synchroniser (2), ref1, ref2 (REF phases); enabled by a
//     strobe that is not an accepted ACT or PRE, busy, REFUSED, or the synchroniser not yet
//     released; the gate u_cg_rcnt                                                            4
//   on gclk_col (u_cg_col): {CSL[3:0], WE, LPRE_N} on RD/WR and their end edge; the gates
//     u_cg_dw (DW on WR) and u_cg_dout (DOUT on a RD's end edge)                              6
//   on gclk_dw, gclk_dout, gclk_rcnt: DW, DOUT, the refresh counter                          12
// Each gate's enable implies its parent's. An ACT-PRE cycle therefore clocks ROWEN, t and the
// latch of u_cg_main at each of its four edges, and gclk_main (BRA, busy, REFUSED, the latches of
// u_cg_seq and u_cg_col) once, at the ACT; an idle edge clocks ROWEN, t and u_cg_main's latch.
// The nets of the command decode that move in an ACT-PRE cycle (ACT, PRE, ROWEN, t and what
// follows them) are marked keep: synthesis keeps them as nets of their own, and the flow keeps
// its hold delays off them (flow/post_cts.tcl), which would switch at every cycle.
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
  wire gclk_main, gclk_seq;
  always @(posedge gclk_seq or negedge RST_N)
    if (!RST_N) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  wire rst_n = rsync[1];

  // ---- state and timer flops -----------------------------------------------------------
  reg t;       // the timer: the edge after an accepted ACT, PRE, REF with a row open or a REF's
               // auto-PRE; every command there is refused: before tRCD or tRAS with the row open
               // (early), before tRP with none (late; revision 2's two cycles, design review S3)
  reg ref1;    // REF phase 1 (edge k+1 of its refresh activate): busy
  reg ref2;    // REF phase 2 (edge k+2): auto-PRE, counter + 1
  reg busy;    // a sequence runs at the next edge (RD/WR end, REF phases, a REF's wait for tRP)
  reg [3:0] rcnt;
  wire late = t & ~ROWEN;
  // A REF taken with a row open waits for tRP (edges k+1 and k+2): busy with no REF phase and no
  // RD/WR end (LPRE_N low) running is that wait and nothing else (no flop of its own: gclk_main
  // keeps to 8 sinks)
  wire refo_wait = busy & ~ref1 & ~ref2 & ~LPRE_N;

  // a precharge's tRP counts as part of a sequence, and so does reset with its release: the two
  // edges after RST_N rises take no command (the synchroniser still holds the state in reset), so
  // IDLE stays low until the first edge that can take one
  assign IDLE = rst_n & ~(busy | late);

  // ---- command decode ------------------------------------------------------------------
  // RD, WR and REF are low through ACT-PRE cycles (rare); ACT and PRE are never high together
  // there, so multi stays low
  (* keep *) wire rare  = RD | WR | REF;
  (* keep *) wire ap    = ACT | PRE;
  (* keep *) wire multi = (ACT & PRE) | (ap & rare) | (RD & (WR | REF)) | (WR & REF);
  wire any = ap | rare;
  // a command can be taken at this edge: one strobe, no sequence running, not the edge after an
  // ACT, PRE or (auto-)precharge (there every command is refused: tRCD, tRAS or tRP, or no row)
  (* keep *) wire ok      = ~(t | busy | multi);
  (* keep *) wire acc_act = ok & ACT & ~ROWEN;          // tRP = 2
  (* keep *) wire acc_pre = ok & PRE &  ROWEN;          // tRAS = 2; tWR met: a WR's k+1 is busy
  (* keep *) wire acc_ap  = acc_act | acc_pre;
  wire acc_rfc = ok & REF & ~ROWEN;                     // tRP = 2 (REF with no row open)
  wire acc_rfo = ok & REF &  ROWEN;                     // REF with a row open: as a PRE, then a REF
  wire acc_rw  = ok & (RD | WR) & ROWEN;                // tRCD = 2
  (* keep *) wire acc_rare = acc_rfc | acc_rfo | acc_rw;
  // an ACT or PRE strobe that is not taken (refused, or held past the edge that took it)
  (* keep *) wire ap_left = ap & ~acc_ap;
  // a refresh activate: a REF taken with no row open, or tRP after one taken with a row open
  wire acc_ref = acc_rfc | (refo_wait & ~t);

  // ROWEN and t change in every ACT-PRE cycle: on the root of the tree, at every edge.
  always @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      ROWEN   <= 1'b0;
      t       <= 1'b0;
    end else begin
      if (acc_act | acc_ref)             ROWEN <= 1'b1;
      else if (acc_pre | acc_rfo | ref2) ROWEN <= 1'b0;
      t       <= acc_ap | acc_rfo | ref2;
    end

  // The rest of the state holds still through ACT-PRE cycles and idle edges. With en_seq low
  // (no strobe, or one strobe that is an accepted ACT or PRE; busy and REFUSED low; rsync 11):
  // ref1 and ref2 are 0 (each implies busy), acc_rare = acc_ref = 0 and the strobe, if any, is
  // accepted, so busy, ref1, ref2 and REFUSED stay 0 and the edge can be dropped. A rare strobe
  // enables it whether taken or not.
  wire en_seq  = ap_left | rare | busy | REFUSED | ~rsync[1];
  // gclk_main adds the ACT edges, for BRA (a refresh activate implies en_seq: its REF strobe, or
  // busy for a REF with a row open)
  wire en_main = en_seq | acc_act;
  gelram_cg u_cg_main (.CLK(CLK),       .GATE(en_main), .GCLK(gclk_main));
  gelram_cg u_cg_seq  (.CLK(gclk_main), .GATE(en_seq),  .GCLK(gclk_seq));

  // busy and REFUSED take data that hangs on ROWEN and t: on gclk_main, one gate behind the root,
  // so that the paths from the root's early clock need no hold delay of their own (at an ACT edge,
  // the only one gclk_main adds to gclk_seq's, both are loaded with 0, which they hold)
  always @(posedge gclk_main or negedge rst_n)
    if (!rst_n) begin
      busy    <= 1'b0;
      REFUSED <= 1'b0;
    end else begin
      // k+1 of RD/WR; k+1, k+2 of a refresh activate; k+1, k+2 of a REF with a row open (the
      // second by refo_wait while t is high; then its refresh activate's own)
      busy    <= acc_rw | acc_ref | ref1 | acc_rfo | (refo_wait & t);
      REFUSED <= ap_left | (rare & ~acc_rare);
    end

  always @(posedge gclk_seq or negedge rst_n)
    if (!rst_n) begin
      ref1    <= 1'b0;
      ref2    <= 1'b0;
    end else begin
      ref1    <= acc_ref;
      ref2    <= ref1;
    end

  // BRA on gclk_main: the row at ACT, the counter at a refresh activate, kept at gclk_main's other
  // edges (those of gclk_seq)
  always @(posedge gclk_main or negedge rst_n)
    if (!rst_n)       BRA <= 4'b0000;
    else if (acc_ref) BRA <= rcnt;
    else if (acc_act) BRA <= RA;

  // ---- gated registers -------------------------------------------------------------------
  // Each enable is formed before the rising edge and held by the gate's latch while its clock is
  // high. u_cg_col hangs off gclk_main (its enable hangs on ROWEN and t: one gate behind the root,
  // as busy and REFUSED), u_cg_rcnt off gclk_seq, u_cg_dw and u_cg_dout off gclk_col, so that
  // their latches rest through ACT-PRE cycles (u_cg_col's is clocked once, at the ACT) and idle
  // edges: acc_rw (a rare strobe), LPRE_N high and ref2 (each implies busy) imply en_seq and
  // en_main; en_dw and en_dout imply en_col. gclk_col rises
  // only at a RD/WR's accept edge (LPRE_N low) and its end edge (LPRE_N high), so the column
  // registers and the gates behind them tell the two apart by LPRE_N alone: their inputs do not
  // hang on ROWEN or t, which the root clocks early.
  wire en_col  = acc_rw | LPRE_N;            // LPRE_N high = a RD/WR ends at this edge
  wire en_dw   = WR & ~LPRE_N;               // the accept edge of a WR
  wire en_dout = LPRE_N & ~WE;               // the end edge of a RD
  wire en_rcnt = ref2;

  wire gclk_col, gclk_dw, gclk_dout, gclk_rcnt;
  gelram_cg u_cg_col  (.CLK(gclk_main), .GATE(en_col),  .GCLK(gclk_col));
  gelram_cg u_cg_rcnt (.CLK(gclk_seq), .GATE(en_rcnt), .GCLK(gclk_rcnt));
  gelram_cg u_cg_dw   (.CLK(gclk_col), .GATE(en_dw),   .GCLK(gclk_dw));
  gelram_cg u_cg_dout (.CLK(gclk_col), .GATE(en_dout), .GCLK(gclk_dout));

  // column strobes: set on RD/WR accept, cleared on the end edge (the only other enabled edge)
  always @(posedge gclk_col or negedge rst_n)
    if (!rst_n) begin
      CSL    <= 4'b0000;
      WE     <= 1'b0;
      LPRE_N <= 1'b0;
    end else begin
      CSL    <= LPRE_N ? 4'b0000 : (4'b0001 << CA);
      WE     <= ~LPRE_N & WR;
      LPRE_N <= ~LPRE_N;   // LIO precharge off while a column is joined (review R2)
    end

  always @(posedge gclk_dw or negedge rst_n)
    if (!rst_n) DW <= 4'b0000;
    else        DW <= DIN;

  always @(posedge gclk_dout or negedge rst_n)
    if (!rst_n) DOUT <= 4'b0000;
    else        DOUT <= DR;

  always @(posedge gclk_rcnt or negedge rst_n)
    if (!rst_n) rcnt <= 4'b0000;
    else        rcnt <= rcnt + 4'd1;   // walks all 16 rows

endmodule
