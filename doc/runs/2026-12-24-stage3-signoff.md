# Stage 3 sign-off run, 2026-12-24

Command: `bash .ci/run` on a clean clone of commit 883ca34, HOME empty, 8 cores, ../shared beside
it, started 2026-12-24 23:40 UTC: exit 0, "CI: finished in 1752 s" (29 min 12 s with the installs
and the build). It runs `make test`, which runs `signoff run signoff/column.toml -j 3` and
`signoff run signoff/gelram.toml -j 8` side by side. Verdicts: column **SIGNOFF PASS** (DRC 0, LVS
match, extraction, column_signal at all five corners, the layout fault caught; spec 106 s); gelram
**SIGNOFF OPEN** (spec 41 of 42 items passed, 1688 s; the one that fails is energy, 4.213 pJ against
4 pJ, the row gelram:spec:energy of signoff/pending; faults 3 of 3 caught: the row decoder's
(decode), the sequencer's (seq_bench), the cell's thin-oxide access device (retention)).

The same command on a clean clone of commit be29774 (the tree after this stage's last code changes:
the sequencer benches' shared DUT hookup, the model's deck text written once), 2026-12-25: exit 0,
"CI: finished in 1746 s" (29 min 6 s), the same verdicts, and every row's value in values.csv of
both configurations equal to this run's. Once more on a clean clone of ac5231f (the review of the
change: the model's SAN/SAP schedule and log tables computed once, bench/othercol.sp shared by the
column bench and the model's deck), 2026-12-25: exit 0, "CI: finished in 1824 s" (30 min 24 s),
the same verdicts and every value equal; pattern, powerup and history, unchanged, took 3930, 4767
and 2274 CPU-seconds against 3793, 4483 and 2141 in the be29774 run.

Release runs, in the clone of 883ca34 right after its CI run (`signoff run signoff/column.toml --release -j 3`,
then `signoff run signoff/gelram.toml --release -j 8`, each with its own --out, 2026-12-25, 30 min
44 s together): column SIGNOFF PASS (6 passed); gelram SIGNOFF FAIL (spec 41 of 42 items, the same
figures, energy 4.213 pJ failing as at release nothing may be open; faults 3 of 3).

