* waves: one activate-precharge of the whole bank at a corner, written to waves.txt for the
* datasheet's plot (tools/plot_waves.py; `make plots`). Row 0 holds a full cell in even columns and an
* empty one in odd columns; ROWEN is up from 5 ns to 45 ns. No row of the specification reads it.
.include spice/gelram_column.sp
.include spice/gelram_bank.sp
VARY vary 0 {vdd}
VPP vpp 0 {vpp}
VBLEQ vbleq 0 {vdd/2}
VROW rowen 0 PWL(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
XB vary vpp 0 vbleq 0 0 0 0 rowen 0 0 0 0 0 0 0 0 0 0 dr0 dr1 dr2 dr3 gelram_bank
.ic v(xb.xctrl.wlq)=0 v(xb.xctrl.wlq_b)={vdd} v(xb.xcol0.xc0_sn)={vdd} v(xb.xcol1.xc0_sn)=0
+ v(xb.xcol2.xc0_sn)={vdd} v(xb.xcol3.xc0_sn)=0 v(xb.xcol4.xc0_sn)={vdd} v(xb.xcol5.xc0_sn)=0 v(xb.xcol6.xc0_sn)={vdd}
+ v(xb.xcol7.xc0_sn)=0 v(xb.xcol8.xc0_sn)={vdd} v(xb.xcol9.xc0_sn)=0 v(xb.xcol10.xc0_sn)={vdd} v(xb.xcol11.xc0_sn)=0
+ v(xb.xcol12.xc0_sn)={vdd} v(xb.xcol13.xc0_sn)=0 v(xb.xcol14.xc0_sn)={vdd} v(xb.xcol15.xc0_sn)=0
.options method=gear reltol=1e-4 klu rshunt=1e12
.save v(rowen) v(xb.wl0) v(xb.wlup_n) v(xb.eql) v(xb.sen) v(xb.sep_n) v(xb.san) v(xb.sap)
+ v(xb.bl0) v(xb.blb0) v(xb.bl1) v(xb.blb1) v(xb.xcol0.xc0_sn) v(xb.xcol1.xc0_sn)
.control
tran 20p 75n
wrdata waves.txt v(rowen) v(xb.wl0) v(xb.wlup_n) v(xb.eql) v(xb.sen) v(xb.san) v(xb.sap) v(xb.bl0) v(xb.blb0) v(xb.bl1) v(xb.blb1) v(xb.xcol0.xc0_sn) v(xb.xcol1.xc0_sn)
meas tran t_act when v(rowen)=0.5 rise=1
meas tran t_sen when v(xb.sen)=0.5 rise=1
let t_sen_ns = (t_sen - t_act) * 1e9
echo "t_sen_ns = $&t_sen_ns"
.endc
.end
