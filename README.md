# GELRAM

GELRAM is a 256-bit 1T1C embedded DRAM bank for IHP SG13G2, the low-power retention memory of a
microcontroller: 16 rows by 16 folded columns, one sense amplifier a column, a 4:1 column mux to a
4-bit word, and a small sequencer that takes one command a clock edge. Its headline figure is the
standby current with refresh running, at most 400 nA. It keeps the classic folded-bitline DRAM with
half-VARY equalize, a boosted wordline and true and anti cells on alternate rows, and changes two
things to suit this process: the storage capacitor is a cap_cmim (a MIM capacitor in the metal stack,
55 fF, instead of a trench or stacked cell), and the access device is a long-channel thick-oxide
sg13_hv NMOS (W 0.3 um, L 2 um) whose wordline swings to VPP (3.0 to 3.6 V), which keeps its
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

The datasheet is doc/datasheet.md. Every figure below is from the sign-off run of the current tree:
`bash .ci/run` on a clean clone of commit 678f2be with an empty HOME, 2026-12-26, which runs
`signoff run` on signoff/column.toml and signoff/gelram.toml (recorded with every corner in
doc/runs/2026-12-26-stage4-signoff.md). The folded column is drawn (layout/column.py), DRC-clean,
LVS-matched and extracted (Magic, C only); every bank bench simulates the extracted column, with the
periphery (ctrl, row decoder, wordline drivers, far-end detector, SAN/SAP drivers, io) from its
schematic and the sequencer as the flow routes it (`make seq`: its final netlist as kit cells, with
every routed net's SPEF capacitance), so signoff labels those rows "met on the schematic". Worst is
over the corners tt, slow, fast, sf and fs unless named.

| # | specification row | limit | worst | where | source | status |
|---|---|---|---|---|---|---|
| 1 | checkerboard and inverse on two true and two anti rows, read wrong | 0 of 128 bits | 0 of 128 | every corner | extracted column | met |
| 1 | only one row open / wordline falls first / all 16 columns restored | 1 / >= 0 ns / 16 | 1 / 4.09 ns / 16 | every corner | extracted column | met |
| 2 | charge-sharing signal, smaller polarity, at the circuit's own SEN, whole bank | >= 120 mV | 208.2 mV | fs (tt: 257.8) | extracted column | met |
| 2 | the same, the drawn column alone with its timing periphery (signoff/column.toml) | >= 120 mV | 199.1 mV | sf (tt: 241.3) | extracted column | met |
| 3 | sense-amplifier offset sigma, 50 fixed-seed samples | <= 8 mV | 5.21 mV | tt | schematic (the model's Pelgrom figure: 4.61 mV) | met |
| 4 | wordline rise to a 90% bitline split | <= 12 ns | 9.92 ns | fs (slow: 8.28) | extracted column | met |
| 5 | energy per activate-precharge cycle, VARY + VPP | <= 4 pJ | 4.69 pJ | tt | extracted column, sequencer as routed | **missed, pending** (VARY bank 1.91, sequencer as routed 1.69, VPP 1.09; three revision-3 attempts, doc/failures.md) |
| 6 | standby current with refresh every 8 ms, VARY + VPP, with CLK stopped while IDLE is high (four CLK edges a REF) | <= 400 nA | 47.6 nA | tt | extracted column, sequencer as routed | met (the row is at tt; the other corners were not run on this tree, below) |
| 7 | retention, worst cell, 4-sigma offset plus noise, bit line at the worst rail | >= 16 ms | 54.9 ms | fast, VARY 1.08 V, 85 C | model, leakage of the drawn cell | met |
| S | stretch: the same retention | >= 32 ms | 54.9 ms | as row 7 | model | met |
| - | the model's signal against the extracted column's | <= 10% | 4.4% | fast (2.3 to 2.8% at the other corners) | model and extracted column | met |
| - | the sequencer's self-checking bench (21983 commands, RTL and routed netlist) | 0 failures | 0 | once | RTL and gates (Icarus) | met |
| - | the sequencer's reset test: outputs unknown after reset | 0 | 0 | once | RTL and gates (Icarus) | met |
| - | the sequencer through the OpenROAD flow (lean settings): violations / slack slow / slack fast, 5% derate | 0 / >= 0 / >= 0 ns | 0 / 0.179 / 0.070 ns | 50 MHz | flow | met |
| - | planted faults caught | 4 of 4 | 4 of 4 | | row decoder, layout, cell access device, sequencer | met |

Drawn column: 14.88 x 74.14 um, 1103.2 um2 (signoff's area figure); the 16 columns are 17651 um2.
The sequencer placed and routed by the OpenROAD flow with the project's lean settings (no port
buffers, a hand-built clock tree of one root buffer, flow/config.mk and flow/cts.tcl): 145 cells,
2716 um2 of cells on a 9592 um2 die. The bank with its periphery is estimated at about
0.021 mm2 (the periphery, not drawn, taken as a fifth of the array). The project's own rows (design
review cases, history, power-up, VARY 1.32 V with VPP 3.0 V) are all met at every corner;
doc/review.md says where each review finding is shown.

Standby (bench standby in the same run, at tt, the specification's corner) holds **with CLK stopped
while IDLE is high (four CLK edges a REF)**, as the bench runs it: with CLK running, the sequencer's
always-clocked cells (the clock root buffer, ROWEN, early, late and two clock gates) take about 0.64
pC a cycle of four CLK edges (doc/failures.md, revision-3 analysis), about 8 uA at 50 MHz.

| corner | tt, 27 C |
|---|---|
| standby with refresh, CLK stopped while IDLE is high (nA) | 47.6 |
| idle: sequencer / bank VARY / VPP (nA) | 28.3 / 10.2 / 0.03 |
| refresh charge a REF, both supplies (pC) | 4.55 |

The other corners have not been run on the current tree (signoff runs standby at tt only); the
stage-3 corner figures, on a synthesized sequencer without its clock tree or wires, are withdrawn.

## Two commands

    make demo    # builds the routed sequencer and co-simulation, then the whole bank writes and reads
                 # checkerboard and inverse at the typical corner (signoff sim ... pattern --corner tt)
    make test    # what CI runs (.ci/run): builds everything, prints signoff/pending, and runs
                 # `signoff run` whole on every configuration in signoff/

`bash .ci/run` on a clean clone of commit 678f2be, with an empty HOME, took 33 min 25 s (2005 s in
.ci/run) on 8 cores, 2026-12-26, nothing else running; its simulations took about 15,100
core-seconds in all, over the 10,000 within which a 2-core CI machine finishes in 120 minutes
(doc/runs/2026-12-26-stage4-signoff.md). signoff/column.toml ends in SIGNOFF PASS and
signoff/gelram.toml in SIGNOFF OPEN (44 of 45 spec items; the one that fails, energy, is on
signoff/pending). The two configurations run side by side; the bank's longest benches are powerup
(ten runs), pattern and history. `make plots` and `make plots-model` (the datasheet's curves) also
need matplotlib; `make layout` needs gdstk and KLayout; `make flow` runs the sequencer through the
flow by hand.

No release run (`signoff run signoff/NAME.toml --release`) has been made on the current tree. The
last, on stage 3's commit 883ca34 (2026-12-25), ended **SIGNOFF PASS** for signoff/column.toml and
**SIGNOFF FAIL** for signoff/gelram.toml: at a release nothing may stay open, and energy is open on
signoff/pending, as it still is (4.69 pJ against 4 pJ); only the specification's owner can mark a
row out of reach. The bank is therefore not signed off.

## Power-up, layout and waveforms

Power-up (bench powerup, both orders at every corner, same run; each supply ramps over 10 us, the
other after it, RST_N low until both are up): no wordline is open after RST_N rises and the first
word written after it reads back right. With VPP first, the wordlines stay below 0.034 V and VPP
draws at most 0.16 uA (0.89 pC over the ramps at most); with VARY first, no wordline passes 0.19 V
before RST_N rises and VPP draws at most 0.16 uA. Either order may be used. The figures hold for the
bench's 10 us ramps. Faster ramps lift a wordline further: at fast, where the bench's 10 us ramps
give 0.150 V with VARY first, 2 us ramps lifted a wordline of the whole bank to 0.196 V while VPP
was at 0.69 V, and one driver alone on its bench load to 34 mV (scratch runs reported in issue 21,
not project benches). The access devices stay off at that level, and no data is held before
power-up.

![the drawn column](doc/column_layout.png)

The drawn folded column (`make layout`: layout/column.py with gdstk, the picture drawn by
layout/png.py): 8 physical rows of two cells on the MIM pitch, the equalizer, the latch and the
column switches below, wordlines in Metal1 over their gates.

![one activate and precharge at typical](doc/activate_tt.png)

One activate and precharge of row 0 at tt, 27 C (`make plots`: `signoff sim signoff/gelram.toml
waves --corner tt`, commit 6c6dce0, 2026-12-25). Top: ROWEN rises, EQ falls, then the wordline rises
and WLUP_N (the far-end detector) falls; SEN fires a sense delay later; at PRE the wordline falls
before SEN releases and EQ rises. Bottom: the pairs hold VBLEQ as EQ falls (a short dip shows at its
edge; pattern measures the common mode's move from EQ's 90% fall to the wordline's 10% at 2.8 mV at
tt, design review S2, met); a full cell (column 0) and an empty one (column 1) share onto BL, and
the latch splits each pair and restores the cells.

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