Every bank bench simulates the drawn and extracted column (Magic, C only) with the periphery from
its schematic, so signoff labels those rows "met on the schematic"; the model, the sequencer's
benches and the flow are command benches, whose figures signoff takes as printed. The table below
is the one that signoff writes (build/signoff/gelram/spec/table.md), copied here unchanged; "Worst"
is over the corners tt, slow, fast, sf and fs unless a row names fewer.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse on two true and two anti rows, read wrong | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits read back and compared in the pattern run | at least 128 | 128 | bits | tt | 128 | 128 | met on the schematic |
| most wordlines above half VPP at any instant | at most 1 | 1 | rows | tt | 1 | 1 | met on the schematic |
| over every PRE: wordline below 10% of VPP before the sense amplifiers release or EQ rises | at least 0 | 4.051 | ns | fast | 4.051 | 6.398 | met on the schematic |
| over every activate: columns whose bitlines split past 90% of VARY | at least 16 | 16 | columns | tt | 16 | 16 | met on the schematic |
| charge-sharing signal from a full cell, extracted column | at least 120 | 172.85 | mV | sf | 172.85 | 219 | met on the schematic |
| sense-amplifier input offset, untrimmed, schematic with mismatch | at most 8 | 4.7549 | mV | tt, sigma of 50 samples | 4.7549 | 4.7549 | met on the schematic |
| wordline rise (50% of VPP) to a bitline split of 90% of VARY, worst column, extracted | at most 12 | 9.6212 | ns | fs | 6.5224 | 9.6212 | met on the schematic |
| one activate-precharge cycle, from VARY and VPP | at most 4 | 4.2135 | pJ | tt | 4.2135 | 4.2135 | missed on the schematic |
| VARY plus VPP: DC leakage plus 16 refreshes every 8 ms | at most 400 | 37.22 | nA | tt | 37.22 | 37.22 | met on the schematic |
| worst cell against 4-sigma offset plus noise, bitline at the worst rail | at least 16 | 86.141 | ms | fast vdd=1.08 | 86.141 | 28709 | met |
| the same retention, doubled | at least 32 | 86.141 | ms | fast vdd=1.08 | 86.141 | 28709 | met (stretch) |
| model's charge-sharing signal against the extracted column's, absolute error | at most 10 | 7.124 | % | sf | 3.5069 | 7.124 | met |
| self-checking bench of the sequencer against its reference model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown at any cycle after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations of the routed sequencer | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.1653 | ns | tt | 0.1653 | 0.1653 | met |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.0956 | ns | tt | 0.0956 | 0.0956 | met |
| architecture, Power-up: no wordline above VPP/2 from RST_N's rise to the first ACT, VPP first and VARY first | at most 0 | 0 | rows | tt vpp_first=0 | 0 | 0 | met on the schematic |
| after either supply order, one word written and read back with no bit wrong | at most 0 | 0 | bits | tt vpp_first=0 | 0 | 0 | met on the schematic |
| after either supply order, none of the six allowed commands is refused | at most 0 | 0 | commands | tt vpp_first=0 | 0 | 0 | met on the schematic |
| design review S3: signal at SEN after an activate of the opposite polarity at the shortest tRP | at least 120 | 132.39 | mV | sf | 132.39 | 186.26 | met on the schematic |
| design review S3: reads of logical 0 alternating true and anti rows at the shortest tRP, wrong | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| the history run reached its last read (5 reads of 4 bits) | at least 20 | 20 | bits | tt | 20 | 20 | met on the schematic |
| design review R4: storage nodes on the wrong side of VBLEQ after each write pass | at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| design review R6: the RD issued during a REF is refused | at least 1 | 1 | commands | tt | 1 | 1 | met on the schematic |
| no command of the pattern script that the protocol allows is refused | at most 0 | 0 | commands | tt | 0 | 0 | met on the schematic |
| second review, case 1: over every activate, EQ below 10% of VARY before a wordline passes 10% of VPP | at least 0 | 0.8625 | ns | fast | 0.8625 | 1.784 | met on the schematic |
| second review, case 3: a reset 6 ns into an activate leaves every cell of the row on its side | at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| row decoder: exactly the addressed SEL high, RA held while WLEN is high | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| wordline driver into a wordline, IN 50% to OUT 50%, rising (architecture budget of t_split) | at most 1.5 | 1.279 | ns | fs | 0.84807 | 1.279 | met on the schematic |
| wordline driver into a wordline, IN 50% to OUT 50%, falling | at most 1.5 | 1.4646 | ns | fs | 0.96095 | 1.4646 | met on the schematic |
| static VPP current of one wordline driver in either state (18 in the bank; standby row) | at most 1 | 0.15963 | nA | fast | 1.5957e-05 | 0.15963 | met on the schematic |
| the pattern host with an ideal bank reads all 128 bits | at least 128 | 128 | bits | tt | 128 | 128 | met on the schematic |
| the pattern host with an ideal bank reads no bit wrong | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| the reset of reset_keeps_row arrives while the wordline is up (the test does what it says) | at least 0 | 10.58 | ns | fast | 10.58 | 17.233 | met on the schematic |
| design review S6: over every precharge, EQ above 10% of VARY only after SEN is below 10% and SEP_N above 90% | at least 0 | 0.071 | ns | fast | 0.071 | 0.389 | met on the schematic |
| at both activates of wlsense: SEN above 10% of VARY only after the wordline is above 90% of VPP | at least 0 | 3.3307 | ns | sf | 3.3307 | 5.0314 | met on the schematic |
| VARY 1.32 V with the slow corners' VPP 3.0 V (the fastest logic against the slowest wordline): EQ low before the wordline passes 10% of VPP | at least 0 | 1.0327 | ns | fs vdd=1.32 | 1.0327 | 1.0389 | met on the schematic |
| VARY 1.32 V with VPP 3.0 V: SEN only after the wordline is above 90% of VPP | at least 0 | 2.6383 | ns | slow vdd=1.32 | 2.6383 | 3.7781 | met on the schematic |
| VARY 1.32 V with VPP 3.0 V: the split time within t_split's 12 ns | at most 12 | 7.419 | ns | fs vdd=1.32 | 5.7291 | 7.419 | met on the schematic |
| the sequencer's self-checking bench on its synthesized netlist, the one that the energy, standby and powerup benches simulate as transistors | at most 0 | 0 | failures | tt | 0 | 0 | met |
| the reset test on the synthesized netlist with the kit's cell models: outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |

