* share: charge-sharing signal of a full and an empty cell, sampled when ctrl's own SEN rises
* The whole bank (gelram_bank: ctrl, row decoder, wordline drivers, far-end detector, SAN/SAP
* drivers, 16 drawn columns, extracted) opens row 0, a true row. Its cells start
* full (VARY) in even columns and empty (0 V) in odd columns; every other cell holds VBLEQ.
* The signal is |BL - BLB| of each column at the instant SEN crosses VARY/2 (design review R12:
* the wordline kick is in it; case 2 of the second review: SEN is the circuit's own, not a typed time).
* Prints signal_mv (the smaller polarity, worst column), signal_full_mv, signal_empty_mv, t_sen_ns.
.include spice/gelram_column.sp
.include spice/gelram_bank.sp
VARY vary 0 {vdd}
VPP vpp 0 {vpp}
VBLEQ vbleq 0 {vdd/2}
* row 0 (RA = 0), no column access, LIO precharged
VROW rowen 0 PWL(0 0 5n 0 5.1n {vdd})
XB vary vpp 0 vbleq 0 0 0 0 rowen 0 0 0 0 0 0 0 0 0 0 dr0 dr1 dr2 dr3 gelram_bank
* known start: control latch closed (no wordline up), cells of row 0 written full / empty
.ic v(xb.xctrl.wlq)=0 v(xb.xctrl.wlq_b)={vdd}
+ v(xb.xcol0.xc0_sn)={vdd} v(xb.xcol1.xc0_sn)=0 v(xb.xcol2.xc0_sn)={vdd} v(xb.xcol3.xc0_sn)=0
+ v(xb.xcol4.xc0_sn)={vdd} v(xb.xcol5.xc0_sn)=0 v(xb.xcol6.xc0_sn)={vdd} v(xb.xcol7.xc0_sn)=0
+ v(xb.xcol8.xc0_sn)={vdd} v(xb.xcol9.xc0_sn)=0 v(xb.xcol10.xc0_sn)={vdd} v(xb.xcol11.xc0_sn)=0
+ v(xb.xcol12.xc0_sn)={vdd} v(xb.xcol13.xc0_sn)=0 v(xb.xcol14.xc0_sn)={vdd} v(xb.xcol15.xc0_sn)=0
* The cells are also held at their levels by switches until 1 ns, then let go (an ideal write before
* the activate at 5 ns): at slow the operating point did not converge (gmin and source stepping
* failed) and ngspice's transient fallback started the full cells at 0.61 V, not at their .ic level,
* which read as a 78-92 mV signal (doc/failures.md, entry 68). A start check below stops the run if
* any cell of row 0 is not within 5 mV of its level when the wordline is still low.
VHOLD hold 0 PWL(0 1 1n 1 1.1n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e16
SH0 xb.xcol0.xc0_sn vary hold 0 swhold
SH1 xb.xcol1.xc0_sn 0 hold 0 swhold
SH2 xb.xcol2.xc0_sn vary hold 0 swhold
SH3 xb.xcol3.xc0_sn 0 hold 0 swhold
SH4 xb.xcol4.xc0_sn vary hold 0 swhold
SH5 xb.xcol5.xc0_sn 0 hold 0 swhold
SH6 xb.xcol6.xc0_sn vary hold 0 swhold
SH7 xb.xcol7.xc0_sn 0 hold 0 swhold
SH8 xb.xcol8.xc0_sn vary hold 0 swhold
SH9 xb.xcol9.xc0_sn 0 hold 0 swhold
SH10 xb.xcol10.xc0_sn vary hold 0 swhold
SH11 xb.xcol11.xc0_sn 0 hold 0 swhold
SH12 xb.xcol12.xc0_sn vary hold 0 swhold
SH13 xb.xcol13.xc0_sn 0 hold 0 swhold
SH14 xb.xcol14.xc0_sn vary hold 0 swhold
SH15 xb.xcol15.xc0_sn 0 hold 0 swhold
* KLU for speed on ~1100 devices. rshunt 1e12 (about 1 pA a node, 0.1 mV on a cell over a run)
* lets the operating point solve the isolated storage nodes at 85 C, where 1e14 did not.
.options method=gear reltol=1e-4 klu rshunt=1e12
.save v(vary) v(xb.sen) v(xb.wl0) v(rowen)
+ v(xb.xcol0.xc0_sn) v(xb.xcol1.xc0_sn) v(xb.xcol2.xc0_sn) v(xb.xcol3.xc0_sn) v(xb.xcol4.xc0_sn)
+ v(xb.xcol5.xc0_sn) v(xb.xcol6.xc0_sn) v(xb.xcol7.xc0_sn) v(xb.xcol8.xc0_sn) v(xb.xcol9.xc0_sn)
+ v(xb.xcol10.xc0_sn) v(xb.xcol11.xc0_sn) v(xb.xcol12.xc0_sn) v(xb.xcol13.xc0_sn) v(xb.xcol14.xc0_sn)
+ v(xb.xcol15.xc0_sn)
+ v(xb.bl0) v(xb.blb0) v(xb.bl1) v(xb.blb1) v(xb.bl2) v(xb.blb2) v(xb.bl3) v(xb.blb3)
+ v(xb.bl4) v(xb.blb4) v(xb.bl5) v(xb.blb5) v(xb.bl6) v(xb.blb6) v(xb.bl7) v(xb.blb7)
+ v(xb.bl8) v(xb.blb8) v(xb.bl9) v(xb.blb9) v(xb.bl10) v(xb.blb10) v(xb.bl11) v(xb.blb11)
+ v(xb.bl12) v(xb.blb12) v(xb.bl13) v(xb.blb13) v(xb.bl14) v(xb.blb14) v(xb.bl15) v(xb.blb15)
.control
* steps of at most 50 ps (the 10 ps print step was the limit): against 10 ps, signal_mv agreed at all
* five corners within 0.2 mV, in a third of the time (scratch runs, 2026-12-24; doc/failures.md, entry 50)
tran 10p 25n 0 50p
meas tran vd avg v(vary) from=0 to=1n
let vh = vd/2
* start check: at 4.5 ns (the cells let go at 1 ns, ROWEN rises at 5 ns) every full cell within 5 mV
* of VARY and every empty one within 5 mV of 0 V, or the run stops
let start_err = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran vsn find v(xb.xcol{$c}.xc0_sn) at=4.5n
  let want = vd * (1 - ($c - 2*floor($c/2)))
  if abs(vsn - want) > start_err
    let start_err = abs(vsn - want)
  end
end
if start_err > 5m
  echo "share: a cell of row 0 is $&start_err V off its level before the activate"
  quit 1
end
meas tran t_act when v(rowen)=$&vh rise=1
meas tran t_sen when v(xb.sen)=$&vh rise=1
let sfull = 10
let sempty = 10
foreach c 0 2 4 6 8 10 12 14
  meas tran split find v(xb.bl$c) at=$&t_sen
  meas tran splitb find v(xb.blb$c) at=$&t_sen
  let s = split - splitb
  if s < sfull
    let sfull = s
  end
end
foreach c 1 3 5 7 9 11 13 15
  meas tran split find v(xb.bl$c) at=$&t_sen
  meas tran splitb find v(xb.blb$c) at=$&t_sen
  let s = splitb - split
  if s < sempty
    let sempty = s
  end
end
let signal_full_mv = sfull * 1000
let signal_empty_mv = sempty * 1000
let signal_mv = signal_full_mv
if signal_empty_mv < signal_mv
  let signal_mv = signal_empty_mv
end
let t_sen_ns = (t_sen - t_act) * 1e9
echo "signal_mv = $&signal_mv"
echo "signal_full_mv = $&signal_full_mv"
echo "signal_empty_mv = $&signal_empty_mv"
echo "t_sen_ns = $&t_sen_ns"
rusage time
.endc
.end
