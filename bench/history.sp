* history: every column's bitline polarity flips at every activate, at the shortest tRP (design
* review S3). The bank with its sequencer as routed (`make seq`, build/seq/gelram_seq.sp: the flow's
* final netlist with each routed net's SPEF capacitance) as transistors on VARY; its outputs drive
* the bank directly, so the bank's inputs come through real standard-cell outputs (design review
* S5). Rows 0, 10 (true) and
* 5, 15 (anti) hold logical 0 in every column (a 0 is an empty cell in true and anti rows alike),
* so a true row leaves BL low and an anti row leaves BLB low: reading 0, 5, 10, 15, 0, 5, 10, 15
* flips each pair's polarity at every activate, which the checkerboard of the pattern bench never
* does. Each row: ACT at edge E, RD at E + 2 (word i mod 4), PRE at E + 4, the next ACT at E + 6
* (tRP = 2 cycles, the shortest the sequencer accepts). CLK 50 MHz, rising at 10 ns + k x 20 ns;
* inputs change on falling edges. Activates i = 0..4 (rows 0, 5, 10, 15, 0) at edges E = 5 + 6i.
* Each activate k (2 to 5, each after one of the opposite polarity) is timed from its own ROWEN
* rise (the sequencer's output, v(rowen)): EQ's fall to 90% of VARY and SEN's rise through VARY/2
* are searched after that edge, never counted from the start of the run (design review F5). Prints,
* for each k, eq_residual_mv_aK (largest |BL - BLB| of any column as EQ starts to fall) and
* signal_hist_mv_aK (the smallest signal of the right sign at the instant ctrl's SEN crosses
* VARY/2); eq_residual_mv and signal_hist_mv, the worst of the four; bits_read and bits_wrong
* (DOUT of the 5 reads against 0000). A measure that fails stops the run with exit code 1 (ngspice
* keeps a failed measure's old value: sentinels catch it). Five activates, not eight: eight took
* 13 minutes at tt.
.include spice/gelram_column.sp
.include spice/gelram_bank.sp
.include build/seq/gelram_seq.sp
VARY vary 0 {vdd}
VPP vpp 0 {vpp}
VBLEQ vbleq 0 {vdd/2}
VCLK clk 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VRST rst_n 0 PWL(0 0 40n 0 40.1n {vdd})
* ACT at edges 5, 11, 17, 23, 29 (each strobe high from the falling edge before its rising edge
* to the falling edge after it)
VACT act 0 PWL(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0
+ 340n 0 340.1n {vdd} 360n {vdd} 360.1n 0 460n 0 460.1n {vdd} 480n {vdd} 480.1n 0
+ 580n 0 580.1n {vdd} 600n {vdd} 600.1n 0)
* RD at edges 7, 13, 19, 25, 31
VRD rd 0 PWL(0 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0
+ 380n 0 380.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 520n {vdd} 520.1n 0
+ 620n 0 620.1n {vdd} 640n {vdd} 640.1n 0)
* PRE at edges 9, 15, 21, 27, 33
VPRE pre 0 PWL(0 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0
+ 420n 0 420.1n {vdd} 440n {vdd} 440.1n 0 540n 0 540.1n {vdd} 560n {vdd} 560.1n 0
+ 660n 0 660.1n {vdd} 680n {vdd} 680.1n 0)
* rows 0, 5, 10, 15 = 0000, 0101, 1010, 1111 and words 0, 1, 2, 3: RA0 = RA2 = CA0 and
* RA1 = RA3 = CA1, each set on the falling edge before its ACT and held through the RD
VA0 a0 0 PWL(0 0 220n 0 220.1n {vdd} 340n {vdd} 340.1n 0 460n 0 460.1n {vdd} 580n {vdd} 580.1n 0)
VA1 a1 0 PWL(0 0 340n 0 340.1n {vdd} 580n {vdd} 580.1n 0)
XSEQ clk rst_n act rd 0 pre 0 a0 a1 a0 a1 a0 a1 0 0 0 0 dr0 dr1 dr2 dr3 dout0 dout1 dout2 dout3
+ refused idle bra0 bra1 bra2 bra3 rowen csl0 csl1 csl2 csl3 lpre_n we dw0 dw1 dw2 dw3 vary 0 gelram_seq_gl
XB vary vpp 0 vbleq bra0 bra1 bra2 bra3 rowen csl0 csl1 csl2 csl3 lpre_n we dw0 dw1 dw2 dw3
+ dr0 dr1 dr2 dr3 gelram_bank
* known start: control latch closed; rows 0, 5, 10 and 15 hold logical 0 (empty cells)
.ic v(xb.xctrl.wlq)=0 v(xb.xctrl.wlq_b)={vdd}
+ v(xb.xcol0.xc0_sn)=0 v(xb.xcol1.xc0_sn)=0 v(xb.xcol2.xc0_sn)=0 v(xb.xcol3.xc0_sn)=0
+ v(xb.xcol4.xc0_sn)=0 v(xb.xcol5.xc0_sn)=0 v(xb.xcol6.xc0_sn)=0 v(xb.xcol7.xc0_sn)=0
+ v(xb.xcol8.xc0_sn)=0 v(xb.xcol9.xc0_sn)=0 v(xb.xcol10.xc0_sn)=0 v(xb.xcol11.xc0_sn)=0
+ v(xb.xcol12.xc0_sn)=0 v(xb.xcol13.xc0_sn)=0 v(xb.xcol14.xc0_sn)=0 v(xb.xcol15.xc0_sn)=0
+ v(xb.xcol0.xc5_sn)=0 v(xb.xcol1.xc5_sn)=0 v(xb.xcol2.xc5_sn)=0 v(xb.xcol3.xc5_sn)=0
+ v(xb.xcol4.xc5_sn)=0 v(xb.xcol5.xc5_sn)=0 v(xb.xcol6.xc5_sn)=0 v(xb.xcol7.xc5_sn)=0
+ v(xb.xcol8.xc5_sn)=0 v(xb.xcol9.xc5_sn)=0 v(xb.xcol10.xc5_sn)=0 v(xb.xcol11.xc5_sn)=0
+ v(xb.xcol12.xc5_sn)=0 v(xb.xcol13.xc5_sn)=0 v(xb.xcol14.xc5_sn)=0 v(xb.xcol15.xc5_sn)=0
+ v(xb.xcol0.xc10_sn)=0 v(xb.xcol1.xc10_sn)=0 v(xb.xcol2.xc10_sn)=0 v(xb.xcol3.xc10_sn)=0
+ v(xb.xcol4.xc10_sn)=0 v(xb.xcol5.xc10_sn)=0 v(xb.xcol6.xc10_sn)=0 v(xb.xcol7.xc10_sn)=0
+ v(xb.xcol8.xc10_sn)=0 v(xb.xcol9.xc10_sn)=0 v(xb.xcol10.xc10_sn)=0 v(xb.xcol11.xc10_sn)=0
+ v(xb.xcol12.xc10_sn)=0 v(xb.xcol13.xc10_sn)=0 v(xb.xcol14.xc10_sn)=0 v(xb.xcol15.xc10_sn)=0
+ v(xb.xcol0.xc15_sn)=0 v(xb.xcol1.xc15_sn)=0 v(xb.xcol2.xc15_sn)=0 v(xb.xcol3.xc15_sn)=0
+ v(xb.xcol4.xc15_sn)=0 v(xb.xcol5.xc15_sn)=0 v(xb.xcol6.xc15_sn)=0 v(xb.xcol7.xc15_sn)=0
+ v(xb.xcol8.xc15_sn)=0 v(xb.xcol9.xc15_sn)=0 v(xb.xcol10.xc15_sn)=0 v(xb.xcol11.xc15_sn)=0
+ v(xb.xcol12.xc15_sn)=0 v(xb.xcol13.xc15_sn)=0 v(xb.xcol14.xc15_sn)=0 v(xb.xcol15.xc15_sn)=0
* KLU for speed; rshunt 1e12 (about 1 pA a node) lets the operating point solve the isolated
* storage nodes at 85 C, as in the other whole-bank decks
* Trapezoidal integration (doc/failures.md, entry 40): with gear, after ctrl's eq_lo fix (entry 38) a run at sf
* stopped with "timestep too small" inside the transistor sequencer (history at 316 ns, node _037_;
* powerup, VPP first, at 16.98 us, node acc_rw); trap ran both and gave the same figures as gear had
* before the fix (history sf: signal_hist 132.44 against 132.46 mV; scratch runs, 2026-12-24)
.options method=trap reltol=1e-4 klu rshunt=1e12
.save v(vary) v(rowen) v(xb.eql) v(xb.sen) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(xb.bl0) v(xb.blb0) v(xb.bl1) v(xb.blb1) v(xb.bl2) v(xb.blb2) v(xb.bl3) v(xb.blb3)
+ v(xb.bl4) v(xb.blb4) v(xb.bl5) v(xb.blb5) v(xb.bl6) v(xb.blb6) v(xb.bl7) v(xb.blb7)
+ v(xb.bl8) v(xb.blb8) v(xb.bl9) v(xb.blb9) v(xb.bl10) v(xb.blb10) v(xb.bl11) v(xb.blb11)
+ v(xb.bl12) v(xb.blb12) v(xb.bl13) v(xb.blb13) v(xb.bl14) v(xb.blb14) v(xb.bl15) v(xb.blb15)
.control
* to 670 ns: the last DOUT sample is at 665 ns (the last PRE's precharge is not simulated; the steps
* up to there do not depend on the stop time)
tran 1n 670n
meas tran vd avg v(vary) from=0 to=1n
let vh = vd/2
let ve9 = 0.9*vd
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dsp$c = v(xb.bl$c) - v(xb.blb$c)
end
* activate k (1..5) reads row 0, 5, 10, 15, 0: true rows (k odd) leave BL low, so the signal
* of the right sign is BLB - BL there and BL - BLB on the anti rows. ACT k is taken at edge
* 6k - 1, at 120k - 10 ns: its ROWEN rise must lie within 10 ns after that edge, or the run is not
* the one described. A failed measure leaves its sentinel (-1e30) and stops the run.
let eq_residual_mv = 0
let signal_hist_mv = 1000
foreach k 2 3 4 5
  let t_edge = (120*$k - 10)*1e-9
  let t_row = -1e30
  meas tran t_row when v(rowen)=$&vh rise=1 td=$&t_edge
  if t_row < -1e29
    echo "history: ROWEN of activate $k not found"
    quit 1
  end
  if t_row > t_edge + 10e-9
    echo "history: ROWEN of activate $k late"
    quit 1
  end
  let t_e9 = -1e30
  let t_sen = -1e30
  meas tran t_e9 when v(xb.eql)=$&ve9 fall=1 td=$&t_row
  meas tran t_sen when v(xb.sen)=$&vh rise=1 td=$&t_row
  if t_e9 < -1e29
    echo "history: EQ's fall after ROWEN of activate $k not found"
    quit 1
  end
  if t_sen < -1e29
    echo "history: SEN's rise after ROWEN of activate $k not found"
    quit 1
  end
* both within the activate: before its PRE's edge 4 cycles later
  if t_sen > t_edge + 80e-9
    echo "history: SEN of activate $k after its PRE"
    quit 1
  end
  let sgn = 1 - 2*($k - 2*floor($k/2))
  let res_k = 0
  let sig_k = 1000
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let r = -1e30
    let s = -1e30
    meas tran r find dsp$c at=$&t_e9
    meas tran s find dsp$c at=$&t_sen
    if r < -1e29
      echo "history: split of column $c at EQ's fall of activate $k not found"
      quit 1
    end
    if s < -1e29
      echo "history: split of column $c at SEN of activate $k not found"
      quit 1
    end
    if abs(r) * 1000 > res_k
      let res_k = abs(r) * 1000
    end
    if sgn * s * 1000 < sig_k
      let sig_k = sgn * s * 1000
    end
  end
  echo "eq_residual_mv_a$k = $&res_k"
  echo "signal_hist_mv_a$k = $&sig_k"
  if res_k > eq_residual_mv
    let eq_residual_mv = res_k
  end
  if sig_k < signal_hist_mv
    let signal_hist_mv = sig_k
  end
end
* DOUT after each read's end edge (E + 3), on the falling edge after it: 20 E + 85 ns
let bits_read = 0
let bits_wrong = 0
foreach t 185n 305n 425n 545n 665n
  foreach b 0 1 2 3
    let q = -1e30
    meas tran q find v(dout$b) at=$t
    if q < -1e29
      echo "history: DOUT$b at $t not found"
      quit 1
    end
    let bits_read = bits_read + 1
    if q > vh
      let bits_wrong = bits_wrong + 1
    end
  end
end
echo "eq_residual_mv = $&eq_residual_mv"
echo "signal_hist_mv = $&signal_hist_mv"
echo "bits_read = $&bits_read"
echo "bits_wrong = $&bits_wrong"
rusage time
.endc
.end
