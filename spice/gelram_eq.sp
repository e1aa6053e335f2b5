* gelram_eq: equalizer and precharge of one folded bitline pair (revision 2: EQ on VARY), with the
* compensation devices on EQ's complement EQB (revision 3, design review S2 and F5).
* EQ swings 0 to VARY, so thin-oxide devices serve and no VPP charge is spent on equalizing
* (stage 1 drove 3 HV NMOS a column from a VPP EQV: ~0.34 pC of VPP a cycle, design review S1).
* The short equalizes the pair; the precharge devices only hold VBLEQ against leakage.
* EQB (ctrl inverts EQ at the line) rises as EQ falls and falls as EQ rises. Each line carries one
* NMOS on EQB with drain and source on the line (a gate capacitor), whose two overlaps and channel
* take back the charge that the short's and the precharge device's gates put on that line, at every
* corner (overlap and channel charge move alike with Vt and VARY). Without them (stage 3):
* - at ACT, EQ's fall pulled both lines 73-91 mV below VBLEQ before the wordline rose (pattern,
*   cm_step_mv, every corner): the equalizers let go near EQ = 1.0 V and the rest of the fall couples
*   through their overlap onto floating lines;
* - at PRE, EQ's rise lifted the pair ~120 mV above VBLEQ, where at slow (ss, -40 C, VARY 1.08 V) the
*   short's Vgs, ~0.48 V, left it in subthreshold: 28.5-35 mV of split and ~50 mV of common mode were
*   left after the shortest tRP (history, slow, per activate).
* With them: the step 1.6-4.2 mV and the split 0.03-0.05 mV at the five corners (pattern, history,
* 2026-12-25; doc/failures.md, stage 4). A release of the short before the precharge devices (their
* gates on a delayed copy of EQ, a line of its own) was tried first and failed at slow: the precharge
* devices pass VBLEQ with Vgs = VARY/2, near Vt there, and cannot drain the short's charge in time.
.subckt gelram_eq BL BLB EQ EQB VBLEQ VSS
* BL-BLB short, W 2u (stage 2, design review S2; W 3 put more overlap on the lines). With the
* compensation the pair meets near VBLEQ, so W 2 ends equalization well inside the shortest tRP at
* slow and sf (history: 0.046 mV at slow, 0.027 mV at sf, 2026-12-25): no wider short is needed.
* Before the compensation (scratch run of mos_ss and mos_sf, -40 C, VARY 1.08 V, 50 fF a line,
* 1.08 V split, W 0.5 precharge devices) the split left was: W 2u 22.5 mV after 24 ns, 9.3 mV after
* 34 ns; W 3u 5.3 / 0.91 mV; W 4u 1.9 / 0.17 mV (ss; sf is faster, 0.15 mV for W 2u at 24 ns).
XM1 BL EQ BLB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* precharge to VBLEQ: small, they set the equalized level and hold it against leakage
XM2 BL EQ VBLEQ VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 BLB EQ VBLEQ VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* compensation on EQB, one a line, drain and source on the line: W 1.0 L 0.13. The classic count
* (W 2 / 2 + W 0.5 / 2 = 1.25: both overlaps and the channel of each) over-compensated by 16-25 mV
* (scratch deck): EQ's first tenth, before the point the step is measured from, and the charge that
* leaves through the devices while they still conduct have no counterpart, since EQB follows EQ
* through an inverter. W 1.0 with the drawn EQB wire (0.26 / 0.28 fF to BL / BLB) leaves 1.6-4.2 mV.
* Their cost: ~0.18 pJ a cycle with EQB's line and driver (energy, tt: 4.21 to 4.39 pJ with the
* devices' drawn junctions; Magic's extraction gives each a second, whole-line junction, 4.47 pJ:
* doc/failures.md, entry 55), and sensing a little slower (wlsense t_split 8.12 to 8.30 ns at
* slow, 9.62 to 9.93 ns at fs, on the extraction).
XM4 BL EQB BL VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM5 BLB EQB BLB VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends gelram_eq
