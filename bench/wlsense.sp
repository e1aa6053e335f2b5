* wlsense: wordline rise to a full bitline split (specification row 4, at every corner)
* The whole bank and the sequencer rtl/gelram_seq.sv in its host bench/wlsense_host.sv (d_cosim,
* Icarus, CLK 50 MHz, commands from the deck's sources): reset, one ACT on row 5 (an anti row, which the deck fills with the
* checkerboard: cell (5, c) charged for even c), PRE after tRAS.
* t_split_ns: from the wordline's rise through 50% of VPP to the last column whose |BL - BLB|
* reaches 90% of VARY. t_act_to_split_ns: from the sequencer's ACT edge to that split; RD and WR
* are accepted from tRCD = 2 cycles (40 ns) on (design review R5).
* Then a second ACT on row 5 with RST_N falling 6 ns after its edge (336 ns) (case 3 of the second review):
* reset_cells_wrong_side counts the cells of row 5 that are no longer on their checkerboard side of
* VBLEQ once the bank has closed the row by itself; reset_wl_hold_ns is how long the wordline stayed
* up after the reset (the bank keeps it until the activate has restored).
* The order at both activates (design review case 1 and row 4's premise): eq_lead_ns, from EQ
* (the bank's EQL, on VARY) below 10% of VARY to the wordline passing 10% of VPP; sen_after_wl_ns,
* from the wordline above 90% of VPP to SEN passing 10% of VARY. Each is the smaller of the two
* activates and must be >= 0: the cells open only onto released bitlines, and the latch fires only
* on a wordline that is fully up (VARY 1.32 V with VPP 3.0 V speeds the logic against the wordline).
* Each output of the host to the bank passes a kit sg13g2_buf_1 on VARY (design review S5: a real
* source impedance; ~4.0 kOhm rising, 3.2 kOhm falling at tt, as pattern_host_io.sp).
.include spice/gelram_column.sp
.include spice/gelram_bank.sp
VARY vary 0 {vdd}
VPP vpp 0 {vpp}
VBLEQ vbleq 0 {vdd/2}
* CLK rises at 10 ns + k x 20 ns; the strobes change on falling edges. ACT is sampled at 150 ns,
* PRE at 270 ns, the second ACT at 330 ns; RST_N is low until 40 ns and falls again at 336 ns.
VCLK clk 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VRST rst_n 0 PWL(0 0 40n 0 40.1n {vdd} 336n {vdd} 336.1n 0)
VACT act 0 PWL(0 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 320n 0 320.1n {vdd} 340n {vdd} 340.1n 0)
VPRE pre 0 PWL(0 0 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0)
aadc_in [pre act rst_n dr3 dr2 dr1 dr0 clk] [d_pre d_act d_rst_n d_dr3 d_dr2 d_dr1 d_dr0 d_clk] bridge_in
ahost [d_pre d_act d_rst_n d_dr3 d_dr2 d_dr1 d_dr0 d_clk]
+ [d_dw3 d_dw2 d_dw1 d_dw0 d_we d_lpre_n d_csl3 d_csl2 d_csl1 d_csl0 d_rowen d_bra3 d_bra2 d_bra1 d_bra0] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wlsense_host.vvp"]
adac_out [d_dw3 d_dw2 d_dw1 d_dw0 d_we d_lpre_n d_csl3 d_csl2 d_csl1 d_csl0 d_rowen d_bra3 d_bra2 d_bra1 d_bra0]
+ [h_dw3 h_dw2 h_dw1 h_dw0 h_we h_lpre_n h_csl3 h_csl2 h_csl1 h_csl0 h_rowen h_bra3 h_bra2 h_bra1 h_bra0] bridge_out
* bridges at VARY with 100 ps edges (the XSPICE default is 1 ns)
.model bridge_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
* the bank's inputs: one kit buffer each (design review S5)
XHB_dw3 dw3 h_dw3 vary 0 sg13g2_buf_1
XHB_dw2 dw2 h_dw2 vary 0 sg13g2_buf_1
XHB_dw1 dw1 h_dw1 vary 0 sg13g2_buf_1
XHB_dw0 dw0 h_dw0 vary 0 sg13g2_buf_1
XHB_we we h_we vary 0 sg13g2_buf_1
XHB_lpre_n lpre_n h_lpre_n vary 0 sg13g2_buf_1
XHB_csl3 csl3 h_csl3 vary 0 sg13g2_buf_1
XHB_csl2 csl2 h_csl2 vary 0 sg13g2_buf_1
XHB_csl1 csl1 h_csl1 vary 0 sg13g2_buf_1
XHB_csl0 csl0 h_csl0 vary 0 sg13g2_buf_1
XHB_rowen rowen h_rowen vary 0 sg13g2_buf_1
XHB_bra3 bra3 h_bra3 vary 0 sg13g2_buf_1
XHB_bra2 bra2 h_bra2 vary 0 sg13g2_buf_1
XHB_bra1 bra1 h_bra1 vary 0 sg13g2_buf_1
XHB_bra0 bra0 h_bra0 vary 0 sg13g2_buf_1
XB vary vpp 0 vbleq bra0 bra1 bra2 bra3 rowen csl0 csl1 csl2 csl3 lpre_n we dw0 dw1 dw2 dw3
+ dr0 dr1 dr2 dr3 gelram_bank
* known start: control latch closed, row 5 holding the checkerboard. The column is a leaf simulated
* from its extraction, which is flat with the schematic's net names: cell 5's storage node is xc5_sn
* (xc5.sn in the schematic, so this deck does not run with --schematic)
.ic v(xb.xctrl.wlq)=0 v(xb.xctrl.wlq_b)={vdd} v(xb.xcol0.xc5_sn)={vdd} v(xb.xcol1.xc5_sn)=0
+ v(xb.xcol2.xc5_sn)={vdd} v(xb.xcol3.xc5_sn)=0 v(xb.xcol4.xc5_sn)={vdd} v(xb.xcol5.xc5_sn)=0 v(xb.xcol6.xc5_sn)={vdd}
+ v(xb.xcol7.xc5_sn)=0 v(xb.xcol8.xc5_sn)={vdd} v(xb.xcol9.xc5_sn)=0 v(xb.xcol10.xc5_sn)={vdd} v(xb.xcol11.xc5_sn)=0
+ v(xb.xcol12.xc5_sn)={vdd} v(xb.xcol13.xc5_sn)=0 v(xb.xcol14.xc5_sn)={vdd} v(xb.xcol15.xc5_sn)=0
* Row 5's cells are also held at their levels by switches until 1 ns, then let go (an ideal write
* long before the ACT at 150 ns): at slow the operating point did not converge and ngspice's
* transient fallback stands in, which need not start the cells at their .ic levels (as in the share
* bench, doc/failures.md, entry 68). A start check below stops the run if any cell of row 5 is off
* its level by more than 5 mV at 140 ns.
VHOLD hold 0 PWL(0 1 1n 1 1.1n 0)
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e16
SH0 xb.xcol0.xc5_sn vary hold 0 swhold
SH1 xb.xcol1.xc5_sn 0 hold 0 swhold
SH2 xb.xcol2.xc5_sn vary hold 0 swhold
SH3 xb.xcol3.xc5_sn 0 hold 0 swhold
SH4 xb.xcol4.xc5_sn vary hold 0 swhold
SH5 xb.xcol5.xc5_sn 0 hold 0 swhold
SH6 xb.xcol6.xc5_sn vary hold 0 swhold
SH7 xb.xcol7.xc5_sn 0 hold 0 swhold
SH8 xb.xcol8.xc5_sn vary hold 0 swhold
SH9 xb.xcol9.xc5_sn 0 hold 0 swhold
SH10 xb.xcol10.xc5_sn vary hold 0 swhold
SH11 xb.xcol11.xc5_sn 0 hold 0 swhold
SH12 xb.xcol12.xc5_sn vary hold 0 swhold
SH13 xb.xcol13.xc5_sn 0 hold 0 swhold
SH14 xb.xcol14.xc5_sn vary hold 0 swhold
SH15 xb.xcol15.xc5_sn 0 hold 0 swhold
* KLU for speed on ~1100 devices. rshunt 1e12 (about 1 pA a node, 0.1 mV on a cell over a run)
* lets the operating point solve the isolated storage nodes at 85 C, where 1e14 did not.
.options method=gear reltol=1e-4 klu rshunt=1e12
.save v(vary) v(vpp) v(vbleq) v(clk) v(act) v(rowen) v(xb.wl5) v(xb.eql) v(xb.sen)
+ v(xb.xcol0.xc5_sn) v(xb.xcol1.xc5_sn) v(xb.xcol2.xc5_sn) v(xb.xcol3.xc5_sn) v(xb.xcol4.xc5_sn) v(xb.xcol5.xc5_sn) v(xb.xcol6.xc5_sn) v(xb.xcol7.xc5_sn) v(xb.xcol8.xc5_sn) v(xb.xcol9.xc5_sn) v(xb.xcol10.xc5_sn) v(xb.xcol11.xc5_sn) v(xb.xcol12.xc5_sn) v(xb.xcol13.xc5_sn) v(xb.xcol14.xc5_sn) v(xb.xcol15.xc5_sn)
+ v(xb.bl0) v(xb.blb0) v(xb.bl1) v(xb.blb1) v(xb.bl2) v(xb.blb2) v(xb.bl3) v(xb.blb3) v(xb.bl4)
+ v(xb.blb4) v(xb.bl5) v(xb.blb5) v(xb.bl6) v(xb.blb6) v(xb.bl7) v(xb.blb7) v(xb.bl8) v(xb.blb8)
+ v(xb.bl9) v(xb.blb9) v(xb.bl10) v(xb.blb10) v(xb.bl11) v(xb.blb11) v(xb.bl12) v(xb.blb12)
+ v(xb.bl13) v(xb.blb13) v(xb.bl14) v(xb.blb14) v(xb.bl15) v(xb.blb15)
.control
tran 0.2n 460n
meas tran vd avg v(vary) from=0 to=1n
meas tran vp avg v(vpp) from=0 to=1n
let vh = vd/2
let vwh = vp/2
let vs9 = 0.9*vd
* start check: at 140 ns (before the ACT edge at 150 ns) every cell of row 5 within 5 mV of its
* checkerboard level (VARY for even columns, 0 V for odd ones), or the run stops
let start_err = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran vsn find v(xb.xcol{$c}.xc5_sn) at=140n
  let want = vd * (1 - ($c - 2*floor($c/2)))
  if abs(vsn - want) > start_err
    let start_err = abs(vsn - want)
  end
end
if start_err > 5m
  echo "wlsense: a cell of row 5 is $&start_err V off its level before the activate"
  quit 1
end
* the ACT edge: the first rising CLK edge while the ACT strobe is high (150 ns)
meas tran t_act when v(clk)=$&vh rise=8
meas tran t_wl when v(xb.wl5)=$&vwh rise=1
let t_last = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sp = abs(v(xb.bl$c) - v(xb.blb$c))
  meas tran t_c when sp=$&vs9 rise=1
  if t_c > t_last
    let t_last = t_c
  end
end
let t_split_ns = (t_last - t_wl) * 1e9
let t_act_to_split_ns = (t_last - t_act) * 1e9
echo "t_split_ns = $&t_split_ns"
echo "t_act_to_split_ns = $&t_act_to_split_ns"
* the order of EQ, wordline and SEN at each activate
let vw1 = 0.1*vp
let vw9 = 0.9*vp
let vs1 = 0.1*vd
let eq_lead_ns = 1000
let sen_after_wl_ns = 1000
foreach k 1 2
  meas tran t_ef when v(xb.eql)=$&vs1 fall=$k
  meas tran t_w1 when v(xb.wl5)=$&vw1 rise=$k
  meas tran t_w9 when v(xb.wl5)=$&vw9 rise=$k
  meas tran t_s1 when v(xb.sen)=$&vs1 rise=$k
  if (t_w1 - t_ef) * 1e9 < eq_lead_ns
    let eq_lead_ns = (t_w1 - t_ef) * 1e9
  end
  if (t_s1 - t_w9) * 1e9 < sen_after_wl_ns
    let sen_after_wl_ns = (t_s1 - t_w9) * 1e9
  end
end
echo "eq_lead_ns = $&eq_lead_ns"
echo "sen_after_wl_ns = $&sen_after_wl_ns"
* the activate cut by the reset (wordline rise 2, the reset edge at 336 ns)
meas tran vq avg v(vbleq) from=0 to=1n
meas tran t_wl2 when v(xb.wl5)=$&vwh fall=2
let reset_wl_hold_ns = (t_wl2 - 336n) * 1e9
let reset_cells_wrong_side = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran vsn find v(xb.xcol{$c}.xc5_sn) at=450n
  let one = (5 + $c) - 2*floor((5 + $c)/2)
  if one > 0.5
    if vsn < vq
      let reset_cells_wrong_side = reset_cells_wrong_side + 1
    end
  else
    if vsn > vq
      let reset_cells_wrong_side = reset_cells_wrong_side + 1
    end
  end
end
echo "reset_wl_hold_ns = $&reset_wl_hold_ns"
echo "reset_cells_wrong_side = $&reset_cells_wrong_side"
.endc
.end