The per-corner tables below were written by tools/run_record.py from the same run's build/signoff
folder (signoff's values.csv of each configuration, and the closing figures each bench prints in
its run folder's log).

Bank (signoff/gelram.toml), from values.csv:

| figure | tt | slow | fast | sf | fs | other |
|---|---|---|---|---|---|---|
| pattern (bits) | 0 | 0 | 0 | 0 | 0 |  |
| pattern_read (bits) | 128 | 128 | 128 | 128 | 128 |  |
| one_row_open (rows) | 1 | 1 | 1 | 1 | 1 |  |
| wordline_first (ns) | 4.545 | 5.462 | 4.051 | 4.544 | 6.398 |  |
| restore_all (columns) | 16 | 16 | 16 | 16 | 16 |  |
| signal (mV) | 219 | 209.1 | 209.1 | 172.8 | 182.9 |  |
| offset (mV) |  |  |  |  |  | tt, sigma of 50 samples: 4.755 |
| t_split (ns) | 6.975 | 8.118 | 6.522 | 6.752 | 9.621 |  |
| energy (pJ) | 4.213 |  |  |  |  |  |
| standby (nA) | 37.22 |  |  |  |  |  |
| retention (ms) |  |  |  |  |  | tt vdd=1.08: 1.19e+04; slow vdd=1.08: 2.871e+04; fast vdd=1.08: 86.14; sf vdd=1.08: 1.945e+04; fs vdd=1.08: 162.3 |
| retention_32 (ms) |  |  |  |  |  | tt vdd=1.08: 1.19e+04; slow vdd=1.08: 2.871e+04; fast vdd=1.08: 86.14; sf vdd=1.08: 1.945e+04; fs vdd=1.08: 162.3 |
| model_signal (%) | 7.106 | 5.755 | 3.507 | 7.124 | 6.335 |  |
| seq_bench (failures) | 0 |  |  |  |  |  |
| seq_reset (outputs) | 0 |  |  |  |  |  |
| flow_violations (violations) | 0 |  |  |  |  |  |
| flow_slack_slow (ns) | 0.1653 |  |  |  |  |  |
| flow_slack_fast (ns) | 0.0956 |  |  |  |  |  |
| powerup_rows_open (rows) |  |  |  |  |  | tt vpp_first=0: 0; tt vpp_first=1: 0; slow vpp_first=0: 0; slow vpp_first=1: 0; fast vpp_first=0: 0; fast vpp_first=1: 0; sf vpp_first=0: 0; sf vpp_first=1: 0; fs vpp_first=0: 0; fs vpp_first=1: 0 |
| powerup_wrong (bits) |  |  |  |  |  | tt vpp_first=0: 0; tt vpp_first=1: 0; slow vpp_first=0: 0; slow vpp_first=1: 0; fast vpp_first=0: 0; fast vpp_first=1: 0; sf vpp_first=0: 0; sf vpp_first=1: 0; fs vpp_first=0: 0; fs vpp_first=1: 0 |
| powerup_refused (commands) |  |  |  |  |  | tt vpp_first=0: 0; tt vpp_first=1: 0; slow vpp_first=0: 0; slow vpp_first=1: 0; fast vpp_first=0: 0; fast vpp_first=1: 0; sf vpp_first=0: 0; sf vpp_first=1: 0; fs vpp_first=0: 0; fs vpp_first=1: 0 |
| signal_hist (mV) | 186.3 | 174 | 158.4 | 132.4 | 156.3 |  |
| history_wrong (bits) | 0 | 0 | 0 | 0 | 0 |  |
| history_read (bits) | 20 | 20 | 20 | 20 | 20 |  |
| cells_wrong_side (cells) | 0 | 0 | 0 | 0 | 0 |  |
| ref_busy_refused (commands) | 1 | 1 | 1 | 1 | 1 |  |
| refused_unexpected (commands) | 0 | 0 | 0 | 0 | 0 |  |
| eq_first (ns) | 1.161 | 1.784 | 0.8625 | 1.435 | 1.538 |  |
| reset_keeps_row (cells) | 0 | 0 | 0 | 0 | 0 |  |
| decode (errors) | 0 | 0 | 0 | 0 | 0 |  |
| wldrv_rise (ns) | 0.9347 | 1.108 | 0.8481 | 0.8749 | 1.279 |  |
| wldrv_fall (ns) | 1.163 | 1.245 | 1.145 | 0.9609 | 1.465 |  |
| wldrv_static (nA) | 0.0009993 | 1.596e-05 | 0.1596 | 0.0007428 | 0.03701 |  |
| host_smoke_read (bits) | 128 | 128 | 128 | 128 | 128 |  |
| host_smoke_wrong (bits) | 0 | 0 | 0 | 0 | 0 |  |
| reset_during_activate (ns) | 11.32 | 14.23 | 10.58 | 10.77 | 17.23 |  |
| eq_after_sen (ns) | 0.167 | 0.389 | 0.071 | 0.3177 | 0.1609 |  |
| sen_after_wl (ns) | 3.525 | 3.971 | 3.527 | 3.331 | 5.031 |  |
| eq_first_fast_logic (ns) |  |  |  |  |  | slow vdd=1.32: 1.039; fs vdd=1.32: 1.033 |
| sen_after_wl_fast_logic (ns) |  |  |  |  |  | slow vdd=1.32: 2.638; fs vdd=1.32: 3.778 |
| split_fast_logic (ns) |  |  |  |  |  | slow vdd=1.32: 5.729; fs vdd=1.32: 7.419 |
| seq_bench_gates (failures) | 0 |  |  |  |  |  |
| seq_reset_gates (outputs) | 0 |  |  |  |  |  |

Column (signoff/column.toml), from values.csv:

| figure | tt | slow | fast | sf | fs | other |
|---|---|---|---|---|---|---|
| column_signal (mV) | 192.1 | 212.2 | 166.4 | 139.8 | 163.2 |  |

Bench pattern, closing figures of each run folder:

| run | cm_step_mv | eq_after_sen_ns | eq_lead_ns | wl_lead_ns | hv_vgs_max |
|---|---|---|---|---|---|
| tt | 83.2 | 0.167 | 1.161 | 4.545 | 3.315 |
| slow | 87.64 | 0.389 | 1.784 | 5.462 | 3.017 |
| fast | 91.31 | 0.071 | 0.8625 | 4.051 | 3.613 |
| sf | 86.31 | 0.3177 | 1.435 | 4.544 | 3.617 |
| fs | 72.56 | 0.1609 | 1.538 | 6.398 | 3.013 |

Bench history, closing figures of each run folder:

| run | eq_residual_mv | signal_hist_mv | bits_wrong |
|---|---|---|---|
| tt | 0.05536 | 186.3 | 0 |
| slow | 34.95 | 174 | 0 |
| fast | 0.04673 | 158.4 | 0 |
| sf | 0.04995 | 132.4 | 0 |
| fs | 0.04759 | 156.3 | 0 |

Bench powerup, closing figures of each run folder:

| run | rows_open_after_reset | wl_max_ramp_v | wl_max_reset_v | i_vpp_ramp_max_ua | i_vary_ramp_max_ua | q_vpp_ramp_pc | bits_wrong | cmds_refused |
|---|---|---|---|---|---|---|---|---|
| tt_vpp_first_0 | 0 | 0.05972 | 0.1369 | 0.1692 | 1.384 | 0.8575 | 0 | 0 |
| tt_vpp_first_1 | 0 | 0.4255 | 0.4255 | 958 | 9.596 | 6175 | 0 | 0 |
| slow_vpp_first_0 | 0 | 0.05176 | 0.1291 | 0.199 | 3.179 | 0.7387 | 0 | 0 |
| slow_vpp_first_1 | 0 | 0.4514 | 0.4514 | 739 | 9.048 | 4844 | 0 | 0 |
| fast_vpp_first_0 | 0 | 0.06138 | 0.1282 | 0.154 | 2.218 | 1.014 | 0 | 0 |
| fast_vpp_first_1 | 0 | 1.139 | 1.139 | 1182 | 41.36 | 7177 | 0 | 0 |
| sf_vpp_first_0 | 0 | 0.0501 | 0.1279 | 0.2013 | 2.875 | 0.9481 | 0 | 0 |
| sf_vpp_first_1 | 0 | 0.6489 | 0.6489 | 1551 | 13.55 | 1.147e+04 | 0 | 0 |
| fs_vpp_first_0 | 0 | 0.05344 | 0.1198 | 0.1203 | 0.5515 | 0.7785 | 0 | 0 |
| fs_vpp_first_1 | 0 | 0.2137 | 0.2137 | 621.7 | 6.883 | 3983 | 0 | 0 |

Bench wlsense, closing figures of each run folder:

| run | t_split_ns | t_act_to_split_ns | eq_lead_ns | sen_after_wl_ns | reset_wl_hold_ns |
|---|---|---|---|---|---|
| tt | 6.975 | 10.28 | 1.155 | 3.525 | 11.32 |
| slow | 8.118 | 12.33 | 1.772 | 3.971 | 14.23 |
| slow_vdd_1.32 | 5.729 | 8.888 | 1.039 | 2.638 | 8.546 |
| fast | 6.522 | 9.387 | 0.8563 | 3.527 | 10.58 |
| sf | 6.752 | 10.36 | 1.431 | 3.331 | 10.77 |
| fs | 9.621 | 13.6 | 1.528 | 5.031 | 17.23 |
| fs_vdd_1.32 | 7.419 | 10.69 | 1.033 | 3.778 | 12.47 |

Bench share, closing figures of each run folder:

| run | signal_mv | signal_full_mv | signal_empty_mv | t_sen_ns |
|---|---|---|---|---|
| tt | 219 | 386.9 | 219 | 6.628 |
| slow | 209.1 | 396.7 | 209.1 | 8.024 |
| fast | 209.1 | 398.8 | 209.1 | 6.144 |
| sf | 172.8 | 377.4 | 172.8 | 6.485 |
| fs | 182.9 | 373.2 | 182.9 | 9.174 |

Bench shifter, closing figures of each run folder:

| run | t_rise_ns | t_fall_ns | q_flip_fc | i_vpp_static_na | hv_vgs_max |
|---|---|---|---|---|---|
| tt | 0.9347 | 1.163 | 99.33 | 0.0009993 | 3.389 |
| slow | 1.108 | 1.245 | 79.92 | 1.596e-05 | 3.21 |
| fast | 0.8481 | 1.145 | 128.2 | 0.1596 | 3.687 |
| sf | 0.8749 | 0.9609 | 109.2 | 0.0007428 | 3.72 |
| fs | 1.279 | 1.465 | 87.04 | 0.03701 | 3.08 |

Bench energy, closing figures of each run folder:

| run | e_cycle_pj | e_vary_pj | e_seq_pj | e_vpp_pj | e_vbleq_pj | t_wl_open_ns |
|---|---|---|---|---|---|---|
| tt | 4.213 | 2.787 | 1.124 | 1.427 | 0.0005782 | 39.63 |

Bench model, closing figures of each run folder:

| run | retention_ms | signal_model_mv | signal_column_mv | signal_error_pct | offset_sigma_mv | noise_sigma_mv | margin_mv | cs_ff | cbl_ff | kick_mv | leak_stored1_fa | bits_lost_at_16ms |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.25e+04 | 183.4 | 197.4 | 7.106 | 4.61 | 0.879 | 21.96 | 60.49 | 29.45 | 60.47 | 4.766 | 0 |
| tt_vdd_1.08 | 1.19e+04 | 158.7 | 170.8 | 7.069 | 4.618 | 0.8647 | 21.93 | 60.49 | 29.54 | 62.45 | 4.495 | 0 |
| slow | 2.871e+04 | 180.4 | 191.4 | 5.755 | 4.619 | 0.7529 | 21.49 | 65.87 | 29.37 | 46.38 | 2.17 | 0 |
| slow_vdd_1.08 | 2.871e+04 | 180.4 | 191.4 | 5.755 | 4.619 | 0.7529 | 21.49 | 65.87 | 29.37 | 46.38 | 2.17 | 0 |
| fast | 102 | 177.2 | 171.2 | 3.507 | 4.626 | 0.9711 | 22.39 | 55.1 | 29.58 | 77.95 | 477.4 | 0 |
| fast_vdd_1.08 | 86.14 | 130.9 | 135.9 | 3.692 | 4.628 | 0.9506 | 22.32 | 55.1 | 29.77 | 82.1 | 472.8 | 0 |
| sf | 1.945e+04 | 141.5 | 152.4 | 7.124 | 4.605 | 0.7681 | 21.49 | 55.07 | 29.44 | 74.24 | 2.171 | 0 |
| sf_vdd_1.08 | 1.945e+04 | 141.5 | 152.4 | 7.124 | 4.605 | 0.7681 | 21.49 | 55.07 | 29.44 | 74.24 | 2.171 | 0 |
| fs | 162.3 | 156.6 | 167.2 | 6.335 | 4.633 | 0.9388 | 22.29 | 65.9 | 29.66 | 52.36 | 290.1 | 0 |
| fs_vdd_1.08 | 162.3 | 156.6 | 167.2 | 6.335 | 4.633 | 0.9388 | 22.29 | 65.9 | 29.66 | 52.36 | 290.1 | 0 |

Bench seq, closing figures of each run folder:

| run | failures | commands | failures_gates | checked_busy | checked_trcd | checked_trp |
|---|---|---|---|---|---|---|
| tt | 0 | 2.448e+04 | 0 | 3104 | 252 | 441 |

Bench seqreset, closing figures of each run folder:

| run | unknown_outputs | unknown_outputs_gates | samples |
|---|---|---|---|
| tt | 0 | 0 | 2.569e+04 |

Bench flow, closing figures of each run folder:

| run | violations | slack_slow_ns | slack_fast_ns | setup_slack_slow_ns | hold_slack_fast_ns | cells | area_um2 | die_area_um2 |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.1653 | 0.0956 | 6.714 | 0.0956 | 196 | 3475 | 1.511e+04 |

Bench standby, closing figures of each run folder:

| run | i_standby_na | i_idle_na | i_idle_seq_na | i_idle_vary_na | i_idle_vpp_na | q_ref_pc |
|---|---|---|---|---|---|---|
| tt | 37.22 | 29.67 | 18.7 | 10.93 | 0.04294 | 3.775 |
