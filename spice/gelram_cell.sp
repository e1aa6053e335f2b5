* gelram_cell: one 1T1C cell of the GELRAM bank (folded bitline; true cells on BL, anti on BLB)
* Sized from tools/tables.py (tools/tables/leak_fast.csv, cell.csv; every hand estimate below is a
* row of those tables). Run: python3 tools/tables.py. The drawn cell's figures name their bench
* (`signoff sim signoff/gelram.toml BENCH`, 2026-12-25).
*
* Retention = Cs x (1.08 V - 0.63 V) / I_worst, fast corner (mos_ff, 85 C, VARY 1.08 V):
*   I_worst = 0.699 pA: worst of stored 1 into a 0 V bitline (0.678 pA) and stored 0 from a
*   VARY bitline (0.699 pA), at +3 sigma: the larger of 30 fixed-seed mos_ff_mismatch samples
*   (mean + 3 sd of log I) and a 3 sigma threshold shift (sigma(Vt) = 7 mV um/sqrt(WL) = 9.0 mV).
*   Nominal 0.346 pA. Bitline at VARY/2 (standby): stored 1 loses only 2.4 fA (junction),
*   stored 0 still gains 0.65 pA at +3 sigma.
*   Cs = 49.6 fF at cap_bcs (55.0 fF typical) -> retention 31.9 ms (limit 16, target 24, stretch 32).
* Restore (mos_ss, cap_wcs, -40 C, VARY 1.08 V, WL step to VPP 3.0 V, BL at VARY):
*   VARY/2 -> 95% VARY in 4.5 ns (limit 15 ns); full write 0 -> 95% VARY in 5.7 ns.
* Sharing onto a 40 fF bitline, cell full, BL at VARY/2: tau 0.69 ns at tt, 0.65 ns at slow.
* Wordline charge per cell 0 -> 3.3 V at tt: 6.6 fC (16 cells: 0.105 pC, 0.35 pJ from VPP).
* Tradeoff: L 3 um gave 43.9 ms and 9.4 fC (stages 1-3); L 2 takes 2.8 fC a gate, ~0.15 pJ a cycle
* of wordline energy off by hand (design review P1), and leaves the 32 ms stretch to the model.
* The drawn cell (extracted column): at fast, VARY 1.08 V, 85 C it leaks 0.635 pA at +3 sigma and
* holds 54.9 ms against 4-sigma offset plus noise (bench model; L 3: 0.473 pA, 78.9 ms). A wordline
* takes 270 fC from its driver at tt against 336 fC at L 3 (bench shifter), and a cycle 1.09 pJ
* from VPP against 1.29 (bench energy, tt).
.subckt gelram_cell BL WL VSS
* access device: HV NMOS, gate swings 0 <-> VPP (L >= 0.6 um rule met); W 0.3 um
* leaks 45% less than W 0.5 at L 2 (0.70 vs 1.27 pA worst); L 2 um leaks 30% less than
* L 1 (0.70 vs 1.0 pA) while restore stays 3.3x inside 15 ns
XM1 BL WL SN VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
* storage capacitor: cap_cmim 6 x 6 um, 1.5 fF/um2 x 36 um2 + 40 aF/um x 24 um = 55.0 fF
* (49.6 fF bcs, 60.4 fF wcs); top plate (PLUS, TopMetal1) on VSS, bottom plate (MINUS, Metal5) on SN,
* as drawn (layout/column.py): each cell's own Metal5 plate takes a short via stack down to its access
* device, and one TopMetal1 sheet is every cell's VSS plate (SN on the top plate would need TopMetal1,
* 1.64 um wide and spaced, to leave each capacitor for a via outside it)
XC1 VSS SN cap_cmim w=6u l=6u m=1
.ends gelram_cell
