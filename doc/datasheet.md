# GELRAM datasheet

256-bit 1T1C embedded DRAM bank for IHP SG13G2 (the kit in this project: ihp-sg13g2 0.3.0 models
for ngspice, sg13g2_stdcell). Revision of stage 3, commit 883ca34.

Every figure names its source: **extracted** (the drawn column, Magic extraction with capacitance
only, in the bank with its periphery from the schematic), **schematic**, **model** (model/gelram.py,
its parameters from block simulations at the same corner), **flow** (the sequencer through the
kit's stock OpenROAD flow), or **RTL/gates** (Icarus). Unless a line says otherwise, figures come
from the stage-3 sign-off run: `bash .ci/run` on a clean clone of commit 883ca34, HOME empty,
8 cores, 2026-12-24 (doc/runs/2026-12-24-stage3-signoff.md, every corner).

## What it is

A bank of 16 rows by 16 folded columns (256 cells), one cross-coupled latch sense amplifier a
column, a 4:1 column mux to a 4-bit word, and a sequencer that takes one command a clock edge at up
to 50 MHz. It is a retention memory: its main figure is the standby current with refresh running,
at most 400 nA at typical. The array is a classic folded-bitline DRAM: half-VARY equalize
(VBLEQ = VARY/2 from the host), a wordline boosted to VPP, true cells on BL in even rows and anti
cells on BLB in odd rows (the io block inverts data on the row address's lowest bit both ways, so a
logical 1 is a charged cell in every row). The bank times its own activate and precharge; the clock
only paces commands and may stop whenever the sequencer is idle.

## Two changes for this process, and why

**Storage capacitor: cap_cmim.** SG13G2 has no trench or stacked DRAM capacitor. The MIM capacitor
between Metal5 and TopMetal1 gives 1.5 fF/um2: a 6 x 6 um plate is 55 fF typical (49.6 fF at the
bcs corner, 60.4 fF at wcs), against a bit line of about 30 fF, so charge sharing moves the bit line
by about half the cell's swing. Each cell's own Metal5 plate is the storage node; one TopMetal1
sheet over the array is every cell's plate, tied to VSS, so no plate generator is needed (the MIM
stands 15 V). The plate sets the pitch: a true and an anti cell sit side by side at one row pitch,
which halves the bit line against one cell a row.

**Access device: long-channel sg13_hv NMOS, wordline at VPP.** A thin-oxide access device leaks too
much to hold a charge for milliseconds at 85 C: the planted fault tests/faults/cell_access_lv.patch
draws the same W 0.3 L 3 um device in thin oxide, and the model gives it 2.1 us of retention at
fast, VARY 1.08 V, 85 C (the fault run of the same sign-off run). The thick-oxide sg13_hv NMOS at
W 0.3 um, L 3 um leaks 0.47 pA at +3 sigma of threshold there (bit line at 0 V, storage node at
VARY; model, leakage of the drawn cell) and holds the cell for 86 ms against 4-sigma offset plus
noise. To pass a full VARY into the cell its gate must swing well above VARY, so the wordline swings
0 to VPP (3.0 to 3.6 V) from a level-shifting driver, and the off wordline sits at 0 V.

## Pins

| pin | dir | what |
|---|---|---|
| VARY | supply | array, equalize, sense and logic supply, 1.08 to 1.32 V |
| VPP | supply | wordline supply, 3.0 to 3.6 V, independent of VARY |
| VBLEQ | supply | bit-line equalize level, VARY/2, from the host (standby draws 0.14 nA from it at tt) |
| VSS | supply | ground and the cells' plate |
| CLK | in | command clock, 50 MHz at most; may stop while IDLE is high or RST_N is low |
| RST_N | in | reset: asynchronous assert, synchronous release over two CLK edges |
| ACT, RD, WR, PRE, REF | in | command strobes, sampled at a rising CLK edge; one at a time |
| RA[3:0] | in | row address (ACT) |
| CA[1:0] | in | column (word) address (RD, WR) |
| DIN[3:0] | in | write data (WR) |
| DOUT[3:0] | out | read data, valid after the edge that ends a RD |
| REFUSED | out | one-cycle pulse: the command at the last edge was refused and changed nothing |
| IDLE | out | high when no sequence runs; the host may stop CLK only then |

