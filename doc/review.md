# GELRAM review table

The project's answer to each finding of the design review of the plan (the design review of the
plan, one round of reading, R1 to R13), to each case of the second review (issue 4, cases 1 to 3)
and to each finding of its second round (S1 to S7, after stage 1): where it is
shown, by which bench, figure and corner, and the result, or which stage will show it. Figures name
their run: `signoff sim signoff/gelram.toml BENCH --corner C` on the commit that adds them, or the
command given. "Scratch" marks a run in a scratch folder that is not a project bench.

## First review (R1 to R13)

| # | finding | where it is shown | result |
|---|---|---|---|
| R1 | level shifters cannot flip at slow/sf, -40 C with a 4x NMOS | gelram_wldrv: keepers W 0.15 L 5 against NMOS W 3 L 0.45, DC ratio at sf, -40 C, VARY 1.08 V, VPP 3.6 V, written beside the devices; bench/shifter.sp (t_rise_ns, t_fall_ns, q_flip_fc at tt, slow, sf, fast, fs); the pattern and wlsense rows at sf and slow | ratio 20.1x (scratch DC run, drains at VPP/2); shifter at slow: 1.18 / 1.21 ns rise / fall, at sf 0.97 / 0.95 ns; pattern at sf and slow: 0 of 128 bits wrong; wlsense t_split 5.86 ns at sf, 6.58 ns at slow (stage-1 sign-off run (doc/runs/2026-12-24-stage1-signoff.md)); power-up in both orders at every corner: rows powerup_rows_open, powerup_wrong, powerup_refused met (stage-2 CI run, doc/runs/2026-12-24-stage2-signoff.md) |
| R2 | a WR left LPRE_N low, so LIO precharge fought the write | rtl/gelram_seq.sv raises LPRE_N with CSL at a WR's edge and lowers it at the next; pattern row at every corner | pattern tt: bits_wrong 0 of 128; the sequencer bench (bench/seq_tb.sv) asserts LPRE_N high whenever WE is high at every cycle of 24478 seeded commands, 4120 of them accepted writes: failures 0, on the RTL and on the synthesized netlist (stage-3 CI run, doc/runs/2026-12-24-stage3-signoff.md) |
| R3 | wire loads counted twice once the column is extracted | gelram_colwire, a leaf beside each gelram_column in the bank; the share bench is the whole bank, so it has them | stage 1: present; stage 2: the column is drawn and extracted, gelram_colwire has left the bank, and every bank bench simulates the extracted column (stage-2 CI run) |
| R4 | write-then-read in one activation, hidden RA0, non-physical checkerboard | bench/pattern_host.sv writes four rows, precharges, activates each again to read; checkerboard on cells (words 0000/1111 alternating); pattern.cells_wrong_side, row cells_wrong_side of signoff/gelram.toml | cells_wrong_side 0 and bits_wrong 0 of 128 at every corner (stage-1 sign-off run (doc/runs/2026-12-24-stage1-signoff.md)) |
| R5 | RD/WR at ACT + 10 ns, before the split | self-timed sensing; RD/WR from tRCD = 2 cycles (40 ns); wlsense prints t_act_to_split_ns | wlsense tt: t_act_to_split_ns 10.8 ns against 40 ns; the sequencer bench refuses every RD and WR before tRCD (252 checked) and every PRE before tRAS (161): failures 0 (stage-3 CI run, doc/runs/2026-12-24-stage3-signoff.md); the planted fault tests/faults/seq_trcd_short.patch (tRCD one cycle short) gives 29753 failures |
| R6 | commands during a REF; clock stopped inside an ACT | busy state and IDLE in the sequencer; the bank senses and restores without the clock (ctrl); the pattern host issues an RD during a REF and stops CLK for 400 ns with row 10 open | ref_busy_refused 1, refused_unexpected 0, row 10 read correctly after the stop, at every corner (stage-1 sign-off run (doc/runs/2026-12-24-stage1-signoff.md)); the sequencer bench refuses every command while a sequence runs (3104 checked, REF phases included) and stops CLK only while IDLE (688 stops): failures 0 (stage-3 CI run, doc/runs/2026-12-24-stage3-signoff.md) |
| R7 | column switch loses to a fast latch PMOS on write at sf | latch PMOS W 1 L 1; switch W 0.5 L 0.13 (W/L 3.8 >= 1.5x); pattern at sf and fs | pattern at sf and fs: every write took, 0 of 128 bits wrong, cells_wrong_side 0 (stage-1 sign-off run (doc/runs/2026-12-24-stage1-signoff.md)) |
| R8 | 3.6 V on HV gates against the 3.3 V rating | every HV device whose gate reaches VPP has L >= 0.6 um; pattern.hv_vgs_max; bench/shifter.sp hv_vgs_max (inner nodes of the driver) | pattern tt: 3.33 V; shifter: 3.92 V at sf and 3.73 V at fast (a brief dip of an inner node below VSS during a flip); stage 2's lean driver: 3.72 V at sf, 3.69 V at fast (shifter, 2026-12-24); pattern 3.62 V at sf and 3.61 V at fast (the wordline at VPP 3.6 V; stage-2 CI run); the datasheet states the exposure (stage 3) |
| R9 | no reset anywhere | RST_N on the sequencer, asynchronous assert, synchronous release; the pattern and wlsense hosts start from reset | pattern tt from reset: bits_wrong 0; seqreset: unknown_outputs 0 over 25691 samples after RST_N falls, from every register unknown, on the RTL and the synthesized netlist (stage-3 CI run, doc/runs/2026-12-24-stage3-signoff.md); the bench found that the two edges of the release took no command while IDLE was already high: IDLE is now low through them (doc/failures.md, stage 3) |
| R10 | retention of an L 1 um cell ~7 ms | tools/tables.py: leakage table at fast, 85 C, VARY 1.08 V, bitline at each rail, +3 sigma; cell W 0.3 L 3, cap_cmim 6 x 6 um | tools/tables/leak_fast.csv: 0.508 pA worst at +3 sigma; 49.6 fF (cap bcs) x 0.45 V / 0.508 pA = 43.9 ms (hand estimate from the table); the model (model/gelram.py, bench model) at fast, VARY 1.08 V, 85 C: the drawn cell leaks 0.47 pA at +3 sigma and holds 86.1 ms against 4-sigma offset plus noise, bit line at the worst rail (stage-3 CI run, doc/runs/2026-12-24-stage3-signoff.md); limit 16 ms, stretch 32 ms |
| R11 | clock energy of the sequencer; co-simulated logic draws nothing | the energy and standby benches run the synthesized sequencer as transistors (make logic) | energy tt: 7.16 pJ, of which the sequencer 1.26 pJ (row 5 missed, pending); standby tt: 37.8 nA; stage 3: the clock tree that the OpenROAD flow builds for the sequencer (41 buffers for 31 flops and 6 clock gates, flow/run.sh) is not in the netlist these benches simulate, so their sequencer share is low by that tree's charge (doc/failures.md, stage 3) |
| R12 | wordline kick takes ~25% of a stored 0's signal | share reports the smaller polarity at the circuit's own SEN | share tt: 183 mV empty, 365 mV full: the long access device (L 3 um) puts ~9 fC of channel charge on its bitline, +90 mV on both polarities; the model carries the kick (the access device's charge onto its bit line at the wordline's rise, and its slope with the level the cell ends at) and agrees with the extracted column within 7.1% (sf) at every corner (model.signal_error_pct, stage-3 CI run, doc/runs/2026-12-24-stage3-signoff.md) |
| R13 | alterparam might redraw mismatch | bench/offset.sp steps its input with `alter` on a source | one seed run twice gave the same offsets (seeds 70001-70003: -0.380, -2.022, -5.697 mV both times; `signoff sim ... offset --corner tt --samples 3 --seed 7`, twice) |

