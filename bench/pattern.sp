* pattern: the whole bank writes and reads checkerboard and inverse at every corner (row 1 and the
* four invariants). The sequencer rtl/gelram_seq.sv runs inside the command host
* bench/pattern_host.sv through d_cosim (Icarus); every analog block is transistors.
* Host script (one command a 50 MHz edge, from reset): for the checkerboard and then its inverse,
* write rows 0, 10 (true) and 5, 15 (anti), one ACT-WR x4-PRE a row; then ACT-RD x4-PRE each row
* again and compare in the host. Between the first write and read passes a REF, with an RD at the
* next edge that must be refused (design review R6); in the first read pass CLK stops for 400 ns
* with row 10 open. Checkerboard on the cells: cell (r, c) holds (r + c) mod 2, a 1 being a charged
* cell in true and anti rows alike (design review R4).
* eq_lead_ns: over every activate, EQ (the bank's EQL, on VARY) below 10% of VARY before the wordline
* passes 10% of VPP (case 1 of the second design review: the cells never open onto bitlines still
* tied to VBLEQ); eqb_lead_ns: the same for EQB, EQ's complement, above 90% of VARY (revision 3,
* design review P2). eq_after_sen_ns: over every precharge, EQ above 10% of VARY only after SEN is below
* 10% and SEP_N above 90% of VARY (design review S6). cm_step_mv: the largest move of any pair's
* common mode (BL + BLB)/2 from before EQ falls to the wordline's 10% (design review S2).
* Prints bits_read, bits_wrong (host), rows_open_max, wl_lead_ns, eq_lead_ns, eqb_lead_ns, eq_after_sen_ns,
* cm_step_mv, columns_restored_min, cells_wrong_side, hv_vgs_max (the highest wordline), and the
* host's ref_busy_refused, refused_unexpected, done.
.include spice/gelram_column.sp
.include spice/gelram_bank.sp
VARY vary 0 {vdd}
VPP vpp 0 {vpp}
VBLEQ vbleq 0 {vdd/2}
* CLK0: 50 MHz, first rising edge at 10 ns; the host gates it into the sequencer's CLK
VCLK0 clk0 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)

* ---- the host and its bridges ----
.include bench/pattern_host_io.sp

* ---- the bank ----
XB vary vpp 0 vbleq bra0 bra1 bra2 bra3 rowen csl0 csl1 csl2 csl3 lpre_n we dw0 dw1 dw2 dw3
+ dr0 dr1 dr2 dr3 gelram_bank
* a known start for the bank's control latch (no wordline open at time 0)
.ic v(xb.xctrl.wlq)=0 v(xb.xctrl.wlq_b)={vdd}
* KLU for speed on ~1100 devices. rshunt 1e12 (about 1 pA a node, 0.1 mV on a cell over a run)
* lets the operating point solve the isolated storage nodes at 85 C, where 1e14 did not.
.options method=gear reltol=1e-3 klu rshunt=1e12
.save v(vary) v(vpp) v(vbleq) v(wpass) v(xb.sen) v(xb.sep_n) v(xb.eql) v(xb.eqlb)
+ v(br0) v(br1) v(br2) v(br3) v(br4) v(br5) v(br6) v(br7) v(bw0) v(bw1) v(bw2) v(bw3) v(bw4) v(bw5)
+ v(bw6) v(bw7) v(ru0) v(ru1) v(ru2) v(ru3) v(ru4) v(ru5) v(ru6) v(ru7) v(rbr) v(done)
+ v(xb.wl0) v(xb.wl1) v(xb.wl2) v(xb.wl3) v(xb.wl4) v(xb.wl5) v(xb.wl6) v(xb.wl7) v(xb.wl8)
+ v(xb.wl9) v(xb.wl10) v(xb.wl11) v(xb.wl12) v(xb.wl13) v(xb.wl14) v(xb.wl15)
+ v(xb.bl0) v(xb.blb0) v(xb.bl1) v(xb.blb1) v(xb.bl2) v(xb.blb2) v(xb.bl3) v(xb.blb3)
+ v(xb.bl4) v(xb.blb4) v(xb.bl5) v(xb.blb5) v(xb.bl6) v(xb.blb6) v(xb.bl7) v(xb.blb7)
+ v(xb.bl8) v(xb.blb8) v(xb.bl9) v(xb.blb9) v(xb.bl10) v(xb.blb10) v(xb.bl11) v(xb.blb11)
+ v(xb.bl12) v(xb.blb12) v(xb.bl13) v(xb.blb13) v(xb.bl14) v(xb.blb14) v(xb.bl15) v(xb.blb15)
+ v(xb.xcol0.xc0_sn) v(xb.xcol1.xc0_sn) v(xb.xcol2.xc0_sn) v(xb.xcol3.xc0_sn) v(xb.xcol4.xc0_sn)
+ v(xb.xcol5.xc0_sn) v(xb.xcol6.xc0_sn) v(xb.xcol7.xc0_sn) v(xb.xcol8.xc0_sn) v(xb.xcol9.xc0_sn)
+ v(xb.xcol10.xc0_sn) v(xb.xcol11.xc0_sn) v(xb.xcol12.xc0_sn) v(xb.xcol13.xc0_sn) v(xb.xcol14.xc0_sn)
+ v(xb.xcol15.xc0_sn)
+ v(xb.xcol0.xc10_sn) v(xb.xcol1.xc10_sn) v(xb.xcol2.xc10_sn) v(xb.xcol3.xc10_sn) v(xb.xcol4.xc10_sn)
+ v(xb.xcol5.xc10_sn) v(xb.xcol6.xc10_sn) v(xb.xcol7.xc10_sn) v(xb.xcol8.xc10_sn) v(xb.xcol9.xc10_sn)
+ v(xb.xcol10.xc10_sn) v(xb.xcol11.xc10_sn) v(xb.xcol12.xc10_sn) v(xb.xcol13.xc10_sn) v(xb.xcol14.xc10_sn)
+ v(xb.xcol15.xc10_sn)
+ v(xb.xcol0.xc5_sn) v(xb.xcol1.xc5_sn) v(xb.xcol2.xc5_sn) v(xb.xcol3.xc5_sn) v(xb.xcol4.xc5_sn)
+ v(xb.xcol5.xc5_sn) v(xb.xcol6.xc5_sn) v(xb.xcol7.xc5_sn) v(xb.xcol8.xc5_sn) v(xb.xcol9.xc5_sn)
+ v(xb.xcol10.xc5_sn) v(xb.xcol11.xc5_sn) v(xb.xcol12.xc5_sn) v(xb.xcol13.xc5_sn) v(xb.xcol14.xc5_sn)
+ v(xb.xcol15.xc5_sn)
+ v(xb.xcol0.xc15_sn) v(xb.xcol1.xc15_sn) v(xb.xcol2.xc15_sn) v(xb.xcol3.xc15_sn) v(xb.xcol4.xc15_sn)
+ v(xb.xcol5.xc15_sn) v(xb.xcol6.xc15_sn) v(xb.xcol7.xc15_sn) v(xb.xcol8.xc15_sn) v(xb.xcol9.xc15_sn)
+ v(xb.xcol10.xc15_sn) v(xb.xcol11.xc15_sn) v(xb.xcol12.xc15_sn) v(xb.xcol13.xc15_sn) v(xb.xcol14.xc15_sn)
+ v(xb.xcol15.xc15_sn)

