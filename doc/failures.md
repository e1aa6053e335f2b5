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
| 9 | pattern host | A 45-bit output port of the d_cosim host was garbled and the run hung. | ngspice's Icarus link carries one 32-bit value per port. | Two output ports of at most 32 bits (tool trap; see doc/review.md). |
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
| 23b | gelram_seq | BRA as a latch open while ROWEN is low (no clock gate on CLK) saved only 0.01 pJ of the ACT-PRE cycle (0.916 to 0.907 pC), though idle edges fell from 0.287 to 0.240 pC a cycle. | The gate latch it removes costs ~0.1 pC, but the latch's reset and enable logic and the mux before it toggle with every strobe. | Not taken: the gated flops stay (scratch run of the sequencer alone at tt). |
| 24 | gelram_ctrl, gelram_sadrv | History bench at slow: SAN and SAP dropped ~140 mV below the floating bitlines as EQ fell, and the latches drew both lines of every pair down (the reference line by ~70 mV before SEN); the column bench showed the same. | One gate, EQ, for the bitline and the SAN/SAP equalizers: the W 12 SAN-SAP short's gate charge lands on SAN and SAP, whose capacitance is small. | EQS, the SAN/SAP equalizers' own gate, stays high until midway through the sense delay: the common sources stay at VBLEQ while the cells share (column signal at sf 126.4 to 140.3 mV). |
| 25 | gelram_ctrl | With EQS rising with EQ at precharge, the bitline pairs kept 76 mV of split when the next activate began (history, slow; 20.6 mV before EQS). | SAN and SAP met at VBLEQ first, and each latch clamped its lines to them, so the W 3 short, whose Vgs is VARY/2 over a source at VARY/2, equalized in subthreshold (design review S3). | EQS is a latch set ~2 ns after EQ rises: the bitline shorts act first, with their sources still near the rails: 4.05 mV left at slow, signal_hist 174 mV (history, slow, 2026-12-24); the 1 mV aim of the architecture is not reached. |
| 26 | gelram_ctrl | EQ rose only 0.02 ns after SEN fell below 10% of VARY at tt (pattern.eq_after_sen_ns, design review S6). | The EQ gate read SEN and SEP_N through plain gates, switching at half VARY. | Skewed detectors: EQ waits for SEN below ~0.3 VARY and SEP_N above ~0.7 VARY (0.10 ns after SEP_N's 90% at fast, 0.41 ns at slow). |
| 27 | bench/history.sp | Eight activates took 13 minutes at tt. | The whole bank with the sequencer as transistors over 1.06 us at a 0.5 ns step. | Five activates (four measured after an opposite polarity), 1 ns step: ~8 minutes. |
| 28 | bench/column.sp (first cut) | 130 mV at tt, with the pair at 0.38 V before the wordline rose. | SAN and SAP carried one latch, so the W 12 SAN-SAP short's charge at EQ's fall dropped them to 0.2 V. | The other 15 columns (their cells on the two wordlines used, eq, latch, drawn wire) and their wordline, EQ, SAN and SAP wire beside the drawn column. |
| 29 | bench/offset.sp | Every run stopped with a fatal ngspice error. | The deck .included gelram_sa.sp and gelram_eq.sp beside gelram_column.sp, which includes them itself: two definitions of each. | The deck takes them from gelram_column.sp's own includes. |
| 30 | bench/shifter.sp | Every run stopped with "unknown subckt gelram_cell" once the column became a leaf. | The bench's load instantiates cells, and gelram_cell had left the list of cells that signoff supplies. | The bench .includes spice/gelram_cell.sp itself (as offset takes the latch from the column's includes). |
| 31 | gelram_wldrv | Output NMOS gated from VARY (a NOR of IN and a sense of A) saved ~10 fC a flip pair but gave t_fall 1.69 ns at slow (limit 1.5). | Its Vgs is VARY, not VPP: a third of the drive for the same width. | Dropped; the output inverter hangs on A (scratch runs of the shifter bench, 2026-12-24). |
| 32 | gelram_wldrv | A boost W 0.5 gave t_fall 1.61 ns at fs; ON W 0.8 gave 1.65 ns at fs; ON W 1.1 at ng 2 gave 1.506 ns at fs. | At fs (slow PMOS, 85 C) A's rise, which turns the output NMOS on, is set by the A boost, and the output NMOS must then pull 16 gates and 37 fF of wire. | A boost W 0.6, ON W 1.1 at ng 4 (shorter fingers, less drain charge): 1.46 ns at fs (shifter, all five corners, 2026-12-24). |
| 33 | gelram_wldrv | A smaller B boost raised hv_vgs_max to 3.74 V at sf; NB W 1.5 with keeper L 10 raised it to 4.05 V. | A weaker B rise lets A's edge couple further below VSS (entry 18); a long keeper adds gate coupling onto B. | B boost W 0.35, NB ng 2 at W 3, keepers L 5: 3.72 V at sf (the stage-1 driver gave 3.92 V). |
| 34 | quarter replica wordline | The quarter-scale copy of the lean driver (s = 0.25 into 4 cells and 5 fF) rose and fell 0.13-0.34 ns before the real wordline at tt and slow. | A's fixed load no longer scales: in the lean driver it is small beside the output gates, so the quarter copy is lightly loaded at A. | Far-end detection (gelram_wldet): one HV NMOS at each wordline's far end into a wired NOR; the replica and its driver are gone. |
| 35 | gelram_ctrl, WLUP_N detector | A detector PMOS W 0.15 L 0.5 saw the wordline down 3-5 ns late. | WLUP_N's rise through a minimum PMOS into the 16 detector drains and ~25 fF of wire. | PMOS W 0.3 L 0.3: the wordline seen up at 1.28-1.52 V, 0.08-0.22 ns before its 50% point, and seen down 1.2-1.9 ns after its falling 50% point with it below 11 mV (scratch deck, five corners). |
| 36 | gelram_ctrl | Its delay chains drew 49.6 and 94 fC a cycle (the two longest). | MOS load capacitors and W 0.3 stages. | Chains of W 0.15 inverters with long L and no MOS capacitors: 16 and 21 fC with the delays within ~10% at every corner (scratch chain deck). |
| 37 | gelram_eq | History at sf: signal_hist 119.6 mV against 120 (row missed by 0.4 mV), with 0 of 20 bits wrong. | EQ's fall kicked both bitlines 118 mV below VBLEQ through the W 3 short's gate (0.538 to 0.420 V), and the NMOS latch began with the common mode near 0.3 V. | Short W 3 to W 2 (layout pc_eqs too): signal_hist 132.5 mV at sf (history, sf), the drawn column 139.9 mV at sf against 126.7 (`signoff run -j 5 signoff/column.toml`, all five corners, DRC and LVS clean), the step 85.6 mV at tt against 108.7 (pattern, tt); at slow the residual rose from 4.05 to 35.0 mV, with signal_hist still 174.1 mV (history, slow; all 2026-12-24). The step is still far above the few mV aimed at: doc/review.md, S2. |
| 38 | gelram_ctrl | With the EQ driver's pull-down made weak in a scratch copy (a study of a slower EQ fall for design review S2), the wordline rose at tt while EQ was still at 0.9 V. | Revision 2's first cut kept two inverters after the new LV EQ detector (stage 1 had three from EQV), so eq_lo was EQ itself: WLEN was set as soon as ROWEN rose, and the wordline followed EQ's fall only by a race that the row eq_first (0.54 to 0.61 ns of lead) could not tell from an interlock. | eq_lo taken straight from the skewed detector (one stage): the wordline now waits for EQ below ~0.3 V; with the weak pull-down it rose only once EQ was at ~0.3 V, and with the committed driver 1.16 ns after EQ's 10% at tt (waves, scratch and committed, tt, 2026-12-24). |
| 39 | bench/powerup.sp | VPP first at sf stopped with "timestep too small" at 16.98 us (node lpre_n) with a 5 ns time-step limit. | VARY passing ~0.74 V while the sequencer's flops resolve; 5 ns steps there were too coarse for the solver. | 4 ns limit: runs at sf and agrees with a 2 ns limit to 4 digits (scratch copies of the deck, sf, VPP first, 2026-12-24). |
| 40 | bench/history.sp, bench/powerup.sp | After entry 38's ctrl fix, history at sf stopped with "timestep too small" at 316 ns (node _037_ of the transistor sequencer) and powerup at sf, VPP first, again at 16.98 us (node acc_rw), though both had run before the fix. | A numerical stall of gear integration in the synthesized sequencer's cells, moved by any change of the time steps (tmax 0.5 ns, rshunt 1e11 or abstol 1e-10 each let history run at sf; rshunt 1e11 did not save powerup). | Trapezoidal integration in both decks: history at sf, slow and fs and powerup at sf ran, with gear's earlier figures to 3-4 digits (scratch copies, 2026-12-24; CI run at every corner). |
| 41 | bench/rowdec.sp | The planted row-decoder fault was not caught in the first clean-clone CI run of stage 2: at slow, fast and sf the faulted bench stopped ("SEL5 never rose", exit 1), so signoff saw no value instead of a failing one. | The deck quit when a SEL's delay measure failed, though a SEL that never switches is exactly a decode error. | A SEL that never crosses VARY/2 counts as a decode error and the failed measure is listed in the bench's may_fail: the fault gives 4 errors at every corner and the unfaulted bench 0 (scratch copy with the patch applied, five corners, 2026-12-24). |