## Second review (issue 4)

Each case was held against the design as built; all three held for the plan, and each is entered
in the project's design review record (doc/design_review.rst), section "Second review (issue 4)". Each is fixed in the
circuit or bench and kept as a row of the project's own configuration (signoff's goals read only the
specification's figures, so these are [[spec]] rows of signoff/gelram.toml, judged at every corner).

| case | what held for the plan | fix | shown by | result |
|---|---|---|---|---|
| 1 | The wordline could rise before EQV had fallen: the order at ACT was open-loop, and EQV falls slowest at VPP 3.0 V. | gelram_ctrl has an EQV input with an HV-gated detector like the one on RWL; WLEN is set only once EQV is seen low. | row eq_first of signoff/gelram.toml (pattern.eq_lead_ns, at least 0): over every activate, EQV below 10% of VPP before the wordline passes 10% | 1.09 ns at fast, 1.52 ns at tt, 2.50 ns at slow (stage-1 sign-off run (doc/runs/2026-12-24-stage1-signoff.md)) |
| 2 | The signal was sampled at a typed SEN time. | The share bench is the whole bank: ctrl, replica wordline and EQV driver in it; the signal is taken when ctrl's own SEN crosses VARY/2. | share.signal_mv at every corner | 141.8 mV at sf to 188.6 mV at slow (stage-1 sign-off run (doc/runs/2026-12-24-stage1-signoff.md)) |
| 3 | A reset during an activate dropped ROWEN and closed the row half-shared. | gelram_ctrl holds WLEN, once risen, until the activate has restored (SEN plus a restore delay), whatever ROWEN does; gelram_rowdec latches RA while WLEN is high. | wlsense: a second ACT with RST_N falling 6 ns after its edge; rows reset_keeps_row (wlsense.reset_cells_wrong_side, at most 0) and reset_during_activate (reset_wl_hold_ns, at least 0) | 0 cells off their side at every corner; the wordline stayed up 11.3 to 17.4 ns after the reset (stage-1 sign-off run (doc/runs/2026-12-24-stage1-signoff.md)) |