## Command protocol

One command a rising CLK edge (edge k). Cycles are CLK periods of 20 ns at 50 MHz.

| command | at edge k | at edge k+1 | next command |
|---|---|---|---|
| ACT r | row r opens (the bank equalizes off, raises the wordline, senses and restores all 16 columns by itself) | | RD or WR from k+2 (tRCD = 2), PRE from k+2 (tRAS = 2) |
| RD w | column w joined to the local I/O pair | DOUT valid, column released | any allowed command from k+2 |
| WR w | DIN written into word w of the open row | column released | PRE from k+2 (tWR = 1 after the release edge) |
| PRE | the row closes (wordline falls first, then the latches release and EQ equalizes) | | ACT or REF from k+2 (tRP = 2) |
| REF | the refresh counter's row opens | (busy) | auto-precharge at k+2, counter + 1; ACT or REF from k+4 |
| REF, a row open | the open row closes (as a PRE) | (busy) | the counter's row opens at k+2 (tRP), auto-precharge at k+4, counter + 1; ACT or REF from k+6 |

REFUSED pulses, and nothing changes, for: any command while a sequence runs (the edge after a RD or
WR, the REF's edges), ACT with a row open, RD, WR or PRE with none open, any command before its
tRCD, tRAS, tWR or tRP (a REF with a row open before that row's tRAS), and two or more strobes at
one edge.

**tRAS(max): none; a REF closes an open row** (design review F4). A REF issued while a row is open,
at or after that row's tRAS (when a PRE would be taken), is accepted without REFUSED: at its edge k
the open row is precharged; at k+2 (tRP) the refresh counter's row is activated; it is precharged at
k+4 and the counter advances; IDLE stays low until the first command can be taken at k+6. The host's
row stays closed: an RD, WR or PRE after the REF is refused (no row open), and the host activates it
again if it needs it. So the bank places no bound on how long a row stays open, with CLK running or
stopped, as long as the host issues a REF every 0.5 ms; the refresh walk never stops for an open row.
(The architecture's protocol table refuses "ACT or REF with a row open"; this answer to F4 differs
from it for REF, and stands on signoff/pending as architecture-F4 for the specification's owner.) Refresh: 16 REFs walk all rows;
issue one every 0.5 ms (all 16 rows every 8 ms). Reset closes everything (no row open, LPRE_N low,
refresh counter 0); IDLE is low while RST_N is low and through the two edges of the release, and
the first command is taken at the first edge with IDLE high (the third after RST_N rises). An open
row may stay open with CLK stopped.

Checked by the sequencer's bench (bench/seq_tb.sv, RTL and synthesized gates) against its own
reference model of these rules: 24478 seeded commands, 14625 of them accepted, 0 failures, on the RTL and on the synthesized netlist; refusals checked by class: busy 3104, ACT/REF with a row open 1907, RD/WR/PRE with none 1749, before tRCD 252, tRAS 161, tWR 227, tRP 441, two strobes 2012; 252 resets, 688 clock stops, 34 full refresh walks; LPRE_N high whenever WE is high at every cycle. Reset test: no output unknown in 25691 samples after RST_N falls, from every register unknown.

## Electrical characteristics

Limits are the specification's where it has one. Corners: tt (27 C, VARY 1.20 V, VPP 3.3 V), slow
(ss, -40 C, 1.08 V, 3.0 V), fast (ff, 85 C, 1.32 V, 3.6 V), sf (-40 C, 1.08 V, 3.6 V), fs (85 C,
1.08 V, 3.0 V); the cap corner follows the process (bcs at fast and sf, wcs at slow and fs).

| parameter | typical (tt) | worst, corner | limit | source |
|---|---|---|---|---|
| checkerboard and inverse, 128 bits through two true and two anti rows, read wrong | 0 | 0 at every corner | 0 | extracted |
| charge-sharing signal, smaller polarity, at ctrl's own SEN, whole bank | 219.0 mV | 172.9 mV, sf | >= 120 mV | extracted |
| the same, the drawn column alone (after an opposite-polarity activate) | 192.1 mV | 139.8 mV, sf | >= 120 mV | extracted |
| the same, the model against its own deck's extracted columns (model/share.sp, one activate) | 183.4 / 197.4 mV | error 7.1%, sf | <= 10% | model / extracted |
| signal after an opposite-polarity activate at the shortest tRP (history) | 186.3 mV | 132.4 mV, sf | (project row) >= 120 mV | extracted |
| sense-amplifier offset sigma, untrimmed, 50 fixed-seed samples | 4.75 mV | | <= 8 mV | schematic with mismatch |
| the same, Pelgrom from the kit's mismatch parameters at the latch's metastable point | 4.61 mV | 4.63 mV, fs | | model |
| noise at the decision, 1 sigma (kT/C of the bit lines and the cell, the latch's input noise over its regeneration bandwidth; an estimate, ngspice has no periodic noise analysis) | 0.88 mV | 0.97 mV, fast | | model |
| storage capacitance Cs (cap_cmim 6 x 6 um and its node's wire) | 60.5 fF | 55.1 fF, fast and sf | | model, from the extraction |
| bit-line capacitance without the cell | 29.5 fF | 29.8 fF, fast at 1.08 V | | model, AC of the extracted column |
| wordline kick on the cell's bit line | 60 mV | 82 mV, fast at 1.08 V | | model |
| wordline rise (50%) to a 90% bit-line split, worst column | 6.98 ns | 9.62 ns, fs | <= 12 ns | extracted |
| wordline below 10% of VPP before the latches release or EQ rises | 4.55 ns | 4.05 ns, fast | >= 0 ns | extracted |
| EQ rises after SEN is released (design review S6) | 0.167 ns | 0.071 ns, fast | >= 0 ns | extracted |
| wordline driver, IN to OUT 50%, rise / fall | 0.93 / 1.16 ns | 1.28 / 1.46 ns, fs | (project) 1.5 ns | schematic |
| energy per activate-precharge cycle, VARY + VPP | 4.21 pJ (VARY 2.79, of it the sequencer 1.12; VPP 1.43) | | <= 4 pJ: **missed** | extracted, synthesized sequencer as transistors |
| standby current, idle with refresh every 8 ms, VARY + VPP | 37.2 nA | 1525 nA at fast (table below) | <= 400 nA at tt | extracted, synthesized sequencer as transistors |
| worst-cell retention (+3 sigma leakage, 4-sigma offset plus noise, bit line at the worst rail), VARY 1.08 V | 11.9 s | 86.1 ms, fast (85 C); 162 ms at fs | >= 16 ms (stretch 32 ms) | model, leakage of the drawn cell |
| cell leakage at +3 sigma, stored VARY onto a 0 V bit line, VARY 1.08 V | 4.5 fA | 0.47 pA, fast | | model, the drawn cell |
| bits lost of 256 at a 16 ms refresh interval, 85 C | | 0, fast | | model, 256 cells, fixed seed |
| sequencer at 50 MHz: routing and DRC violations / worst slack, 5% derate | 0 | slow 0.165 ns (hold), fast 0.096 ns (hold); setup 6.71 ns at slow | 0 / >= 0 | flow |

Sources: the table's figures are from the stage-3 sign-off run unless named; the standby corners below from their own run.

## Standby current at every corner

Bench standby (`signoff sim signoff/gelram.toml standby --corner tt,slow,fast,sf,fs` on the tree
committed as 8bfb1c8, 2026-12-24; extracted column, synthesized sequencer as transistors). The
specification states the row at typical only.

| corner | tt, 27 C | slow, -40 C | fast, 85 C | sf, -40 C | fs, 85 C |
|---|---|---|---|---|---|
| standby with refresh (nA) | 37.2 | 7.9 | **1525** | 13.5 | 209.0 |
| idle: sequencer / bank VARY / VPP (nA) | 18.7 / 10.9 / 0.04 | 0.96 / 0.56 / 0.02 | 986 / 526 / 2.6 | 4.6 / 2.1 / 0.04 | 119.1 / 82.4 / 0.61 |
| refresh charge a REF, both supplies (pC) | 3.77 | 3.19 | 4.85 | 3.39 | 3.43 |

At 85 C with fast devices the thin-oxide logic leaks: two thirds of the 1.5 uA is the sequencer's
kit cells, the rest the bank's VARY periphery; the array and VPP draw little.

## High-voltage gate exposure (design review R8)

VPP up to 3.6 V exceeds the process's 3.3 V rating for the sg13_hv gate. Every HV device whose gate
reaches VPP has L >= 0.6 um (the access devices 3 um). Largest HV gate voltage seen: 3.62 V on an access gate and wordline in the pattern run at sf (VPP 3.6 V), 3.72 V on an inner node of the wordline driver during a flip at sf (bench shifter); both extracted column or schematic, the stage-3 sign-off run. The
specification sets VPP; this exposure is stated here for the user.

## Power-up

VPP and VARY may come up in either order (bench powerup, ramps of 10 us, RST_N low until both are
up, every corner): no wordline is open once RST_N rises, and the first word written after it reads
back right. **Bring VARY up first.** With VPP first, the wordline drivers' shifters, their inputs
not yet driven, draw up to 1.55 mA (sf; 4.0 to 11.5 nC over the 10 us ramp by corner) from VPP and a wordline floats to 1.14 V (fast) while VARY is below half; with
VARY first, VPP draws at most 0.2 uA, and no wordline passes 0.14 V (the stage-3 sign-off run). No data is held before power-up.

## Area

Drawn column 14.88 x 74.14 um (1103 um2, signoff's figure); 16 columns 17651 um2. Sequencer, placed
and routed by the stock flow: 196 cells, 3475 um2 of cells on a 15108 um2 die, placed at 30% core utilization (flow, the stage-3
sign-off run). The periphery (row decoder, wordline drivers, ctrl, sense
drivers, io) is not drawn; the bank is estimated at about 0.021 mm2 with it taken as a fifth of the
array.

## Curves

![one activate and precharge at typical](activate_tt.png)

One activate and precharge of row 0 at tt, 27 C (`make plots`: bench waves, extracted column, commit
c530768, 2026-12-24; the bank's analog circuits are unchanged since).

![signal over corners](signal_corners.png)

Charge-sharing signal (smaller polarity, at ctrl's own SEN): the extracted column against the model,
at each corner (`make plots-model`, drawn by model/plots.py from the model runs of the stage-3 sign-off run).

![retention against temperature](retention_temp.png)

Worst-cell retention against temperature, fast process, VARY 1.08 V, +3 sigma leakage, bit line at
the worst rail, against 4-sigma offset plus noise (model; same run).

![bits lost against refresh interval](bits_lost.png)

Bits lost of 256 against the refresh interval at 85 C: each cell with its own threshold draw, each
column with its latch's offset draw, fixed seed (model; same run).

![a misread written back wrong](misread.png)

A stored 1 at the worst leakage, refreshed once in time and then late: the late refresh senses it
as a 0 and the restore writes it back to 0 V, full on the wrong side (model; same run).

![the drawn column](column_layout.png)
![the sequencer, placed and routed](seq_layout.png)

The drawn folded column (`make layout`) and the sequencer through the stock flow (`make flow` on
commit 3cc361c, before the IDLE gate of stage 3; 208 cells then, 196 in the sign-off run).

## Not met, plainly

- **Energy per cycle, 4.21 pJ against 4 pJ** (row 5), after three recorded attempts under revision 2
  (doc/failures.md). It stays on signoff/pending. The figure does not count the clock tree that the
  OpenROAD flow builds for the sequencer (41 buffers for 31 flops and 6 clock gates), so the
  sequencer's true share is higher. The next cut is stepwise wordline charging (about 0.25 pJ by
  hand).
- **Common-mode step at activate, 73 to 91 mV** (design review S2 expected a few mV): EQ's fall
  couples through the equalizers. Every signal row is met with it; it costs the empty cell about
  30 mV of signal. On signoff/pending as review-S2.
- **Standby at fast, 1.5 uA**: the specification's 400 nA is stated at typical; at 85 C with fast
  devices the logic's leakage dominates.
- **HV gate exposure**: 3.62 V on access gates against the process's 3.3 V rating (above).
- The hold slack at the fast corner is thin (0.096 ns, held by the flow's 0.1 ns hold margin).
- The model's noise is an estimate (no periodic noise analysis); its retention assumes the bit line
  at the worst rail all the time, which a bank in standby (bit lines at VBLEQ) does not see.
- The periphery is not drawn; only the folded column is laid out and extracted.
