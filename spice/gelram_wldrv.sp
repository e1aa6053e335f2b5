* gelram_wldrv: VARY-to-VPP wordline driver, non-inverting (OUT = 0 / VPP follows IN = 0 / VARY)
*
* One cell a wordline (WL0..WL15). s scales the output inverter (s = 0.25 was the quarter replica
* wordline's driver until the far-end detector gelram_wldet replaced it).
* Cross-coupled HV shifter with stacked keepers and self-timed pull-up boosts, sized for charge:
*   A = drain of NA (gate INN = IN), B = drain of NB (gate INB); A high / B low while IN is low.
*   OUT = NOT A: the output inverter hangs on A, whose falling edge comes from the strong NA.
*   Keepers: each is a long PMOS with its gate tied to VSS (PAL, PBL: no gate swing, so no charge
*   per cycle) in series with a minimum switch PA (gate B) / PB (gate A). Only these stacks fight a
*   pull-down: design review R1 asks NMOS (Vgs = VARY) / PMOS (Vgs = VPP) >= 15x at sf, -40 C,
*   VARY 1.08, VPP 3.6. The old single W 0.15 L 5 keepers put 0.75 um2 of gate on A and on B
*   (about 10 fC each per pair at 4.2 fF/um2 and 3.3 V); the switches now put 0.09 um2.
*   A boost PAB (gate B) + PAE (gate X = NOT OUT) raises A when B falls and is switched off once
*   OUT has fallen; re-armed only after OUT has risen (X falls late), when B is high and PAB off.
*   B boost PBB (gate A) + PBE (gate OUT) raises B when A falls and stops once OUT is high.
*   Each boost is off whenever its node's pull-down acts: ordered by the output, not a delay chain.
*   No static path exists in either state.
* R1 DC check (mos_sf, -40 C, VARY 1.08 V, VPP 3.6 V, scratch deck): NA W 3 L 0.45 ng 2 sinks
*   121.3 uA at Vgs = 1.08 V; the keeper stack PAL W 0.15 L 5 + PA W 0.15 L 0.6 (both gates at 0)
*   sources 5.63 uA; both drains at VPP/2: ratio 21.6x (18.7x at 0.9 V, 34.8x at 2.7 V); NB against
*   PBL + PB is the same pair of sizes (rerun 2026-12-24, ngspice op at 0.9 / 1.8 / 2.7 V).
* Charge (signoff sim signoff/gelram.toml shifter --corner tt, 2026-12-24): q_flip 99.3 fC per
*   up-and-down pair beyond the load's (this wordline: 16 cells, 37.1 fF of wire, the detector),
*   against 99.7 fC before the output inverter went to ng 4 with ON W 1.1, 134 fC for the stage-1
*   design and 338 fC for the first cut. Not at the Revision 2 goal (60 fC): 39 fC over.
*   Where it goes (scratch split of every terminal on VPP, VSS, A, B, X, AM, BM, OUT, tt): A's rise
*   38 fC (OP gate 15, ON gate 12, NA drain 6, PBB and PB gates 5); OP's channel charge from VPP
*   ~10; OUT's own charge 13 (ON drain 5, X inverter gates 4, PBE gate 3); B 11 and BM 3; X 8;
*   AM 5; keepers 11 (partly charging A and B, partly fighting NA / NB while their switch is on).
* Same run date, shifter bench, t_rise / t_fall ns: tt 0.93 / 1.16, slow 1.11 / 1.25, fs 1.28 /
*   1.46 (the A boost's slow PMOS at 85 C sets fs), fast 0.85 / 1.14, sf 0.87 / 0.96; OUT edges at
*   most 1.94 ns (e_rise, fs; 2.04 with ng 2); i_vpp_static at most 0.16 nA (fast); hv_vgs_max
*   3.389 V at tt (3.3892 against 3.3890 at ng 2, W 1.2), 3.720 V at sf, 3.687 V at fast
*   (stage 1: 3.43, 3.92).
* Replica tracking (scratch run of the shifter bench with s = 0.25 into 4 cells + 5 fF, 2026-12-24):
*   tt 0.73 / 0.73 ns against 0.86 / 1.07, slow 0.83 / 0.81 against 1.04 / 1.13: the quarter driver
*   was 0.13-0.34 ns fast, because A's fixed load is now small beside the output gates; so the bank
*   sees its wordlines at their far end instead (gelram_wldet) and has no replica.
* Tried and dropped (scratch, tt): output NMOS gated from VARY (NOR of IN and an A-sense) saved
*   ~10 fC but its Vgs = VARY pull-down gave t_fall 1.69 ns at slow; releasing NA/NB fast let
*   A/B dip below 0 (hv_vgs_max 4.0 V) and cost 5-8 fC more.
* Every HV device whose gate swings to VPP has L >= 0.6 um; NA/NB gates see VARY only (L 0.45).
.subckt gelram_wldrv IN OUT VARY VPP VSS s=1
* input stage on VARY. Both pull-down gates rise fast (strong PMOS) and fall slowly (long NMOS):
* a pull-down NMOS is released only slowly, so it still holds its drain at 0 while the other
* side's edge couples in through the PMOS gates (fast releases: A/B dip below 0, hv_vgs 4.0 V).
XI0P INB IN VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XI0N INB IN VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
* INP = NOT IN: only the INN inverter's gates hang on it
XI2P INP IN VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XI2N INP IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XI1P INN INP VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XI1N INN INP VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
* pull-downs: HV NMOS at Vgs = VARY, 121 uA at sf -40 C: 21.6x the keeper stack (R1 >= 15x);
* ng 2 shares the drain: 0.43 against 0.61 fF per um of W on A and B
XNA A INN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
XNB B INB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 m=1
* keepers: long PMOS with a fixed gate (5.6 uA at sf -40 C, VPP/2: the R1 figure) under a minimum
* switch; only the switch's 0.09 um2 of gate swings with B / A
XPAL KA VSS VPP VPP sg13_hv_pmos w=0.15u l=5u ng=1 m=1
XPA A B KA VPP sg13_hv_pmos w=0.15u l=0.6u ng=1 m=1
XPBL KB VSS VPP VPP sg13_hv_pmos w=0.15u l=5u ng=1 m=1
XPB B A KB VPP sg13_hv_pmos w=0.15u l=0.6u ng=1 m=1
* A boost: on the OUT-fall path (A carries the output gates, ~7 fF with the lighter keepers);
* W 0.6: W 0.5 saved 10 fC with the smaller ON but t_fall reached 1.61 ns at fs (limit 1.5)
XPAE AM X VPP VPP sg13_hv_pmos w=0.6u l=0.6u ng=1 m=1
XPAB A B AM VPP sg13_hv_pmos w=0.6u l=0.6u ng=1 m=1
* B boost: B drives only the PA switch and PAB gate (~4 fF) and is off the critical path: W 0.35
XPBE BM OUT VPP VPP sg13_hv_pmos w=0.35u l=0.6u ng=1 m=1
XPBB B A BM VPP sg13_hv_pmos w=0.35u l=0.6u ng=1 m=1
* X = NOT OUT arms the A boost; long NMOS delays the re-arm (X falling) so that B is high first
* (L 1: half the gate on OUT of L 2; X still falls 0.15 ns after OUT's 50% at tt, B high before)
XIXP X OUT VPP VPP sg13_hv_pmos w=0.15u l=0.6u ng=1 m=1
XIXN X OUT VSS VSS sg13_hv_nmos w=0.15u l=1u ng=1 m=1
* output inverter: a wordline is ~100 fF (16 gates W 0.3 L 3, 37 fF of drawn wire, the detector's
* gate). ng 4 shares the drains again: e_rise 1.94 against 2.04 ns at fs (goal 2), t_rise 1.28
* against 1.33. OP W 1.6 sets e_rise at fs; ON W 1.1 (12 fC of A's charge at W 1.2): W 1.0 saved
* 1.4 fC more but left t_fall 1.49 ns at fs, W 0.8 1.65 ns (A's rise, not ON, sets t_fall)
XOP OUT A VPP VPP sg13_hv_pmos w={1.6u*s} l=0.6u ng=4 m=1
XON OUT A VSS VSS sg13_hv_nmos w={1.1u*s} l=0.6u ng=4 m=1
.ends gelram_wldrv
