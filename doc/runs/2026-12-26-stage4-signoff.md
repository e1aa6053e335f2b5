# Stage 4 sign-off run, 2026-12-26

Command: `bash .ci/run` on a clean clone of commit 678f2be (the stage-4 tree: the cell at W 0.3
L 2 um, the pulsed wordline driver, the equalizer with EQB compensation, the sequencer as routed;
the commit removes the pending row architecture-F4), HOME empty, no standard input, 8 cores,
nothing else running, ../shared beside it, started 2026-12-25 23:41 UTC: exit 0, "CI: finished in
2005 s" (33 min 25 s with the installs and the build). It runs `make test`, which runs `signoff run
signoff/column.toml -j 3` and `signoff run signoff/gelram.toml -j 8` side by side. Verdicts: column
**SIGNOFF PASS** (DRC, LVS, extraction, column_signal at all five corners, the layout fault caught by
LVS; area 1103.2 um2); gelram **SIGNOFF OPEN** (spec 44 of 45 items passed, 1869 s; the one that
fails is energy, 4.687 pJ against 4 pJ, the row gelram:spec:energy of signoff/pending; faults 3 of
3 caught: the row decoder's by decode (4 errors at every corner), the sequencer's tRCD one cycle
short by seq_bench (59020 failures), the cell's thin-oxide access device by retention (0.00118 ms,
1.18 us, at fast, VARY 1.08 V)).

Simulation time: the run folders under build/signoff, each one ngspice or Icarus thread (or the
flow), took 15076 core-seconds in all, each counted from the folder's creation to its newest log;
ngspice's own "Total analysis time" sums to 12664 s over the decks' run logs. That is over the
10,000 core-seconds that a 2-core CI machine needs to finish within 120 minutes: the longest runs
are pattern (five corners, about 690 s each), powerup (ten runs, about 600 s each) and history (five,
about 570 s each). No release run was made on this tree.

Every bank bench simulates the drawn and extracted column (Magic, C only) with the periphery from
its schematic and the sequencer as routed (`make seq`), so signoff labels those rows "met on the
schematic"; the model, the sequencer's benches and the flow are command benches, whose figures
signoff takes as printed. The table below is the one that signoff writes
(build/signoff/gelram/spec/table.md), copied here unchanged; "Worst" is over the corners tt, slow,
fast, sf and fs unless a row names fewer.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse on two true and two anti rows, read wrong | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits read back and compared in the pattern run | at least 128 | 128 | bits | tt | 128 | 128 | met on the schematic |
| most wordlines above half VPP at any instant | at most 1 | 1 | rows | tt | 1 | 1 | met on the schematic |
| over every PRE: wordline below 10% of VPP before the sense amplifiers release or EQ rises | at least 0 | 4.087 | ns | fast | 4.087 | 6.444 | met on the schematic |
| over every activate: columns whose bitlines split past 90% of VARY | at least 16 | 16 | columns | tt | 16 | 16 | met on the schematic |
| charge-sharing signal from a full cell, extracted column | at least 120 | 208.16 | mV | fs | 208.16 | 257.92 | met on the schematic |
| sense-amplifier input offset, untrimmed, schematic with mismatch | at most 8 | 5.2098 | mV | tt, sigma of 50 samples | 5.2098 | 5.2098 | met on the schematic |
| wordline rise (50% of VPP) to a bitline split of 90% of VARY, worst column, extracted | at most 12 | 9.9148 | ns | fs | 6.7538 | 9.9148 | met on the schematic |
| one activate-precharge cycle, from VARY and VPP | at most 4 | 4.6873 | pJ | tt | 4.6873 | 4.6873 | missed on the schematic |
| VARY plus VPP: DC leakage plus 16 refreshes every 8 ms | at most 400 | 47.622 | nA | tt | 47.622 | 47.622 | met on the schematic |
| worst cell against 4-sigma offset plus noise, bitline at the worst rail | at least 16 | 54.92 | ms | fast vdd=1.08 | 54.92 | 25231 | met |
| the same retention, doubled | at least 32 | 54.92 | ms | fast vdd=1.08 | 54.92 | 25231 | met (stretch) |
| model's charge-sharing signal against the extracted column's, absolute error | at most 10 | 4.4149 | % | fast | 2.289 | 4.4149 | met |
| self-checking bench of the sequencer against its reference model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown at any cycle after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations of the routed sequencer | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.179 | ns | tt | 0.179 | 0.179 | met |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.0696 | ns | tt | 0.0696 | 0.0696 | met |
| architecture, Power-up: no wordline above VPP/2 from RST_N's rise to the first ACT, VPP first and VARY first | at most 0 | 0 | rows | tt vpp_first=0 | 0 | 0 | met on the schematic |
| after either supply order, one word written and read back with no bit wrong | at most 0 | 0 | bits | tt vpp_first=0 | 0 | 0 | met on the schematic |
| after either supply order, none of the six allowed commands is refused | at most 0 | 0 | commands | tt vpp_first=0 | 0 | 0 | met on the schematic |
| design review S3: signal at SEN after an activate of the opposite polarity at the shortest tRP | at least 120 | 196.77 | mV | sf | 196.77 | 239.43 | met on the schematic |
| design review S3: reads of logical 0 alternating true and anti rows at the shortest tRP, wrong | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| the history run reached its last read (5 reads of 4 bits) | at least 20 | 20 | bits | tt | 20 | 20 | met on the schematic |
| design review S3 and F5: largest split of any pair as EQ starts to fall, each activate after one of the opposite polarity at the shortest tRP | at most 1 | 0.043352 | mV | slow | 0.023507 | 0.043352 | met on the schematic |
| design review S2 and F5: largest move of any pair's common mode from EQ's 90% fall to the wordline's 10%, over every activate | at most 20 | 4.1866 | mV | sf | 1.6417 | 4.1866 | met on the schematic |
| design review P2: over every activate, EQB (EQ's complement) above 90% of VARY before a wordline passes 10% of VPP | at least 0 | 0.9441 | ns | fast | 0.9441 | 1.899 | met on the schematic |
| design review R4: storage nodes on the wrong side of VBLEQ after each write pass | at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| design review R6: the RD issued during a REF is refused | at least 1 | 1 | commands | tt | 1 | 1 | met on the schematic |
| no command of the pattern script that the protocol allows is refused | at most 0 | 0 | commands | tt | 0 | 0 | met on the schematic |
| second review, case 1: over every activate, EQ below 10% of VARY before a wordline passes 10% of VPP | at least 0 | 1.1764 | ns | fast | 1.1764 | 2.408 | met on the schematic |
| second review, case 3: a reset 6 ns into an activate leaves every cell of the row on its side | at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| row decoder: exactly the addressed SEL high, RA held while WLEN is high | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| wordline driver into a wordline, IN 50% to OUT 50%, rising (architecture budget of t_split) | at most 1.5 | 1.1161 | ns | fs | 0.73073 | 1.1161 | met on the schematic |
| wordline driver into a wordline, IN 50% to OUT 50%, falling | at most 1.5 | 1.1764 | ns | fs | 0.85779 | 1.1764 | met on the schematic |
| static VPP current of one wordline driver in either state (18 in the bank; standby row) | at most 1 | 0.1561 | nA | fast | 1.26e-05 | 0.1561 | met on the schematic |
| the pattern host with an ideal bank reads all 128 bits | at least 128 | 128 | bits | tt | 128 | 128 | met on the schematic |
| the pattern host with an ideal bank reads no bit wrong | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| the reset of reset_keeps_row arrives while the wordline is up (the test does what it says) | at least 0 | 10.536 | ns | fast | 10.536 | 17.384 | met on the schematic |
| design review S6: over every precharge, EQ above 10% of VARY only after SEN is below 10% and SEP_N above 90% | at least 0 | 0.073 | ns | fast | 0.073 | 0.39 | met on the schematic |
| at both activates of wlsense: SEN above 10% of VARY only after the wordline is above 90% of VPP | at least 0 | 3.4361 | ns | sf | 3.4361 | 5.2289 | met on the schematic |
| VARY 1.32 V with the slow corners' VPP 3.0 V (the fastest logic against the slowest wordline): EQ low before the wordline passes 10% of VPP | at least 0 | 1.4149 | ns | fs vdd=1.32 | 1.4149 | 1.4298 | met on the schematic |
| VARY 1.32 V with VPP 3.0 V: SEN only after the wordline is above 90% of VPP | at least 0 | 2.7695 | ns | slow vdd=1.32 | 2.7695 | 3.9612 | met on the schematic |
| VARY 1.32 V with VPP 3.0 V: the split time within t_split's 12 ns | at most 12 | 7.6474 | ns | fs vdd=1.32 | 5.8485 | 7.6474 | met on the schematic |
| the sequencer's self-checking bench on its routed netlist (the flow's final Verilog), the one that the energy, standby, history and powerup benches simulate as transistors | at most 0 | 0 | failures | tt | 0 | 0 | met |
| the reset test on the routed netlist (the flow's final Verilog) with the kit's cell models: outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |

The per-corner tables below were written by tools/run_record.py from the same run's build/signoff
folder (signoff's values.csv of each configuration, and the closing figures each bench prints in
its run folder's log).

Bank (signoff/gelram.toml), from values.csv:

| figure | tt | slow | fast | sf | fs | other |
|---|---|---|---|---|---|---|
| pattern (bits) | 0 | 0 | 0 | 0 | 0 |  |
| pattern_read (bits) | 128 | 128 | 128 | 128 | 128 |  |
| one_row_open (rows) | 1 | 1 | 1 | 1 | 1 |  |
| wordline_first (ns) | 4.566 | 5.465 | 4.087 | 4.537 | 6.444 |  |
| restore_all (columns) | 16 | 16 | 16 | 16 | 16 |  |
| signal (mV) | 257.8 | 257.9 | 225.2 | 223.7 | 208.2 |  |
| offset (mV) |  |  |  |  |  | tt, sigma of 50 samples: 5.21 |
| t_split (ns) | 7.184 | 8.284 | 6.754 | 6.908 | 9.915 |  |
| energy (pJ) | 4.687 |  |  |  |  |  |
| standby (nA) | 47.62 |  |  |  |  |  |
| retention (ms) |  |  |  |  |  | tt vdd=1.08: 8081; slow vdd=1.08: 2.523e+04; fast vdd=1.08: 54.92; sf vdd=1.08: 2.26e+04; fs vdd=1.08: 106.8 |
| retention_32 (ms) |  |  |  |  |  | tt vdd=1.08: 8081; slow vdd=1.08: 2.523e+04; fast vdd=1.08: 54.92; sf vdd=1.08: 2.26e+04; fs vdd=1.08: 106.8 |
| model_signal (%) | 2.716 | 2.314 | 4.415 | 2.809 | 2.289 |  |
| seq_bench (failures) | 0 |  |  |  |  |  |
| seq_reset (outputs) | 0 |  |  |  |  |  |
| flow_violations (violations) | 0 |  |  |  |  |  |
| flow_slack_slow (ns) | 0.179 |  |  |  |  |  |
| flow_slack_fast (ns) | 0.0696 |  |  |  |  |  |
| powerup_rows_open (rows) |  |  |  |  |  | tt vpp_first=0: 0; tt vpp_first=1: 0; slow vpp_first=0: 0; slow vpp_first=1: 0; fast vpp_first=0: 0; fast vpp_first=1: 0; sf vpp_first=0: 0; sf vpp_first=1: 0; fs vpp_first=0: 0; fs vpp_first=1: 0 |
| powerup_wrong (bits) |  |  |  |  |  | tt vpp_first=0: 0; tt vpp_first=1: 0; slow vpp_first=0: 0; slow vpp_first=1: 0; fast vpp_first=0: 0; fast vpp_first=1: 0; sf vpp_first=0: 0; sf vpp_first=1: 0; fs vpp_first=0: 0; fs vpp_first=1: 0 |
| powerup_refused (commands) |  |  |  |  |  | tt vpp_first=0: 0; tt vpp_first=1: 0; slow vpp_first=0: 0; slow vpp_first=1: 0; fast vpp_first=0: 0; fast vpp_first=1: 0; sf vpp_first=0: 0; sf vpp_first=1: 0; fs vpp_first=0: 0; fs vpp_first=1: 0 |
| signal_hist (mV) | 239.4 | 236.5 | 211 | 196.8 | 204.5 |  |
| history_wrong (bits) | 0 | 0 | 0 | 0 | 0 |  |
| history_read (bits) | 20 | 20 | 20 | 20 | 20 |  |
| eq_residual (mV) |  | 0.04335 |  | 0.02351 |  |  |
| cm_step (mV) | 2.799 | 4.032 | 1.642 | 4.187 | 1.989 |  |
| eqb_first (ns) | 1.238 | 1.899 | 0.9441 | 1.57 | 1.597 |  |
| cells_wrong_side (cells) | 0 | 0 | 0 | 0 | 0 |  |
| ref_busy_refused (commands) | 1 | 1 | 1 | 1 | 1 |  |
| refused_unexpected (commands) | 0 | 0 | 0 | 0 | 0 |  |
| eq_first (ns) | 1.578 | 2.408 | 1.176 | 1.912 | 2.078 |  |
| reset_keeps_row (cells) | 0 | 0 | 0 | 0 | 0 |  |
| decode (errors) | 0 | 0 | 0 | 0 | 0 |  |
| wldrv_rise (ns) | 0.8207 | 1.004 | 0.7307 | 0.8115 | 1.116 |  |
| wldrv_fall (ns) | 0.9475 | 1.119 | 0.8578 | 0.8726 | 1.176 |  |
| wldrv_static (nA) | 0.0008576 | 1.26e-05 | 0.1561 | 0.0005629 | 0.04089 |  |
| host_smoke_read (bits) | 128 | 128 | 128 | 128 | 128 |  |
| host_smoke_wrong (bits) | 0 | 0 | 0 | 0 | 0 |  |
| reset_during_activate (ns) | 11.45 | 14.66 | 10.54 | 11.13 | 17.38 |  |
| eq_after_sen (ns) | 0.17 | 0.39 | 0.073 | 0.3192 | 0.162 |  |
| sen_after_wl (ns) | 3.669 | 4.109 | 3.673 | 3.436 | 5.229 |  |
| eq_first_fast_logic (ns) |  |  |  |  |  | slow vdd=1.32: 1.43; fs vdd=1.32: 1.415 |
| sen_after_wl_fast_logic (ns) |  |  |  |  |  | slow vdd=1.32: 2.769; fs vdd=1.32: 3.961 |
| split_fast_logic (ns) |  |  |  |  |  | slow vdd=1.32: 5.848; fs vdd=1.32: 7.647 |
| seq_bench_gates (failures) | 0 |  |  |  |  |  |
| seq_reset_gates (outputs) | 0 |  |  |  |  |  |

Column (signoff/column.toml), from values.csv:

| figure | tt | slow | fast | sf | fs | other |
|---|---|---|---|---|---|---|
| column_signal (mV) | 241.3 | 243 | 206.4 | 199.1 | 201.1 |  |

Bench pattern, closing figures of each run folder:

| run | cm_step_mv | eq_after_sen_ns | eq_lead_ns | wl_lead_ns | hv_vgs_max |
|---|---|---|---|---|---|
| tt | 2.799 | 0.17 | 1.578 | 4.566 | 3.323 |
| slow | 4.032 | 0.39 | 2.408 | 5.465 | 3.022 |
| fast | 1.642 | 0.073 | 1.176 | 4.087 | 3.623 |
| sf | 4.187 | 0.3192 | 1.912 | 4.537 | 3.622 |
| fs | 1.989 | 0.162 | 2.078 | 6.444 | 3.02 |

Bench history, closing figures of each run folder:

| run | eq_residual_mv | signal_hist_mv | bits_wrong |
|---|---|---|---|
| tt | 0.02678 | 239.4 | 0 |
| slow | 0.04335 | 236.5 | 0 |
| fast | 0.02584 | 211 | 0 |
| sf | 0.02351 | 196.8 | 0 |
| fs | 0.0234 | 204.5 | 0 |

Bench powerup, closing figures of each run folder:

| run | rows_open_after_reset | wl_max_ramp_v | wl_max_reset_v | i_vpp_ramp_max_ua | i_vary_ramp_max_ua | q_vpp_ramp_pc | bits_wrong | cmds_refused |
|---|---|---|---|---|---|---|---|---|
| tt_vpp_first_0 | 0 | 0.08672 | 0.1899 | 0.1366 | 1.519 | 0.7035 | 0 | 0 |
| tt_vpp_first_1 | 0 | 0.01487 | 0.01487 | 0.1522 | 1.525 | 0.718 | 0 | 0 |
| slow_vpp_first_0 | 0 | 0.07206 | 0.1736 | 0.1574 | 4.286 | 0.6055 | 0 | 0 |
| slow_vpp_first_1 | 0 | 0.01649 | 0.01649 | 0.1582 | 4.336 | 0.6187 | 0 | 0 |
| fast_vpp_first_0 | 0 | 0.08605 | 0.1498 | 0.1393 | 2.339 | 0.8276 | 0 | 0 |
| fast_vpp_first_1 | 0 | 0.03343 | 0.03343 | 0.1284 | 2.348 | 0.8877 | 0 | 0 |
| sf_vpp_first_0 | 0 | 0.07126 | 0.1731 | 0.1559 | 3.967 | 0.7918 | 0 | 0 |
| sf_vpp_first_1 | 0 | 0.01537 | 0.01537 | 0.1603 | 3.989 | 0.8074 | 0 | 0 |
| fs_vpp_first_0 | 0 | 0.07777 | 0.1635 | 0.1082 | 0.5982 | 0.6422 | 0 | 0 |
| fs_vpp_first_1 | 0 | 0.01986 | 0.01986 | 0.1108 | 0.6025 | 0.6635 | 0 | 0 |

Bench wlsense, closing figures of each run folder:

| run | t_split_ns | t_act_to_split_ns | eq_lead_ns | sen_after_wl_ns | reset_wl_hold_ns |
|---|---|---|---|---|---|
| tt | 7.184 | 10.86 | 1.579 | 3.669 | 11.45 |
| slow | 8.284 | 13.09 | 2.407 | 4.109 | 14.66 |
| slow_vdd_1.32 | 5.848 | 9.345 | 1.43 | 2.769 | 8.632 |
| fast | 6.754 | 9.876 | 1.175 | 3.673 | 10.54 |
| sf | 6.908 | 10.98 | 1.919 | 3.436 | 11.13 |
| fs | 9.915 | 14.36 | 2.078 | 5.229 | 17.38 |
| fs_vdd_1.32 | 7.647 | 11.21 | 1.415 | 3.961 | 12.36 |

Bench share, closing figures of each run folder:

| run | signal_mv | signal_full_mv | signal_empty_mv | t_sen_ns |
|---|---|---|---|---|
| tt | 257.8 | 371 | 257.8 | 6.966 |
| slow | 257.9 | 340.9 | 257.9 | 8.578 |
| fast | 225.2 | 407.2 | 225.2 | 6.38 |
| sf | 223.7 | 328.9 | 223.7 | 6.941 |
| fs | 208.2 | 376.9 | 208.2 | 9.6 |

Bench shifter, closing figures of each run folder:

| run | t_rise_ns | t_fall_ns | q_flip_fc | i_vpp_static_na | hv_vgs_max |
|---|---|---|---|---|---|
| tt | 0.8207 | 0.9475 | 58.61 | 0.0008576 | 3.359 |
| slow | 1.004 | 1.119 | 50.2 | 1.26e-05 | 3.079 |
| fast | 0.7307 | 0.8578 | 69.28 | 0.1561 | 3.664 |
| sf | 0.8115 | 0.8726 | 67.49 | 0.0005629 | 3.655 |
| fs | 1.116 | 1.176 | 52.55 | 0.04089 | 3.052 |

Bench energy, closing figures of each run folder:

| run | e_cycle_pj | e_vary_pj | e_seq_pj | e_vpp_pj | e_vbleq_pj | t_wl_open_ns |
|---|---|---|---|---|---|---|
| tt | 4.687 | 3.597 | 1.686 | 1.09 | 0.03485 | 39.05 |

Bench model, closing figures of each run folder:

| run | retention_ms | signal_model_mv | signal_column_mv | signal_error_pct | offset_sigma_mv | noise_sigma_mv | margin_mv | cs_ff | cbl_ff | kick_mv | leak_stored1_fa | bits_lost_at_16ms |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8560 | 242.6 | 249.3 | 2.716 | 4.61 | 0.7801 | 21.56 | 60.61 | 37.6 | 36.89 | 5.446 | 0 |
| tt_vdd_1.08 | 8081 | 217.4 | 223.5 | 2.747 | 4.618 | 0.7674 | 21.54 | 60.61 | 37.72 | 38.35 | 5.162 | 0 |
| slow | 2.523e+04 | 241.9 | 247.6 | 2.314 | 4.619 | 0.6654 | 21.14 | 66 | 37.84 | 27.93 | 2.17 | 0 |
| slow_vdd_1.08 | 2.523e+04 | 241.9 | 247.6 | 2.314 | 4.619 | 0.6654 | 21.14 | 66 | 37.84 | 27.93 | 2.17 | 0 |
| fast | 66.96 | 217.2 | 208 | 4.415 | 4.626 | 0.8679 | 21.98 | 55.22 | 37.23 | 47.8 | 644.4 | 0 |
| fast_vdd_1.08 | 54.92 | 173.9 | 176.6 | 1.545 | 4.628 | 0.8485 | 21.91 | 55.22 | 37.57 | 50.92 | 634.7 | 0 |
| sf | 2.26e+04 | 207.3 | 213.3 | 2.809 | 4.605 | 0.6813 | 21.14 | 55.2 | 37.64 | 45.58 | 2.171 | 0 |
| sf_vdd_1.08 | 2.26e+04 | 207.3 | 213.3 | 2.809 | 4.605 | 0.6813 | 21.14 | 55.2 | 37.64 | 45.58 | 2.171 | 0 |
| fs | 106.8 | 198.8 | 203.5 | 2.289 | 4.633 | 0.8342 | 21.87 | 66.03 | 37.79 | 32 | 385.6 | 0 |
| fs_vdd_1.08 | 106.8 | 198.8 | 203.5 | 2.289 | 4.633 | 0.8342 | 21.87 | 66.03 | 37.79 | 32 | 385.6 | 0 |

Bench seq, closing figures of each run folder:

| run | failures | commands | failures_gates | checked_busy | checked_trcd | checked_trp |
|---|---|---|---|---|---|---|
| tt | 0 | 2.198e+04 | 0 | 4131 | 317 | 516 |

Bench seqreset, closing figures of each run folder:

| run | unknown_outputs | unknown_outputs_gates | samples |
|---|---|---|---|
| tt | 0 | 0 | 2.569e+04 |

Bench flow, closing figures of each run folder:

| run | violations | slack_slow_ns | slack_fast_ns | setup_slack_slow_ns | hold_slack_fast_ns | cells | area_um2 | die_area_um2 |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.179 | 0.0696 | 7.107 | 0.0696 | 145 | 2716 | 9592 |

Bench standby, closing figures of each run folder:

| run | i_standby_na | i_idle_na | i_idle_seq_na | i_idle_vary_na | i_idle_vpp_na | q_ref_pc |
|---|---|---|---|---|---|---|
| tt | 47.62 | 38.53 | 28.27 | 10.23 | 0.02811 | 4.546 |
