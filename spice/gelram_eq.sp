* gelram_eq: equalizer and precharge of one folded bitline pair (revision 2: EQ on VARY).
* EQ swings 0 to VARY, so thin-oxide devices serve and no VPP charge is spent on equalizing
* (stage 1 drove 3 HV NMOS a column from a VPP EQV: ~0.34 pC of VPP a cycle, design review S1).
* The short equalizes the pair; the precharge devices only hold VBLEQ against leakage.
.subckt gelram_eq BL BLB EQ VBLEQ VSS
* BL-BLB short, sized for the end of equalization (design review S3): as the lines meet, Vgs falls to
* VARY/2 over a source at VARY/2 and the tail runs in subthreshold. Scratch run (mos_ss and mos_sf,
* -40 C, VARY 1.08 V, 50 fF a line, 1.08 V split, with the W 0.5 precharge devices), split left:
*   W 2u: 22.5 mV after 24 ns, 9.3 mV after 34 ns; W 3u: 5.3 / 0.91 mV; W 4u: 1.9 / 0.17 mV (ss;
*   sf is faster, 0.15 mV for W 2u at 24 ns). With tRP = 2 cycles EQ is high ~34 ns before the next
*   activate, so W 3u L 0.13 held the 1 mV aim at ss at about 11 fF of EQ gate load a column.
* W 2u (stage 2, design review S2): EQ's fall couples the short's overlap onto both lines; with W 3
* the pair dropped 118 mV below VBLEQ before the wordline rose (history, sf), which cut the empty
* cell's signal to 119.6 mV (row signal_hist, 120). With the EQS latch (the shorts act before SAN
* and SAP meet) the bank's residual at W 3 was 4.05 mV at slow and 0.08 mV at sf (history), so the
* narrower short trades a few mV of residual at slow for a smaller step.
XM1 BL EQ BLB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* precharge to VBLEQ: small, they set the equalized level and hold it against leakage
XM2 BL EQ VBLEQ VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 BLB EQ VBLEQ VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends gelram_eq
