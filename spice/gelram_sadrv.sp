* gelram_sadrv: the SAN and SAP drivers shared by the 16 sense amplifiers, with their equalizers.
* SEN (0 to VARY) pulls SAN to VSS; SEP_N (VARY to 0) pulls SAP to VARY; while EQ (ctrl's EQS) is high
* both common sources sit at VBLEQ, so every latch is off with its bitlines equalized.
.subckt gelram_sadrv SEN SEP_N EQ SAN SAP VBLEQ VARY VSS
* SAN sink W 8 L 0.13: 16 columns x ~45 fF x 0.54 V = ~0.4 pC to sink; ~2.5 mA at tt settles the
* low bitlines in ~2 ns while the latch NMOS pairs, not this driver, decide.
XMN SAN SEN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
* SAP source W 12 L 0.13 (PMOS ~2.5x weaker per um): lifts 16 high bitlines and restores the cells.
XMP SAP SEP_N VARY VARY sg13_lv_pmos w=12u l=0.13u ng=6 m=1
* equalizers on EQ (revision 2: gate at VARY, LV NMOS; stage 1 had HV devices on a VPP EQV).
* SAN and SAP each carry 32 latch sources, the drivers' drains and the 16 latch n-wells (SAP):
* ~0.2 pF a node, four times a bitline, so the SAN-SAP short is W 12 (four of the columns' W 3
* shorts) to end equalization within tRP at ss, -40 C as the bitlines do (design review S3); the
* precharge devices only set VBLEQ.
XE1 SAN EQ SAP VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XE2 SAN EQ VBLEQ VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XE3 SAP EQ VBLEQ VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends gelram_sadrv