.control
* the host's script ends (DONE) at about 4.59 us. Steps of at most 2 ns (the print step sets the
* limit): against 1 ns every figure agreed at all five corners to 0.003 ns and cm_step_mv to 0.4 mV,
* in 16% less time (scratch runs, 2026-12-24; doc/failures.md, entry 49)
tran 2n 4700n
let last = length(time) - 1
let th = v(vary)[last]/2
meas tran vd avg v(vary) from=0 to=1n
meas tran vp avg v(vpp) from=0 to=1n
meas tran vq avg v(vbleq) from=0 to=1n

* ---- host results, read at the end of the run (static after DONE) ----
let done = v(done)[last] gt th
let bits_read = 1*(v(br0)[last] gt th) + 2*(v(br1)[last] gt th) + 4*(v(br2)[last] gt th) + 8*(v(br3)[last] gt th) + 16*(v(br4)[last] gt th) + 32*(v(br5)[last] gt th) + 64*(v(br6)[last] gt th) + 128*(v(br7)[last] gt th)
let bits_wrong = 1*(v(bw0)[last] gt th) + 2*(v(bw1)[last] gt th) + 4*(v(bw2)[last] gt th) + 8*(v(bw3)[last] gt th) + 16*(v(bw4)[last] gt th) + 32*(v(bw5)[last] gt th) + 64*(v(bw6)[last] gt th) + 128*(v(bw7)[last] gt th)
let refused_unexpected = 1*(v(ru0)[last] gt th) + 2*(v(ru1)[last] gt th) + 4*(v(ru2)[last] gt th) + 8*(v(ru3)[last] gt th) + 16*(v(ru4)[last] gt th) + 32*(v(ru5)[last] gt th) + 64*(v(ru6)[last] gt th) + 128*(v(ru7)[last] gt th)
let ref_busy_refused = v(rbr)[last] gt th
* a run that did not reach the end of the script counts no bit as read
let bits_read = bits_read * done

* ---- the wordlines: the highest at each instant, and how many are above half VPP ----
let wlmax = v(xb.wl0)
let nopen = v(xb.wl0) gt vp/2
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wlmax = (wlmax + v(xb.wl$r) + abs(wlmax - v(xb.wl$r)))/2
  let nopen = nopen + (v(xb.wl$r) gt vp/2)
end
let rows_open_max = vecmax(nopen)
let hv_vgs_max = vecmax(wlmax)

* ---- every activate (16 row operations and one REF) ----
* the split of each column as a vector of its own (meas cannot take an expression)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dsp$c = v(xb.bl$c) - v(xb.blb$c)
  let cmv$c = (v(xb.bl$c) + v(xb.blb$c))/2
