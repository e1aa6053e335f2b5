* shifter: one gelram_wldrv into a wordline (16 gelram_cell, 37 fF of drawn wire and the far-end
* detector's gate, as in the bank), IN up and down once
*
* Prints: t_rise_ns, t_fall_ns (IN 50% to OUT 50%), e_rise_ns, e_fall_ns (OUT 10-90% edges),
* q_flip_fc (VPP charge of one up-and-down flip pair less the charge that the load took,
* Q_load = C_load x VPP), i_vpp_static_na (VPP current with IN held low and with IN held high,
* averaged late in each hold; the larger magnitude), hv_vgs_max (largest |Vgs| of any HV device
* in the driver, from its node voltages). Every measure is checked; a missing one stops the run
* with exit code 1.
*
* Timeline: IN low to 10 ns, high 10-110 ns, low 110-210 ns. Flip windows 9-40 ns and 109-140 ns;
* static windows 80-110 ns (IN high) and 180-210 ns (IN low).

.include spice/gelram_cell.sp
* (gelram_cell is no longer a library leaf since the column is drawn: its schematic is included here)
.param vary={vdd}
VARY vary 0 {vdd}
VPP vpp 0 {vpp}
VIN in 0 PWL(0 0 10n 0 10.1n {vdd} 110n {vdd} 110.1n 0)

Xdrv in out vary vpp 0 gelram_wldrv
* load current sense (0 V): the charge that enters the wordline on the rise is Q_load
VSENSE out wl 0
XC0 0 wl 0 gelram_cell
XC1 0 wl 0 gelram_cell
XC2 0 wl 0 gelram_cell
XC3 0 wl 0 gelram_cell
XC4 0 wl 0 gelram_cell
XC5 0 wl 0 gelram_cell
XC6 0 wl 0 gelram_cell
XC7 0 wl 0 gelram_cell
XC8 0 wl 0 gelram_cell
XC9 0 wl 0 gelram_cell
XC10 0 wl 0 gelram_cell
XC11 0 wl 0 gelram_cell
XC12 0 wl 0 gelram_cell
XC13 0 wl 0 gelram_cell
XC14 0 wl 0 gelram_cell
XC15 0 wl 0 gelram_cell
* wordline wire: 16 x 2.32 fF, extracted across each drawn column (signoff/column.toml, parasitics c)
CWIRE wl 0 37.1f
* the far-end detector's NMOS on this wordline (its line held at VARY, its idle state)
XDET wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vary 0 gelram_wldet

.option method=gear reltol=1e-4
.save v(in) v(out) v(vpp) v(vary) i(VPP) i(VSENSE)
+ v(xdrv.inn) v(xdrv.a) v(xdrv.b) v(xdrv.p) v(xdrv.ka)

.control
tran 10p 210n
* sentinels: a measure that fails keeps its old value, so a sentinel left in place means failure
let t_r = -1e30
let t_f = -1e30
let e_r = -1e30
let e_f = -1e30
let q_up = -1e30
let q_dn = -1e30
let q_load = -1e30
let i_hi = -1e30
let i_lo = -1e30
let vh = v(vpp)[0]/2
let vlo = v(vpp)[0]*0.1
let vhi = v(vpp)[0]*0.9
let vin = v(vary)[0]/2
meas tran t_r TRIG v(in) VAL=vin RISE=1 TARG v(out) VAL=vh RISE=1
meas tran t_f TRIG v(in) VAL=vin FALL=1 TARG v(out) VAL=vh FALL=1
meas tran e_r TRIG v(out) VAL=vlo RISE=1 TARG v(out) VAL=vhi RISE=1
meas tran e_f TRIG v(out) VAL=vhi FALL=1 TARG v(out) VAL=vlo FALL=1
let ivpp = -i(VPP)
meas tran q_up INTEG ivpp FROM=9n TO=40n
meas tran q_dn INTEG ivpp FROM=109n TO=140n
meas tran q_load INTEG i(VSENSE) FROM=9n TO=40n
meas tran i_hi AVG ivpp FROM=80n TO=110n
meas tran i_lo AVG ivpp FROM=180n TO=210n
let bad = 0
if t_r < -1e29
  let bad = bad + 1
end
if t_f < -1e29
  let bad = bad + 1
end
if e_r < -1e29
  let bad = bad + 1
end
if e_f < -1e29
  let bad = bad + 1
end
if q_up < -1e29
  let bad = bad + 1
end
if q_dn < -1e29
  let bad = bad + 1
end
if q_load < -1e29
  let bad = bad + 1
end
if i_hi < -1e29
  let bad = bad + 1
end
if i_lo < -1e29
  let bad = bad + 1
end
if bad > 0
  echo "shifter: $&bad measure(s) failed"
  quit 1
end
* the output must also have reached the rails: within 5% of VPP high and of 0 low
meas tran vout_hi FIND v(out) AT=100n
meas tran vout_lo FIND v(out) AT=200n
if vout_hi < v(vpp)[0]*0.95
  echo "shifter: OUT did not reach VPP"
  quit 1
end
if vout_lo > v(vpp)[0]*0.05
  echo "shifter: OUT did not return to 0"
  quit 1
end
let t_rise_ns = t_r*1e9
let t_fall_ns = t_f*1e9
let e_rise_ns = e_r*1e9
let e_fall_ns = e_f*1e9
let q_flip_fc = (q_up + q_dn - q_load)*1e15
let q_load_fc = q_load*1e15
let ihi_na = abs(i_hi)*1e9
let ilo_na = abs(i_lo)*1e9
let i_vpp_static_na = ihi_na
if ilo_na > ihi_na
  let i_vpp_static_na = ilo_na
end
* |Vgs| of every HV device in the driver, from its node voltages (the stage-4 driver's devices;
* the stage-2 list named nodes that driver no longer has). NMOS with source at 0: ON and PN2
* (gate A), NA (gate INN), NB (gate P); NP2 (gate OUT, source P). PMOS with source at VPP: OP
* (gate A), PAB (gate B), the keeper legs PAL (gate VSS: VPP) and PBL (gate VARY: VPP - VARY);
* the keeper switch PA (gate OUT, source KA). max(a, b) is written (a + b + |a - b|)/2. Nodes that
* ring below 0 or above VPP count (gate overstress).
let vp = v(vpp)
let vgs_n = vecmax(v(xdrv.a))
let vgs_n = (vecmax(v(xdrv.inn)) + vgs_n + abs(vecmax(v(xdrv.inn)) - vgs_n))/2
let vgs_n = (vecmax(v(xdrv.p)) + vgs_n + abs(vecmax(v(xdrv.p)) - vgs_n))/2
let vgs_n = (vecmax(abs(v(out) - v(xdrv.p))) + vgs_n + abs(vecmax(abs(v(out) - v(xdrv.p))) - vgs_n))/2
let vgs_p = vecmax(vp - v(xdrv.a))
let vgs_p = (vecmax(vp - v(xdrv.b)) + vgs_p + abs(vecmax(vp - v(xdrv.b)) - vgs_p))/2
let vgs_p = (vecmax(vp) + vgs_p + abs(vecmax(vp) - vgs_p))/2
let vgs_p = (vecmax(vp - v(vary)) + vgs_p + abs(vecmax(vp - v(vary)) - vgs_p))/2
let vgs_p = (vecmax(abs(v(out) - v(xdrv.ka))) + vgs_p + abs(vecmax(abs(v(out) - v(xdrv.ka))) - vgs_p))/2
let hv_vgs_max = (vgs_n + vgs_p + abs(vgs_n - vgs_p))/2
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "e_rise_ns = $&e_rise_ns"
echo "e_fall_ns = $&e_fall_ns"
echo "q_flip_fc = $&q_flip_fc"
echo "q_load_fc = $&q_load_fc"
echo "i_vpp_static_na = $&i_vpp_static_na"
echo "hv_vgs_max = $&hv_vgs_max"
.endc
.end
