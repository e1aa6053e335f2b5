* gelram_wldrv: VARY-to-VPP wordline driver, non-inverting (OUT = 0 / VPP follows IN = 0 / VARY)
*
* One cell, three uses: WL0..WL15, the replica wordline RWL and EQV.
* Cross-coupled HV shifter with weak keepers and self-timed pull-up boosts:
*   A = drain of NA (gate IN),  B = drain of NB (gate INB); A high / B low while IN is low.
*   Weak keepers PA (gate B), PB (gate A) are the only devices that fight a pull-down: design
*   review R1 asks NMOS (Vgs = VARY) / PMOS (Vgs = VPP) >= 15x at sf, -40 C, VARY 1.08, VPP 3.6.
*   Speed comes from a boost pair on each side: PBB (gate A) in series with PBE (gate A3) pulls B
*   up hard once A has fallen, and is switched off three stages later, so in the held state the
*   next pull-down of B fights only PB. The A side is the mirror image (PAB gate B, PAE gate B3).
*   No static path exists in either state.
*   OUT = buffer of B: B -> IB1 -> B1 -> output inverter -> OUT.
* DC check (mos_sf, -40 C, VARY 1.08 V, VPP 3.6 V, both drains at VPP/2): NA W 6 L 0.45 sinks
* 194 uA at Vgs = 1.08 V; PA W 0.3 L 4 sources 11.7 uA at Vgs = -3.6 V: ratio 16.5x
* (26.5x with the drains at 2.7 V, where PB starts to turn on). W 5 gave only 14.4x.
* Every HV device whose gate swings to VPP has L >= 0.6 um; NA/NB gates see VARY only (L 0.45).
.subckt gelram_wldrv IN OUT VARY VPP VSS
* input inverter on VARY: drives only the NB gate (~12 fF); minimum LV sizes, P 2x N for balance
XI0P INB IN VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XI0N INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* pull-downs: HV NMOS at Vgs = VARY (~32 uA/um at sf -40 C); W 6 for >= 15x against PA/PB
XNA A IN VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
XNB B INB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* weak keepers: W 0.3 L 4, 11.7 uA at sf -40 C, Vgs = -3.6 V; they only hold the high node
XPA A B VPP VPP sg13_hv_pmos w=0.3u l=4u ng=1 m=1
XPB B A VPP VPP sg13_hv_pmos w=0.3u l=4u ng=1 m=1
* boosts: two W 2 L 0.6 in series (~100 uA at ss -40 C, VPP 3.0) raise the ~20 fF node past
* IB1's trip in ~0.3 ns. The B boost is armed by A3 = A inverted three times: low while A is high
* (IN low), high three stages after A falls, so it can act only in the flip that raises B and is
* off before the next pull-down of B (causal, not a race). The A boost is armed by B3 likewise.
XPAE AM B3 VPP VPP sg13_hv_pmos w=2u l=0.6u ng=1 m=1
XPAB A B AM VPP sg13_hv_pmos w=2u l=0.6u ng=1 m=1
XPBE BM A3 VPP VPP sg13_hv_pmos w=2u l=0.6u ng=1 m=1
XPBB B A BM VPP sg13_hv_pmos w=2u l=0.6u ng=1 m=1
* arming chains, three HV inverters each (gates reach VPP: L >= 0.6). L 1 on the chain devices
* stretches each boost window to ~0.6 ns at ss; W 0.3 keeps their load and leakage small.
XIA1P A1 A VPP VPP sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XIA1N A1 A VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XIA2P A2 A1 VPP VPP sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XIA2N A2 A1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XIA3P A3 A2 VPP VPP sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XIA3N A3 A2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
* B1 is also the output inverter's gate (~12 fF): P 1.2, N 0.6 at L 0.6
XIB1P B1 B VPP VPP sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XIB1N B1 B VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XIB2P B2 B1 VPP VPP sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XIB2N B2 B1 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XIB3P B3 B2 VPP VPP sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XIB3N B3 B2 VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
* output inverter: a wordline is ~70 fF (16 gates W 0.3 L 2 + 20 fF), EQV ~110 fF. The first-cut
* P 2/0.6, N 1/0.6 met the targets with 0.2 ns to spare at ss; P 3/0.6, N 1.5/0.6 leave room for a
* cell L of 4 um (ss -40 C, VPP 3.0: 1.21/1.08 ns rise/fall at cell L 2, 1.34/1.19 ns at L 4).
XOP OUT B1 VPP VPP sg13_hv_pmos w=3u l=0.6u ng=1 m=1
XON OUT B1 VSS VSS sg13_hv_nmos w=1.5u l=0.6u ng=1 m=1
.ends gelram_wldrv
