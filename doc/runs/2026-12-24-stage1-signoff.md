# Stage 1 sign-off run, 2026-12-24

Command: `signoff run -j 8 signoff/gelram.toml` on commit 42c48b9 (the command that `make test` runs),
8 cores, spec check 896 s. Verdict: SIGNOFF OPEN (everything that fails is on signoff/pending).
Every row is judged on the schematic (the column is not drawn yet): the table below is the one that
signoff writes (build/signoff/gelram/spec/table.md), copied here unchanged; "Worst" is over the
corners tt, slow, fast, sf and fs unless a row names fewer.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse on two true and two anti rows, read wrong | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| bits read back and compared in the pattern run | at least 128 | 128 | bits | tt | 128 | 128 | met on the schematic |
| most wordlines above half VPP at any instant | at most 1 | 1 | rows | tt | 1 | 1 | met on the schematic |
| over every PRE: wordline below 10% of VPP before the sense amplifiers release or EQ rises | at least 0 | 3.808 | ns | fast | 3.808 | 5.366 | met on the schematic |
| over every activate: columns whose bitlines split past 90% of VARY | at least 16 | 16 | columns | tt | 16 | 16 | met on the schematic |
| charge-sharing signal from a full cell, extracted column | at least 120 | 141.84 | mV | sf | 141.84 | 188.56 | met on the schematic |
| sense-amplifier input offset, untrimmed, schematic with mismatch | at most 8 | 4.5419 | mV | tt, sigma of 50 samples | 4.5419 | 4.5419 | met on the schematic |
| wordline rise (50% of VPP) to a bitline split of 90% of VARY, worst column, extracted | at most 12 | 8.0833 | ns | fs | 5.8641 | 8.0833 | met on the schematic |
| one activate-precharge cycle, from VARY and VPP | at most 4 | 6.8699 | pJ | tt | 6.8699 | 6.8699 | missed on the schematic |
| VARY plus VPP: DC leakage plus 16 refreshes every 8 ms | at most 400 | 39.973 | nA | tt | 39.973 | 39.973 | met on the schematic |
| worst cell against 4-sigma offset plus noise, bitline at the worst rail | at least 16 |  | ms |  |  |  | not measured |
| the same retention, doubled | at least 32 |  | ms |  |  |  | not measured (stretch) |
| model's charge-sharing signal against the extracted column's, absolute error | at most 10 |  | % |  |  |  | not measured |
| self-checking bench of the sequencer against its reference model | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown at any cycle after reset | at most 0 |  | outputs |  |  |  | not measured |
| routing and DRC violations of the routed sequencer | at most 0 |  | violations |  |  |  | not measured |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| design review R4: storage nodes on the wrong side of VBLEQ after each write pass | at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| design review R6: the RD issued during a REF is refused | at least 1 | 1 | commands | tt | 1 | 1 | met on the schematic |
| no command of the pattern script that the protocol allows is refused | at most 0 | 0 | commands | tt | 0 | 0 | met on the schematic |
| second review, case 1: over every activate, EQV below 10% of VPP before a wordline passes 10% | at least 0 | 1.0891 | ns | fast | 1.0891 | 2.501 | met on the schematic |
| second review, case 3: a reset 6 ns into an activate leaves every cell of the row on its side | at most 0 | 0 | cells | tt | 0 | 0 | met on the schematic |
| row decoder: exactly the addressed SEL high, RA held while WLEN is high | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| wordline driver into a wordline, IN 50% to OUT 50%, rising (architecture budget of t_split) | at most 1.5 | 1.285 | ns | fs | 0.84591 | 1.285 | met on the schematic |
| wordline driver into a wordline, IN 50% to OUT 50%, falling | at most 1.5 | 1.3832 | ns | fs | 0.95288 | 1.3832 | met on the schematic |
| static VPP current of one wordline driver in either state (18 in the bank; standby row) | at most 1 | 0.12875 | nA | fast | 1.6395e-05 | 0.12875 | met on the schematic |
| the pattern host with an ideal bank reads all 128 bits | at least 128 | 128 | bits | tt | 128 | 128 | met |
| the pattern host with an ideal bank reads no bit wrong | at most 0 | 0 | bits | tt | 0 | 0 | met |
| the reset of reset_keeps_row arrives while the wordline is up (the test does what it says) | at least 0 | 11.251 | ns | sf | 11.251 | 17.428 | met on the schematic |

Per corner (from build/signoff/gelram/spec/values.csv of the same run):

| figure | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| pattern (bits) | 0 | 0 | 0 | 0 | 0 |
| pattern_read (bits) | 128 | 128 | 128 | 128 | 128 |
| one_row_open (rows) | 1 | 1 | 1 | 1 | 1 |
| wordline_first (ns) | 3.995 | 4.481 | 3.808 | 3.929 | 5.366 |
| restore_all (columns) | 16 | 16 | 16 | 16 | 16 |
| signal (mV) | 187.2 | 188.6 | 177 | 141.8 | 166.6 |
| t_split (ns) | 6.053 | 6.58 | 5.898 | 5.864 | 8.083 |
| cells_wrong_side (cells) | 0 | 0 | 0 | 0 | 0 |
| ref_busy_refused (commands) | 1 | 1 | 1 | 1 | 1 |
| refused_unexpected (commands) | 0 | 0 | 0 | 0 | 0 |
| eq_first (ns) | 1.521 | 2.501 | 1.089 | 1.964 | 2.025 |
| reset_keeps_row (cells) | 0 | 0 | 0 | 0 | 0 |
| decode (errors) | 0 | 0 | 0 | 0 | 0 |
| wldrv_rise (ns) | 0.9612 | 1.183 | 0.8459 | 0.9725 | 1.285 |
| wldrv_fall (ns) | 1.067 | 1.212 | 1.028 | 0.9529 | 1.383 |
| wldrv_static (nA) | 0.0009099 | 1.639e-05 | 0.1288 | 0.0007951 | 0.03433 |
| host_smoke_read (bits) | 128 | 128 | 128 | 128 | 128 |
| host_smoke_wrong (bits) | 0 | 0 | 0 | 0 | 0 |
| reset_during_activate (ns) | 11.89 | 13.5 | 11.71 | 11.25 | 17.43 |
