* model/share.sp: the transistor figure the model is compared with (model/gelram.py runs it after
* $SIGNOFF_HEADER and $SIGNOFF_NETLIST, which hold the extracted gelram_column).
* Two drawn columns, extracted, in the place of columns 0 and 1 of the bank, with the schematic
* periphery that times them there (as bench/column.sp: ctrl, SAN/SAP drivers, row decoder, the
* wordline driver of row 0, the far-end detector) and the other 14 columns as schematic loads on
* WL0, EQ, SAN and SAP (othercol). Row 0 (a true row) opens once: XA's cell starts full (VARY),
* XB's empty (0 V). The model reads, for each column, the bit line pair where the wordline passes
* 10% of VPP (the precharge's result: common mode and residual split) and at the instant ctrl's own
* SEN crosses VARY/2 (the signal), the wordline's 10-90% rise time (the kick's ramp), and the
* latch's common sources SAN and SAP, on average from the wordline's 90% to SEN.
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
VROW rowen 0 PWL(0 0 5n 0 5.1n {vdd})
VCSL csl 0 0
VLIO lio 0 {vdd}
VLIOB liob 0 {vdd}
XA bla blba wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eql eqlb vbleq san sap csl lio liob 0 gelram_column
XB blb blbb wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eql eqlb vbleq san sap csl lio liob 0 gelram_column
XCTRL rowen wlup_n eql eqlb eqs wlen sen sep_n vary 0 gelram_ctrl
XSAD sen sep_n eqs san sap vbleq vary 0 gelram_sadrv
XDEC 0 0 0 0 wlen sel0 sel1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 ra0l vary 0 gelram_rowdec
XWD0 sel0 wl0 vary vpp 0 gelram_wldrv
XWD1 sel1 wl1 vary vpp 0 gelram_wldrv
XDET wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wlup_n 0 gelram_wldet
CWU wlup_n 0 25f
* the other 14 columns (bench/othercol.sp, as in bench/column.sp)
.include bench/othercol.sp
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
* wire per column (extraction of 2026-12-24): WL 2.32 fF, EQ 2.36, SAN and SAP 2.28; 14 columns
CW0 wl0 0 32.5f
CW1 wl1 0 32.5f
CWE eql 0 33.0f
* EQB's wire, 2.14 fF a column (extraction of the revision-3 column, 2026-12-25), 14 columns
CWEB eqlb 0 30.0f
CSAN san 0 31.9f
CSAP sap 0 31.9f
.ic v(xctrl.wlq)=0 v(xctrl.wlq_b)={vdd}
* (model/gelram.py adds the .ic of row 0's storage nodes, by the name the extraction gives them)
.options method=gear reltol=1e-4 klu rshunt=1e12
.save v(vary) v(vpp) v(rowen) v(sen) v(wl0) v(san) v(sap) v(bla) v(blba) v(blb) v(blbb)
.control
* steps of at most 50 ps, as bench/share.sp and bench/column.sp
tran 10p 25n 0 50p
meas tran vd avg v(vary) from=0 to=1n
let vh = vd/2
meas tran vw max v(wl0)
meas tran vp avg v(vpp) from=0 to=1n
let w10 = 0.1*vp
let w90 = 0.9*vp
meas tran t_w10 when v(wl0)=$&w10 rise=1
meas tran t_w90 when v(wl0)=$&w90 rise=1
meas tran t_sen when v(sen)=$&vh rise=1
meas tran a_bl0 find v(bla) at=$&t_w10
meas tran a_blb0 find v(blba) at=$&t_w10
meas tran b_bl0 find v(blb) at=$&t_w10
meas tran b_blb0 find v(blbb) at=$&t_w10
meas tran a_bl find v(bla) at=$&t_sen
meas tran a_blb find v(blba) at=$&t_sen
meas tran b_bl find v(blb) at=$&t_sen
meas tran b_blb find v(blbb) at=$&t_sen
let t_rise = t_w90 - t_w10
meas tran san_avg avg v(san) from=$&t_w90 to=$&t_sen
meas tran sap_avg avg v(sap) from=$&t_w90 to=$&t_sen
echo "MODEL san $&san_avg"

echo "MODEL sap $&sap_avg"
echo "MODEL vw $&vw"
echo "MODEL t_rise $&t_rise"
echo "MODEL t_sen $&t_sen"
echo "MODEL t_w10 $&t_w10"
echo "MODEL a_bl0 $&a_bl0"
echo "MODEL a_blb0 $&a_blb0"
echo "MODEL b_bl0 $&b_bl0"
echo "MODEL b_blb0 $&b_blb0"
echo "MODEL a_bl $&a_bl"
echo "MODEL a_blb $&a_blb"
echo "MODEL b_bl $&b_bl"
echo "MODEL b_blb $&b_blb"
set wr_singlescale
set wr_vecnames
wrdata share_sanp.dat v(san) v(sap)
.endc
