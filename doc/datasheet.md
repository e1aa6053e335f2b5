# GELRAM datasheet

256-bit 1T1C embedded DRAM bank for IHP SG13G2 (the kit in this project: ihp-sg13g2 0.3.0 models
for ngspice, sg13g2_stdcell). Revision of stage 4: the tree of commit 678f2be (the cell at W 0.3
L 2 um, the pulsed wordline driver, the equalizer with EQB compensation, the sequencer as routed).

Every figure names its source: **extracted** (the drawn column, Magic extraction with capacitance
only, in the bank with its periphery from the schematic), **schematic**, **model** (model/gelram.py,
its parameters from block simulations at the same corner), **flow** (the sequencer through the
kit's OpenROAD flow scripts with the project's lean settings), or **RTL/gates** (Icarus). Unless a
line says otherwise, figures come from the sign-off run of this revision: `bash .ci/run` on a clean
clone of commit 678f2be, HOME empty, 8 cores, 2026-12-26 (doc/runs/2026-12-26-stage4-signoff.md,
every corner). The benches that run the sequencer as transistors (energy, standby, history,
powerup) simulate it as routed: the flow's final netlist of kit cells with every routed net's SPEF
capacitance (`make seq`).

## What it is

A bank of 16 rows by 16 folded columns (256 cells), one cross-coupled latch sense amplifier a
column, a 4:1 column mux to a 4-bit word, and a sequencer that takes one command a clock edge at up
to 50 MHz. It is a retention memory: its main figure is the standby current with refresh running,
at most 400 nA at typical. The array is a classic folded-bitline DRAM: half-VARY equalize
(VBLEQ = VARY/2 from the host), a wordline boosted to VPP, true cells on BL in even rows and anti
cells on BLB in odd rows (the io block inverts data on the row address's lowest bit both ways, so a
logical 1 is a charged cell in every row). The bank times its own activate and precharge; the clock
only paces commands and may stop whenever the sequencer is idle; the standby figure holds with it
stopped then.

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
draws the same W 0.3 L 2 um device in thin oxide, and the model gives it 1.18 us of retention at
fast, VARY 1.08 V, 85 C (the fault run of the same sign-off run). The thick-oxide sg13_hv NMOS at W
0.3 um, L 2 um leaks 0.635 pA at +3 sigma of threshold there (bit line at 0 V, storage node at VARY;
model, leakage of the drawn cell) and holds the cell for 54.9 ms against 4-sigma offset plus noise.
To pass a full VARY into the cell its gate must swing well above VARY, so the wordline swings 0 to
VPP (3.0 to 3.6 V) from a level-shifting driver, and the off wordline sits at 0 V.

## Pins

| pin | dir | what |
|---|---|---|
| VARY | supply | array, equalize, sense and logic supply, 1.08 to 1.32 V |
| VPP | supply | wordline supply, 3.0 to 3.6 V, independent of VARY |
| VBLEQ | supply | bit-line equalize level, VARY/2, from the host (standby draws 0.14 nA from it at tt) |
| VSS | supply | ground and the cells' plate |
| CLK | in | command clock, 50 MHz at most; may stop while IDLE is high or RST_N is low; standby's figure holds with it stopped while IDLE is high (four CLK edges a REF) |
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
stopped, as long as the host issues a REF every 0.5 ms; the refresh walk never stops for an open
row. Refresh: 16 REFs walk all rows; issue one every 0.5 ms (all 16 rows every 8 ms). Reset closes
everything (no row open, LPRE_N low, refresh counter 0); IDLE is low while RST_N is low and through
the two edges of the release, and the first command is taken at the first edge with IDLE high (the
third after RST_N rises). An open row may stay open with CLK stopped.

Checked by the sequencer's bench (bench/seq_tb.sv, on the RTL and on the routed netlist) against
its own reference model of these rules, every output compared after each edge, before the next and
while CLK is stopped: 21983 seeded commands, 10110 of them accepted, 0 failures on each; refusals
checked by class: busy 4131, ACT with a row open 633, RD/WR/PRE with none 2106, before tRCD 317,
tRAS 331, tWR 96, tRP 516, two or more strobes 2021; REFs taken with a row open 1722; 1972 reads,
1951 writes, 233 resets, 624 clock stops, 151 full refresh walks. Two scripted hosts (design review
F4), one holding a row open across 18 REFs with CLK stopped between them and one opening it again
after each of 17 REFs, each see all 16 rows refreshed in order. Reset test: no output unknown in
25691 samples after RST_N falls, from every register unknown, on the RTL and the routed netlist.

## Electrical characteristics

