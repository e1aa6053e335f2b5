`timescale 1ns/1ps
// seqreset_tb: reset test of the GELRAM sequencer, signoff bench `seqreset` (design review R9).
// Power-up with every register unknown (no initial values: Icarus starts them at X; the kit's
// flop and latch primitives likewise), RST_N and every input unknown, CLK running at 50 MHz.
// RST_N falls at 5 ns and stays low for seven rising edges (the host's inputs become known after
// the first), then rises in a low phase; 600 cycles of random commands follow, with a second reset
// asserted in the middle of a high phase, wherever the commands have left the sequencer.
//
// Window: the architecture's reset is an asynchronous assert, so no edge is needed for the
// outputs to be known: every output bit is sampled from 1 ns after RST_N first falls to the end,
// every 0.5 ns (the clock edges included) and 1 ps after each clock edge; each sample of a bit
// that is X or Z counts once in unknown_outputs. The outputs are also sampled once before RST_N
// falls: if none is unknown there, the test did not start from an unknown state, and it stops.
//
// Compiled with GATES defined it runs the routed netlist (make seq) and prints its figures
// with the suffix _gates.
module seqreset_tb;
  parameter int unsigned SEED   = 32'd9;     // fixed: CI gates on this run
  parameter int          CYCLES = 600;

  logic       CLK, RST_N, ACT, RD, WR, PRE, REF;
  logic [3:0] RA, DIN, DR;
  logic [1:0] CA;
  wire  [3:0] DOUT, BRA, CSL, DW;
  wire        REFUSED, IDLE, ROWEN, LPRE_N, WE;

  // the sequencer under test, RTL or routed netlist (bench/seq_dut.svh)
`include "seq_dut.svh"

  wire [20:0] outs = {DOUT, BRA, CSL, DW, REFUSED, IDLE, ROWEN, LPRE_N, WE};

  int unsigned rs = SEED;                  // xorshift32
  function automatic int unsigned rnd(input int unsigned n);
    rs ^= rs << 13; rs ^= rs >> 17; rs ^= rs << 5;
    return rs % n;
  endfunction

  function automatic int unknown_bits();
    int b, n;
    n = 0;
    for (b = 0; b < 21; b++) if (outs[b] !== 1'b0 && outs[b] !== 1'b1) n++;
    return n;
  endfunction

  bit win;                                 // the window is open
  int unknown, samples;
  always #0.5        if (win) begin unknown += unknown_bits(); samples++; end
  always @(CLK) #0.001 if (win) begin unknown += unknown_bits(); samples++; end

  initial CLK = 0;
  always #10 CLK = ~CLK;                   // rises at 10, 30, ...; falls at 20, 40, ...

  task automatic command();                // random strobes and data, changed in a low phase
    int r;
    RA = rnd(16); CA = rnd(4); DIN = rnd(16); DR = rnd(16);
    r = rnd(100);
    {ACT, RD, WR, PRE, REF} = r < 20 ? 5'b0 : r < 28 ? 5'(rnd(32)) : 5'b10000 >> rnd(5);
  endtask

  int i, at0;
  initial begin
    RST_N = 1'bx; {ACT, RD, WR, PRE, REF} = 5'bx; RA = 4'bx; CA = 2'bx; DIN = 4'bx; DR = 4'bx;
    #2;
    at0 = unknown_bits();
    if (at0 == 0) $fatal(1, "seqreset: outputs known before reset; the test did not start unknown");
    #3 RST_N = 0;                          // 5 ns
    #1 win = 1;                            // 6 ns
    #15 {ACT, RD, WR, PRE, REF} = 0; RA = 0; CA = 0; DIN = 0; DR = 0;   // 21 ns: host known
    repeat (6) @(posedge CLK);             // seven edges with RST_N low, the first at 10 ns
    @(negedge CLK) #5 RST_N = 1;           // release in a low phase
    for (i = 0; i < CYCLES; i++) begin
      @(negedge CLK) #5 command();         // each low phase
      if (i == CYCLES / 2 + 17) begin      // mid-run reset, 3-6 ns into a high phase
        @(posedge CLK) #(3 + rnd(4)) RST_N = 0;
        repeat (2) @(posedge CLK);
        @(negedge CLK) #2 RST_N = 1;
      end
    end
    @(negedge CLK);
    #20;
`ifdef GATES
    $display("powerup_unknown_bits_gates = %0d", at0);
    $display("samples_gates = %0d", samples);
    $display("unknown_outputs_gates = %0d", unknown);
`else
    $display("powerup_unknown_bits = %0d", at0);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
`endif
    $finish;
  end
endmodule