end
let wl_lead_ns = 1000
let eq_lead_ns = 1000
let eqb_lead_ns = 1000
let eq_after_sen_ns = 1000
let cm_step_mv = 0
let columns_restored_min = 16
let vw9 = 0.9*vp
let vw1 = 0.1*vp
let vs9 = 0.9*vd
let vs1 = 0.1*vd
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
* sentinels: a failed measure keeps its old value, so one left in place stops the run
  let t_u1 = -1e30
  let t_ef = -1e30
  let t_e9 = -1e30
  let t_b9 = -1e30
  meas tran t_u1 when wlmax=$&vw1 rise=$k
  meas tran t_ef when v(xb.eql)=$&vs1 fall=$k
  meas tran t_e9 when v(xb.eql)=$&vs9 fall=$k
  meas tran t_b9 when v(xb.eqlb)=$&vs9 rise=$k
  if t_u1 < -1e29 | t_ef < -1e29 | t_e9 < -1e29 | t_b9 < -1e29
    echo "pattern: a wordline, EQ or EQB edge of activate $k not found"
    quit 1
  end
  if (t_u1 - t_ef) * 1e9 < eq_lead_ns
    let eq_lead_ns = (t_u1 - t_ef) * 1e9
  end
* revision 3 (design review P2): EQB, EQ's complement, above 90% of VARY before the wordline
* passes 10% of VPP, so the compensation devices have given EQ's charge back
  if (t_u1 - t_b9) * 1e9 < eqb_lead_ns
    let eqb_lead_ns = (t_u1 - t_b9) * 1e9
  end
* common-mode step of every pair at ACT (design review S2): (BL + BLB)/2 as the wordline passes
* 10% of VPP, against its value before EQ began to fall
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let cm0 = -1e30
    let cm1 = -1e30
    meas tran cm0 find cmv$c at=$&t_e9
    meas tran cm1 find cmv$c at=$&t_u1
    if cm0 < -1e29 | cm1 < -1e29
      echo "pattern: common mode of column $c at activate $k not found"
      quit 1
    end
    if abs(cm1 - cm0) * 1000 > cm_step_mv
      let cm_step_mv = abs(cm1 - cm0) * 1000
    end
  end
  meas tran t_d9 when wlmax=$&vw9 fall=$k
  meas tran t_d1 when wlmax=$&vw1 fall=$k
  meas tran t_sr when v(xb.sen)=$&vs9 fall=$k
  meas tran t_er when v(xb.eql)=$&vs1 rise=$k
* design review S6: EQ rises only after both common-source drivers are off: SEN below 10% of
* VARY and SEP_N above 90%
  meas tran t_s1 when v(xb.sen)=$&vs1 fall=$k
  meas tran t_p9 when v(xb.sep_n)=$&vs9 rise=$k
  let tsoff = t_s1
  if t_p9 > tsoff
    let tsoff = t_p9
  end
  if (t_er - tsoff) * 1e9 < eq_after_sen_ns
    let eq_after_sen_ns = (t_er - tsoff) * 1e9
  end
  let lead = t_sr - t_d1
  if t_er - t_d1 < lead
    let lead = t_er - t_d1
  end
  if lead * 1e9 < wl_lead_ns
    let wl_lead_ns = lead * 1e9
  end
* columns split past 90% of VARY when the wordline starts to fall (the cells' restored levels)
  let nrest = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran sp find dsp$c at=$&t_d9
    if abs(sp) > vs9
      let nrest = nrest + 1
    end
  end
  if nrest < columns_restored_min
    let columns_restored_min = nrest
  end
end

* ---- after each write pass: storage nodes on the right side of VBLEQ (design review R4) ----
* cell (r, c) holds (r + c) mod 2 in pass 1 and its inverse in pass 2; a 1 is a charged cell
let cells_wrong_side = 0
foreach p 1 2
  meas tran t_w when v(wpass)=$&th rise=$p
  foreach r 0 10 5 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran vsn find v(xb.xcol{$c}.xc{$r}_sn) at=$&t_w
      let one = ($r + $c + $p + 1) - 2*floor(($r + $c + $p + 1)/2)
      if one > 0.5
        if vsn < vq
          let cells_wrong_side = cells_wrong_side + 1
        end
      else
        if vsn > vq
          let cells_wrong_side = cells_wrong_side + 1
        end
      end
    end
  end
end

echo "bits_read = $&bits_read"
echo "bits_wrong = $&bits_wrong"
echo "rows_open_max = $&rows_open_max"
echo "wl_lead_ns = $&wl_lead_ns"
echo "eq_lead_ns = $&eq_lead_ns"
echo "eqb_lead_ns = $&eqb_lead_ns"
echo "eq_after_sen_ns = $&eq_after_sen_ns"
echo "cm_step_mv = $&cm_step_mv"
echo "columns_restored_min = $&columns_restored_min"
echo "cells_wrong_side = $&cells_wrong_side"
echo "hv_vgs_max = $&hv_vgs_max"
echo "ref_busy_refused = $&ref_busy_refused"
echo "refused_unexpected = $&refused_unexpected"
echo "done = $&done"
rusage time
.endc
.end
