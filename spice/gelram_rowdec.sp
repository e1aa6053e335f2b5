* gelram_rowdec: row address latches, 2-to-4 predecoders and 16 NAND2 + inverter row selects
*
* Static CMOS on VARY, LV devices only. SEL<i> is high for row i = 8*RA3 + 4*RA2 + 2*RA1 + RA0
* while WLEN is high; every SEL is low while WLEN is low.
* Latches: RA0..RA3 pass while WLEN is low and are held while WLEN is high, so an address change
* (or a sequencer reset) during an activate cannot move the open row; the bank keeps WLEN high
* until it has restored. RA0L = latched RA0 (latch 0 output, named by the port), to the four io
* blocks (data XOR RA0).
* Predecode: low group (RA1L, RA0L) in NAND3 with WLEN (the gating), high group (RA3L, RA2L) in
* NAND2; each followed by an inverter, giving active-high PL0..PL3 and PH0..PH3.
* Rows: SEL<4k+j> = PH<k> AND PL<j> (NAND2 + inverter).
* Sizes: every gate minimum-ish (NMOS W 0.3 L 0.13, PMOS W 0.3-0.6 L 0.13): the block is idle in
* standby and its leakage scales with total width; only the final SEL inverter is wider, to drive
* a gelram_wldrv input (HV NMOS W 5 L 0.45, ~10 fF) plus ~5 fF of wire in ~0.1 ns.
.subckt gelram_rowdec RA0 RA1 RA2 RA3 WLEN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9
+ SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 RA0L VARY VSS
* WLEN buffer: EN_N / EN for the 8 latch transmission gates and the 4 NAND3 (~12 gate loads)
XENIP EN_N WLEN VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XENIN EN_N WLEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XENBP EN EN_N VARY VARY sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XENBN EN EN_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* latch 0: TG in (on while WLEN low), inverter X->QB, inverter QB->Q, TG back Q->X (on while
* WLEN high). Minimum TGs; the Q inverter P 0.6 drives two NAND inputs and the feedback.
XL0TNN X0 EN_N RA0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL0TNP X0 EN RA0 VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL0I1P Q0B X0 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL0I1N Q0B X0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL0I2P RA0L Q0B VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL0I2N RA0L Q0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL0TFN X0 EN RA0L VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL0TFP X0 EN_N RA0L VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* latch 1
XL1TNN X1 EN_N RA1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL1TNP X1 EN RA1 VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL1I1P Q1B X1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL1I1N Q1B X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL1I2P Q1 Q1B VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL1I2N Q1 Q1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL1TFN X1 EN Q1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL1TFP X1 EN_N Q1 VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* latch 2
XL2TNN X2 EN_N RA2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL2TNP X2 EN RA2 VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL2I1P Q2B X2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL2I1N Q2B X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL2I2P Q2 Q2B VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL2I2N Q2 Q2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL2TFN X2 EN Q2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL2TFP X2 EN_N Q2 VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* latch 3
XL3TNN X3 EN_N RA3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL3TNP X3 EN RA3 VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL3I1P Q3B X3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL3I1N Q3B X3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL3I2P Q3 Q3B VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL3I2N Q3 Q3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL3TFN X3 EN Q3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL3TFP X3 EN_N Q3 VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* low predecoder: PL<j> = EN & (RA1L,RA0L) == j. NAND3 (stack of 3 NMOS W 0.45 keeps the fall
* near a NAND2's) + inverter P 0.6 N 0.3; each PL drives four row NAND2s
XPL0P1 PLN0 EN VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL0P2 PLN0 Q0B VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL0P3 PLN0 Q1B VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL0N1 PLN0 EN PL0M1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL0N2 PL0M1 Q0B PL0M2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL0N3 PL0M2 Q1B VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL0IP PL0 PLN0 VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPL0IN PL0 PLN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPL1P1 PLN1 EN VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL1P2 PLN1 RA0L VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL1P3 PLN1 Q1B VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL1N1 PLN1 EN PL1M1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL1N2 PL1M1 RA0L PL1M2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL1N3 PL1M2 Q1B VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL1IP PL1 PLN1 VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPL1IN PL1 PLN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPL2P1 PLN2 EN VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL2P2 PLN2 Q0B VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL2P3 PLN2 Q1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL2N1 PLN2 EN PL2M1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL2N2 PL2M1 Q0B PL2M2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL2N3 PL2M2 Q1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL2IP PL2 PLN2 VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPL2IN PL2 PLN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPL3P1 PLN3 EN VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL3P2 PLN3 RA0L VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL3P3 PLN3 Q1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPL3N1 PLN3 EN PL3M1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL3N2 PL3M1 RA0L PL3M2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL3N3 PL3M2 Q1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XPL3IP PL3 PLN3 VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPL3IN PL3 PLN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* high predecoder: PH<k> = (RA3L,RA2L) == k. NAND2 (NMOS W 0.3) + inverter P 0.6 N 0.3
XPH0P1 PHN0 Q2B VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPH0P2 PHN0 Q3B VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPH0N1 PHN0 Q2B PH0M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH0N2 PH0M Q3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH0IP PH0 PHN0 VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPH0IN PH0 PHN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH1P1 PHN1 Q2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPH1P2 PHN1 Q3B VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPH1N1 PHN1 Q2 PH1M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH1N2 PH1M Q3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH1IP PH1 PHN1 VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPH1IN PH1 PHN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH2P1 PHN2 Q2B VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPH2P2 PHN2 Q3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPH2N1 PHN2 Q2B PH2M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH2N2 PH2M Q3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH2IP PH2 PHN2 VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPH2IN PH2 PHN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH3P1 PHN3 Q2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPH3P2 PHN3 Q3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPH3N1 PHN3 Q2 PH3M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH3N2 PH3M Q3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPH3IP PH3 PHN3 VARY VARY sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XPH3IN PH3 PHN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* rows: SEL<4k+j> = PH<k> & PL<j>; NAND2 (P 0.3, N 0.3 stacked) + inverter P 1.0 N 0.5 that
* drives one wldrv input
XR0P1 SN0 PL0 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR0P2 SN0 PH0 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR0N1 SN0 PL0 R0M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR0N2 R0M PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR0IP SEL0 SN0 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR0IN SEL0 SN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR1P1 SN1 PL1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR1P2 SN1 PH0 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR1N1 SN1 PL1 R1M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR1N2 R1M PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR1IP SEL1 SN1 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR1IN SEL1 SN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR2P1 SN2 PL2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR2P2 SN2 PH0 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR2N1 SN2 PL2 R2M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR2N2 R2M PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR2IP SEL2 SN2 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR2IN SEL2 SN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR3P1 SN3 PL3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR3P2 SN3 PH0 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR3N1 SN3 PL3 R3M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR3N2 R3M PH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR3IP SEL3 SN3 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR3IN SEL3 SN3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR4P1 SN4 PL0 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR4P2 SN4 PH1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR4N1 SN4 PL0 R4M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR4N2 R4M PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR4IP SEL4 SN4 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR4IN SEL4 SN4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR5P1 SN5 PL1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR5P2 SN5 PH1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR5N1 SN5 PL1 R5M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR5N2 R5M PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR5IP SEL5 SN5 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR5IN SEL5 SN5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR6P1 SN6 PL2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR6P2 SN6 PH1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR6N1 SN6 PL2 R6M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR6N2 R6M PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR6IP SEL6 SN6 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR6IN SEL6 SN6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR7P1 SN7 PL3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR7P2 SN7 PH1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR7N1 SN7 PL3 R7M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR7N2 R7M PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR7IP SEL7 SN7 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR7IN SEL7 SN7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR8P1 SN8 PL0 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR8P2 SN8 PH2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR8N1 SN8 PL0 R8M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR8N2 R8M PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR8IP SEL8 SN8 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR8IN SEL8 SN8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR9P1 SN9 PL1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR9P2 SN9 PH2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR9N1 SN9 PL1 R9M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR9N2 R9M PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR9IP SEL9 SN9 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR9IN SEL9 SN9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR10P1 SN10 PL2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR10P2 SN10 PH2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR10N1 SN10 PL2 R10M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR10N2 R10M PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR10IP SEL10 SN10 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR10IN SEL10 SN10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR11P1 SN11 PL3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR11P2 SN11 PH2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR11N1 SN11 PL3 R11M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR11N2 R11M PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR11IP SEL11 SN11 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR11IN SEL11 SN11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR12P1 SN12 PL0 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR12P2 SN12 PH3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR12N1 SN12 PL0 R12M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR12N2 R12M PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR12IP SEL12 SN12 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR12IN SEL12 SN12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR13P1 SN13 PL1 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR13P2 SN13 PH3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR13N1 SN13 PL1 R13M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR13N2 R13M PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR13IP SEL13 SN13 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR13IN SEL13 SN13 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR14P1 SN14 PL2 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR14P2 SN14 PH3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR14N1 SN14 PL2 R14M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR14N2 R14M PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR14IP SEL14 SN14 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR14IN SEL14 SN14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR15P1 SN15 PL3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR15P2 SN15 PH3 VARY VARY sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XR15N1 SN15 PL3 R15M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR15N2 R15M PH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR15IP SEL15 SN15 VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR15IN SEL15 SN15 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends gelram_rowdec
