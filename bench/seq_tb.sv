`timescale 1ns/1ps
// seq_tb: self-checking bench of the GELRAM sequencer (rtl/gelram_seq.sv), signoff bench `seq`.
// A reference model of the command rules, written from the architecture's protocol table
// (architecture, "Sequencer"), runs beside the RTL; a behavioural bank (64 words of 4 bits written
// on WE and read back through CSL) answers on DR. A seeded random host issues legal and illegal
// commands, resets at random points and stops CLK while IDLE is high. Every output is compared
// with the model just after each edge, in the low phase, just before the next edge and while the
// clock is stopped. Prints failures, commands and the number of commands checked in each refusal
// class and in the class of REFs accepted with a row open; a class (or reset, clock stop, read,
// write, refresh walk) never exercised is a failure. Then two scripted scenarios (design review
// F4): a host that activates a row and keeps it (no PRE) across 18 REFs, stopping CLK between
// them, and a host that opens its row again after each of 17 REFs; each must walk all 16 rows of
// the refresh counter in order, and the first REF must close the held row (ROWEN low after its
// edge, an RD after it refused).
// Compiled with GATES defined it runs the routed netlist and prints its figures with _gates.
//
// Readings where the architecture's text is not explicit (those documented in the RTL header):
//  - tRP is 2 edges, as the protocol table now says ("ACT from k+tRP (2 cycles since revision
//    2)"; it said 1 when this bench was written). ACT or REF at k+1 after a PRE, and at k+3 after a
//    REF (its auto-PRE is at k+2), is refused.
//  - IDLE counts a precharge's tRP as part of a sequence, as a REF is "busy until k+tRAS+tRP".
//  - Synchronous release takes two CLK edges (a two-flop synchroniser): strobes at those two edges
//    are ignored, neither accepted nor refused.
//  - Every output register resets to 0 (DOUT, BRA, DW too); IDLE is low in reset and through the
//    two release edges, and rises after the second: the host sees when its first command is taken.
//  - A REF with a row open (RTL header; design review F4): refused, as the architecture's table
//    says, before the row's tRAS or while busy (counted with tRAS and busy); at or after tRAS it
//    is accepted: the row is precharged at that edge k, the counter's row is activated at k+tRP,
//    auto-precharged at k+tRP+tRAS, and the sequence is busy until tRP after that precharge.
module seq_tb;
  parameter int unsigned SEED  = 32'd20261224;  // fixed: CI gates on this run
  parameter int          EDGES = 40000;         // random-command clock edges (a few s of vvp)
  localparam int T_RCD = 2, T_RAS = 2, T_WR = 1, T_RP = 2;   // in CLK edges

  // ---- the sequencer ---------------------------------------------------------------------
  logic       CLK, RST_N, ACT, RD, WR, PRE, REF;
  logic [3:0] RA, DIN;
  logic [1:0] CA;
  wire  [3:0] DR, DOUT, BRA, CSL, DW;
  wire        REFUSED, IDLE, ROWEN, LPRE_N, WE;

  // the sequencer under test, RTL or routed netlist (bench/seq_dut.svh)
`include "seq_dut.svh"

  // ---- random numbers: xorshift32, so the run is the same on any simulator -----------------
  int unsigned rs = SEED;
  function automatic int unsigned rnd(input int unsigned n);   // uniform in 0 .. n-1
    rs ^= rs << 13; rs ^= rs >> 17; rs ^= rs << 5;
    return rs % n;
  endfunction

  function automatic int ones(input logic [4:0] s);
    return s[0] + s[1] + s[2] + s[3] + s[4];
  endfunction

  // ---- the bank: a word is written while WE and its CSL are high, read through CSL ----------
  // Outside a read DR carries junk (the io latch's old value, or anything): a DOUT captured at
  // the wrong edge, or from the wrong column or row, then differs from the model.
  logic [3:0] bank [0:63];                 // index {row, word}
  logic [3:0] junk;
  wire  [1:0] csl_w  = CSL[3] ? 2'd3 : CSL[2] ? 2'd2 : CSL[1] ? 2'd1 : 2'd0;
  wire        rd_win = ROWEN && LPRE_N && !WE && CSL != 4'b0;
  assign DR = rd_win ? bank[{BRA, csl_w}] : junk;

  task automatic bank_write();             // once a cycle, just after the edge that raised WE
    if (ROWEN === 1'b1 && WE === 1'b1 && LPRE_N === 1'b1 && CSL != 4'b0)
      bank[{BRA, csl_w}] = DW;
  endtask

  // ---- reference model (architecture, "Sequencer": protocol table and refusal rules) -------
  localparam int NONE = 0, OK = 1, MULTI = 2, BUSY = 3, TWR = 4, ROW_OPEN = 5, NO_ROW = 6,
                 TRCD = 7, TRAS = 8, TRP = 9, REF_OPEN = 10;
  int  m_n;                               // edges since reset's release
  int  t_act, t_pre, t_wr, t_rw, t_ref;   // edge of the last accepted ACT, precharge (PRE, a REF
                                          // with a row open, or a REF's auto-PRE), WR, RD or WR,
                                          // refresh activate
  int  t_rfo;                             // edge of the last REF accepted with a row open
  bit  m_rst;                             // RST_N low
  int  m_rel;                             // release edges still to come
  bit  m_open, m_rd;
  logic [3:0] m_row, m_cnt;
  logic [1:0] m_w;
  logic [3:0] m_mem [0:63];               // the words the bank must hold
  logic [3:0] e_DOUT, e_BRA, e_CSL, e_DW;  // expected outputs
  logic       e_REFUSED, e_IDLE, e_ROWEN, e_LPRE_N, e_WE;

  // a sequence runs at edge n: the end edge of a RD or WR, the two edges after a refresh
  // activate, the tRP edges after a REF accepted with a row open (its refresh activate included)
  function automatic bit m_busy(input int n);
    return n == t_rw + 1 || (n > t_ref && n <= t_ref + T_RAS) || (n > t_rfo && n <= t_rfo + T_RP);
  endfunction

  // the class of strobes s = {ACT, RD, WR, PRE, REF} at edge n; each refused command is counted
  // in the first class that applies, in this order; OK and REF_OPEN are accepted
  function automatic int m_class(input logic [4:0] s, input int n);
    bit a = s[4], r = s[3], w = s[2], p = s[1], f = s[0];
    if (s == 5'b0)                         return NONE;
    if (ones(s) > 1)                       return MULTI;     // two or more strobes at once
    if (p && n < t_wr + 1 + T_WR)          return TWR;       // PRE from k+1+tWR (inside busy)
    if (m_busy(n))                         return BUSY;      // a sequence runs
    if (a && m_open)                       return ROW_OPEN;  // ACT with a row open
    if ((r || w || p) && !m_open)          return NO_ROW;    // RD, WR or PRE with none open
    if ((r || w) && n < t_act + T_RCD)     return TRCD;      // RD/WR from k+tRCD
    if ((p || f) && m_open && n < t_act + T_RAS) return TRAS; // PRE, REF (row open) from k+tRAS
    if (f && m_open)                       return REF_OPEN;  // REF with a row open: accepted
    if ((a || f) && n < t_pre + T_RP)      return TRP;       // ACT/REF from k+tRP
    return OK;
  endfunction

  int n_cmd, n_class [0:10], n_rd, n_wr, n_walk, n_reset, n_stop;
  // the scripted scenarios' record: the row of each refresh activate, the host's row closed
  bit         scn_on, scn_ract;
  int         scn_acts;
  logic [3:0] scn_rows [0:63];

  task automatic model_reset();            // asynchronous assert: everything closes at once
    m_rst = 1; m_rel = 0; m_n = 0; m_open = 0; m_cnt = 0;
    t_act = -100; t_pre = -100; t_wr = -100; t_rw = -100; t_ref = -100; t_rfo = -100;
    e_DOUT = 0; e_BRA = 0; e_CSL = 0; e_DW = 0;
    e_REFUSED = 0; e_ROWEN = 0; e_LPRE_N = 0; e_WE = 0; e_IDLE = 0;
  endtask

  task automatic refresh_act(input int n); // the activate of the counter's row at edge n
    m_open = 1; m_row = m_cnt; e_BRA = m_cnt; e_ROWEN = 1; t_ref = n;
    if (m_cnt == 15) n_walk++;             // rows 0 to 15 refreshed in order since reset
    scn_ract = scn_on;                     // the scenario reads the row from the sequencer's BRA
  endtask

  task automatic model_edge();             // one rising CLK edge
    logic [4:0] s;
    int c, n;
    s = {ACT, RD, WR, PRE, REF};
    if (m_rst) return;
    if (m_rel > 0) begin m_rel--; e_IDLE = m_rel == 0; return; end
    n = ++m_n;
    c = m_class(s, n);
    // the running sequence's own step at this edge
    if (n == t_rw + 1) begin               // RD/WR edge k+1: DR to DOUT (RD), CSL, WE, LPRE_N low
      if (m_rd) e_DOUT = m_mem[{m_row, m_w}];
      e_CSL = 0; e_WE = 0; e_LPRE_N = 0;
    end
    if (n == t_ref + T_RAS) begin          // REF: auto-PRE at k+tRAS, counter + 1
      e_ROWEN = 0; m_open = 0; m_cnt = m_cnt + 1; t_pre = n;
    end
    if (n == t_rfo + T_RP) refresh_act(n); // REF with a row open: the counter's row at k+tRP
    // the command: REFUSED pulses and nothing else changes, or it acts
    e_REFUSED = c != NONE && c != OK && c != REF_OPEN;
    if (c != NONE) begin n_cmd++; n_class[c]++; end
    if (c == REF_OPEN) begin               // REF with a row open: that row precharged (as a PRE)
      m_open = 0; e_ROWEN = 0; t_pre = n; t_rfo = n;
    end
    if (c == OK) begin
      if (s[4]) begin                      // ACT r: latch RA, ROWEN high
        m_open = 1; m_row = RA; e_BRA = RA; e_ROWEN = 1; t_act = n;
      end else if (s[0]) begin             // REF: ACT of the counter's row
        refresh_act(n);
      end else if (s[3] || s[2]) begin     // RD/WR w: LPRE_N high, CSL[w] high (WR: WE, DW)
        e_LPRE_N = 1; e_CSL = 4'b0001 << CA; t_rw = n; m_w = CA; m_rd = s[3];
        if (s[3]) n_rd++;
        if (s[2]) begin
          e_WE = 1; e_DW = DIN; m_mem[{m_row, CA}] = DIN; t_wr = n; n_wr++;
        end
      end else begin                       // PRE: ROWEN low
        m_open = 0; e_ROWEN = 0; t_pre = n;
      end
    end
    // IDLE: no sequence runs (nor a tRP) at the next edge
    e_IDLE = !m_busy(n + 1) && !(n + 1 < t_pre + T_RP);
  endtask

  // ---- checks --------------------------------------------------------------------------
  int fails, shown;
  task automatic fail(input string what);
    fails++;
    if (shown < 30) begin shown++; $display("FAIL at %0t ps: %s", $time, what); end
  endtask

  task automatic cmp4(input string nm, input logic [3:0] d, input logic [3:0] e);
    if (d !== e) fail($sformatf("%s dut %b model %b", nm, d, e));
  endtask
  task automatic cmp1(input string nm, input logic d, input logic e);
    if (d !== e) fail($sformatf("%s dut %b model %b", nm, d, e));
  endtask

  // what the bank needs whatever the model says: LIO precharge off while WE drives (design review
  // R2), one column joined at a time, and only into an open row
  task automatic bank_rules();
    if (WE !== 1'b0 && LPRE_N !== 1'b1) fail("WE high with LPRE_N low (R2)");
    if (ones({1'b0, CSL}) > 1)          fail("two CSL high");
    if (CSL !== 4'b0 && ROWEN !== 1'b1) fail("CSL high with no row open");
  endtask
  always @(WE, LPRE_N, CSL, ROWEN) #0.1 bank_rules();

  task automatic check();
    cmp4("DOUT", DOUT, e_DOUT); cmp4("BRA", BRA, e_BRA); cmp4("CSL", CSL, e_CSL);
    cmp4("DW", DW, e_DW); cmp1("REFUSED", REFUSED, e_REFUSED); cmp1("IDLE", IDLE, e_IDLE);
    cmp1("ROWEN", ROWEN, e_ROWEN); cmp1("LPRE_N", LPRE_N, e_LPRE_N); cmp1("WE", WE, e_WE);
    bank_rules();
  endtask

  // ---- the host --------------------------------------------------------------------------
  // a command the model accepts at the next edge, if any (ACT RD WR PRE REF weighted 6 5 5 2 4)
  function automatic logic [4:0] legal();
    int w [5];
    int tot, k, r, c;
    tot = 0;
    for (k = 0; k < 5; k++) begin
      c = m_class(5'b10000 >> k, m_n + 1);
      w[k] = (c == OK || c == REF_OPEN) ? (k == 0 ? 6 : k == 3 ? 2 : k == 4 ? 4 : 5) : 0;
      tot += w[k];
    end
    if (tot == 0) return 5'b0;
    r = rnd(tot);
    for (k = 0; k < 5; k++) begin
      if (r < w[k]) return 5'b10000 >> k;
      r -= w[k];
    end
    return 5'b0;
  endfunction

  task automatic drive();                  // the strobes and data for the next edge
    int r;
    logic [4:0] s;
    RA = rnd(16); CA = rnd(4); DIN = rnd(16);
    r = rnd(100);
    if (r < 12)      s = 5'b0;                                      // no command
    else if (r < 17) begin s = rnd(32); while (ones(s) < 2) s = rnd(32); end  // several strobes
    else if (r < 45) s = 5'b10000 >> rnd(5);                        // any one command
    else             s = (m_rst || m_rel > 0) ? 5'b10000 >> rnd(5) : legal();
    {ACT, RD, WR, PRE, REF} = s;
  endtask

  int rst_hold;                            // edges still to come with RST_N low
  task automatic reset_assert();
    RST_N = 0; model_reset(); n_reset++;
    rst_hold = 1 + rnd(3);
    #0.5 check();
  endtask

  // CLK stopped while IDLE is high: the inputs wander, no output may move, then the host
  // resumes; sometimes a reset arrives while the clock is stopped
  task automatic stop_clock();
    n_stop++;
    repeat (1 + rnd(4)) begin
      #(5 + rnd(80));
      {ACT, RD, WR, PRE, REF} = rnd(32); RA = rnd(16); CA = rnd(4); DIN = rnd(16);
      #1 check();
      if (RST_N && rnd(10) == 0) reset_assert();
    end
    #2 drive();
    #2 check();
  endtask

  // one CLK period of 20 ns (50 MHz): rise at 0, fall at 10, inputs change at 11
  task automatic one_cycle();
    int rst_at;
    rst_at = (RST_N && rnd(400) == 0) ? (rnd(2) ? 4 : 16) : 0;   // a reset in either phase
    CLK = 1; model_edge();
    if (!RST_N && rst_hold > 0) rst_hold--;
    #0.5 bank_write(); junk = rnd(16);
    #0.5 check();
    if (RST_N && IDLE && rnd(100) == 0) stop_clock();              // stopped high
    #3;
    if (rst_at == 4) reset_assert(); else #0.5;
    #5.5 CLK = 0;
    #1;
    if (!RST_N && rst_hold == 0) begin RST_N = 1; m_rst = 0; m_rel = 2; end   // release
    drive(); junk = rnd(16);
    #1 check();
    if (RST_N && IDLE && rnd(50) == 0) stop_clock();               // stopped low
    #4;
    if (rst_at == 16) reset_assert(); else #0.5;
    #2.5 check();
    #1;
  endtask

  task automatic fig(input string name, input int value);   // a figure line: name = number
`ifdef GATES
    $display("%s_gates = %0d", name, value);
`else
    $display("%s = %0d", name, value);
`endif
  endtask

  // ---- scripted scenarios (design review F4) ---------------------------------------------
  // One CLK period like one_cycle, with the strobes for the next edge given (RA = scn_ra), no
  // random reset or clock stop; rel: RST_N rises in this low phase; stop_ns: CLK stopped low
  // that long (IDLE must be high).
  logic [3:0] scn_ra;
  task automatic scn_cycle(input logic [4:0] nxt, input int stop_ns, input bit rel);
    CLK = 1; model_edge();
    #0.5 bank_write(); junk = rnd(16);
    #0.5 check();
    if (scn_ract) begin                    // a refresh activate at this edge: the row it opened
      if (scn_acts < 64) scn_rows[scn_acts] = ROWEN === 1'b1 ? BRA : 4'bx;
      scn_acts++; scn_ract = 0;
    end
    #9 CLK = 0;
    #1;
    if (rel) begin RST_N = 1; m_rst = 0; m_rel = 2; end
    {ACT, RD, WR, PRE, REF} = nxt; RA = scn_ra; CA = rnd(4); DIN = rnd(16); junk = rnd(16);
    #1 check();
    if (stop_ns > 0) begin
      if (IDLE !== 1'b1) fail("scenario: CLK stopped with IDLE low");
      n_stop++;
      #(stop_ns) check();
    end
    #7 check();
    #1;
  endtask

  // A host activates row 9 from reset and then issues nref REFs, each when IDLE is high after a
  // few idle edges and a clock stop. reopen = 0: it never precharges or opens a row again (the row
  // is held); the first REF must close it (ROWEN low after its edge, and the RD the host tries
  // after that sequence refused). reopen = 1: it activates row 9 again after each REF, so that
  // every REF finds the row open. Either way the refresh activates must walk the counter's rows
  // in order from 0 (reset), all 16 of them, as the sequencer's BRA shows them with ROWEN high
  // after each refresh activate edge. Prints the rows walked in order (16 when whole).
  task automatic scenario(input bit reopen, input int nref, input string name);
    int i, j, walked;
    RST_N = 0; model_reset(); n_reset++;
    #0.5 check();
    scn_ra = 4'd9;
    scn_cycle(5'b00000, 0, 0);             // an edge in reset
    scn_cycle(5'b00000, 0, 1);             // RST_N rises after it
    scn_cycle(5'b00000, 0, 0);             // the two release edges
    scn_cycle(5'b10000, 0, 0);             // ACT row 9 at the next edge
    scn_on = 1; scn_acts = 0;
    for (i = 0; i < nref; i++) begin
      scn_cycle(5'b00000, 0, 0);           // the ACT's (or the last sequence's) edge
      j = 0;
      while (IDLE !== 1'b1 && j < 20) begin scn_cycle(5'b00000, 0, 0); j++; end
      if (reopen && i > 0) begin           // the host's row again, then tRAS
        scn_cycle(5'b10000, 0, 0);
        scn_cycle(5'b00000, 0, 0);
      end
      scn_cycle(5'b00000, 40 + rnd(200), 0); // CLK stopped with IDLE high (the row open, or not)
      scn_cycle(5'b00001, 0, 0);           // REF at the next edge
      scn_cycle(5'b00000, 0, 0);           // the REF's edge
      if (i == 0 && ROWEN !== 1'b0) fail($sformatf("%s: the held row still open after the first REF", name));
      if (i == 0) begin                    // after that sequence, an RD: no row is open
        j = 0;
        while (IDLE !== 1'b1 && j < 20) begin scn_cycle(5'b00000, 0, 0); j++; end
        scn_cycle(5'b01000, 0, 0);
        scn_cycle(5'b00000, 0, 0);
        if (REFUSED !== 1'b1) fail($sformatf("%s: an RD after the first REF was not refused", name));
      end
    end
    j = 0;
    while (IDLE !== 1'b1 && j < 20) begin scn_cycle(5'b00000, 0, 0); j++; end
    scn_on = 0;
    walked = 0;
    for (i = 0; i < 16 && i < scn_acts; i++) if (scn_rows[i] === i[3:0]) walked++;
    if (scn_acts != nref) fail($sformatf("%s: %0d refresh activates for %0d REFs", name, scn_acts, nref));
    if (walked != 16) fail($sformatf("%s: %0d of the 16 rows walked in order", name, walked));
    fig({name, "_rows_walked"}, walked);
  endtask

  int i, k;
  initial begin
    for (i = 0; i < 64; i++) begin bank[i] = rnd(16); m_mem[i] = bank[i]; end  // arbitrary, known
    CLK = 0; RST_N = 1'bx; {ACT, RD, WR, PRE, REF} = 0; RA = 0; CA = 0; DIN = 0; junk = 0;
    #5 RST_N = 0; model_reset(); rst_hold = 3;                  // power-up reset
    #1 check();
    #4;
    for (i = 0; i < EDGES; i++) one_cycle();
    // F4: a row held open across 18 REFs, then a host that opens its row again after each REF
    scenario(1'b0, 18, "scenario_held_row");
    scenario(1'b1, 17, "scenario_reopened_row");
    // the report: every class must have been exercised
    fig("commands", n_cmd);
    fig("accepted", n_class[OK]);
    fig("checked_multi", n_class[MULTI]);
    fig("checked_busy", n_class[BUSY]);
    fig("checked_twr", n_class[TWR]);
    fig("checked_row_open", n_class[ROW_OPEN]);
    fig("checked_no_row", n_class[NO_ROW]);
    fig("checked_trcd", n_class[TRCD]);
    fig("checked_tras", n_class[TRAS]);
    fig("checked_trp", n_class[TRP]);
    fig("checked_ref_row_open", n_class[REF_OPEN]);
    fig("checked_reads", n_rd);
    fig("checked_writes", n_wr);
    fig("checked_refresh_walks", n_walk);
    fig("checked_resets", n_reset);
    fig("checked_clock_stops", n_stop);
    for (k = OK; k <= REF_OPEN; k++) if (n_class[k] == 0) fail($sformatf("class %0d never exercised", k));
    if (n_rd == 0 || n_wr == 0 || n_walk == 0 || n_reset == 0 || n_stop == 0)
      fail("reads, writes, a refresh walk, a reset or a clock stop never exercised");
    fig("failures", fails);
    $finish;
  end
endmodule
