* seq_smoke: the pattern host (rtl/gelram_seq.sv in bench/pattern_host.sv) in ngspice d_cosim
* An ideal stand-in for the bank (an XSPICE d_ram: DR reads back what DW wrote at BRA and the
* CSL word) closes the loop through the same bridges the analog bank uses. Needs make cosim
* (build/cosim/pattern_host.vvp). Prints bits_read, bits_wrong, ref_busy_refused,
* refused_unexpected and done.
.param vary={vdd}
VARY vary 0 {vdd}
* CLK0: 50 MHz, first rising edge at 10 ns
VCLK0 clk0 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* ---- the host and its bridges ----
.include bench/pattern_host_io.sp

* ---- ideal bank stand-in: 64 words x 4 bits, address {BRA, word}, word = encoded CSL ----
aadc_bank [dw3 dw2 dw1 dw0 we csl3 csl2 csl1 csl0 bra3 bra2 bra1 bra0]
+ [s_dw3 s_dw2 s_dw1 s_dw0 s_we s_csl3 s_csl2 s_csl1 s_csl0 s_bra3 s_bra2 s_bra1 s_bra0] bridge_in
aw0 [s_csl1 s_csl3] s_w0 or_ideal
aw1 [s_csl2 s_csl3] s_w1 or_ideal
asel [s_csl0 s_csl1 s_csl2 s_csl3] s_sel or_ideal
.model or_ideal d_or(rise_delay=100p fall_delay=100p)
aram [s_dw0 s_dw1 s_dw2 s_dw3] [s_dr0 s_dr1 s_dr2 s_dr3] [s_w0 s_w1 s_bra0 s_bra1 s_bra2 s_bra3]
+ s_we [s_sel] ram_ideal
.model ram_ideal d_ram(select_value=1 ic=0 read_delay=1n)
* the io read latch: DR holds the last word read after CSL falls
alat0 s_dr0 s_rd null null s_q0 null latch_ideal
alat1 s_dr1 s_rd null null s_q1 null latch_ideal
alat2 s_dr2 s_rd null null s_q2 null latch_ideal
alat3 s_dr3 s_rd null null s_q3 null latch_ideal
.model latch_ideal d_dlatch(data_delay=100p enable_delay=100p set_delay=100p reset_delay=100p ic=0)
ainv s_we s_nwe inv_ideal
.model inv_ideal d_inverter(rise_delay=100p fall_delay=100p)
ard [s_sel s_nwe] s_rd and_ideal
.model and_ideal d_and(rise_delay=100p fall_delay=100p)
adac_bank [s_q0 s_q1 s_q2 s_q3] [dr0 dr1 dr2 dr3] bridge_out

.control
tran 1n 4700n
* decode the status bits at the end of the run (static after DONE)
let last = length(time) - 1
let th = v(vary)[last]/2
let bits_read = 1*(v(br0)[last] gt th) + 2*(v(br1)[last] gt th) + 4*(v(br2)[last] gt th) + 8*(v(br3)[last] gt th) + 16*(v(br4)[last] gt th) + 32*(v(br5)[last] gt th) + 64*(v(br6)[last] gt th) + 128*(v(br7)[last] gt th)
let bits_wrong = 1*(v(bw0)[last] gt th) + 2*(v(bw1)[last] gt th) + 4*(v(bw2)[last] gt th) + 8*(v(bw3)[last] gt th) + 16*(v(bw4)[last] gt th) + 32*(v(bw5)[last] gt th) + 64*(v(bw6)[last] gt th) + 128*(v(bw7)[last] gt th)
let refused_unexpected = 1*(v(ru0)[last] gt th) + 2*(v(ru1)[last] gt th) + 4*(v(ru2)[last] gt th) + 8*(v(ru3)[last] gt th) + 16*(v(ru4)[last] gt th) + 32*(v(ru5)[last] gt th) + 64*(v(ru6)[last] gt th) + 128*(v(ru7)[last] gt th)
let ref_busy_refused = v(rbr)[last] gt th
let done = v(done)[last] gt th
echo "bits_read = $&bits_read"
echo "bits_wrong = $&bits_wrong"
echo "ref_busy_refused = $&ref_busy_refused"
echo "refused_unexpected = $&refused_unexpected"
echo "done = $&done"
.endc
.end
