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

Supplies: VARY 1.08 to 1.32 V (array and logic), VPP 3.0 to 3.6 V (wordlines and equalize), VBLEQ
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
 | rowdec:   | | ctrl (self-timed):       |     | io x4: LIO/LIOB precharged  |
 | RA latches| | ACT: EQ low, EQV seen    |     | high, write driver, read    |
 | predecode,| |  low, WLEN, RWL seen up, |     | latch, XOR with RA0 both    |
 | NAND2 x16 | |  sense delay, SEN/SEP_N  |     | ways                        |
 +--+--------+ | PRE: WLEN low once       |     +--+--------------------------+
    | SEL      |  restored, RWL down,     |        | LIO/LIOB[b], 4 pairs
    |          |  SEN/SEP_N off, EQ up    |        |
    |          +--+------------------+----+        |
 +--v-------------v--+   +-----------v---------+   |
 | wldrv x16; +1 on  |   | sadrv: SEN -> SAN   |   |
 | replica RWL; +1   |   | to VSS, SEP_N -> SAP|   |
 | as eqdrv (EQV);   |   | to VARY; VBLEQ while|   |
 | 0 <-> VPP         |   | EQV is high         |   |
 +--+----------------+   +--+------------------+   |
    | WL0..15, EQV          | SAN, SAP               |
 +--v-----------------------v----------------------v-----------------------+
 | column x16 (gelram_colwire beside each): 8 true cells on BL (even rows), |
 | 8 anti cells on BLB (odd rows), eq on EQV, sa on SAN/SAP, colsw: CSL[w]  |
 | joins column 4b+w to LIO/LIOB[b]                                         |
 +--------------------------------------------------------------------------+
```

## Results

Every figure below is from the stage-1 sign-off run, `signoff run -j 8 signoff/gelram.toml` on
commit 42c48b9, 2026-12-24, recorded with all corners in docs/runs/2026-12-24-stage1-signoff.md.
All are judged on the schematic: the column is not drawn and extracted yet (stage 2), and its wires
are estimates (gelram_colwire). Worst is over the corners tt, slow, fast, sf and fs unless named.

| # | specification row | limit | worst | where | status |
|---|---|---|---|---|---|
| 1 | checkerboard and inverse on two true and two anti rows, read wrong | 0 of 128 bits | 0 of 128 | every corner | met (schematic) |
| 1 | only one row open / wordline falls first / all 16 columns restored | 1 / >= 0 ns / 16 | 1 / 3.81 ns / 16 | every corner | met (schematic) |
| 2 | charge-sharing signal, full or empty cell, at the circuit's own SEN | >= 120 mV | 141.8 mV | sf (slow: 188.6) | met (schematic) |
| 3 | sense-amplifier offset sigma, 50 fixed-seed samples | <= 8 mV | 4.54 mV | tt | met |
| 4 | wordline rise to a 90% bitline split | <= 12 ns | 8.08 ns | fs (slow: 6.58) | met (schematic) |
| 5 | energy per activate-precharge cycle, VARY + VPP | <= 4 pJ | 6.87 pJ | tt | **missed, pending** (VPP 4.29 pJ; docs/failures.md) |
| 6 | standby current with refresh every 8 ms, VARY + VPP | <= 400 nA | 40.0 nA | tt | met |
| 7 | retention, worst cell, 4-sigma offset plus noise | >= 16 ms | not built | fast, 1.08 V, 85 C | pending: model (stage 3); hand estimate from the leakage table 43.9 ms |
| - | sequencer bench, reset test, OpenROAD flow | | not built | | pending (stage 3) |

Sizing figure beside the cell: worst access-device leakage at fast, 85 C, VARY 1.08 V, +3 sigma,
0.508 pA (tools/tables/leak_fast.csv, `make tables`, 2026-12-24).

![one activate and precharge at typical](docs/activate_tt.png)

One activate and precharge of row 0 at tt, 27 C (`make plots`: `signoff sim signoff/gelram.toml
waves --corner tt`, 2026-12-24). Top: EQV falls, then the wordline and its replica rise; SEN fires on
the replica; at PRE the wordline falls before SEN releases and EQV rises. Bottom: a full cell (column
0) and an empty one (column 1) share onto BL, the latch splits each pair and restores the cells.

## Two commands

    make demo    # builds the logic and co-simulation, then the whole bank writes and reads
                 # checkerboard and inverse at the typical corner (signoff sim ... pattern --corner tt)
    make test    # what CI runs (.ci/run): builds everything, prints signoff/pending, and runs
                 # `signoff run` whole on every configuration in signoff/

`bash .ci/run` on a clean clone of commit 432448c, with an empty HOME, took 812 s (13.5 minutes) on
8 cores, 2026-12-24, ending in SIGNOFF OPEN; one other simulation ran on the machine meanwhile. The
pattern bench is the longest part: about 11 minutes a corner on one core, the five corners in parallel.

## Sign-off

The project needs the `signoff` command (installed on the design machines; `signoff help`). It is the
project's sign-off: it runs the benches at the typical, slow and fast corners of process, supply and
temperature (and sf, fs), with a fixed-seed mismatch run of the sense amplifier, and holds each figure
to the specification's limits, which are locked in signoff/gelram.limits.toml. Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that fails is on the
pending list, signoff/pending, which CI prints: figures not yet met, with their measured values, and
parts of the specification not built yet.

Also needed: ngspice 45 with the XSPICE d_cosim code model and its Icarus library, Icarus Verilog,
Yosys (with read_slang), Python 3 with numpy, and the IHP SG13G2 kit under $PDK_ROOT.

## Layout of the project

| folder | what |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits (gelram_ctrl.sp and gelram_bank.sp are written by tools/gen_ctrl.py and tools/gen_bank.py) |
| bench/ | ngspice decks, one a bench; the d_cosim hosts of the sequencer, and the pattern host's wiring that bench/pattern.sp and tests/cases/seq_smoke.sp include (pattern_host_io.sp) |
| rtl/ | the sequencer |
| flow/ | synthesis script of the sequencer |
| tools/ | sizing tables (tools/tables.py writes tools/tables/*.csv), netlist generators, the Verilog-to-SPICE writer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/ | datasheet notes, design failures (docs/failures.md), the review table (docs/review.md), runs (docs/runs/) |
| doc/ | the design review record (doc/design_review.rst): the review cases that held for the plan |
| tests/ | planted faults, cases and fixtures |