Limits are the specification's where it has one. Corners: tt (27 C, VARY 1.20 V, VPP 3.3 V), slow
(ss, -40 C, 1.08 V, 3.0 V), fast (ff, 85 C, 1.32 V, 3.6 V), sf (-40 C, 1.08 V, 3.6 V), fs (85 C,
1.08 V, 3.0 V); the cap corner follows the process (bcs at fast and sf, wcs at slow and fs).

| parameter | typical (tt) | worst, corner | limit | source |
|---|---|---|---|---|
| checkerboard and inverse, 128 bits through two true and two anti rows, read wrong | 0 | 0 at every corner | 0 | extracted |
| charge-sharing signal, smaller polarity, at ctrl's own SEN, whole bank | 257.8 mV | 208.2 mV, fs | >= 120 mV | extracted |
| the same, the drawn column alone (after an opposite-polarity activate) | 241.3 mV | 199.1 mV, sf | >= 120 mV | extracted |
| the same, the model against its own deck's extracted columns (model/share.sp, one activate) | 242.6 / 249.3 mV | error 4.4%, fast (2.3 to 2.8% at the other corners) | <= 10% | model / extracted |
| signal after an opposite-polarity activate at the shortest tRP (history) | 239.4 mV | 196.8 mV, sf | (project) >= 120 mV | extracted |
| common-mode step of every pair from EQ's fall to the wordline's rise (pattern) | 2.8 mV | 4.19 mV, sf | (project) <= 20 mV | extracted |
| sense-amplifier offset sigma, untrimmed, 50 fixed-seed samples | 5.21 mV | | <= 8 mV | schematic with mismatch |
| the same, Pelgrom from the kit's mismatch parameters at the latch's metastable point | 4.61 mV | 4.63 mV, fs | | model |
| noise at the decision, 1 sigma (kT/C of the bit lines and the cell, the latch's input noise over its regeneration bandwidth; an estimate, ngspice has no periodic noise analysis) | 0.78 mV | 0.87 mV, fast | | model |
| storage capacitance Cs (cap_cmim 6 x 6 um and its node's wire) | 60.6 fF | 55.2 fF, fast and sf | | model, from the extraction |
| bit-line capacitance without the cell (about 9 fF of it the junction that Magic gives the compensation device twice, doc/failures.md entry 55) | 37.6 fF | 37.8 fF, slow | | model, AC of the extracted column |
| wordline kick on the cell's bit line | 37 mV | 51 mV, fast at 1.08 V | | model |
| wordline rise (50%) to a 90% bit-line split, worst column | 7.18 ns | 9.92 ns, fs | <= 12 ns | extracted |
| wordline below 10% of VPP before the latches release or EQ rises | 4.57 ns | 4.09 ns, fast | >= 0 ns | extracted |
| EQ rises after SEN is released (design review S6) | 0.170 ns | 0.073 ns, fast | >= 0 ns | extracted |
| wordline driver, IN to OUT 50%, rise / fall | 0.82 / 0.95 ns | 1.12 / 1.18 ns, fs | (project) 1.5 ns | schematic |
| wordline driver, charge from VPP a flip pair beyond its load (shifter) | 58.6 fC | 69.3 fC, fast | | schematic |
| energy per activate-precharge cycle, VARY + VPP | 4.69 pJ (VARY bank 1.91, sequencer as routed 1.69, VPP 1.09) | | <= 4 pJ: **missed** | extracted, sequencer as routed |
| standby current, idle with refresh every 8 ms, VARY + VPP, with CLK stopped while IDLE is high (four CLK edges a REF) | 47.6 nA | not run at other corners (below) | <= 400 nA at tt | extracted, sequencer as routed |
| worst-cell retention (+3 sigma leakage, 4-sigma offset plus noise, bit line at the worst rail), VARY 1.08 V | 8.08 s | 54.9 ms, fast (85 C); 106.8 ms at fs | >= 16 ms (stretch 32 ms) | model, leakage of the drawn cell |
| cell leakage at +3 sigma, stored VARY onto a 0 V bit line, VARY 1.08 V | 5.2 fA | 0.635 pA, fast | | model, the drawn cell |
| bits lost of 256 at a 16 ms refresh interval, 85 C | | 0, fast | | model, 256 cells, fixed seed |
| sequencer at 50 MHz: routing and DRC violations / worst slack, 5% derate | 0 | slow 0.179 ns (hold), fast 0.070 ns (hold); setup 7.11 ns at slow | 0 / >= 0 | flow |

Sources: the table's figures are from the sign-off run of this revision (commit 678f2be).

## Standby current, with CLK stopped while IDLE is high (four CLK edges a REF)

Bench standby, in the sign-off run of this revision at tt, the specification's corner (extracted
column, sequencer as routed). The bench stops CLK between REFs, and the figure holds only so: with
CLK running, the sequencer's always-clocked cells (the clock root buffer, ROWEN, early, late and two
clock gates) take about 0.64 pC a cycle of four edges (doc/failures.md, the revision-3 analysis of
energy), about 8 uA at 50 MHz, twenty times the 400 nA.

