# GELRAM design failures

Each design failure met while building the bank: what failed, its cause, its fix. Newest stage last.
Runs are `signoff sim signoff/gelram.toml BENCH --corner C` unless another command is named.

## Stage 1 (issue 2): the whole bank at typical

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 1 | gelram_wldrv | The plain cross-coupled shifter (NMOS W 6, PMOS W 0.3 L 3, buffer from B) rose in 2.8 ns at slow against 1.5 ns. | The long weak PMOS that the 15x ratio of design review R1 needs is also the only device that raises the node. | Self-timed boost pull-ups beside the weak keepers. |
| 2 | gelram_wldrv | The first boost, armed from its own node through two inverters, fought the pull-down. | The arming (0.44 ns) raced the opposite node's rise (0.74 ns). | Each boost is armed from the opposite node inverted three times, so it can only follow the flip. |
| 3 | gelram_wldrv | NMOS W 5 gave a 14.4x ratio at sf, -40 C, not the 16.8x scaled from W 1. | Drain current is not linear in W at that bias. | W 6, 16.5x, checked in a DC simulation. |
| 4 | bench/shifter.sp | A `a > b ? a : b` chain in .control gave a wrong maximum. | ngspice parses the ternary in vector expressions otherwise than meant. | max(a, b) written as (a + b + abs(a - b))/2 (also used in bench/pattern.sp). |
| 5 | tools/tables.py | Restore and sharing times came out too slow, and sharing time constants negative. | `.ic` with `uic` set only the storage node; cap_cmim has an internal node behind its 55 mOhm series resistor, which started at 0 V. | `.ic` without `uic`: the operating point holds the nodes and charges the internal node too. |
| 6 | gelram_ctrl | The control latch never reset, and its idle current was ~100 uA. | SPICE names are case-insensitive: internal nets `rowen` and `wlen` were the ports ROWEN and WLEN, so buffers drove their own inputs. | Internal nets renamed (`rowen_i`, `wlq`, `wlq_b`); the generator's docstring states the rule. |
| 7 | test deck of gelram_ctrl | `v(eq)` in .control gave a parse error and the deck wrote nothing. | `eq` is a comparison operator in ngspice expressions. | No net is named `eq`, `ne`, `gt`, `lt`, `ge`, `le`, `and`, `or` or `not`; the bank's EQ net is `EQN`. |
| 8 | whole bank | The operating point failed (gmin and source stepping, then NaN) after 6 minutes, while every block alone solved in seconds. | 272 storage nodes isolated by off access devices leave the matrix near-singular at the bank's size. | `.options rshunt=1e14` (12 fA a node, far under the cells' own leakage) and KLU: the operating point solves in 6 s. |
| 9 | pattern host | A 45-bit output port of the d_cosim host was garbled and the run hung. | ngspice's Icarus link carries one 32-bit value per port. | Two output ports of at most 32 bits (tool trap; see docs/review.md). |
| 10 | pattern host | The design never clocked in the first probe. | d_cosim maps the first listed node to a port's MSB. | Node lists written MSB first. |
| 11 | yosys script | Yosys stopped with "file not found" on `$PDK_ROOT` in flow/synth.ys. | A .ys script expands no variables. | `make logic` links the Liberty file into build/logic. |
| 12 | bench/offset.sp | The first bisection step was exactly 0 V; with no mismatch the latch stayed metastable. | A symmetric search window. | Search -40 to +41 mV: no step is 0. |
| 13 | bench/offset.sp | Steps next to the flip point failed to resolve by 7 ns at slow. | The latch gains one decade of input per ~1.05 ns at slow. | Read at 12 ns against VARY/2 on search steps, 90% of VARY on the window's ends. |
| 14 | bench/offset.sp | The operating point failed at 85 C. | The cells' isolated storage nodes with rshunt 1e14 at hot corners. | rshunt 1e12 in that deck (0.7 pA a line, equal on both; offsets unchanged to every printed digit). |
| 15 | bench/offset.sp | `m=15` on a gelram_column instance is a fatal ngspice error. | The kit's cap_cmim subcircuit takes no `m`. | The load columns are gelram_sa and gelram_eq with m=15 and m-scaled line capacitors. |
| 16 | gelram_wldrv | Each up-and-down flip pair drew 338 fC from VPP beyond its load at tt, ~1 pC a cycle for the three drivers that flip (wordline, replica, EQV). | ~100 fF inside: NMOS W 6 drains, keeper L 4 gates, W 2 boosts, two 3-stage arming chains, an extra inverter stage. | Keepers W 0.15 L 5 against NMOS W 3 (20.1x at sf, -40 C), boosts stopped by the output itself instead of delay chains, output inverter on node A: 134 fC at tt (shifter tt), still above the 100 fC aimed at. |
| 17 | gelram_wldrv | Shrinking the first driver in place (keepers L 8, NMOS W 2, minimum chains) made it slower (3.0 ns rise at tt) and hungrier (522 fC). | The small chains ended the boost after ~0.4 ns with the node at 1.4 V, so the weak keeper finished the edge through long crowbar. | The output stops each boost (see 16). |
| 18 | gelram_wldrv | An inner node dipped to -0.66 V at each input edge (hv_vgs_max 4.28 V at fast). | The other node's edge couples through the PMOS gates onto a drain whose NMOS has already let go. | Input paths that turn a pull-down on fast and release it slowly: 3.73 V at fast, 3.92 V at sf (shifter). |
| 19 | gelram_seq | Gating all eight state flops behind one clock gate raised the ACT-PRE energy (1.24 to 1.77 pJ). | Those flops change at every edge of an ACT-PRE cycle, so the gate never rests, and its output charges 13 clock pins through one weak cell. | ROWEN and the timer stay on CLK; one gate for the flops that rest during ACT-PRE (enable excludes accepted ACT and PRE), with the RD/WR/REF gates behind it: 0.85 pJ a cycle (sequencer alone, scratch deck). |
| 20 | bench/pattern.sp | The first run printed cells_wrong_side = 0 though every storage-node measure had failed. | `$c.xc$r` in a .control vector name: ngspice read `$c.xc` as one variable, so no node was found and the count never moved. | `{$c}` and `{$r}` in vector names; signoff voids a run with any ngspice error, which is how the first run showed as void. |
| 21 | bench/pattern.sp | `meas ... find v(bl)-v(blb)` failed. | meas takes a vector, not an expression. | The splits are `let` vectors first. |
| 22 | share, wlsense, pattern at 85 C | The operating point failed at fast and fs ("timestep too small"). | rshunt 1e14 no longer steadied the isolated storage nodes at 85 C. | rshunt 1e12 in these decks (about 1 pA a node, 0.1 mV on a cell over a run); standby and energy, typical only, keep 1e14. |

