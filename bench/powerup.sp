* powerup: the bank and its sequencer from zero supplies, in either order (architecture, section "Power-up")
* The bank with the sequencer as routed (build/seq/gelram_seq.sp, `make seq`: the flow's final
* netlist with each routed net's SPEF capacitance) as transistors on VARY. Nothing is started from
* .ic: every node begins at 0 V with the supplies, and the latches keep what the ramps leave them.
*   vpp_first = 1: VPP ramps 0 to {vpp} over 10 us, then VARY (and VBLEQ = VARY/2) over the next 10 us
*   vpp_first = 0: VARY and VBLEQ first, then VPP
* RST_N is low throughout both ramps (CLK stopped low, every strobe low); CLK (50 MHz) starts 200 ns
* after the second ramp ends, and RST_N rises 12 ns later. From the deck's own sources, through the
* sequencer's pins:
* ACT row 5 (an anti row: the io's RA0 inversion is in the path), WR word 2 with DIN = 1010, PRE,
* ACT row 5 again at tRP = 2, RD word 2, PRE (tRCD = tRAS = tRP = 2 cycles).
* Prints
*   rows_open_after_reset: most wordlines above VPP/2 at once from RST_N's rise to the first ACT
*   wl_max_ramp_v: the highest wordline while VARY is below half its final value (datasheet)
*   wl_max_reset_v: the highest wordline from time 0 to RST_N's rise, over both ramps (VARY first:
*   the shifters' inputs are defined before VPP rises, so the window above sees VPP at 0)
*   rows_open_ramp_max: most wordlines above VPP/2 at once before RST_N rises (rows the ramps opened)
*   bits_wrong: DOUT bits read back differing from the word written (of 4)
*   cmds_refused: REFUSED pulses over the six commands (each is allowed: 0)
*   hv_vgs_max: the highest wordline over the run (an access gate's largest Vgs, bitline at 0)
*   i_vpp_ramp_max_ua, i_vary_ramp_max_ua: the largest current drawn from VPP and from VARY (bank
*   and sequencer) before the clock starts, the ramps' in-rush and any crowbar of a shifter whose
*   inputs are not yet defined (datasheet)
*   q_vpp_ramp_pc: the charge drawn from VPP over the same window: the VPP nets' own charge plus
*   the shifters' crowbar while they resolve (datasheet: how long the in-rush peak lasts)
.include spice/gelram_column.sp
.include spice/gelram_bank.sp
.include build/seq/gelram_seq.sp
* the order: a row's at = {vpp_first = [0, 1]} runs both; alone the deck runs VPP first
.param vpp_first=1
* each ramp starts 100 ns in and lasts 10 us; the second starts when the first ends
.param first={vpp_first}
.param tvpp={100n + (1 - first)*10u}
.param tvary={100n + first*10u}
* first CLK edge E0 200 ns after both supplies are up; RST_N rises at E0 + 12 ns
.param tc={20.1u + 200n}
VARY vary 0 PWL(0 0 {tvary} 0 {tvary + 10u} {vdd})
VPP vpp 0 PWL(0 0 {tvpp} 0 {tvpp + 10u} {vpp})
VBLEQ vbleq 0 PWL(0 0 {tvary} 0 {tvary + 10u} {vdd/2})
* CLK: rising edges Ek = tc + k x 20 ns, E0 to E17, each corner written out. A PULSE source's
* periodic corners, 20 us into the run, fell a few ulps from where the transient stepped (timestep
* 1.25e-20 s, too small, at a rising edge); the strobes change 2 ns after the falling edges (Ek + 12
* ns), so that no two sources have a corner at the same instant.
VCLK clk 0 PWL(0 0
+ {tc + 0n} 0 {tc + 0.1n} {vdd} {tc + 10n} {vdd} {tc + 10.1n} 0
+ {tc + 20n} 0 {tc + 20.1n} {vdd} {tc + 30n} {vdd} {tc + 30.1n} 0
+ {tc + 40n} 0 {tc + 40.1n} {vdd} {tc + 50n} {vdd} {tc + 50.1n} 0
+ {tc + 60n} 0 {tc + 60.1n} {vdd} {tc + 70n} {vdd} {tc + 70.1n} 0
+ {tc + 80n} 0 {tc + 80.1n} {vdd} {tc + 90n} {vdd} {tc + 90.1n} 0
+ {tc + 100n} 0 {tc + 100.1n} {vdd} {tc + 110n} {vdd} {tc + 110.1n} 0
+ {tc + 120n} 0 {tc + 120.1n} {vdd} {tc + 130n} {vdd} {tc + 130.1n} 0
+ {tc + 140n} 0 {tc + 140.1n} {vdd} {tc + 150n} {vdd} {tc + 150.1n} 0
+ {tc + 160n} 0 {tc + 160.1n} {vdd} {tc + 170n} {vdd} {tc + 170.1n} 0
+ {tc + 180n} 0 {tc + 180.1n} {vdd} {tc + 190n} {vdd} {tc + 190.1n} 0
+ {tc + 200n} 0 {tc + 200.1n} {vdd} {tc + 210n} {vdd} {tc + 210.1n} 0
+ {tc + 220n} 0 {tc + 220.1n} {vdd} {tc + 230n} {vdd} {tc + 230.1n} 0
+ {tc + 240n} 0 {tc + 240.1n} {vdd} {tc + 250n} {vdd} {tc + 250.1n} 0
+ {tc + 260n} 0 {tc + 260.1n} {vdd} {tc + 270n} {vdd} {tc + 270.1n} 0
+ {tc + 280n} 0 {tc + 280.1n} {vdd} {tc + 290n} {vdd} {tc + 290.1n} 0
+ {tc + 300n} 0 {tc + 300.1n} {vdd} {tc + 310n} {vdd} {tc + 310.1n} 0
+ {tc + 320n} 0 {tc + 320.1n} {vdd} {tc + 330n} {vdd} {tc + 330.1n} 0
+ {tc + 340n} 0 {tc + 340.1n} {vdd} {tc + 350n} {vdd} {tc + 350.1n} 0)
VRST rst_n 0 PWL(0 0 {tc + 12n} 0 {tc + 12.1n} {vdd})
* RST_N released before E1, synchroniser at E1 and E2; ACT at E4, WR at E6 (E7 its end edge),
* PRE at E8, ACT at E10, RD at E12 (DOUT at E13), PRE at E14
VACT act 0 PWL(0 0 {tc + 72n} 0 {tc + 72.1n} {vdd} {tc + 92n} {vdd} {tc + 92.1n} 0
+ {tc + 192n} 0 {tc + 192.1n} {vdd} {tc + 212n} {vdd} {tc + 212.1n} 0)
VWR wr 0 PWL(0 0 {tc + 112n} 0 {tc + 112.1n} {vdd} {tc + 132n} {vdd} {tc + 132.1n} 0)
VPRE pre 0 PWL(0 0 {tc + 152n} 0 {tc + 152.1n} {vdd} {tc + 172n} {vdd} {tc + 172.1n} 0
+ {tc + 272n} 0 {tc + 272.1n} {vdd} {tc + 292n} {vdd} {tc + 292.1n} 0)
VRD rd 0 PWL(0 0 {tc + 232n} 0 {tc + 232.1n} {vdd} {tc + 252n} {vdd} {tc + 252.1n} 0)
* address row 5 (RA0, RA2), word 2 (CA1), data 1010 (DIN3, DIN1): set at E2 + 12 ns, after the
* supplies (no input is driven above a supply that is still at 0)
VHI hi 0 PWL(0 0 {tc + 52n} 0 {tc + 52.1n} {vdd})
XSEQ clk rst_n act rd wr pre 0 hi 0 hi 0 0 hi 0 hi 0 hi dr0 dr1 dr2 dr3 dout0 dout1 dout2 dout3
+ refused idle bra0 bra1 bra2 bra3 rowen csl0 csl1 csl2 csl3 lpre_n we dw0 dw1 dw2 dw3 vary 0 gelram_seq_gl
XB vary vpp 0 vbleq bra0 bra1 bra2 bra3 rowen csl0 csl1 csl2 csl3 lpre_n we dw0 dw1 dw2 dw3
+ dr0 dr1 dr2 dr3 gelram_bank
* time steps: at most 3 ns through the 20 us of ramps (tran's tmax) and at most 2 ns from 20 ns
* before E0 on, where VTICK's corners fall every 2 ns (it drives only its own resistor), 0.4 ns or
* more from every other corner. Against a 2 ns tmax with 1 ns ticks (13222 points, 850 s at tt on a
* shared machine), a 5 ns tmax gave the same figures to 3 or 4 digits at tt (7138 points, 597 s),
* but stopped the run at sf, VPP first ("timestep too small" at 16.98 us, node lpre_n, as VARY passes
* ~0.74 V and the sequencer's flops resolve); 4 ns runs there (8064 points, 513 s) and gives the
* figures of a 2 ns tmax to 4 digits (wl_max_ramp_v 0.6489 against 0.6490 V, i_vpp_ramp_max 1551.1
* against 1551.2 uA; scratch runs at sf, VPP first, 2026-12-24). With the sequencer as routed (stage
* 4) 4 ns stopped there too ("timestep too small" at 16.99 us, node bra0); 3 ns runs and gives the
* figures of 2 ns to 4 digits (wl_max_ramp_v 0.6491 against 0.6490 V, i_vpp_ramp_max 1551.2 uA both;
* 485 s against 577 s; scratch runs at sf, VPP first, 2026-12-25).
VTICK tick 0 PULSE(0 1 {tc - 20.5n} 2n 2n 0 4n)
RTICK tick 0 1k
* KLU for speed; rshunt 1e12 (about 1 pA a node) lets the operating point and the ramps solve the
* isolated storage nodes at 85 C (as pattern and wlsense)
* Trapezoidal integration (doc/failures.md, entry 40): with gear, after ctrl's eq_lo fix (entry 38) a run at sf
* stopped with "timestep too small" inside the transistor sequencer (history at 316 ns, node _037_;
* powerup, VPP first, at 16.98 us, node acc_rw); trap ran both and gave the same figures as gear had
* before the fix (history sf: signal_hist 132.44 against 132.46 mV; scratch runs, 2026-12-24)
.options method=trap reltol=1e-4 klu rshunt=1e12
.save i(VARY) i(VPP) v(vary) v(vpp) v(clk) v(rst_n) v(refused) v(dout0) v(dout1) v(dout2) v(dout3)
+ v(xb.wl0) v(xb.wl1) v(xb.wl2) v(xb.wl3) v(xb.wl4) v(xb.wl5) v(xb.wl6) v(xb.wl7) v(xb.wl8)
+ v(xb.wl9) v(xb.wl10) v(xb.wl11) v(xb.wl12) v(xb.wl13) v(xb.wl14) v(xb.wl15)
.control
* to E15 + 10 ns (E4 + 230 ns), just past the last REFUSED sample (E15 + 5 ns) and DOUT's (E13 +
* 15 ns); the last PRE's precharge is not simulated. The steps up to there do not depend on the stop
* time (tmax is given), so the figures are those of a run to E14 + 80 ns
tran 1n 20.61u 0 3n
meas tran vd max v(vary)
meas tran vp max v(vpp)
let vh = vd/2
* ---- the wordlines: the highest at each instant, and how many are above half VPP ----
let wlmax = v(xb.wl0)
let nopen = v(xb.wl0) gt vp/2
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wlmax = (wlmax + v(xb.wl$r) + abs(wlmax - v(xb.wl$r)))/2
  let nopen = nopen + (v(xb.wl$r) gt vp/2)
end
* VARY passes half its final value: the end of the window of wl_max_ramp_v
meas tran t_vh when v(vary)=$&vh rise=1
meas tran wl_max_ramp_v max wlmax from=0 to=$&t_vh
* RST_N's rise, and the ACT edge E4 (the fifth rising CLK edge)
meas tran t_rst when v(rst_n)=$&vh rise=1
meas tran t_e4 when v(clk)=$&vh rise=5
meas tran rows_open_ramp_max max nopen from=0 to=$&t_rst
meas tran wl_max_reset_v max wlmax from=0 to=$&t_rst
meas tran rows_open_after_reset max nopen from=$&t_rst to=$&t_e4
let hv_vgs_max = vecmax(wlmax)
* the ramps' currents, up to 1 ns before the first CLK edge
meas tran t_e0 when v(clk)=$&vh rise=1
let t_q = t_e0 - 1n
meas tran i_vpp_min min i(VPP) from=0 to=$&t_q
meas tran i_vary_min min i(VARY) from=0 to=$&t_q
let i_vpp_ramp_max_ua = -i_vpp_min * 1e6
meas tran q_vpp_ramp integ i(VPP) from=0 to=$&t_q
let q_vpp_ramp_pc = -q_vpp_ramp * 1e12
let i_vary_ramp_max_ua = -i_vary_min * 1e6
* ---- REFUSED, sampled 5 ns after each edge from E4 to E15 (a pulse lasts one cycle) ----
let cmds_refused = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let ts = t_e4 + $k * 20n + 5n
  meas tran vref find v(refused) at=$&ts
  let cmds_refused = cmds_refused + (vref gt vh)
end
* ---- the word read back (DOUT from E13 on), against DIN = 1010 ----
let tr = t_e4 + 195n
meas tran q0 find v(dout0) at=$&tr
meas tran q1 find v(dout1) at=$&tr
meas tran q2 find v(dout2) at=$&tr
meas tran q3 find v(dout3) at=$&tr
let bits_wrong = (q0 gt vh) + (q1 lt vh) + (q2 gt vh) + (q3 lt vh)
echo "rows_open_after_reset = $&rows_open_after_reset"
echo "wl_max_ramp_v = $&wl_max_ramp_v"
echo "wl_max_reset_v = $&wl_max_reset_v"
echo "rows_open_ramp_max = $&rows_open_ramp_max"
echo "bits_wrong = $&bits_wrong"
echo "cmds_refused = $&cmds_refused"
echo "hv_vgs_max = $&hv_vgs_max"
echo "i_vpp_ramp_max_ua = $&i_vpp_ramp_max_ua"
echo "i_vary_ramp_max_ua = $&i_vary_ramp_max_ua"
echo "q_vpp_ramp_pc = $&q_vpp_ramp_pc"
rusage time
.endc
.end
