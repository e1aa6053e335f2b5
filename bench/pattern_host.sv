`timescale 1ns/1ps
// gelram_pattern_host: the command host of the GELRAM pattern bench, run inside ngspice through
// d_cosim (Icarus, simulation="ivlng"). It holds the sequencer rtl/gelram_seq.sv, makes its reset
// and gated clock, and runs a fixed script of the protocol; the analog bank closes the loop
// through DR. One input vector and two output vectors, each at most 32 bits: ngspice 45's Icarus
// shim (ivlng) moves one 32-bit VPI word a port, so a wider port is garbled and stalls the run.
// Icarus keeps declaration order, so the d_cosim node lists are: inputs [din4 .. din0], outputs
// [dout14 .. dout0 dstat29 .. dstat0] (each port's MSB first, ports in declaration order).
//
// din[0]    CLK0, free running 50 MHz from ngspice
// din[4:1]  DR[3:0], read data from the bank's io latches
//
// dout (to the analog bank)          dstat (to the bench's checks)
//   [3:0]   BRA[3:0]                   [0]     CLK, the gated clock the sequencer sees
//   [4]     ROWEN                      [1]     IDLE
//   [8:5]   CSL[3:0]                   [2]     REFUSED
//   [9]     LPRE_N                     [3]     WPASS: one CLK0 cycle, from 2 cycles after the
//   [10]    WE                                 PRE that ends each write pass
//   [14:11] DW[3:0]                    [4]     DONE: high from the end of the script on
//                                      [12:5]  bits_read[7:0]: 4 a read word, 128 at the end
//                                      [20:13] bits_wrong[7:0]: DOUT bits differing from the
//                                              expected word
//                                      [21]    ref_busy_refused: the RD issued during a REF
//                                              was refused
//                                      [29:22] refused_unexpected[7:0]: REFUSED pulses on steps
//                                              the script expected accepted
//
// Script (one sequencer edge a step; inputs change on the falling CLK0 edge, half a cycle before
// the edge that samples them; REFUSED and DOUT are read on the falling edge after):
//   reset: RST_N low for 4 CLK0 cycles, then 3 cycles for the sequencer's reset synchroniser
//   for pattern in (checkerboard, inverse):
//     write pass, rows 0, 10, 5, 15: ACT r, nop (tRCD), {WR w, nop} x4, PRE, nop (tRP); then WPASS
//     pattern 0 only: REF, RD (must be refused), nops until IDLE
//     read pass, same rows: ACT r, nop, {RD w, nop, compare DOUT} x4, PRE, nop
//       pattern 0, row 10: after the ACT, with IDLE high, CLK stops for 20 CLK0 cycles
//   DONE, CLK stopped, all strobes low.
// Logical data: word w of row r is {4{(r + w) % 2}} (physical checkerboard: cell (r, 4b + w)
// holds (r + c) mod 2 since 4b is even); the inverse is its complement. DONE rises on the falling
// CLK0 edge of cycle 229 after time 0 (about 4.59 us at 50 MHz, counted from the script: stage 1's
// 213 cycles, measured in Icarus with a
// behavioural bank, plus one tRP cycle after each of the 16 PREs); the analog run must cover it
// (tran to 4.7 us).
module gelram_pattern_host (
  input  wire [4:0]  din,
  output wire [14:0] dout,
  output wire [29:0] dstat
);
  wire       clk0 = din[0];
  wire [3:0] DR   = din[4:1];

  // ---- reset: low for the first 4 CLK0 cycles -------------------------------------------
  reg [2:0] rst_cnt = 3'd0;
  reg       RST_N   = 1'b0;
  always @(posedge clk0)
    if (!RST_N) begin
      rst_cnt <= rst_cnt + 3'd1;
      if (rst_cnt == 3'd3) RST_N <= 1'b1;
    end

  // ---- glitch-free clock gate: the enable changes only while CLK0 is low -----------------
  reg  clk_en = 1'b1;         // written by the script on the falling CLK0 edge only
  wire CLK = clk0 & clk_en;

  // ---- sequencer --------------------------------------------------------------------------
  reg        ACT = 1'b0, RD = 1'b0, WR = 1'b0, PRE = 1'b0, REF = 1'b0;
  reg  [3:0] RA = 4'd0, DIN = 4'd0;
  reg  [1:0] CA = 2'd0;
  wire [3:0] DOUT, BRA, CSL, DW;
  wire       REFUSED, IDLE, ROWEN, LPRE_N, WE;

  gelram_seq u_seq (
    .CLK(CLK), .RST_N(RST_N), .ACT(ACT), .RD(RD), .WR(WR), .PRE(PRE), .REF(REF),
    .RA(RA), .CA(CA), .DIN(DIN), .DR(DR),
    .DOUT(DOUT), .REFUSED(REFUSED), .IDLE(IDLE), .BRA(BRA), .ROWEN(ROWEN), .CSL(CSL),
    .LPRE_N(LPRE_N), .WE(WE), .DW(DW)
  );

  // ---- results ----------------------------------------------------------------------------
  reg       WPASS = 1'b0, DONE = 1'b0, ref_busy_refused = 1'b0;
  reg [7:0] bits_read = 8'd0, bits_wrong = 8'd0, refused_unexpected = 8'd0;

  assign dout  = {DW, WE, LPRE_N, CSL, ROWEN, BRA};
  assign dstat = {refused_unexpected, ref_busy_refused, bits_wrong, bits_read,
                  DONE, WPASS, REFUSED, IDLE, CLK};

  // ---- script -----------------------------------------------------------------------------
  localparam C_NOP = 3'd0, C_ACT = 3'd1, C_RD = 3'd2, C_WR = 3'd3, C_PRE = 3'd4, C_REF = 3'd5;

  // One sequencer step: drive the command now (just after a falling CLK0 edge), let the
  // sequencer's edge sample it, and at the next falling edge check REFUSED against the
  // expectation. With CLK stopped no step is taken (the script stops the clock only in wait).
  task automatic step(input [2:0] cmd, input [3:0] ra, input [1:0] ca, input [3:0] din_w,
                      input expect_refused);
    begin
      ACT = (cmd == C_ACT); RD = (cmd == C_RD); WR = (cmd == C_WR);
      PRE = (cmd == C_PRE); REF = (cmd == C_REF);
      RA = ra; CA = ca; DIN = din_w;
      @(posedge clk0);
      @(negedge clk0);
      ACT = 1'b0; RD = 1'b0; WR = 1'b0; PRE = 1'b0; REF = 1'b0;
      if (REFUSED && !expect_refused) refused_unexpected = refused_unexpected + 8'd1;
    end
  endtask

  task automatic nop;
    step(C_NOP, 4'd0, 2'd0, 4'd0, 1'b0);
  endtask

  function automatic [3:0] word(input [3:0] r, input [1:0] w, input inv);
    word = {4{r[0] ^ w[0] ^ inv}};
  endfunction

  function automatic [3:0] nbits(input [3:0] x);
    nbits = x[0] + x[1] + x[2] + x[3];
  endfunction

  // rows of each pass: two true (0, 10) and two anti (5, 15) rows
  function automatic [3:0] row_of(input [1:0] i);
    case (i)
      2'd0: row_of = 4'd0;
      2'd1: row_of = 4'd10;
      2'd2: row_of = 4'd5;
      default: row_of = 4'd15;
    endcase
  endfunction

  integer p, i, w, k;
  reg [3:0] r;

  initial begin
    // reset and the sequencer's synchroniser release
    wait (RST_N === 1'b1);
    for (k = 0; k < 3; k = k + 1) @(posedge clk0);
    @(negedge clk0);

    for (p = 0; p < 2; p = p + 1) begin
      // write pass
      for (i = 0; i < 4; i = i + 1) begin
        r = row_of(i);
        step(C_ACT, r, 2'd0, 4'd0, 1'b0);
        nop;                                             // tRCD = 2
        for (w = 0; w < 4; w = w + 1) begin
          step(C_WR, r, w, word(r, w, p[0]), 1'b0);
          nop;                                           // WR end edge (busy)
        end
        step(C_PRE, r, 2'd0, 4'd0, 1'b0);                // tWR met: WR end was busy
        nop;                                             // tRP = 2
      end
      // WPASS for one CLK0 cycle, 2 cycles after the pass's last PRE edge
      @(posedge clk0); @(posedge clk0);
      WPASS = 1'b1;
      @(posedge clk0);
      WPASS = 1'b0;
      @(negedge clk0);

      if (p == 0) begin
        // a REF, and an RD at its next edge that must be refused (busy); then wait for IDLE
        step(C_REF, 4'd0, 2'd0, 4'd0, 1'b0);
        step(C_RD, 4'd0, 2'd0, 4'd0, 1'b1);
        if (REFUSED) ref_busy_refused = 1'b1;
        for (k = 0; k < 8 && !IDLE; k = k + 1) nop;
      end

      // read pass
      for (i = 0; i < 4; i = i + 1) begin
        r = row_of(i);
        step(C_ACT, r, 2'd0, 4'd0, 1'b0);
        if (p == 0 && r == 4'd10) begin
          // stop CLK with the row open: only while IDLE is high; the bank holds the row
          for (k = 0; k < 8 && !IDLE; k = k + 1) nop;
          clk_en = 1'b0;                                 // falling CLK0 edge: no glitch
          for (k = 0; k < 20; k = k + 1) @(posedge clk0);
          @(negedge clk0);
          clk_en = 1'b1;
        end
        nop;                                             // tRCD = 2
        for (w = 0; w < 4; w = w + 1) begin
          step(C_RD, r, w, 4'd0, 1'b0);
          nop;                                           // DOUT <= DR at this edge
          bits_read  = bits_read + 8'd4;
          bits_wrong = bits_wrong + nbits(DOUT ^ word(r, w, p[0]));
        end
        step(C_PRE, r, 2'd0, 4'd0, 1'b0);
        nop;                                             // tRP = 2
      end
    end

    nop;                                                 // a spare cycle before DONE
    clk_en = 1'b0;                                       // outputs static from here
    DONE = 1'b1;
  end
endmodule