## Second round of the design review (S1 to S7, stage 2)

Each finding of the design review's second round, where stage 2 shows it and the result. "CI run"
is the stage-2 sign-off record (doc/runs/2026-12-24-stage2-signoff.md): `bash .ci/run` on a clean
clone, which runs `signoff run` on signoff/column.toml and signoff/gelram.toml, every row at every
corner on the extracted column. Other figures name their own run.

| # | finding | where it is shown | result |
|---|---|---|---|
| S1 | energy 6.87 pJ at tt, 4.29 pJ of it VPP (wordline, full replica, EQV) | revision 2: EQ on VARY with LV equalizers (gelram_eq, gelram_sadrv), the eqdrv gone; lean wordline driver; ctrl's chains without MOS capacitors; far-end detection (gelram_wldet) instead of a replica; energy bench at tt, reltol 1e-4; breakdown per block and supply in doc/failures.md (revision-2 table) | three attempts under revision 2: 4.89, about 4.25, **4.20 pJ** (VARY 2.78 of which sequencer 1.10, VPP 1.43; `signoff sim signoff/gelram.toml energy --corner tt`, 2026-12-24, before entry 38's ctrl fix; 4.19 pJ in the CI run, VARY 2.77 with the sequencer 1.10, VPP 1.43). Row 5 still missed by 0.20 pJ: pending with its figure |
| S2 | EQV's 3.3 V fall pulled every pair's common mode 84 mV down before the wordline rose | EQ swings 0 to VARY on LV gates; the short narrowed from W 3 to W 2 um; pattern.cm_step_mv at every corner (the largest move of any pair's common mode from EQ's 90% fall to the wordline's 10%); stage 4 (design review F5, P2): a W 1 compensation device a line on EQB, EQ's complement (gelram_eq, drawn in the column), the wordline's enable waiting for EQB high too; rows cm_step (at most 20 mV) and eqb_first | stage 3: 82.8 mV at tt, 87.7 at slow, 91.3 at fast, 86.3 at sf, 72.7 at fs (CI run); the release of the short before the precharge devices (stage 4, attempt 1) left 74-83 mV at slow. With the compensation: 2.83 mV at tt, 4.04 at slow, 1.65 at fast, 4.17 at sf, 1.98 at fs; EQB high 0.97-1.93 ns before the wordline (pattern, commit 6505dc0, 2026-12-25; doc/failures.md, stage 4). Met |
| S3 | an LV short leaves a split in subthreshold at ss/sf, -40 C | history bench at every corner: eq_residual_mv before EQ falls after an opposite-polarity activate, signal_hist_mv at SEN, bits_wrong; rows signal_hist, history_wrong, history_read; EQS latch (entry 25); stage 4 (design review F5): each activate timed from its own ROWEN rise and printed, a failed measure stops the run; row eq_residual (at most 1 mV, slow and sf) | stage 3: 35.0 mV at slow (true: EQ's rise left the pair ~120 mV above VBLEQ, where the W 2 short is subthreshold; the empty cells the bench reads lost only 5-9 mV, a full cell 36 mV; doc/failures.md, entry 51), 0.05 mV elsewhere; signal_hist 132.4 mV at sf. With the compensation of S2: eq_residual 0.031 mV at tt, 0.046 at slow, 0.029 at fast, 0.027 at sf, 0.027 at fs; signal_hist 224.0, 222.3, 196.1, 175.2, 192.9 mV; 0 of 20 bits wrong (history, commit 6505dc0, 2026-12-25). Met |
| S4 | the revision-2 budget did not close: ~4.6 pJ from the three structural changes alone | the breakdown per block and supply (doc/failures.md, revision-2 table); one structural cut taken: far-end detection, because the replica drew 0.18 pC of VPP a cycle (0.61 pJ) and the lean driver's quarter copy ran 0.13 to 0.34 ns fast (entry 34) | see S1: 4.20 pJ; the driver's 60 fC goal is not reached (99.3 fC a flip pair, shifter tt) |
| S5 | the d_cosim bridges drove the bank's inputs as ideal sources | pattern and wlsense: each host output to the bank passes a kit sg13g2_buf_1 on VARY (bench/pattern_host_io.sp, bench/wlsense.sp); history, powerup, energy and standby drive the bank from the sequencer itself as kit cells (make logic) | every pattern and wlsense row met at every corner with the buffers (CI run); power-up (bench powerup) drives the sequencer's pins from ideal sources, as its RST_N and strobes are held still through the ramps |
| S6 | EQ could overlap a latch still driving its pair | ctrl's skewed detectors: EQ rises only once SEN is seen below ~0.3 VARY and SEP_N above ~0.7 VARY (entry 26); row eq_after_sen (pattern.eq_after_sen_ns >= 0) at every corner | CI run: eq_after_sen 0.167 ns at tt, 0.389 at slow, 0.071 at fast, 0.317 at sf, 0.158 at fs |
| S7 | a poly wordline lags at its far end, which a C-only extraction hides | wordlines in Metal1 over their gates (layout/column.py); the bank sees each wordline at its far end (gelram_wldet), so SEN cannot fire on a wordline that lags | the wordline seen up at 1.28 to 1.52 V, 0.08 to 0.22 ns before its 50% point (scratch deck, five corners); rows t_split and sen_after_wl at every corner, and at VARY 1.32 V with VPP 3.0 V at slow and fs (CI run: t_split 6.98 to 9.62 ns at the five corners; sen_after_wl 3.33 to 5.03 ns; at VARY 1.32 V with VPP 3.0 V: t_split 5.73 ns at slow and 7.42 ns at fs, sen_after_wl 2.64 and 3.78 ns, EQ low 1.04 and 1.03 ns before the wordline's 10%) |

## Documents (issue 21)

| # | finding | where it is shown | result |
|---|---|---|---|
| D1 | README and datasheet kept stage-3 figures through stage 4 (retention 86.1 ms, standby without its stopped-CLK condition, power-up order) | doc/failures.md, entry 71 | restated from the sign-off run of 678f2be |