## Stage 3 (issue 7): the model, the sequencer's benches and flow

Model figures are from `signoff sim signoff/gelram.toml model --corner C` on the working tree before
commit debd9ba (2026-12-24); each row is one model revision against the same extracted column.

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 42 | model/gelram.py | The first model, linear charge sharing (the BL/BLB capacitance matrix from AC, Cs, the kick at the precharge level), missed model_signal: 22.7% at fast (model 209.9 mV, column 171.1 mV), 18.8% at fs, 6-7% elsewhere. | The latch conducts before SEN: SAN and SAP float near VBLEQ, and a split of a few hundred mV turns on the device whose source is the low bit line (NMOS) or the high one (PMOS), most at the hot corners. | The latch's drain current against gate and drain (DC tables of the drawn devices) integrated from the wordline's rise to ctrl's SEN: 11.2% at fast. |
| 43 | model/gelram.py | 11.7% at fast with SAN and SAP followed through the wait. | A measure named `san` shadowed the node vector v(san), so the waveform written was a constant; with it fixed, BL and BLB did not follow SAN/SAP's 70 mV drop at EQS's fall. A first coupling taken from the AC transfer's real part counted the latch's conduction twice (12.8% at fast, VARY 1.08 V). | Measures renamed; the cell shares through its access device's I-V; SAN/SAP's moves couple into the pair through the capacitance alone (imaginary part of the admittance): 10.03% at fast. |
| 44 | model/gelram.py | 10.03% at fast (limit 10): the empty cell's signal 17 mV high, the full cell's 10 mV high. | The kick was taken with the cell and bit line at the precharge level; the channel under the access gate draws more charge from them the lower the level they end at (empty cell), less for a full cell. | The kick's slope against that level from two more held cells, 0.3 V below and above: 4.1% at fast, 7.0% at sf, the worst corner. Met at every corner. |
| 45 | flow/ | With port delays counted from the CLK port, the tree's hold repair needed 63 buffers (hold WNS -1.07 ns). | The tree's ~1 ns latency through two levels of clock gates, against host flops assumed clocked at the port. | Port delays counted from the tree's arrival, timing repaired after CTS in POST_CTS_TCL: 14 hold buffers remain. |
| 46 | flow/ | The tree's mean latency added to the port delays as a number stopped the tree stage with RSZ-0060 (buffer limit, hold -0.12 ns). | With both corners loaded, that number mixes the slow corner's latency into the fast corner's checks. | A -reference_pin, which the timer resolves at each corner. |
| 47 | bench/powerup.sp (CI time) | To save CI time, a 10 ns time-step limit through the ramps (against 4 ns) stopped slow, VPP first, with "timestep too small" at 20.47 us (node lpre_n, after the ramps); 8 ns stopped sf and slow, VPP first, at 16.97 and 17.09 us; 10 ns with corners every 4 ns while VARY passes 30% to 100% stopped sf, VPP first, at 16.98 us (node lpre_n). | The transistor sequencer's flops resolving as VARY passes ~0.74 V with VPP up are a stiff point; larger steps before it, or breakpoints in it, leave the solver in a state it cannot leave. | Not taken: the bench keeps its 4 ns limit (scratch runs of `signoff sim signoff/gelram.toml powerup`, all ten runs each, 2026-12-24). |
| 48 | bench/history.sp (CI time) | reltol 1e-3 (against 1e-4) ran history at sf in 250 s against 429 s but gave signal_hist 123.9 mV against 132.4 mV. | The signal at SEN after an opposite-polarity activate is a small difference of large swings, and the looser tolerance moved it by 8.5 mV. | Not taken (scratch run of `signoff sim signoff/gelram.toml history --corner sf`, 2026-12-24). |
| 49 | bench/pattern.sp (CI time) | Stage 3's new benches (model, seq, seqreset, flow and two faults, ~700 CPU-s) put CI over its 30 minutes. | CI is bound by the sum of its runs' CPU time on 8 cores. | pattern's step limit 2 ns against 1 ns (its print step): every figure at all five corners agreed (wl_lead_ns within 0.003 ns, cm_step_mv within 0.4 mV, the same bits) in 650-700 s a run against 800-860 s (scratch runs of `signoff sim signoff/gelram.toml pattern`, 2026-12-24). |
| 50 | bench/column.sp, bench/share.sp, model/share.sp (CI time) | The column bench took 126-144 s a run and share 75-82 s for 150 and 25 ns of simulation. | Without a fourth argument ngspice limits the step to the print step, here 10 ps. | An explicit 50 ps limit: signal_mv within 0.25 mV of the 10 ps runs at all five corners (column 192.10 against 192.17 mV at tt, 139.77 against 139.80 at sf; share 219.00 against 219.04, 172.85 against 172.88), the full-cell signals within 3 mV, in 26-30 s (column) and 17-27 s (share) a run (scratch runs of `signoff sim signoff/column.toml column` and `signoff sim signoff/gelram.toml share`, 2026-12-24, against the stage-2 CI run's). |

Not failures, but found by the sequencer's bench (bench/seq_tb.sv states its reading of each):
the architecture's protocol table gives "ACT from k+tRP (1)" where revision 2 and the RTL use
tRP = 2; the two CLK edges after RST_N rises are ignored without a REFUSED pulse while IDLE is
already high (the datasheet says the first command is taken at the third edge); the clock tree the
flow builds (41 buffers for 31 flops and 6 gates) is not in the netlist the energy and standby
benches simulate, so the energy row's sequencer share (1.10 pJ) is low by that tree's charge.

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

## Energy per cycle under revision 2 (design review S1, S4): attempts

The stage-1 attempts above were on the old architecture (VPP EQV, full-size replica). Revision 2
gets its own attempts. Each is `signoff sim signoff/gelram.toml energy --corner tt` (reltol 1e-4,
one ACT-PRE cycle of 80 ns, tRP 2 cycles) unless the run column says otherwise; the per-block
figures are charge per cycle from a scratch copy of the energy deck with every block on a supply
source of its own (same tree, same corner; the scratch deck is not kept).

| attempt | change | e_cycle_pj | VARY (sequencer) / VPP (pJ) | run |
|---|---|---|---|---|
| R2-1 | first revision-2 cut: EQ on VARY with LV equalizers, quarter replica, tRP 2 cycles (commit d402452) | 4.89 | not kept (the run folder was lost with a machine restart) | energy bench, tt, 2026-12-24 |
| - | (a measurement, not an attempt) the EQS latch added for design review S3 (commit 814246f) | 5.13 | 3.00 (1.10) / 2.13 | energy bench, tt, 2026-12-24 |
| R2-2 | lean wordline driver (99.7 fC a flip pair, from 134), ctrl's delay chains narrowed (no MOS capacitors), and the one structural cut: far-end detection (gelram_wldet) in place of the quarter replica | about 4.25 | about 2.83 (1.10) / 1.43 | the scratch split deck only (sum of its blocks), tt, 2026-12-24 |
| R2-3 | the tree as committed in stage 2: R2-2 with the output stage at ng 4 (q_flip 99.3 fC) and the BL-BLB short at W 2 (design review S2) | **4.20** | 2.78 (1.10) / 1.43 | energy bench, tt, 2026-12-24 |
| (R2-3, final) | the same tree with entry 38's ctrl fix (one detector inverter fewer), as committed | **4.19** | 2.77 (1.10) / 1.43 | energy bench in the stage-2 CI run (`bash .ci/run`, commit 48f4e24, 2026-12-24) |

Charge per cycle by block (fC, scratch split at tt, 2026-12-24). The R2-3 tree differs from R2-2's
only in the short's width (16 x 1 um less gate on EQ, ~20 fC less on ctrl) and the driver's ng:

| block | supply | EQS latch tree | R2-2 |
|---|---|---|---|
| ctrl (of it the EQ line ~237 fC, ~197 fF at EQ's rise) | VARY | 760.6 | 641.0 |
| SAN/SAP drivers (of it ~600 fC the bitline swing at sensing) | VARY | 722.6 | 722.5 |
| sequencer (31 flops, 6 clock gates; entries 19, 23, 23b) | VARY | 920.6 | 920.8 |
| row decoder | VARY | 42.3 | 43.6 |
| wordline drivers' input stages | VARY | 27.7 | 26.3 |
| replica driver's input stage | VARY | 27.5 | - |
| io | VARY | 0.45 | 0.45 |
| wordline, its driver and (R2-2) the detector | VPP | 459.6 | 432.5 |
| replica wordline and its driver | VPP | 184.9 | - |

Why the row is still missed (0.20 pJ over, 5%) and what remains: the sequencer is 1.10 pJ of it
(already cut twice, entries 19 and 23); the bitline swing ~0.72 pJ is the signal itself (16 pairs
to the rails); the wordline ~1.43 pJ is 16 long-channel cell gates (W 0.3 L 3, chosen for
retention) with their wire and the driver's own 99 fC. Two candidates remain, neither taken in
stage 2: stepwise wordline charging (the wordline charged from VARY to ~1.2 V first, then from VPP:
about 0.25 pJ by hand, 100 fF x 1.2 V x 2.1 V, at the cost of a VARY switch on every wordline and
one more timed phase) and the driver's 60 fC goal of revision 2 (39 fC over, about 0.13 pJ). After
three attempts under revision 2 the row stays pending with its best figure, 4.19 pJ.

## Tool traps met (not design failures)

- Stage 2: ngspice rejects subcircuit parameters named `l`, `ln` or `wn` (`ln` is a function). Met in
  the scratch delay-chain deck; the generator writes ctrl's chains out flat, with no parameters.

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

## Stage 4 (issue 11): the equalizer

Bench runs are `signoff sim signoff/gelram.toml BENCH --corner C`, 2026-12-25. The study deck is a
scratch deck, not kept: the whole bank with the drawn column's extraction (or a copy of it with the
equalizer's devices edited), ROWEN driven by a source; row 0 opens for 80 ns, 40 ns of precharge,
then row 5, with empty cells in even and full cells in odd columns, so that the second activate
sees the opposite polarity in every column; it prints the common-mode step as bench/pattern.sp
measures it, the split at EQ's 90% fall and the empty and full cells' signals at ctrl's SEN.

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 51 | bench/history.sp (design review F5) | At slow the history bench gave eq_residual 35 mV while signal_hist held 174 mV, which design review F5 took for a measure that does not measure what it says. | Neither was mistimed: timed from each activate's own ROWEN rise, the figures equal the old ones to the last digit (slow: residual 28.6, 34.9, 28.5, 35.0 mV and signal 178.3, 176.7, 174.0, 204.3 mV at activates 2-5; sf: 0.05 mV and 137.2 to 180.1 mV; a scratch copy of the bench at 4f4138d printing both, slow and sf). The split was real: EQ's rise at PRE lifted the pair ~120 mV above VBLEQ, where at slow the W 2 short's Vgs (~0.48 V) leaves it in subthreshold, so ~30 mV of split and ~50 mV of common mode were left when the next ACT came. An empty cell lost only 5-9 mV to it (183.5 mV at the first activate), because the common mode left high raises an empty cell's signal nearly as much as the split lowers it, and the bench reads only empty cells; a full cell with the same history lost 36 mV (397 to 361 mV, study deck, slow). Activate 5 (204 mV) re-reads row 0, whose cell the first activate restored below 0 V (the wordline's falling step); the others read cells that start at 0 V. | The bench prints each activate's figures, checks each ROWEN edge against its command and stops (exit 1) on a failed measure (commit 4f4138d); the residual closed by the compensation (entry 54). The bench still reads empty cells only. |
| 52 | gelram_eq, attempt 1 | Release of the short before the precharge devices, their gates on EQP, a copy of EQ whose fall ctrl delays by ~1 ns, the wordline waiting for EQP low: the step at slow was 74-83 mV with W 0.5 precharge devices and 73-84 mV with W 0.15 (stage 3: 80-86 mV on the same deck); a 3.3 ns stagger with W 1 gave 42-45 mV and SEN 3.4 ns later; at fast 8.5-9.3 mV (study deck, slow and fast). No stagger exists without a line of its own: an RC delay on each column's precharge gates needs ~1 MOhm, a short of higher threshold lets go at most ~0.1 ns earlier, and EQS, the only other line, does not cross the array and falls after the wordline rises. | At slow and -40 C the precharge devices pass VBLEQ with Vgs = VARY/2 = 0.54 V, near their threshold: they drain the short's charge in tens of ns, not in the fraction of a ns that a stagger can take before the wordline. At fast they drain it. (It did cut the residual at slow to 0.07 mV: at PRE the short acts before the precharge devices feed the low line.) | Not taken; attempt 2, the compensation on EQ's complement. |
| 53 | gelram_eq, attempt 2 | Compensation devices on EQB at the classic count, W 1.25 a line (the short's W 2 / 2 and the precharge device's W 0.5 / 2, L 0.13, drain and source on the line) with 0.3 fF of EQB wire assumed on each line, over-compensated: +16 mV at slow, +25 mV at fast (study deck). | The part of EQ's fall before its 90% point, where the step is measured from, and the charge that leaves through the devices while they still conduct early in that fall, have no counterpart: EQB, an inverter on EQ, rises only once EQ is near VARY/2. | W 1.0: the step within 6 mV at every corner with the assumed wire (study deck); drawn and extracted, 1.6-4.2 mV in pattern at the five corners (the attempt's table below). |
| 54 | layout/column.py | The first two drawings of EQB coupled unequally to the pair: on Metal1 beside the latch's gate strap (a BLB net across the column) 1.14 fF to BLB against 0.26 fF to BL; on Metal3 with the compensation gates contacted from below, beside that strap, 0.36 against 0.22 fF (`signoff extract signoff/column.toml gelram_column`). | An unequal coupling turns EQB's edge into a split on the pair, an offset in every read: 0.1 fF is ~4 mV on a ~28 fF line. | Gates contacted from the top, EQB on Metal3 between them and the short's strap (moved up 0.5 um), every shape near EQB one of a mirrored pair: 0.26 against 0.28 fF (~0.8 mV); DRC clean, LVS matched, area 1103.2 um2 as before. |
| 55 | gelram_column, extraction | In the extracted column each compensation device carries as=7.65 pm2 ps=61.3 um on its source besides the 0.34 pm2 of its drain (`signoff extract signoff/column.toml gelram_column`): the whole bit line's n-diffusion a second time, ~9 fF of junction on each line in every bank bench (the model's cbl_ff 39.0 fF at sf against 29.4 at stage 3). | A tool trap, not the circuit: Magic writes a device whose source and drain are one net with no area on one terminal (Magic's issue 237, "Unexpected extraction"), and ext2spice then gives that terminal the node's whole diffusion area. | Not worked around; every figure so far is pessimistic by it. With the two devices' as/ps set by hand to their drawn 0.34 pm2 / 2.68 um in a scratch copy of the extraction: share 247.6 mV at tt and 207.9 at sf (against 239.7 and 196.6), energy 4.39 pJ at tt (against 4.47). Open for the lead: a device that Magic extracts right (for example the source taken to the line through a kit resistor), or a 'tool:' row. |

The common-mode step at ACT and the residual after the shortest tRP (design review S2, S3, F5),
project rows cm_step (at most 20 mV, every corner) and eq_residual (at most 1 mV, slow and sf):

| attempt | change | cm_step_mv tt / slow / fast / sf / fs | eq_residual_mv slow / sf | signal_hist_mv, worst | run |
|---|---|---|---|---|---|
| - | stage 3: W 2 short, W 0.5 precharge devices, all on EQ | 83.2 / 87.6 / 91.3 / 86.3 / 72.6 | 35.0 / 0.050 | 132.4 (sf) | stage-3 CI run (883ca34); residual per activate in entry 51 |
| 1 | the precharge devices on EQP, EQ's fall delayed ~1 ns (entry 52) | - / 74-83 / 8.5-9.3 / - / - | 0.07 / - | - | study deck, slow and fast |
| 2 | EQB, EQ's complement, and a W 1 compensation device a line on it, drawn (entries 53, 54) | 2.83 / 4.04 / 1.65 / 4.17 / 1.98 | 0.046 / 0.027 | 175.2 (sf) | pattern, history, commit 6505dc0 |

What the compensation costs, on commit 6505dc0 against 68ea28e (2026-12-25): energy per cycle at tt
4.21 to 4.47 pJ (e_vary_pj 2.79 to 3.04, e_vpp_pj 1.43 and e_seq_pj 1.12 unchanged), of which
~0.08 pJ is entry 55's extraction artifact (4.39 pJ without it), against design review P2's ~0.3 pJ;
the bench's VBLEQ now delivers 31 fJ a cycle against 0.6 fJ (not counted in e_cycle_pj); standby
37.4 nA at tt against 37.2; wlsense t_split 8.12 to 8.30 ns at slow and 9.62 to 9.93 ns at fs
(the devices' channel while EQB is high and entry 55's junction on each line); the wordline rises
0.3-0.7 ns later after ROWEN (pattern eq_lead_ns 1.20-2.44 ns against 0.86-1.78). The signals
rose: share 196.6 mV at sf against 172.9 (239.7 at tt against 219.0), signal_hist 175.2 mV at sf
against 132.4, the drawn column alone 177.6 mV at sf against 139.8 (`signoff run -j 3
signoff/column.toml`: DRC, LVS, the column bench at five corners and the layout fault, SIGNOFF PASS).
The model (sf and fast): model_signal 5.15% at sf and 0.64% at fast against 7.12% and 3.51%;
retention 78.9 ms at fast, VARY 1.08 V, against 86.1 ms (its cbl_ff carries entry 55's junction).
The sense amplifier's offset on its drawn column: sigma 5.20 mV over 50 samples at tt against
4.75 mV (mean 0.80 mV), the compensation devices' own mismatch (offset, tt). Power-up: all ten runs
met (no row open after reset, the word read right, no command refused; powerup, five corners).

## Stage 4 (issue 11): the wordline driver

The driver at revision 2's goal (at most 60 fC from VPP a flip pair beyond its load, design review
P1): the release side is now a pulse (spice/gelram_wldrv.sp, header). Scratch decks under build/
(not kept): a copy of the shifter bench with each device's VPP terminals on a source of its own,
a DC deck for design review R1's ratio, and a power-up deck (one driver, IN at 0, the shifter
bench's load, each supply ramped over 10 us, the other after it); all 2026-12-25.

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 56 | gelram_wldrv, pulsed first cut (NB W 1) | NB against B's keeper (W 0.15 L 5, gate at VSS) had a current ratio of 6.2x at sf, -40 C, VARY 1.08 V, VPP 3.6 V, drains at 1.8 V (design review R1: 15x), though the shifter figures were met at tt and fs (q_flip 66.3 fC at tt). | B's keeper is always on, with no switch, so it pulls at its full Vgs (6.1 uA), and a W 1 HV NMOS at Vgs = 1.08 V sinks 38 uA. | B's keeper gated at VARY (2.8 uA at that corner) and NB W 1.5: 20.7x; NB W 3 with the gate at VSS cost 4.7 fC a pair more at tt (R1 DC deck, scratch shifter deck). |
| 57 | gelram_wldrv, both keepers gated at VARY (57.3 fC at tt) | With VARY up first, the wordline rose to 0.21 V at sf while VPP ramped (the stage-2 driver: 0.019 V). | A's keeper stayed off until VPP passed VARY + \|Vtp\|, so A floated and OP, its gate lagging VPP, lifted the wordline. | A's keeper gated at VSS, at L 8 (3.6 uA at the R1 corner, so NA stays W 2, 21.8x): the wordline stays below 24 mV in both orders at tt, sf and fast, for 58.8 fC at tt (scratch power-up deck). |
| 58 | gelram_wldrv | NA's release made fast (I1N W 0.3 L 0.13 instead of W 0.15 L 1) raised hv_vgs_max to 3.81 V at fast (3.66 V with W 0.15 L 1; the stage-2 driver: 3.69 V) for 0.5 fC less at fast and 0.5 fC more at tt. | Entry 18 again: A dips below 0 when NA lets go before B and the output have moved. | I1N kept at W 0.15 L 1 (scratch shifter deck, tt, fs, fast). |
| 59 | bench/pattern.sp at sf, with this driver | The run stopped at 3.18634 us with "Timestep too small ... timestep = 2.5e-21: cause unrecorded", twice at the same instant (`signoff sim signoff/gelram.toml pattern --corner sf`, netlist of 642d734); tt, slow, fast and fs ran with every row met. | No circuit stall: row 5 is open in a write, every saved node is still (wordline 3.6001 V, steps grown to the 2 ns limit), and the failed step is a few ulps of 3.2 us, a breakpoint next to the accepted time point (the tool-note trap of XSPICE sources and bridges); a copy of the deck that stops at 3188 ns passed that instant, and itl4 = 100 did not move it (scratch copies of the run folder). The driver change only moved the time steps (stage 3 ran pattern at sf). | Not a design fix: on the merged tree (this driver with the equalizer's compensation, commit 1fec747) pattern at sf ran with every row met (`signoff sim signoff/gelram.toml pattern --corner sf`, 2026-12-25), so the stop follows the exact time steps of a netlist; the deck is unchanged and a stop in a later run fails that run (it is never read as a pass). |

The goal is met at tt: q_flip 58.8 fC (99.3 before), 50.4 / 69.5 / 67.6 / 52.7 fC at slow / fast /
sf / fs (79.9 / 128.2 / 109.2 / 87.0 before), every wldrv row met at the five corners (`signoff sim
signoff/gelram.toml shifter --corner tt,slow,fast` and `--corner sf,fs`, commit 642d734,
2026-12-25). In the bank, on the same netlist (the later commits change comments and records only): energy
at tt 4.08 pJ (VPP 1.29, VARY 2.79) against 4.21 pJ (VPP 1.43, VARY 2.79) for main at 68ea28e;
wlsense at slow and fs, and at VARY 1.32 V with VPP 3.0 V, every row met (t_split 8.12 / 9.62 ns,
5.73 / 7.42 ns at VARY 1.32 V); powerup at sf and fast, both orders, every row met, and with VPP
first the wordlines now stay below 28 mV (0.65 and 1.14 V before) while VPP draws at most 0.16 uA
(1551 and 1182 uA before) and 0.81-0.89 pC over the ramp (11.5 and 7.2 nC before; the powerup
figures before are the stage-3 sign-off run's, doc/runs/2026-12-24-stage3-signoff.md).
Also on that netlist: pattern at tt, slow, fast and fs with every row met (wl_lead 4.50 / 5.40 /
4.02 / 6.36 ns, hv_vgs_max 3.32 / 3.02 / 3.62 / 3.02 V); at sf it stops (row above). The drawn
column's signal (`signoff sim signoff/column.toml column`, five corners) and share at tt and sf are
unchanged (139.8 mV at sf, 219.0 mV at tt); standby at tt 36.2 nA (37.2 before).

## Stage 4 (issue 11): the sequencer as routed

Energy figures are the sequencer's charge a cycle over the energy bench's 80 ns window at tt, from a
scratch copy of bench/energy.sp in which every cell of the routed netlist has its own VDD source
(`signoff sim` of the copy at tt, working tree, 2026-12-25; the copy is not kept). "Seq-only" marks
the same copy with the bank replaced by 10 fF on ROWEN and 5 fF on each BRA line, which gave the
full deck's per-cell charges to 0.2% (3940 against 3934 fC for the stock flow's netlist) in a third
of the time.

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 60 | flow/ (stock settings) | The routed sequencer drew 3934 fC a cycle (e_seq 4.72 pJ): clock buffers 1178 fC, delay buffers 1296, logic 669, flops 485, clock gates 206, port buffers 99. | TritonCTS built an H-tree of three sg13g2_buf_4 on every clock net however few its sinks (2 to 6 here), added 12 delay buffers on the ungated root to balance it against the gated trees, and a dummy load; ORFS buffered every port (41 buffers). | No port buffers (DONT_BUFFER_PORTS); the tree by hand in PRE_CTS_TCL (flow/cts.tcl): one sg13g2_buf_1 on CLK for its five sinks, each clock gate driving its registers directly (gclk_seq's 11 sinks through two buf_2), TritonCTS told to skip every clock net. |
| 61 | flow/ (CTS options) | CTS_ARGS with -wire_unit 200, -no_insertion_delay, -dont_use_dummy_load and -buf_list sg13g2_buf_2 still gave three buffers on every clock net. | The log kept "Wire segment unit: 18900 dbu (18 um)": the option did not take, and the H-tree builder computes one level before it checks its stop criterion. | The hand-built tree of 60 (`bash flow/run.sh`, 4_1_cts.log). |
| 62 | flow/ (hold) | With the lean tree, the hold repair put sg13g2_dlygate4sd3 cells on early, late and the ROWEN pin: 217 of 1568 fC a cycle (stage-3 registers with the F4 REF, margin 0.1 ns, seq-only). | The unbalanced tree clocks the root's flops 0.1 to 0.45 ns before the gated registers at the fast corner, and the port delays count from the register nearest the mean arrival (flow/constraint.sdc), so paths from the root into gated registers and root-driven output pins need delay; the repair puts it on the root flop's own net, where it serves most endpoints and switches at every cycle. | early and late set dont_touch before the repair (flow/post_cts.tcl), so their delays sit on quiet branches (acc_wr, refp's input); margin 0.05 ns: 76 fC a cycle left, the ROWEN and IDLE pins' own delays (full deck). |
| 63 | flow/ (hold margin) | HOLD_SLACK_MARGIN 0.02 ns gave a routed hold slack of -0.0037 ns at the slow corner (`bash flow/run.sh`). | The repair's placement-parasitics estimate was optimistic by more than 0.02 ns on a slow-corner path. | 0.05 ns: 0.179 ns at slow, 0.070 ns at fast. |
| 64 | gelram_seq | A restructured decode (one timer flop for early and late, as entry 23; busy, REFUSED and BRA behind a second gate level; the column registers free of ROWEN; keep attributes on the decode nets; ABC for area) ran 1.94 to 2.57 pJ a cycle against 1.69 to 1.78 for the stage-3 registers with the F4 REF on the same lean flow (seq-only). | Registers two gate delays behind the root that take ROWEN- or t-dependent data got hold delays on t's own net (476 fC in the first try); with those moved, the folded timer's decode still moved more nodes a cycle (logic 654 to 782 fC against 486 to 499). keep wires fix a net's name, not how ABC maps what lies around it. | Not taken: the stage-3 register structure stays, with refp for the F4 REF (scratch runs `bash flow/run.sh` and the seq-only split, working tree, 2026-12-25). |
| 65 | bench/energy.sp (reading) | Every ACT and PRE strobe moves the refusal decode, REFUSED's input and both gates' enables twice (by hand from the split, roughly 100 to 150 fC of the 500 fC of logic a cycle). | The bench holds each strobe until the falling edge after the edge that takes it; in that half cycle the state has moved (ROWEN, early or late), so the held strobe decodes as one to refuse. A host whose strobes fall shortly after the edge gives the same race. | None found without the clock as data; stated here for the next attempt. |
| 66 | tools/v2spice.py | The stage-3 reader rejects the routed netlist: `output [3:0] BRA`, and the tree's dummy load. | Bus ranges in port declarations; clkload0 has no output pin connected (tool notes). | Declarations read as the fixed port list's bits; an open output gets a node of its own; pinless fill cells go on VDD and VSS. |
| 67 | bench/powerup.sp | At sf, VPP first, the run stopped with "timestep too small" at 16.99 us (node bra0) with the routed sequencer and the deck's 4 ns step limit (`signoff sim signoff/gelram.toml powerup --corner sf`, working tree); VARY first ran (441 s). | The stiff point of entries 39, 40 and 47 (VARY near 0.74 V with VPP up, the flops resolving), now in the routed netlist's BRA flops. | 3 ns through the ramps: the run completes with the figures of a 2 ns limit to 4 digits (wl_max_ramp_v 0.6491 against 0.6490 V), 485 s against 577 s (scratch copies, sf, VPP first). |
| 68 | bench/share.sp | At slow, on the stage-4 tree (equalizer compensation, new wordline driver, routed sequencer; commit ba51524), share gave 92.3 mV against 120 (specification row 2), while the column bench gave 228.9 mV and history 222 mV there; found by the L 2 cell's helper (signal 77.9 mV on that branch). | Not the circuit: at slow the deck's operating point failed (gmin and source stepping), and ngspice's transient fallback started the full cells at 0.606 V instead of their .ic level of VARY, so the 'full' cell read was a cell at VBLEQ + 66 mV (a scratch copy saving the storage nodes, 2026-12-25). | The cells are held at their levels by switches until 1 ns, then let go (an ideal write 4 ns before the activate), and the deck stops (exit 1) if any cell of row 0 is off its level by more than 5 mV at 4.5 ns: slow 238.7 mV, tt 239.7 mV (as before), sf 196.6 mV (as before) (`signoff sim signoff/gelram.toml share --corner slow,tt,sf`, working tree after 2e49d2e, 2026-12-25). |
| 70 | bench/wlsense.sp | The stage-4 CI run (clean clone of 6c6dce0, 2026-12-25) noted that wlsense at slow, like share there, reached its operating point only by ngspice's transient fallback; it gave t_split 9.54 ns at slow (specification row 4's corner) against 8.30 ns on the equalizer's branch. | The same trap as entry 68: with the fallback the row-5 cells need not start at their .ic levels, so the activate shared from cells that were not full, and the latch split later. | Row 5's cells held at their levels by switches until 1 ns and a start check at 140 ns that stops the run if any is more than 5 mV off: t_split at slow 8.28 ns, every other corner and the VARY 1.32 V runs to the same digits as before (`signoff sim signoff/gelram.toml wlsense`, all seven runs, working tree after 6c6dce0, 2026-12-25). |

Tool traps met in stage 4 (not design failures):
- ORFS sources PRE_CTS_TCL and POST_CTS_TCL inside a procedure: a script's top-level `set` makes a
  local variable, which its own procedures cannot see with `global` (flow/cts.tcl keeps its one
  shared value in ::gelram_dbu).
- insert_buffer appends a number to the names it is given (clkroot becomes clkroot19, clk_root
  clk_root18), so a later step finds them by master and connection, not by name.
- TritonCTS's -wire_unit did not change its wire segment unit (61); set_cts_config -skip_nets on
  every clock net leaves it with nothing to build (CTS-0082, a warning) and the flow goes on.

## Stage 4 (issue 11): the cell at L 2 um

The access device at W 0.3 L 2 um instead of L 3 (design review P1; an energy lever of issue 11,
part 3), drawn (commit e09a5f1: the device vertical under its plate as before, its storage end and
via stack 1 um lower, the row's two Metal1 wordlines moved over the 2 um gate; pitch, plates and
rows unchanged). Runs are `signoff sim signoff/gelram.toml BENCH --corner C` on the netlist and
layout of e09a5f1 (the runs before the commit were on a working tree with the same netlist and
layout; the commit adds comments), and "main" is the same bench on a copy of ba51524, all
2026-12-25. `signoff run -j 2 signoff/column.toml` on e09a5f1: SIGNOFF PASS (DRC clean, LVS 43
devices and 27 ports matched, area 1103.2 um2 as before, the wordline-side fault caught by LVS).

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 69 | bench/share.sp at slow (specification row 2) | share at slow gave 77.9 mV against 120 (the full cell; the empty cell 249.2 mV); main gives 92.3 mV the same way (full; empty 230.2 mV), though the stage-3 sign-off run met the row at slow. | Not the cell: at slow the bank's operating point fails (gmin and source stepping), ngspice's transient operating point stands in, and the full cell starts at 0.606 V instead of the deck's .ic of 1.08 V, on both trees (column 0's, saved in a scratch copy of the slow run); the empty one starts at 0 V as set. So the full cell's figure is its kick and a share from 0.61 V; it falls by 14 mV with L 2, whose kick is smaller (51 against 78 mV at fast, model). With each full cell held at VARY by a switch that opens at 1 ns (scratch copy, same branch), slow gives 340.8 mV full and 256.9 mV empty. | Closed by entry 68 (the same finding from the bench's side): the cells are held at their levels until 1 ns and checked before the activate. Where the start is right, slow is met: the drawn column alone 243.0 mV (column), the model's share run 247.6 mV (model, slow). |

Nothing else failed. Retention (model, every corner, VARY 1.08 V): 54.9 ms at fast (main
78.9 ms; the drawn cell leaks 0.635 pA at +3 sigma against 0.473), 106.8 ms at fs, 8.08 s at tt;
the 16 ms row and the 32 ms stretch are both met, where the table's hand estimate (31.9 ms) was
not. model_signal at most 4.41% (fast). The planted thin-oxide access device (the patch on a copy
of this tree, `make layout`, model at fast with `--at vdd=1.08`) holds 1.18 us: caught.

| figure (bench) | corner | main (ba51524) | L 2 (e09a5f1) |
|---|---|---|---|
| e_cycle_pj / e_vpp_pj / e_vary_pj / e_seq_pj (energy) | tt | 4.899 / 1.293 / 3.606 / 1.686 | **4.687 / 1.090** / 3.597 / 1.686 |
| wordline load charge q_load_fc / q_flip_fc (shifter) | tt, fs | 335.8 / 58.8, 307.8 / 52.7 | 270.3 / 58.6, 247.4 / 52.6 |
| t_rise_ns / t_fall_ns (shifter) | tt, fs | 0.924 / 1.044, 1.262 / 1.285 | 0.821 / 0.947, 1.116 / 1.176 |
| signal_mv, smaller polarity (column, drawn column alone) | tt / slow / fast / sf / fs | 226.3 / 228.9 / 195.9 / 177.6 / 192.3 | 241.3 / 243.0 / 206.4 / 199.1 / 201.1 |
| signal_mv (share) | tt / slow / fast / sf / fs | 239.7 / 92.3 (entry 69) / 208.5 / 196.6 / 199.7 | 257.9 / 77.9 (entry 69) / 225.2 / 223.7 / 208.2 |
| signal_hist_mv / eq_residual_mv / bits_wrong (history) | slow, sf | not rerun (175.2 at sf on 6505dc0, equalizer section) | 236.5 / 0.043 / 0, 196.8 / 0.024 / 0 |
| t_split_ns (wlsense) | slow, fs | 9.21, - | 9.54, 9.91 |
| t_split_ns at VARY 1.32 V, VPP 3.0 V (wlsense) | slow, fs | 5.87, - | 5.85, 7.65 |
| bits_wrong / cm_step_mv / wl_lead_ns / columns_restored_min (pattern) | tt, sf | - | 0 / 2.80 / 4.57 / 16, 0 / 4.19 / 4.54 / 16 |

The energy attempt: the cell at L 2 alone takes 0.212 pJ off the cycle at tt (0.203 pJ of it from
VPP), more than the hand estimate of 0.15 pJ, since the wordline's measured load charge falls by
65.5 fC (4.1 fC a gate against the table's 2.9). The row is still missed: 4.687 pJ against 4 pJ.
The split at slow is 0.33 ns later (likely the stronger device loading the bit line with its cell
while the latch restores it; not studied further); every wlsense row is met. The smaller kick
raises every empty-cell signal, by 8.5 to 27 mV (column and share, five corners).

## Energy per cycle under revision 3 (design review E1, P1): attempts

Revision 3 counts the sequencer as the flow routes it (its clock tree, hold cells and every net's
SPEF capacitance; bench energy, `make seq`), so the stage-3 figure (4.21 pJ on the synthesized
netlist) is not the baseline: the same bank with the stock flow's routed sequencer gave 7.81 pJ
(design review E1), and stage 4's equalizer compensation (entries 52-55) adds 0.26 pJ that the row
must carry. Each attempt is a design change (a combination of levers is one), measured by
`signoff sim signoff/gelram.toml energy --corner tt` (reltol 1e-4, one ACT-PRE cycle of 80 ns)
unless the run says otherwise; the per-block charge is from a scratch copy of that run's deck with
each bank block's supply pin on a source of its own, and the sequencer's per cell from a scratch copy
with one source per cell (entry 60); the scratch decks are not kept. All 2026-12-25.

| attempt | change | e_cycle_pj | VARY bank / sequencer / VPP (pJ) | run |
|---|---|---|---|---|
| - | stage-3 bank and equalizer compensation, stock flow's routed sequencer (design review E1: 7.81 pJ without the compensation) | about 8.1 | | estimate from E1 and entry 55's 0.26 pJ |
| R3-1 | the flow made lean for a sequencer inside a macro (no port buffers, one buf_1 root and each gate driving its registers, no balancing, hold on quiet branches, 60% utilization; entries 60-63) and the wordline driver at 58.8 fC a flip pair (entries 56-58), with the equalizer compensation | 4.899 | 1.914 / 1.686 / 1.293 | energy bench, merged tree ba51524 |
| R3-2 | the sequencer's own logic: the decode restructured (one timer flop, a second gate level, keep attributes; entry 64) and, separately, early and late read from one flop (ROWEN against its value one edge before, rowen_d) | not taken: the sequencer 1.94-2.57 pJ and 1.93 pJ against 1.69 pJ (about 5.1-5.8 pJ a cycle) | - / 1.93 / - | seq-only scratch deck (entry 60) on each variant's own flow run: the decode toggled more than the flop saved (rowen_d: flops 474 to 363 fC, logic 500 to 746 fC, hold cells 76 to 131 fC) |
| R3-3 | the cell's access device at L 2 um (doc/failures.md, the cell at L 2 um): 65.5 fC less wordline load a cycle | **4.687** | 1.912 / 1.686 / 1.090 | energy bench, commit 0b64ed4 (the same 4.687 pJ on the cell branch, e09a5f1) |

Charge per cycle by block (fC; scratch split decks of the R3-1 and R3-3 runs, and of stage 3's
main at 68ea28e for comparison):

| block | supply | stage 3 (68ea28e) | R3-1 | R3-3 |
|---|---|---|---|---|
| ctrl (EQ and, from stage 4, EQB lines with their drivers) | VARY | 614.1 | 762.0 | 759.8 |
| SAN/SAP drivers (bit lines to the rails, restore) | VARY | 700.9 | 760.6 | 759.1 |
| row decoder | VARY | 43.6 | 40.7 | 40.7 |
| wordline drivers' input stages | VARY | 26.3 | 36.4 | 33.2 |
| io | VARY | 0.45 | 0.40 | 0.41 |
| sequencer (stage 3: synthesized, no tree or wire) | VARY | 936.6 | 1404.9 | 1404.6 |
| wordline, its driver and the detector | VPP | 432.4 | 391.9 | 330.2 |

The sequencer as routed, per cell group at R3-1 and R3-3 (entry 60's split): logic 500 fC, flops
474 (late 129, ROWEN 123, early 113, BRA 4 x 16, REFUSED 43), the clock root buffer 184, clock gates
171, the ROWEN and IDLE pins' hold cells 76.

Why the row is still missed (4.69 pJ against 4 pJ) and what is left, after three attempts under
revision 3: the sequencer is 1.69 pJ of it. Its always-clocked domain (the root buffer, ROWEN, early,
late and two clock gates) costs about 0.64 pC a cycle at four edges, and the kit's smallest flop
alone draws 19 fC a clock cycle with its data still (scratch deck of one cell, tt); the decode moves
about 0.5 pC, of which 0.1-0.15 pC because a strobe held past the edge that takes it decodes as one to
refuse (entry 65); BRA is reloaded with every ACT (about 85 fC); the ROWEN and IDLE pins' hold cells
(76 fC) come from port budgets timed against the tree even for the bank's inputs, which no clock
captures (a constraint question, not changed here). The bank's share is 3.00 pJ: ctrl 0.91 pJ (EQ and
EQB), SAN/SAP 0.91 pJ (the signal itself and SAP's wells), the wordline 1.09 pJ; the equalizer
compensation costs 0.26 pJ of it, 0.08 pJ of which is Magic's phantom junction (entry 55). Left as
candidates: an always-on timer with fewer clocked elements than three kit flops and two gates,
stepwise wordline charging (at most ~0.18 pJ gross, design review P3, with its detector and power-up
conditions), and the compensation device drawn so that Magic extracts its true junction.

## Documents (issue 21): the user documents behind the tree

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 71 | README, datasheet | Through stage 4 both kept the stage-3 figures and words: the access device at L 3 um and 86.1 ms of retention at fast, VARY 1.08 V, 85 C (the L 2 cell holds 54.9 ms, model; a transistor-level check reported in issue 21, 128 mismatch-drawn extracted cells, gave 58.0 ms), 0.47 pA of +3-sigma leakage for 0.635 pA, the planted thin-oxide cell's 2.1 us for 1.18 us; standby 37.2 nA and its corner table on the synthesized sequencer, with no word that the figure needs CLK stopped while IDLE is high (the always-clocked cells take about 0.64 pC a cycle, revision-3 analysis above); energy 4.21 pJ "without the clock tree"; "bring VARY up first" on the stage-3 driver's 1.55 mA and 1.14 V with VPP first (the current tree in the sign-off run of 678f2be: below 0.034 V and 0.16 uA); the common-mode step listed open as review-S2, and the protocol's difference from the architecture as architecture-F4 on signoff/pending after the architecture took the REF with a row open. A user choosing a refresh interval between 55 and 86 ms from the datasheet would lose bits at 85 C. | Each stage-4 merge wrote its figures into these notes and signoff/pending; the README and datasheet named the stage-3 sign-off run and were not restated from a run of the merged tree. | Both restated from the sign-off run of the current tree (`bash .ci/run`, clean clone of 678f2be, 2026-12-26, doc/runs/2026-12-26-stage4-signoff.md): the standby condition in row 6, the datasheet's standby row, its table's heading and the CLK pin; standby at the other corners withdrawn, as signoff runs it at tt only; power-up restated in both orders with its 10 us ramps and no advice on the order; architecture-F4 removed from signoff/pending. |
