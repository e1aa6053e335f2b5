* gelram_wldrv: VARY-to-VPP wordline driver, non-inverting (OUT = 0 / VPP follows IN = 0 / VARY)
*
* One cell, three uses: WL0..WL15, the replica wordline RWL and EQV.
* Cross-coupled HV shifter with minimum keepers and self-timed pull-up boosts, sized for charge:
*   A = drain of NA (gate INN = IN), B = drain of NB (gate INB); A high / B low while IN is low.
*   OUT = NOT A: the output inverter hangs on A, whose falling edge comes from the strong NA, so
*   the rise needs no second HV stage.
*   Weak keepers PA (gate B), PB (gate A) are the only devices that fight a pull-down: design
*   review R1 asks NMOS (Vgs = VARY) / PMOS (Vgs = VPP) >= 15x at sf, -40 C, VARY 1.08, VPP 3.6.
*   A boost PAB (gate B) + PAE (gate X = NOT OUT) raises A when B falls and is switched off once
*   OUT has fallen; it is re-armed only after OUT has risen again (X falls late, long IXN), when
*   B is near VPP (2.8 V at tt) and PAB nearly off. B boost PBB (gate A) + PBE (gate OUT) raises
*   B when A falls and stops once OUT is high; it is re-armed when OUT falls, after A has risen
*   (A is 3.06 V when OUT crosses VPP/2 at tt), so PBB is off. Each boost is thus off, or nearly,
*   whenever its node's pull-down acts: ordered by the output itself, not by a delay chain.
*   No static path exists in either state.
* DC check (mos_sf, -40 C, VARY 1.08 V, VPP 3.6 V): NA W 3 L 0.45 sinks 123.6 uA at Vgs = 1.08 V,
* PA W 0.15 L 5 sources 6.14 uA at Vgs = -3.6 V, both drains at VPP/2: ratio 20.1x (17.7x with
* the drains at 0.9 V, 32x at 2.7 V). W 0.15 L 4 gave 7.7 uA, 16.0x against W 3: too thin.
* Charge (bench shifter, tt): 134 fC from VPP per up-and-down pair beyond the load's, against
* 338 fC for the first cut (NA/NB W 6, keepers W 0.3 L 4, W 2 boosts, two 3-stage arming chains).
* Every HV device whose gate swings to VPP has L >= 0.6 um; NA/NB gates see VARY only (L 0.45).
.subckt gelram_wldrv IN OUT VARY VPP VSS s=1
* input stage on VARY. Both pull-down gates rise fast (strong PMOS) and fall slowly (long NMOS):
* a pull-down NMOS is released only slowly, so it still holds its drain at 0 while the other
* side's edge couples in through the PMOS gates; with fast releases A and B dipped to -0.66 V
* (hv_vgs_max 4.28 V at fast; now 3.73 V at fast, 3.92 V at sf, where B still dips to -0.32 V).
* INB fall (NB release) is off the critical path: L 1.5. INN fall (NA release) is on the OUT-fall
* path: L 1 (t_fall 1.21 ns at slow; L 1.5 added 0.13 ns at fast and 7 fC at tt, for nothing).
XI0P INB IN VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XI0N INB IN VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
* INP = NOT IN, minimum inverter: only the INN inverter's gates hang on it
XI2P INP IN VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XI2N INP IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XI1P INN INP VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XI1N INN INP VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
* pull-downs: HV NMOS at Vgs = VARY (~41 uA/um at sf -40 C); W 3 for 20x against PA/PB
XNA A INN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
XNB B INB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 m=1
* keepers: minimum width (the smallest gate area for a given weakness), 6.1 uA at sf -40 C;
* they only hold the high node and finish its edge after the boost has stopped
XPA A B VPP VPP sg13_hv_pmos w=0.15u l=5u ng=1 m=1
XPB B A VPP VPP sg13_hv_pmos w=0.15u l=5u ng=1 m=1
* A boost: on the OUT-fall path (A carries the output gates, ~9 fF): W 1, two in series
XPAE AM X VPP VPP sg13_hv_pmos w=1u l=0.6u ng=1 m=1
XPAB A B AM VPP sg13_hv_pmos w=1u l=0.6u ng=1 m=1
* B boost: B drives only PA and PAB gates (~7 fF) and is off the critical path: W 0.5
* (W 0.3 left B short of VPP when it stopped, and PA fought NA for longer: 10 fC more)
XPBE BM OUT VPP VPP sg13_hv_pmos w=0.5u l=0.6u ng=1 m=1
XPBB B A BM VPP sg13_hv_pmos w=0.5u l=0.6u ng=1 m=1
* X = NOT OUT arms the A boost; long NMOS delays the re-arm (X falling) so that B is high first
XIXP X OUT VPP VPP sg13_hv_pmos w=0.15u l=0.6u ng=1 m=1
XIXN X OUT VSS VSS sg13_hv_nmos w=0.15u l=2u ng=1 m=1
* output inverter: a wordline is ~80 fF (16 gates W 0.3 L 3 + 20 fF), EQV ~110 fF (50 gates W 0.5
* L 0.6 + 40 fF). At ss -40 C, VPP 3.0: wordline 1.18/1.21 ns rise/fall (limit 1.5), edges
* 1.42/0.61 ns (limit 2); EQV 1.28/1.33 ns (limit 3). P 1.4/N 1.0 saved 7 fC more but its rise
* edge reached 2.0 ns at fs.
XOP OUT A VPP VPP sg13_hv_pmos w={1.6u*s} l=0.6u ng=1 m=1
XON OUT A VSS VSS sg13_hv_nmos w={1.2u*s} l=0.6u ng=1 m=1
.ends gelram_wldrv
