* standby: standby current from VARY and VPP with refresh running (specification row 6, typical)
* The bank with its sequencer as routed (build/seq/gelram_seq.sp, `make seq`: the OpenROAD flow's
* final netlist with its clock tree and hold delays, and each routed net's SPEF capacitance to VSS)
* as transistors on VARY (design review R11, E1). As in the energy bench, the sources are the
* host's drivers: VCLK charges the CLK pin (the root buffer's input and the pin's wire), the other
* sources their pins; everything behind the pins is the bank's. Reset with a few clock edges, then idle
* with CLK stopped and every row closed (bitlines held at VBLEQ), then one REF at 2.11 us, run by four
* clock edges, then idle again.
*   i_standby_na = idle (I(VARY) + I(VPP)) + 16 x Q_REF / 8 ms
* where the idle current is averaged from 1.1 to 2.1 us, and Q_REF is the charge from both supplies
* over the REF window (2.1 to 2.4 us) less the idle current over that window: refresh walks all 16
* rows every 8 ms. Also prints i_idle_na, q_ref_pc, i_vbleq_na (the bench's VBLEQ source, idle),
* and ref_row_ok (1 when the REF opened a wordline and closed it).
* The idle current split by source (the sequencer's VARY is a source of its own, VSEQ, as in energy;
* same voltage, so the circuit is unchanged): i_idle_seq_na (sequencer), i_idle_vary_na (the bank's
* VARY: row decoder, ctrl, SAN/SAP drivers, io and the wordline drivers' input stages), i_idle_vpp_na
* (the 16 wordline drivers and the far-end detector). The columns have no VARY or VPP pin: the array's
* own leakage (cells, equalizers, latches) is fed from VBLEQ, i_vbleq_na, and through SAN/SAP.
.include spice/gelram_column.sp
.include spice/gelram_bank.sp
.include build/seq/gelram_seq.sp
VARY vary 0 {vdd}
* the sequencer's VARY, on a source of its own so that its share is printed
VSEQ vseq 0 {vdd}
VPP vpp 0 {vpp}
VBLEQ vbleq 0 {vdd/2}
* clock: edges during reset (10 to 90 ns) and for the REF (2110 to 2190 ns), stopped low otherwise
VCLK clk 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0
+ 2110n 0 2110.1n {vdd} 2120n {vdd} 2120.1n 0 2130n 0 2130.1n {vdd} 2140n {vdd} 2140.1n 0
+ 2150n 0 2150.1n {vdd} 2160n {vdd} 2160.1n 0 2170n 0 2170.1n {vdd} 2180n {vdd} 2180.1n 0
+ 2190n 0 2190.1n {vdd} 2200n {vdd} 2200.1n 0)
VRST rst_n 0 PWL(0 0 40n 0 40.1n {vdd})
* REF strobe sampled at the 2110 ns edge
VREF ref 0 PWL(0 0 2100n 0 2100.1n {vdd} 2120n {vdd} 2120.1n 0)
XSEQ clk rst_n 0 0 0 0 ref 0 0 0 0 0 0 0 0 0 0 dr0 dr1 dr2 dr3 dout0 dout1 dout2 dout3
+ refused idle bra0 bra1 bra2 bra3 rowen csl0 csl1 csl2 csl3 lpre_n we dw0 dw1 dw2 dw3 vseq 0 gelram_seq_gl
XB vary vpp 0 vbleq bra0 bra1 bra2 bra3 rowen csl0 csl1 csl2 csl3 lpre_n we dw0 dw1 dw2 dw3
+ dr0 dr1 dr2 dr3 gelram_bank
* a known start for the bank's control latch (no wordline open at time 0)
.ic v(xb.xctrl.wlq)=0 v(xb.xctrl.wlq_b)={vdd}
* KLU for speed; rshunt 1e14 (12 fA a node) lets the operating point solve the isolated storage nodes
.options method=gear reltol=1e-4 klu rshunt=1e14
.save v(vary) v(vpp) i(VARY) i(VSEQ) i(VPP) i(VBLEQ) v(xb.wl0) v(xb.wlup_n)
.control
tran 1n 2500n
meas tran vd avg v(vary) from=0 to=1n
meas tran vp avg v(vpp) from=0 to=1n
meas tran i_vary avg i(VARY) from=1100n to=2100n
meas tran i_seq avg i(VSEQ) from=1100n to=2100n
meas tran i_vpp avg i(VPP) from=1100n to=2100n
meas tran i_vb avg i(VBLEQ) from=1100n to=2100n
meas tran q_vary integ i(VARY) from=2100n to=2400n
meas tran q_seq integ i(VSEQ) from=2100n to=2400n
meas tran q_vpp integ i(VPP) from=2100n to=2400n
* the REF must open the counter's row (row 0 after reset) and close it again
let vwh = vp/2
meas tran t_up when v(xb.wl0)=$&vwh rise=1 td=2100n
meas tran t_dn when v(xb.wl0)=$&vwh fall=1 td=2100n
let ref_row_ok = (t_up gt 2100n) * (t_dn gt t_up)
let i_idle = -(i_vary + i_seq + i_vpp)
let q_ref = -(q_vary + q_seq + q_vpp) - i_idle * 300n
let i_idle_na = i_idle * 1e9
let q_ref_pc = q_ref * 1e12
let i_standby_na = (i_idle + 16 * q_ref / 8m) * 1e9
let i_vbleq_na = abs(i_vb) * 1e9
echo "i_standby_na = $&i_standby_na"
echo "i_idle_na = $&i_idle_na"
echo "q_ref_pc = $&q_ref_pc"
echo "i_vbleq_na = $&i_vbleq_na"
echo "ref_row_ok = $&ref_row_ok"
let i_idle_seq_na = -i_seq * 1e9
let i_idle_vary_na = -i_vary * 1e9
let i_idle_vpp_na = -i_vpp * 1e9
echo "i_idle_seq_na = $&i_idle_seq_na"
echo "i_idle_vary_na = $&i_idle_vary_na"
echo "i_idle_vpp_na = $&i_idle_vpp_na"
.endc
.end
