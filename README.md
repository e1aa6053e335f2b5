# GELRAM

GELRAM is a 256-bit 1T1C embedded DRAM bank for IHP SG13G2, the low-power retention memory of a
microcontroller: 16 rows by 16 folded columns, one sense amplifier a column, a 4:1 column mux to a
4-bit word, and a small sequencer that takes one command a clock edge. Its headline figure is the
standby current with refresh running, at most 400 nA. It keeps the classic folded-bitline DRAM with
half-VARY equalize, a boosted wordline and true and anti cells on alternate rows, and changes two
things to suit this process: the storage capacitor is a cap_cmim (a MIM capacitor in the metal stack,
55 fF, instead of a trench or stacked cell), and the access device is a long-channel thick-oxide
sg13_hv NMOS (W 0.3 um, L 3 um) whose wordline swings to VPP (3.0 to 3.6 V), which keeps its
off-state leakage in the femtoampere range at room temperature.

Supplies: VARY 1.08 to 1.32 V (array, equalize and logic), VPP 3.0 to 3.6 V (wordlines only), VBLEQ
= VARY/2 from the host; -40 to 85 C.

```
  CLK RST_N ACT RD WR PRE REF RA[3:0] CA[1:0] DIN[3:0]        DOUT[3:0] REFUSED IDLE
    |                                                              ^
 +--v--------------------------------------------------------------+---+
 | gelram_seq (SystemVerilog on VARY): command rules, busy, refresh    |
 | counter, tRCD tRAS tWR tRP in cycles, clock-gated registers         |
 +--+-------------+--------------------------------+-------------------+
    | RA[3:0]     | ROWEN                          | LPRE_N WE DW[3:0]; DR[3:0] back; CSL[3:0]
 +--v--------+ +--v-----------------------+     +--v--------------------------+
 | rowdec:   | | ctrl (self-timed, VARY): |     | io x4: LIO/LIOB precharged  |
 | RA latch, | | ACT: EQ low, WLEN,       |     | high, write driver, read    |
 | predecode,| |  WLUP_N seen low, delay, |     | latch, XOR with RA0 both    |
 | NAND2 x16 | |  SEN, SEP_N; EQS low     |     | ways                        |
 +--+--------+ | PRE: WLEN low once       |     +--+--------------------------+
    | SEL      |  restored, WLUP_N high,  |        | LIO/LIOB[b], 4 pairs
    |          |  SEN/SEP_N off, EQ, EQS  |        |
    |          +--+----------+-------+----+        |
 +--v-------------v--+       |   +---v---------------+
 | wldrv x16,        |       |   | sadrv: SEN -> SAN |
 | VARY in, 0<->VPP  |       |   | to VSS, SEP_N ->  |
 | out               |       |   | SAP to VARY; EQS: |
 +--+----------------+       |   | SAN/SAP at VBLEQ  |
    | WL0..15   EQ (VARY)    |   +---+---------------+
    |                        |       | SAN, SAP        |
 +--v------------------------+-------v-----------------v--------------------+
 | column x16, drawn (layout/column.py) and extracted: 8 true cells on BL   |
 | (even rows), 8 anti cells on BLB (odd rows), eq on EQ (LV), sa on        |
 | SAN/SAP, colsw: CSL[w] joins column 4b+w to LIO/LIOB[b]                  |
 +--+-----------------------------------------------------------------------+
    | WL0..15 at their far end
 +--v-----------------------------------------------------------+
 | wldet: one HV NMOS a wordline, wired NOR onto WLUP_N (ctrl)  |
 +--------------------------------------------------------------+
```

## Results

