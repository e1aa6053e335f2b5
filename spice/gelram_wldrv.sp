* gelram_wldrv: VARY-to-VPP wordline driver, non-inverting (OUT = 0 / VPP follows IN = 0 / VARY)
*
* One cell a wordline (WL0..WL15). Stage 4 (issue 11): a half-latch shifter whose release side
* is pulsed, sized for charge (revision 2's goal: at most 60 fC from VPP a flip pair beyond the load).
*   A = drain of NA (gate INN = IN through two VARY inverters); OUT = NOT A (output inverter OP/ON).
*   A and the output form the latch: A's keeper (PAL, a long PMOS with its gate at VSS, under the
*   minimum switch PA whose gate is OUT) holds A high only while OUT is low. NA holds A low
*   statically while IN is high. So the wordline rises as in any shifter: NA against the keeper.
*   The wordline falls through a pulse instead of a second latch side. P (VARY domain) is high only
*   from IN's fall until A is up: its pull-up is PP1 (gate IN) in series with NP2 (HV NMOS, gate
*   OUT, cut once the wordline is down), its pull-downs PN1 (gate IN) and PN2 (HV NMOS, gate A).
*   P drives NB, which pulls B low; B is the gate of the single boost PAB that raises A. When A
*   rises PN2 ends the pulse, B floats low while A finishes, and B's keeper PBL (always on, gate
*   at VARY) brings B back to VPP within 3.5-13.4 ns, long before the next activate (tRP is 40 ns).
*   NB is never on in a steady state, so the always-on keeper on B has no static path, and B needs
*   no switch, no boost of its own and no arming inverter; A's boost needs no series stop.
*   No static path exists in either state (IN low: P = 0 by PN2, NB and NA off; IN high: P = 0 by
*   PN1, PA off, PAB off with B at VPP).
*   A re-activation before B has recovered would meet PAB still on and wait for PBL to raise B
*   (NA against PAB meanwhile); the sequencer's tRP of 2 cycles keeps it 40 ns away.
* Power-up: with VPP first (inputs and VARY at 0) PBL is fully on, B follows VPP and PAB is off;
*   A follows VPP through PAL and PA (OUT at 0), so OP stays off and the wordline low. With VARY
*   first and IN low, B floats low until VPP passes VARY + |Vtp|, which only turns PAB on (A up).
*   PAL's gate is at VSS, not at VARY, so that A does not float while VPP ramps after VARY (with
*   both keepers gated at VARY the wordline rose to 0.21 V at sf in that order; scratch deck below).
*   Scratch power-up deck (one driver, IN at 0, the shifter bench's load, each supply ramped 0 to
*   full over 10 us, the other after it; tt, sf, fast, 2026-12-25): the wordline stays below 24 mV
*   in both orders and VPP draws at most 0.01 uA (the stage-2 driver: up to 0.63 V and 96 uA per
*   driver at sf, VPP first). In the bank (powerup at sf and fast, both orders, commit 642d734):
*   with VPP first the wordlines stay below 28 mV and VPP draws at most 0.16 uA (stage 3's run:
*   up to 1.14 V and 1.55 mA).
* R1 DC check (mos_sf, -40 C, VARY 1.08 V, VPP 3.6 V, drains at 0.9 / 1.8 / 2.7 V, ngspice op,
*   scratch deck, 2026-12-25):
*   NA W 2 L 0.45 ng 2 at Vgs = 1.08 V sinks 70.5 / 78.9 / 86.5 uA; A's keeper PAL W 0.15 L 8 +
*   PA W 0.15 L 0.6 (both gates at 0) sources 3.74 / 3.61 / 2.44 uA: 18.8 / 21.8 / 35.4x.
*   NB W 1.5 L 0.45 ng 2 sinks 51.6 / 58.1 / 64.0 uA; B's keeper PBL W 0.15 L 5 with its gate at
*   VARY (Vgs = -2.52 V) sources 2.81 / 2.80 / 2.53 uA: 18.4 / 20.7 / 25.3x (R1: >= 15x).
* Charge (signoff sim signoff/gelram.toml shifter --corner tt, commit 642d734, 2026-12-25): q_flip
*   58.8 fC per up-and-down pair beyond the load's (this wordline: 16 cells, 37.1 fF of wire, the
*   detector), against 99.3 fC for the stage-2 driver (boosts on both sides, X arming inverter).
*   Where it goes (scratch split of every device's VPP terminals, shifter load, tt): A's rise
*   through PAB 32.0 fC (OP and ON gates, NA drain, PN2 gate, of which 7.1 flows back to VPP
*   through OP's gate while A rises); OP's own on the rise beyond the load 21.8 fC (OP's gate as A
*   falls, OUT's own drains and the PA and NP2 gates, the crossover of OP and ON); B's fall and its
*   recovery through PBL 8.7 fC (PAB gate, NB drain, NB against PBL while P is high); A's keeper
*   3.3 fC (KA's dip and NA against PAL until OUT is high). From VARY, the driver's inputs
*   included: 36.1 fC a pair (P's pulse, NB's gate, the two inverters; 26.0 before) plus 3.4 fC
*   into IN from the row decoder (6.5 before).
* Same run date and tree, shifter bench, tt / slow / fast / sf / fs: q_flip 58.8 / 50.4 / 69.5 /
*   67.6 / 52.7 fC (stage 2: 99.3 / 79.9 / 128.2 / 109.2 / 87.0); t_rise 0.92 / 1.10 / 0.84 / 0.88 /
*   1.26 ns; t_fall 1.04 / 1.22 / 0.95 / 0.96 / 1.28 ns; OUT's 10-90% edges at most 1.91 ns (e_rise,
*   fs; stage 2: 1.94) and 1.04 ns (e_fall, fs); i_vpp_static at most 0.16 nA (fast); hv_vgs_max
*   3.359 / 3.079 / 3.664 / 3.655 / 3.052 V (stage 2: 3.720 V at sf, 3.687 V at fast).
* Every HV device whose gate swings to VPP has L >= 0.6 um; NA and NB gates see VARY only (L 0.45).
.subckt gelram_wldrv IN OUT VARY VPP VSS
* input path of NA on VARY: the pull-down gate rises fast (strong PMOS) and falls slowly (long
* NMOS): NA is released only slowly, so A is never left undriven at IN's fall while the output
* and B move (a fast release, I1N W 0.3 L 0.13, let A dip below 0: hv_vgs_max 3.81 V at fast)
XI2P INP IN VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XI2N INP IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XI1P INN INP VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XI1N INN INP VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
* the pulse P = NOT IN while the wordline is still up and A still low. NP2 passes VARY with its
* gate at VPP (>= 3.0 V) and cuts P's pull-up once OUT is down (no static path with IN low);
* PN2 (gate A) ends the pulse as A rises and holds P at 0 with IN low. PP1 W 0.3: W 0.6 drew
* 1.1 fC more from VARY for 0.04 ns of t_fall at fs. Minimum HV devices: their gates are on OUT
* and A, where 0.1 um of W costs ~1.5 fC a pair (ON at W 1.1 against 0.8: 4.4 fC).
XPP1 Q IN VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNP2 Q OUT P VSS sg13_hv_nmos w=0.15u l=0.6u ng=1 m=1
XPN1 P IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPN2 P A VSS VSS sg13_hv_nmos w=0.15u l=0.6u ng=1 m=1
* pull-downs: HV NMOS at Vgs = VARY. NA W 2: 21.8x its keeper (R1 >= 15x), t_rise 1.26 ns at fs
* (W 2.5: 0.04 ns less for 1.0 fC more); NB W 1.5: 20.7x B's keeper; B carries only PAB's gate.
* ng 2 shares the drain.
XNA A INN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=1
XNB B P VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=2 m=1
* A's keeper: a long PMOS with a fixed gate (3.6 uA at sf, -40 C, VPP/2; L 8 instead of 5 lets NA
* be W 2) under a minimum switch gated by OUT, so only 0.09 um2 of gate swings (on OUT)
XPAL KA VSS VPP VPP sg13_hv_pmos w=0.15u l=8u ng=1 m=1
XPA A OUT KA VPP sg13_hv_pmos w=0.15u l=0.6u ng=1 m=1
* B's keeper: always on, gate at VARY (2.8 uA at the R1 corner, half of a gate at VSS), so NB can
* be W 1.5 instead of 3 (NB W 3 with the gate at VSS: 4.7 fC more); L 10 drew 1.0 fC more (its
* channel swings with B) and took 21 ns to restore B at fs
XPBL B VARY VPP VPP sg13_hv_pmos w=0.15u l=5u ng=1 m=1
* A's boost: one device, no series stop (B returns high by itself); W 0.5 sets t_fall at fs,
* 1.28 ns (W 0.4: 1.36 ns for 0.6 fC less)
XPAB A B VPP VPP sg13_hv_pmos w=0.5u l=0.6u ng=1 m=1
* output inverter: a wordline is ~80 fF (16 gates W 0.3 L 2 since stage 4's cell, ~100 fF with L 3;
* 37 fF of drawn wire, the detector's gate: the load took 270 fC at tt, 336 fC with L 3, shifter).
* Sized on the L 3 wordline: OP W 1.6 at ng 4 sets e_rise at fs (1.91 ns); ON W 0.8 (W 1.1 before):
* t_fall is set by A's rise through PAB (1.28 ns at fs; 1.22 with W 1.1, which drew 4.4 fC more);
* e_fall 1.04 ns at fs. Into the L 2 wordline: t_rise 1.12 ns and t_fall 1.18 ns at fs (shifter,
* commit e09a5f1, 2026-12-25; doc/failures.md, the cell at L 2 um)
XOP OUT A VPP VPP sg13_hv_pmos w=1.6u l=0.6u ng=4 m=1
XON OUT A VSS VSS sg13_hv_nmos w=0.8u l=0.6u ng=4 m=1
.ends gelram_wldrv
