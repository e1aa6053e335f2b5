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

RESULTS_TABLE

## Two commands

    make demo    # builds the logic and co-simulation, then the whole bank writes and reads
                 # checkerboard and inverse at the typical corner (signoff sim ... pattern --corner tt)
    make test    # what CI runs (.ci/run): builds everything, prints signoff/pending, and runs
                 # `signoff run` whole on every configuration in signoff/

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
| bench/ | ngspice decks, one a bench, and the d_cosim hosts of the sequencer |
| rtl/ | the sequencer |
| flow/ | synthesis script of the sequencer |
| tools/ | sizing tables (tools/tables.py writes tools/tables/*.csv), netlist generators, the Verilog-to-SPICE writer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/ | datasheet notes, design failures (docs/failures.md), the review table (docs/review.md), runs (docs/runs/) |
| tests/ | planted faults, cases and fixtures |
