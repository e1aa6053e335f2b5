* energy: energy per activate-precharge cycle from VARY and VPP (specification row 5, typical)
* The bank with its sequencer as routed (build/seq/gelram_seq.sp, made by `make seq`: the OpenROAD
* flow's final netlist of kit standard cells with its clock tree and hold delays, and every routed
* net's capacitance from the flow's SPEF as one capacitor to VSS) as transistors on VARY (design
* review R11, E1). CLK runs at 50 MHz throughout.
* Where the charge is booked: the bench's sources are the host's drivers. VCLK drives the macro's
* CLK pin, which sees one load, the clock tree's root buffer (an sg13g2_buf_1 input, 2.3 fF in the
* kit's Liberty) and the pin's routed wire (Cw_CLK in the netlist, 5 fF): that charge is the
* host's. Everything behind the pin, the root buffer's output and every clock gate, clock pin and
* node after it, is the bank's, drawn from VSEQ. The other inputs (RST_N, ACT, PRE, RA and the pins
* tied low) are driven the same way by ideal sources: each pin's gate inputs and wire are the host's,
* every node behind them the bank's.
* ACT (row 5) at edges 5, 9, 13, 17 and PRE at edges 7, 11, 15: ACT, PRE at tRAS = 2, the next ACT
* at tRP = 2 (revision 2), a period of 4 clock cycles (80 ns). The sequence is periodic from edge 9
* on, so the energy over one period, from 5 ns before edge 13 to 5 ns before edge 17, is one whole cycle:
* activate, sense and restore 16 columns, precharge, equalize, and the sequencer's clock and logic.
* Prints e_cycle_pj (VARY + VPP), e_vary_pj (the sequencer's included), e_vpp_pj, e_seq_pj, e_vbleq_pj (the bench's VBLEQ, not counted).
.include spice/gelram_column.sp
.include spice/gelram_bank.sp
.include build/seq/gelram_seq.sp
VARY vary 0 {vdd}
* the sequencer's VARY, on a source of its own so that its share is printed too
VSEQ vseq 0 {vdd}
VPP vpp 0 {vpp}
VBLEQ vbleq 0 {vdd/2}
* clock: rising edges at 10 ns + k x 20 ns; inputs change on falling edges (20 ns + k x 20 ns)
VCLK clk 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
VRST rst_n 0 PWL(0 0 40n 0 40.1n {vdd})
VACT act 0 PWL(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0
+ 260n 0 260.1n {vdd} 280n {vdd} 280.1n 0 340n 0 340.1n {vdd} 360n {vdd} 360.1n 0)
VPRE pre 0 PWL(0 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0
+ 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0)
* row 5 = 0101, an anti row
VRA0 ra0 0 {vdd}
VRA2 ra2 0 {vdd}
XSEQ clk rst_n act 0 0 pre 0 ra0 0 ra2 0 0 0 0 0 0 0 dr0 dr1 dr2 dr3 dout0 dout1 dout2 dout3
+ refused idle bra0 bra1 bra2 bra3 rowen csl0 csl1 csl2 csl3 lpre_n we dw0 dw1 dw2 dw3 vseq 0 gelram_seq_gl
XB vary vpp 0 vbleq bra0 bra1 bra2 bra3 rowen csl0 csl1 csl2 csl3 lpre_n we dw0 dw1 dw2 dw3
+ dr0 dr1 dr2 dr3 gelram_bank
* a known start for the bank's control latch (no wordline open at time 0)
.ic v(xb.xctrl.wlq)=0 v(xb.xctrl.wlq_b)={vdd}
* KLU for speed; rshunt 1e14 (12 fA a node) lets the operating point solve the isolated storage nodes;
* reltol 1e-4: at 1e-3 the VARY share moved by ~0.1 pJ between runs of differing decks (stage 1)
.options method=gear reltol=1e-4 klu rshunt=1e14
.save v(vary) v(vpp) i(VARY) i(VSEQ) i(VPP) i(VBLEQ) v(rowen) v(xb.wl5) v(xb.eql) v(xb.sen)
.control
tran 1n 360n
meas tran vd avg v(vary) from=0 to=1n
meas tran vp avg v(vpp) from=0 to=1n
* the window's activate: WL5 up and down (t_wl_open_ns; the measures fail if it never opens)
let vh = vp/2
meas tran t_wl_up when v(xb.wl5)=$&vh rise=3
meas tran t_wl_dn when v(xb.wl5)=$&vh fall=3
meas tran q_vary integ i(VARY) from=265n to=345n
meas tran q_seq integ i(VSEQ) from=265n to=345n
meas tran q_vpp integ i(VPP) from=265n to=345n
meas tran q_vbleq integ i(VBLEQ) from=265n to=345n
let e_seq_pj = -q_seq * vd * 1e12
let e_vary_pj = -q_vary * vd * 1e12 + e_seq_pj
let e_vpp_pj = -q_vpp * vp * 1e12
let e_vbleq_pj = -q_vbleq * vd / 2 * 1e12
let e_cycle_pj = e_vary_pj + e_vpp_pj
let t_wl_open_ns = (t_wl_dn - t_wl_up) * 1e9
echo "e_cycle_pj = $&e_cycle_pj"
echo "e_vary_pj = $&e_vary_pj"
echo "e_vpp_pj = $&e_vpp_pj"
echo "e_seq_pj = $&e_seq_pj"
echo "e_vbleq_pj = $&e_vbleq_pj"
echo "t_wl_open_ns = $&t_wl_open_ns"
.endc
.end
