* gelram_eq: equalizer and precharge of one folded bitline pair.
* EQV swings 0 to VPP (driven by a gelram_wldrv used as eqdrv), so thick-oxide devices are used:
* an LV NMOS gated at VARY would have only VARY - VBLEQ = 0.54 V of Vgs over a mid-rail source and
* be nearly off at slow, -40 C; with the gate at VPP the HV NMOS has 2.5 V or more.
.subckt gelram_eq BL BLB EQV VBLEQ VSS
* BL-BLB short: equalizes the two rails in well under 1 ns (the pair is 2 x ~40 fF); L 0.6 um is the
* shortest length rated for a VPP gate (design review R8), W 0.5 um keeps EQV's load at ~1.5 fF a gate.
XM1 BL EQV BLB VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
* precharge to VBLEQ: holds the pair at VARY/2 against leakage and sets any offset of the equalized level
XM2 BL EQV VBLEQ VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
XM3 BLB EQV VBLEQ VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
.ends gelram_eq
