* gelram_cell: one 1T1C cell of the GELRAM bank (folded bitline; true cells on BL, anti on BLB)
* Sized from tools/tables.py (tools/tables/leak_fast.csv, cell.csv; every figure below is a
* row of those tables). Run: python3 tools/tables.py
*
* Retention = Cs x (1.08 V - 0.63 V) / I_worst, fast corner (mos_ff, 85 C, VARY 1.08 V):
*   I_worst = 0.508 pA: worst of stored 1 into a 0 V bitline (0.475 pA) and stored 0 from a
*   VARY bitline (0.508 pA), at +3 sigma: the larger of 30 fixed-seed mos_ff_mismatch samples
*   (mean + 3 sd of log I) and a 3 sigma threshold shift (sigma(Vt) = 7 mV um/sqrt(WL) = 7.4 mV).
*   Nominal 0.287 pA. Bitline at VARY/2 (standby): stored 1 loses only 2.4 fA (junction),
*   stored 0 still gains 0.49 pA at +3 sigma.
*   Cs = 49.6 fF at cap_bcs (55.0 fF typical) -> retention 43.9 ms (limit 16, target 24, stretch 32).
* Restore (mos_ss, cap_wcs, -40 C, VARY 1.08 V, WL step to VPP 3.0 V, BL at VARY):
*   VARY/2 -> 95% VARY in 6.7 ns (limit 15 ns); full write 0 -> 95% VARY in 8.5 ns.
* Sharing onto a 40 fF bitline, cell full, BL at VARY/2: tau 0.97 ns at tt, 0.91 ns at slow.
* Wordline charge per cell 0 -> 3.3 V at tt: 9.4 fC (16 cells: 0.15 pC, 0.50 pJ from VPP).
* Tradeoff: L 2 um gives 31.9 ms and 6.6 fC; L 4 um 59.8 ms, 12.3 fC and 8.9 ns restore.
.subckt gelram_cell BL WL VSS
* access device: HV NMOS, gate swings 0 <-> VPP (L >= 0.6 um rule met); W 0.3 um
* leaks 39% less than W 0.5 at L 3 (0.51 vs 0.83 pA worst); L 3 um halves subthreshold
* leakage against L 1 (0.51 vs 1.0 pA) while restore stays 2.2x inside 15 ns
XM1 BL WL SN VSS sg13_hv_nmos w=0.3u l=3u ng=1 m=1
* storage capacitor: cap_cmim 6 x 6 um, 1.5 fF/um2 x 36 um2 + 40 aF/um x 24 um = 55.0 fF
* (49.6 fF bcs, 60.4 fF wcs); top plate (PLUS, TopMetal1) on VSS, bottom plate (MINUS, Metal5) on SN,
* as drawn (layout/column.py): each cell's own Metal5 plate takes a short via stack down to its access
* device, and one TopMetal1 sheet is every cell's VSS plate (SN on the top plate would need TopMetal1,
* 1.64 um wide and spaced, to leave each capacitor for a via outside it)
XC1 VSS SN cap_cmim w=6u l=6u m=1
.ends gelram_cell
