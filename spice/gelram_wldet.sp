* gelram_wldet: the wordlines' far-end detector (revision 2, the structural cut that replaces the
* quarter-scale replica wordline; architecture, "Revision 2": "a detector on the real wordlines' far
* end is the alternative if tracking fails").
*
* One HV NMOS at the far end of each wordline, drains joined on WLUP_N: a wired NOR. gelram_ctrl
* pulls WLUP_N up through a PMOS that is on only while WLEN is low, so WLUP_N falls once the
* addressed wordline is up at its far end and rises again only once that wordline is down there.
* Why the replica went: it drew 0.18 pC from VPP a cycle (0.61 pJ at tt, the energy bench split by
* supply, scratch, 2026-12-24), and the lean wordline driver made the quarter-scale copy 0.13 to
* 0.34 ns faster than a wordline (scratch shifter runs with s = 0.25, tt and slow), so it would fire
* SEN early. The drawn wordline is Metal1 over its gates (design review S7), so the far end lags the
* near end by little; this detector sees the real wordline, its row decoder delay included.
* Sizes (scratch deck: one driver into a wordline of 16 cells and 37 fF, this detector, 25 fF of
* line, ctrl's pull-up and first inverter; all five corners, 2026-12-24): the line is seen low with
* the wordline at 1.28 V (fs) to 1.52 V (sf), 0.08 to 0.22 ns before its 50% point, and high again
* 1.2 to 1.9 ns after the wordline's falling 50% point, with the wordline below 11 mV.
.subckt gelram_wldet WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLUP_N VSS
* W 0.5 L 1: about 4x ctrl's LV pull-up (W 0.3 L 0.3) once the wordline is past ~1.4 V, so the
* line is pulled low well before the wordline is up; L 1 (not 0.45) because the gate swings to VPP
* (L >= 0.6 for a VPP gate). Each adds ~2.5 fF of gate to its wordline (+3% of its load).
XN0 WLUP_N WL0 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN1 WLUP_N WL1 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN2 WLUP_N WL2 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN3 WLUP_N WL3 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN4 WLUP_N WL4 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN5 WLUP_N WL5 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN6 WLUP_N WL6 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN7 WLUP_N WL7 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN8 WLUP_N WL8 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN9 WLUP_N WL9 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN10 WLUP_N WL10 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN11 WLUP_N WL11 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN12 WLUP_N WL12 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN13 WLUP_N WL13 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN14 WLUP_N WL14 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XN15 WLUP_N WL15 VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
.ends gelram_wldet