## Stage 2 (issue 6): revision 2, the corners closed, the column drawn

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 23 | gelram_seq | Folding the tRCD/tRAS flop and the new tRP flop into one timer flop (early and late told apart by ROWEN) raised the sequencer's ACT-PRE energy from 1.10 to 1.29 pJ, though its idle edges fell from 0.34 to 0.27 pJ a cycle. | The decode that rebuilds early and late from ROWEN and the timer toggles more gates at each strobe than the flop it saves. | Two flops, early and late, kept (scratch run of the sequencer alone, `signoff sim` at tt, per-cell supply split). |
| 24 | gelram_ctrl, gelram_sadrv | History bench at slow: SAN and SAP dropped ~140 mV below the floating bitlines as EQ fell, and the latches drew both lines of every pair down (the reference line by ~70 mV before SEN); the column bench showed the same. | One gate, EQ, for the bitline and the SAN/SAP equalizers: the W 12 SAN-SAP short's gate charge lands on SAN and SAP, whose capacitance is small. | EQS, the SAN/SAP equalizers' own gate, stays high until midway through the sense delay: the common sources stay at VBLEQ while the cells share (column signal at sf 126.4 to 140.3 mV). |
| 25 | gelram_ctrl | With EQS rising with EQ at precharge, the bitline pairs kept 76 mV of split when the next activate began (history, slow; 20.6 mV before EQS). | SAN and SAP met at VBLEQ first, and each latch clamped its lines to them, so the W 3 short, whose Vgs is VARY/2 over a source at VARY/2, equalized in subthreshold (design review S3). | EQS is a latch set ~2 ns after EQ rises: the bitline shorts act first, with their sources still near the rails: 4.05 mV left at slow, signal_hist 174 mV (history, slow, 2026-12-24); the 1 mV aim of the architecture is not reached. |
| 26 | gelram_ctrl | EQ rose only 0.02 ns after SEN fell below 10% of VARY at tt (pattern.eq_after_sen_ns, design review S6). | The EQ gate read SEN and SEP_N through plain gates, switching at half VARY. | Skewed detectors: EQ waits for SEN below ~0.3 VARY and SEP_N above ~0.7 VARY (0.10 ns after SEP_N's 90% at fast, 0.41 ns at slow). |
| 27 | bench/history.sp | Eight activates took 13 minutes at tt. | The whole bank with the sequencer as transistors over 1.06 us at a 0.5 ns step. | Five activates (four measured after an opposite polarity), 1 ns step: ~8 minutes. |
| 28 | bench/column.sp (first cut) | 130 mV at tt, with the pair at 0.38 V before the wordline rose. | SAN and SAP carried one latch, so the W 12 SAN-SAP short's charge at EQ's fall dropped them to 0.2 V. | The other 15 columns (their cells on the two wordlines used, eq, latch, drawn wire) and their wordline, EQ, SAN and SAP wire beside the drawn column. |
| 29 | bench/offset.sp | Every run stopped with a fatal ngspice error. | The deck .included gelram_sa.sp and gelram_eq.sp beside gelram_column.sp, which includes them itself: two definitions of each. | The deck takes them from gelram_column.sp's own includes. |

## Energy per cycle (specification row 5, limit 4 pJ at typical): attempts

| attempt | change | e_cycle_pj | VARY / VPP (pJ) | run |
|---|---|---|---|---|
| 1 | first cut | 9.30 | 2.96 / 6.33 | `signoff sim signoff/gelram.toml energy --corner tt`, commit 3049018 + benches, 2026-12-24 |
| 2 | lower-charge wordline driver (entry 16) | 7.16 | 2.88 / 4.28 (sequencer 1.26) | same, commit c7b4ec0 |
| 3 | sequencer state flops gated (entry 19) | 6.87 | 2.58 / 4.29 (sequencer 0.89) | same, 2026-12-24 |

Cause of the miss: the VPP side. Each cycle swings three 0-to-VPP nets and their drivers: a wordline
(~0.27 pC: 16 long-channel cell gates, W 0.3 L 3 um, chosen for retention, plus wire), the replica
wordline (the same load again), EQV (~0.35 pC: 48 equalizer gates and 3 SAN/SAP equalizers) and the
drivers' own ~0.13 pC each, 1.30 pC at 3.3 V. Still open, with these candidates: a scaled replica,
narrower equalizers, a shorter cell (L 2 um: 31.9 ms hand estimate, 30% less gate charge). The row
stays pending with its figure.

A study after the third attempt, on copies outside the tree and not applied in this stage (the row
waits, with its three attempts, until the whole specification is built): with a quarter-scale
replica wordline (4 cell gates and 6 fF on a driver whose output inverter is a quarter as wide) and
the equalizers narrowed (gelram_eq W 0.5 to 0.15 um, the sadrv equalizers W 1 to 0.5 um), the
energy bench gave 5.64 pJ at tt (VPP 3.10 pJ), the signal rose (213 mV at tt, 212 mV at slow in the
share bench), the pairs equalized within 0.06 mV at slow before the next activate, and the pattern
bench passed at tt; the other corners were not run. VPP charge per cycle at tt then: wordline
0.42 pC, replica 0.18 pC, EQV 0.34 pC. Measured per block on VARY (tree as committed, tt): sequencer
0.85 pJ, SAN/SAP drivers (bitline swing and restore) 0.93 pJ, ctrl 0.53 pJ (delay chains 0.20),
row decoder 0.05 pJ. Two cautions from that study: an equalize check must sample before EQV
starts to fall (sampled at 90% it read the gates' kick, 11 mV, as a leftover; the true figure is
0.1 mV); and the VARY share moved by about 0.1 pJ between runs of differing decks at reltol 1e-3,
so the next attempt should confirm its figure at reltol 1e-4.

## Tool traps met (not design failures)

- Stage 2: signoff names the extracted column's inner nets as the schematic's only at the deck's top
  level (bench/column.sp probes v(xcol.xc0.sn)); inside the bank (xb.xcol0...) the extracted net
  is xc0_sn, as `signoff help drawn` says the flat netlist names it. The bank decks probe
  v(xb.xcol0.xc0_sn), so they need the extracted column (`--schematic` would not find it).
- Stage 2: two `signoff sim` runs on one configuration at once refuse to share a run folder; each
  needs its own `--out`.

- d_cosim with Icarus: in the first wlsense host, which counted falling clock edges to place its
  commands, the second ACT came one cycle early at fs only (ROWEN up at 311 ns instead of 331 ns),
  while tt was right. The likely cause is that Icarus cannot step back when ngspice rejects a time
  step, so an edge can be seen twice. Fix there: the wlsense deck drives CLK, RST_N and the strobes
  from its own sources and the host only holds the sequencer. The pattern host still places its
  commands by edges; its sequencer sees the same edges, and its results agreed at all five corners.
- ngspice lowercases the netlist, `sim_args` paths included: a .vvp with capitals in its name is not
  found (file names of the hosts are lower case).
- signoff's goals read only the specification's figures (spec.ROW), not a bench's own figures:
  the review cases are therefore rows of the project's configuration (signoff/gelram.toml).
