* pattern_host_io: the command host bench/pattern_host.sv (with rtl/gelram_seq.sv) in d_cosim, and
* its bridges at VARY, for the decks that run it: bench/pattern.sp (the analog bank) and
* tests/cases/seq_smoke.sp (an ideal bank). Needs make cosim (build/cosim/pattern_host.vvp).
* Nets: in dr3..dr0 and clk0; out to the bank dw3..0, we, lpre_n, csl3..0, rowen, bra3..0; status
* ru7..0 (refused_unexpected), rbr (ref_busy_refused), bw7..0 (bits_wrong), br7..0 (bits_read),
* done, wpass, refused, idle and clk (pattern_host.sv has the bit map).
* Each output to the bank leaves its bridge (h_*) through a kit sg13g2_buf_1 on VARY (design review
* S5: a real source impedance, not an ideal source): about 4.0 kOhm rising and 3.2 kOhm falling at
* tt (6.0 and 5.0 at slow, 2.8 and 2.4 at fast, from its 50% delay into 20 and 120 fF), and it
* tracks the corner as the sequencer's own cells would. The status outputs stay on their bridges.
* ---- the host: ports din [DR3..0 CLK0]; dout (bank); dstat (status), each MSB first ----
aadc_in [dr3 dr2 dr1 dr0 clk0] [d_dr3 d_dr2 d_dr1 d_dr0 d_clk0] bridge_in
ahost [d_dr3 d_dr2 d_dr1 d_dr0 d_clk0]
+ [d_dw3 d_dw2 d_dw1 d_dw0 d_we d_lpre_n d_csl3 d_csl2 d_csl1 d_csl0 d_rowen d_bra3 d_bra2 d_bra1 d_bra0
+  d_ru7 d_ru6 d_ru5 d_ru4 d_ru3 d_ru2 d_ru1 d_ru0 d_rbr d_bw7 d_bw6 d_bw5 d_bw4 d_bw3 d_bw2 d_bw1 d_bw0
+  d_br7 d_br6 d_br5 d_br4 d_br3 d_br2 d_br1 d_br0 d_done d_wpass d_refused d_idle d_clk] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern_host.vvp"]
adac_out [d_dw3 d_dw2 d_dw1 d_dw0 d_we d_lpre_n d_csl3 d_csl2 d_csl1 d_csl0 d_rowen d_bra3 d_bra2 d_bra1 d_bra0
+  d_ru7 d_ru6 d_ru5 d_ru4 d_ru3 d_ru2 d_ru1 d_ru0 d_rbr d_bw7 d_bw6 d_bw5 d_bw4 d_bw3 d_bw2 d_bw1 d_bw0
+  d_br7 d_br6 d_br5 d_br4 d_br3 d_br2 d_br1 d_br0 d_done d_wpass d_refused d_idle d_clk]
+ [h_dw3 h_dw2 h_dw1 h_dw0 h_we h_lpre_n h_csl3 h_csl2 h_csl1 h_csl0 h_rowen h_bra3 h_bra2 h_bra1 h_bra0
+  ru7 ru6 ru5 ru4 ru3 ru2 ru1 ru0 rbr bw7 bw6 bw5 bw4 bw3 bw2 bw1 bw0
+  br7 br6 br5 br4 br3 br2 br1 br0 done wpass refused idle clk] bridge_out
* bridges at VARY with 100 ps edges (the XSPICE default is 1 ns)
.model bridge_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
* ---- the bank's inputs: one kit buffer each (design review S5) ----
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