The datasheet is doc/datasheet.md. Every figure below is from the stage-3 sign-off run: `bash .ci/run`
on a clean clone of commit 883ca34 with an empty HOME, 2026-12-24, which runs `signoff run` on
signoff/column.toml and signoff/gelram.toml (recorded with every corner in
doc/runs/2026-12-24-stage3-signoff.md). The folded column is drawn (layout/column.py), DRC-clean,
LVS-matched and extracted (Magic, C only); every bank bench simulates the extracted column, with the
periphery (ctrl, row decoder, wordline drivers, far-end detector, SAN/SAP drivers, io, the
sequencer's kit cells) from its schematic, so signoff labels those rows "met on the schematic".
Worst is over the corners tt, slow, fast, sf and fs unless named.

| # | specification row | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
| 1 | checkerboard and inverse on two true and two anti rows, read wrong | 0 of 128 bits | 0 of 128 | every corner | extracted column | met |
| 1 | only one row open / wordline falls first / all 16 columns restored | 1 / >= 0 ns / 16 | 1 / 4.05 ns / 16 | every corner | extracted column | met |
| 2 | charge-sharing signal, smaller polarity, at the circuit's own SEN, whole bank | >= 120 mV | 172.9 mV | sf (tt: 219.0) | extracted column | met |
| 2 | the same, the drawn column alone with its timing periphery (signoff/column.toml) | >= 120 mV | 139.8 mV | sf (tt: 192.1) | extracted column | met |
| 3 | sense-amplifier offset sigma, 50 fixed-seed samples | <= 8 mV | 4.75 mV | tt | schematic (the model's Pelgrom figure: 4.61 mV) | met |
| 4 | wordline rise to a 90% bitline split | <= 12 ns | 9.62 ns | fs (slow: 8.12) | extracted column | met |
| 5 | energy per activate-precharge cycle, VARY + VPP | <= 4 pJ | 4.21 pJ | tt | extracted column, synthesized sequencer | **missed, pending** (VARY 2.79, of it the sequencer 1.12; VPP 1.43; three revision-2 attempts, doc/failures.md) |
| 6 | standby current with refresh every 8 ms, VARY + VPP | <= 400 nA | 37.2 nA | tt | extracted column, synthesized sequencer | met (the row is at tt; other corners below) |
| 7 | retention, worst cell, 4-sigma offset plus noise, bit line at the worst rail | >= 16 ms | 86.1 ms | fast, VARY 1.08 V, 85 C | model, leakage of the drawn cell | met |
| S | stretch: the same retention | >= 32 ms | 86.1 ms | as row 7 | model | met |
| - | the model's signal against the extracted column's | <= 10% | 7.1% | sf (3.5% at fast) | model and extracted column | met |
| - | the sequencer's self-checking bench (24478 commands, RTL and synthesized netlist) | 0 failures | 0 | once | RTL and gates (Icarus) | met |
| - | the sequencer's reset test: outputs unknown after reset | 0 | 0 | once | RTL and gates (Icarus) | met |
| - | the sequencer through the stock OpenROAD flow: violations / slack slow / slack fast, 5% derate | 0 / >= 0 / >= 0 ns | 0 / 0.165 / 0.096 ns | 50 MHz | flow | met |
| - | planted faults caught | 4 of 4 | 4 of 4 | | row decoder, layout, cell access device, sequencer | met |

Drawn column: 14.88 x 74.14 um, 1103.2 um2 (signoff's area figure); the 16 columns are 17651 um2.
The sequencer placed and routed by the stock flow: 196 cells, 3475 um2 of cells on a 15108 um2 die.
The bank with its periphery is estimated at about 0.021 mm2 (the periphery, not drawn, taken as a
fifth of the array). The project's own rows (design review cases, history, power-up, VARY 1.32 V
with VPP 3.0 V) are all met at every corner; doc/review.md says where each review finding is shown.

Standby (bench standby, `signoff sim signoff/gelram.toml standby --corner tt,slow,fast,sf,fs` on the
tree committed as 8bfb1c8, 2026-12-24; the specification's row is at tt only):

| corner | tt, 27 C | slow, -40 C | fast, 85 C | sf, -40 C | fs, 85 C |
|---|---|---|---|---|---|
| standby with refresh (nA) | 37.2 | 7.9 | **1525** | 13.5 | 209.0 |
| idle: sequencer / bank VARY / VPP (nA) | 18.7 / 10.9 / 0.04 | 0.96 / 0.56 / 0.02 | 986 / 526 / 2.6 | 4.6 / 2.1 / 0.04 | 119.1 / 82.4 / 0.61 |

At fast (ff, 1.32 V, 85 C) the thin-oxide logic's leakage, two thirds of it the sequencer's kit
cells, puts standby at 1.5 uA, well above the 400 nA stated at typical.

## Two commands

    make demo    # builds the routed sequencer and co-simulation, then the whole bank writes and reads
                 # checkerboard and inverse at the typical corner (signoff sim ... pattern --corner tt)
    make test    # what CI runs (.ci/run): builds everything, prints signoff/pending, and runs
                 # `signoff run` whole on every configuration in signoff/

`bash .ci/run` on a clean clone of commit 883ca34, with an empty HOME, took 29 min 12 s (1752 s in
.ci/run) on 8 cores, 2026-12-24, nothing else running (and, every figure the same, 29 min 6 s on
commit be29774 and 30 min 24 s on commit ac5231f, the review's last code change, 2026-12-25; the
unchanged pattern, powerup and history benches ran 4-6% slower in that last run, so the 30-minute aim
is met only with no margin): signoff/column.toml ends in SIGNOFF PASS and
signoff/gelram.toml in SIGNOFF OPEN (41 of 42 spec items; the one that fails, energy, is on
signoff/pending). The two configurations run side by side; the bank's longest benches are powerup
(ten runs, about 7 minutes each on one core), pattern (about 12 minutes a corner) and history.
`make plots` and `make plots-model` (the datasheet's curves) also need matplotlib; `make layout`
needs gdstk and KLayout; `make flow` runs the sequencer through the stock flow by hand.

Release runs (`signoff run signoff/NAME.toml --release`, in the same clean clone of commit 883ca34
right after the CI run, 2026-12-25, 8 cores): **signoff/column.toml: SIGNOFF PASS** (6 passed);
**signoff/gelram.toml: SIGNOFF FAIL** (spec 41 of 42 items, faults 3 of 3): at a release nothing may
stay open, and energy (4.21 pJ against 4 pJ) is open on signoff/pending; only the specification's
owner can mark a row out of reach. The bank is therefore not signed off.

## Power-up, layout and waveforms

Power-up (bench powerup, both orders at every corner, same CI run): no wordline is open after RST_N
rises and the first word written after it reads back right. Bring VARY up first: with VPP first,
the wordline drivers' shifters, their inputs not yet driven, draw up to 1.55 mA from VPP (sf;
4.0 to 11.5 nC over the ramp) and a wordline floats up to 1.14 V while VARY is below half (fast);
with VARY first VPP draws at most 0.2 uA and no wordline passes 0.14 V.

![the drawn column](doc/column_layout.png)

The drawn folded column (`make layout`: layout/column.py with gdstk, the picture drawn by
layout/png.py): 8 physical rows of two cells on the MIM pitch, the equalizer, the latch and the
column switches below, wordlines in Metal1 over their gates.

![one activate and precharge at typical](doc/activate_tt.png)

One activate and precharge of row 0 at tt, 27 C (`make plots`: `signoff sim signoff/gelram.toml
waves --corner tt`, commit c530768, 2026-12-24). Top: ROWEN rises, EQ falls, then the wordline rises
and WLUP_N (the far-end detector) falls; SEN fires a sense delay later; at PRE the wordline falls
before SEN releases and EQ rises. Bottom: both lines of every pair step down ~100 mV as EQ falls
(design review S2, open), a full cell (column 0) and an empty one (column 1) share onto BL, and the
latch splits each pair and restores the cells.

## Sign-off

The project needs the `signoff` command (installed on the design machines; `signoff help`). It is the
project's sign-off: it runs the benches at the typical, slow and fast corners of process, supply and
temperature (and sf, fs), with a fixed-seed mismatch run of the sense amplifier, and holds each figure
to the specification's limits, which are locked in signoff/gelram.limits.toml. Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that fails is on the
pending list, signoff/pending, which CI prints: figures not yet met, with their measured values, and
parts of the specification not built yet.

Also needed: ngspice 45 with the XSPICE d_cosim code model and its Icarus library, Icarus Verilog,
Yosys (with read_slang), OpenROAD with the OpenROAD-flow-scripts and their ihp-sg13g2 platform in
$FLOW_HOME (the sequencer's flow bench), KLayout with its Python module (the kit's PCells and DRC),
Magic and Netgen (extraction and LVS, run by signoff), Python 3 with numpy and gdstk (matplotlib for
the plots only), and the IHP SG13G2 kit under $PDK_ROOT.

## Layout of the project

| folder | what |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits (gelram_ctrl.sp and gelram_bank.sp are written by tools/gen_ctrl.py and tools/gen_bank.py) |
| bench/ | ngspice decks, one a bench; the d_cosim hosts of the sequencer and the pattern host's wiring (pattern_host_io.sp); the sequencer's Icarus benches (seq_tb.sv, seqreset_tb.sv, run by seq.sh) |
| rtl/ | the sequencer and its clock gate |
| model/ | the model (gelram.py, bench model), the extracted-column deck it is compared with (share.sp), its curves (plots.py) |
| flow/ | the sequencer through the OpenROAD flow scripts (run.sh, config.mk, constraint.sdc, sta.tcl and the flow's hooks: cts.tcl builds the clock tree, post_cts.tcl repairs timing); `make seq` runs it and turns its routed netlist and SPEF into the netlist the transistor benches simulate (tools/v2spice.py) |
| layout/ | the drawn folded column: layout/pcells.py writes the kit's PCells (KLayout), layout/column.py places and wires them (gdstk), layout/png.py draws the layout pictures; `make layout` builds build/layout/gelram_column.gds, never committed |
| tools/ | sizing tables (tools/tables.py writes tools/tables/*.csv), netlist generators, the Verilog-to-SPICE writer, the run-record tables |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet (datasheet.md) and its plots, design failures (failures.md), the review table (review.md), the design review record (design_review.rst), sign-off runs (runs/) |
| tests/ | planted faults (faults/), cases the project writes (cases/) |