| corner | tt, 27 C |
|---|---|
| standby with refresh (nA) | 47.6 |
| idle: sequencer / bank VARY / VPP (nA) | 28.3 / 10.2 / 0.03 |
| refresh charge a REF, both supplies (pC) | 4.55 |

The other corners have not been run on this revision: signoff runs the bench at tt only. The
stage-3 corner table, of a synthesized sequencer without its clock tree or wires, is withdrawn. The
typical figure says nothing of 85 C, where the thin-oxide logic leaks most.

## High-voltage gate exposure (design review R8)

VPP up to 3.6 V exceeds the process's 3.3 V rating for the sg13_hv gate. Every HV device whose gate
reaches VPP has L >= 0.6 um (the access devices 2 um). Largest HV gate voltage seen: 3.62 V on an
access gate and wordline in the pattern run at fast and sf (VPP 3.6 V), 3.66 V on an inner node of
the wordline driver during a flip at fast (bench shifter); extracted column and schematic, the
sign-off run of this revision. The specification sets VPP; this exposure is stated here for the user.

## Power-up

VPP and VARY may come up in either order (bench powerup, each supply ramped over 10 us, the other
after it, RST_N low until both are up, every corner, the sign-off run of this revision): no wordline
is open once RST_N rises, and the first word written after it reads back right. With VPP first, the
wordlines stay below 0.034 V (fast) while VARY is below half, and VPP draws at most 0.16 uA (sf; at
most 0.89 pC over the ramps). With VARY first, no wordline passes 0.19 V before RST_N rises (tt),
and VPP draws at most 0.16 uA. These figures hold for 10 us ramps. Faster ramps lift a wordline
further: at fast, where the bench's 10 us ramps give 0.150 V with VARY first, 2 us ramps lifted a
wordline of the whole bank to 0.196 V while VPP was at 0.69 V, and one driver alone on its bench
load to 34 mV (scratch runs reported in issue 21, not project benches). The access devices stay off
at that level, and no data is held before power-up.

## Area

Drawn column 14.88 x 74.14 um (1103.2 um2, signoff's figure); 16 columns 17651 um2. Sequencer, placed
and routed by the flow with the project's lean settings at 60% core utilization: 145 cells,
2716 um2 of cells on a 9592 um2 die (flow, the sign-off run of this revision). The periphery
(row decoder, wordline drivers, ctrl, sense drivers, io) is not drawn; the bank is estimated at about
0.021 mm2 with it taken as a fifth of the array.

## Curves

![one activate and precharge at typical](activate_tt.png)

One activate and precharge of row 0 at tt, 27 C (`make plots`: bench waves, extracted column, commit
6c6dce0, 2026-12-25, the circuit of this revision).

![signal over corners](signal_corners.png)

Charge-sharing signal (smaller polarity, at ctrl's own SEN): the extracted column against the model,
at each corner (`make plots-model`, drawn by model/plots.py from `signoff sim signoff/gelram.toml
model` on commit 6c6dce0, 2026-12-25, the circuit of this revision).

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

The drawn folded column (`make layout`) and the sequencer through the flow with the lean settings
(`make flow`, commit a53dae5, 2026-12-25: 145 cells on a 9592 um2 die, as in the sign-off run).

## Not met, plainly

- **Energy per cycle, 4.69 pJ against 4 pJ** (row 5; VARY bank 1.91, sequencer as routed
  1.69, VPP 1.09), after three recorded attempts under revision 3 (doc/failures.md). It stays on
  signoff/pending. The figure counts the sequencer as routed, with its clock tree, hold cells and
  wires. What is left, by the revision-3 analysis: the sequencer's always-clocked domain (the root
  buffer, ROWEN, early, late and two clock gates, about 0.64 pC a cycle) and its decode (about
  0.5 pC); the bank's 3.0 pJ, of which the equalizer compensation is 0.26 pJ (0.08 pJ of it Magic's
  phantom junction). Candidates for the next cut: an always-on timer with fewer clocked elements,
  stepwise wordline charging (at most about 0.18 pJ gross) and the compensation device drawn so that
  Magic extracts its true junction.
- **Standby away from tt**: the specification's 400 nA is stated at typical, and this revision has
  been measured there only; the figure also needs CLK stopped while IDLE is high (above).
- **HV gate exposure**: 3.62 V on access gates against the process's 3.3 V rating (above).
- The hold slack at the fast corner is thin (0.070 ns, held by the flow's 0.05 ns hold margin).
- The model's noise is an estimate (no periodic noise analysis); its retention assumes the bit line
  at the worst rail all the time, which a bank in standby (bit lines at VBLEQ) does not see.
- The periphery is not drawn; only the folded column is laid out and extracted.
