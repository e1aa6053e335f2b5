* column: charge-sharing signal of the drawn column (signoff/column.toml runs it on the extracted netlist)
* The column alone (XCOL; signoff puts the extracted gelram_column in its place) with the schematic
* periphery that times it in the bank: ctrl, the SAN/SAP drivers, the row decoder and a wordline driver
* on each of the two wordlines used, and the wordlines' far-end detector (gelram_wldet) that fires SEN
* (revision 2; design review S7: the drawn wordlines are Metal1, so the far end follows the near end).
* The other 15 columns sit beside it as schematic leaves (othercol: the cells on WL0 and WL1, eq and
* latch, with the drawn bit line's wire), so that the wordlines, EQ, EQB, SAN and SAP carry the bank's load
* (SAN/SAP alone, the W 12 SAN-SAP equalizer's charge drops them to 0.2 V when EQ falls, and the latch
* pulls the pair down before the wordline rises). Wire per column from the extraction (parasitics c,
* build/extracted/gelram_column.spice, 2026-12-24): a wordline 2.32 fF (WL0..WL15 2.21 to 2.37), EQ
* 2.36 fF, SAN and SAP 2.28 fF, BL 11.6 fF, BLB 11.4 fF. So 15 x 2.32 = 34.8 fF on each used
* wordline, 15 x 2.36 = 35.4 fF on EQ, 15 x 2.28 = 34.2 fF on SAN and on SAP; the detector's line
* WLUP_N carries the bank's 25 fF estimate (tools/gen_bank.py).
* Two activates, tRAS and tRP of 2 cycles of the 50 MHz command clock (40 ns each):
*   row 0 (true cell on BL) written full, ACT at 5 ns, PRE at 45 ns;
*   row 1 (anti cell on BLB) written empty, ACT at 85 ns (RA0 changed while WLEN is low), PRE at 125 ns.
* Each signal is BL - BLB at the instant ctrl's own SEN crosses VARY/2 in that activate (the full cell
* lifts BL, the empty one pulls BLB down: both positive when right). The second activate follows a
* restore of the opposite polarity on the same pair, so the equalizer's residual is in it.
* Prints signal_mv (the smaller), signal_full_mv, signal_empty_mv, t_sen_ns (ROWEN to SEN, first).
.include spice/gelram_cell.sp
.include spice/gelram_eq.sp
.include spice/gelram_sa.sp
.include spice/gelram_ctrl.sp
.include spice/gelram_sadrv.sp
.include spice/gelram_wldrv.sp
.include spice/gelram_wldet.sp
.include spice/gelram_rowdec.sp
VARY vary 0 {vdd}
VPP vpp 0 {vpp}
VBLEQ vbleq 0 {vdd/2}
VROW rowen 0 PWL(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0 85n 0 85.1n {vdd} 125n {vdd} 125.1n 0)
VRA0 ra0 0 PWL(0 0 65n 0 65.1n {vdd})
* no column access: CSL low, the local I/O pair precharged high
VCSL csl 0 0
VLIO lio 0 {vdd}
VLIOB liob 0 {vdd}
* the drawn column
XCOL bl blb wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eql eqlb vbleq san sap csl lio liob 0 gelram_column
* control, SAN/SAP drivers, row decoder (SEL0, SEL1 used), wordline drivers of rows 0 and 1
XCTRL rowen wlup_n eql eqlb eqs wlen sen sep_n vary 0 gelram_ctrl
XSAD sen sep_n eqs san sap vbleq vary 0 gelram_sadrv
XDEC ra0 0 0 0 wlen sel0 sel1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ra0l vary 0 gelram_rowdec
XWD0 sel0 wl0 vary vpp 0 gelram_wldrv
XWD1 sel1 wl1 vary vpp 0 gelram_wldrv
* the wordlines' far-end detector on its line (the bank's 25 fF estimate of WLUP_N's wire)
XDET wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wlup_n 0 gelram_wldet
CWU wlup_n 0 25f
* the other 15 columns (bench/othercol.sp: schematic leaves with this column's extracted bit-line
* wire); and their wordline and EQ wire
.include bench/othercol.sp
XO1 wl0 wl1 eql eqlb vbleq san sap othercol
XO2 wl0 wl1 eql eqlb vbleq san sap othercol
XO3 wl0 wl1 eql eqlb vbleq san sap othercol
XO4 wl0 wl1 eql eqlb vbleq san sap othercol
XO5 wl0 wl1 eql eqlb vbleq san sap othercol
XO6 wl0 wl1 eql eqlb vbleq san sap othercol
XO7 wl0 wl1 eql eqlb vbleq san sap othercol
XO8 wl0 wl1 eql eqlb vbleq san sap othercol
XO9 wl0 wl1 eql eqlb vbleq san sap othercol
XO10 wl0 wl1 eql eqlb vbleq san sap othercol
XO11 wl0 wl1 eql eqlb vbleq san sap othercol
XO12 wl0 wl1 eql eqlb vbleq san sap othercol
XO13 wl0 wl1 eql eqlb vbleq san sap othercol
XO14 wl0 wl1 eql eqlb vbleq san sap othercol
XO15 wl0 wl1 eql eqlb vbleq san sap othercol
CW0 wl0 0 34.8f
CW1 wl1 0 34.8f
CWE eql 0 35.4f
* EQB's wire, 2.14 fF a column (extraction of the revision-3 column, 2026-12-25), 15 columns
CWEB eqlb 0 32.1f
CSAN san 0 34.2f
CSAP sap 0 34.2f
* known start: control latch closed (no wordline up); row 0's cell full, row 1's empty
.ic v(xctrl.wlq)=0 v(xctrl.wlq_b)={vdd} v(xcol.xc0.sn)={vdd} v(xcol.xc1.sn)=0
* rshunt 1e12 (about 1 pA a node, 0.1 mV on a cell over a run) lets the operating point solve the
* isolated storage nodes at 85 C, as in bench/share.sp
.options method=gear reltol=1e-4 klu rshunt=1e12
.save v(vary) v(rowen) v(sen) v(bl) v(blb) v(wl0) v(wl1) v(wlup_n) v(eql)
.control
* steps of at most 50 ps (without the fourth argument the 10 ps print step was the limit): against
* 10 ps, signal_mv agreed at all five corners within 0.25 mV, in a fifth of the time (scratch runs of
* signoff sim signoff/column.toml column, 2026-12-24; doc/failures.md, entry 50)
tran 10p 150n 0 50p
meas tran vd avg v(vary) from=0 to=1n
let vh = vd/2
meas tran t_act when v(rowen)=$&vh rise=1
meas tran t_sen1 when v(sen)=$&vh rise=1
meas tran t_sen2 when v(sen)=$&vh rise=2
meas tran bl1 find v(bl) at=$&t_sen1
meas tran blb1 find v(blb) at=$&t_sen1
meas tran bl2 find v(bl) at=$&t_sen2
meas tran blb2 find v(blb) at=$&t_sen2
let signal_full_mv = (bl1 - blb1) * 1000
let signal_empty_mv = (bl2 - blb2) * 1000
let signal_mv = signal_full_mv
if signal_empty_mv < signal_mv
  let signal_mv = signal_empty_mv
end
let t_sen_ns = (t_sen1 - t_act) * 1e9
echo "signal_mv = $&signal_mv"
echo "signal_full_mv = $&signal_full_mv"
echo "signal_empty_mv = $&signal_empty_mv"
echo "t_sen_ns = $&t_sen_ns"
rusage time
.endc
.end
