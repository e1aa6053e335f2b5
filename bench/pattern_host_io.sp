* pattern_host_io: the command host bench/pattern_host.sv (with rtl/gelram_seq.sv) in d_cosim, and
* its bridges at VARY, for the decks that run it: bench/pattern.sp (the analog bank) and
* tests/cases/seq_smoke.sp (an ideal bank). Needs make cosim (build/cosim/pattern_host.vvp).
* Nets: in dr3..dr0 and clk0; out to the bank dw3..0, we, lpre_n, csl3..0, rowen, bra3..0; status
* ru7..0 (refused_unexpected), rbr (ref_busy_refused), bw7..0 (bits_wrong), br7..0 (bits_read),
* done, wpass, refused, idle and clk (pattern_host.sv has the bit map).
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
+ [dw3 dw2 dw1 dw0 we lpre_n csl3 csl2 csl1 csl0 rowen bra3 bra2 bra1 bra0
+  ru7 ru6 ru5 ru4 ru3 ru2 ru1 ru0 rbr bw7 bw6 bw5 bw4 bw3 bw2 bw1 bw0
+  br7 br6 br5 br4 br3 br2 br1 br0 done wpass refused idle clk] bridge_out
* bridges at VARY with 100 ps edges (the XSPICE default is 1 ns)
.model bridge_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
