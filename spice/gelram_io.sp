* gelram_io: one bit of the column data path, four in the bank.
* LIO/LIOB are precharged high while LPRE_N is low. On write (WE high) one line is pulled low and,
* through the selected column switch, flips that column's latch. On read, the latch's low side pulls
* its LIO line low and an SR latch holds the bit for the sequencer. Data is XORed with RA0 both ways,
* so a logical 1 is a charged cell in true (even, cell on BL) and anti (odd, cell on BLB) rows alike.
* Logic gates: minimum-ish LV devices (NMOS 0.5/0.13, PMOS 0.5/0.13) since they switch once a command
* and leak in standby; the 2-input NANDs are written out flat.
.subckt gelram_io LIO LIOB LPRE_N WE DW DR RA0 VARY VSS
* precharge and equalize: W 1 L 0.13 restores ~20 fF of LIO (4 switch drains + wire) within ~1 ns
XPP1 LIO LPRE_N VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPP2 LIOB LPRE_N VARY VARY sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XPPE LIO LPRE_N LIOB VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* physical write data DP = DW xor RA0: DP = 1 means BL high (pull LIOB low)
* w1: w1y = NAND(DW, RA0)
XPw1a w1y DW VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPw1b w1y RA0 VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNw1a w1y DW w1_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNw1b w1_s RA0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* w2: w2y = NAND(DW, w1y)
XPw2a w2y DW VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPw2b w2y w1y VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNw2a w2y DW w2_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNw2b w2_s w1y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* w3: w3y = NAND(RA0, w1y)
XPw3a w3y RA0 VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPw3b w3y w1y VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNw3a w3y RA0 w3_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNw3b w3_s w1y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* w4: DP = NAND(w2y, w3y)
XPw4a DP w2y VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPw4b DP w3y VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNw4a DP w2y w4_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNw4b w4_s w3y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* DPB = not DP
XPWI DPB DP VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNWI DPB DP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* write pull-downs, two W 2 L 0.13 NMOS in series (~1 kohm each at tt): through the W 0.5 column
* switch they beat the latch's W 1 L 1 PMOS by > 3x at sf, -40 C (design review R7)
XNW1 LIOB WE wd1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XNW2 wd1 DP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XNW3 LIO WE wd0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XNW4 wd0 DPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* read SR latch on the precharged-high pair: LIOB low sets Q (BL high), LIO low resets it;
* both high (precharge) holds the last bit until the next read
* r1: Q = NAND(LIOB, QB)
XPr1a Q LIOB VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPr1b Q QB VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNr1a Q LIOB r1_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNr1b r1_s QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* r2: QB = NAND(LIO, Q)
XPr2a QB LIO VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPr2b QB Q VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNr2a QB LIO r2_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNr2b r2_s Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* DR = Q xor RA0 (logical data out)
* x1: x1y = NAND(Q, RA0)
XPx1a x1y Q VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPx1b x1y RA0 VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNx1a x1y Q x1_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNx1b x1_s RA0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* x2: x2y = NAND(Q, x1y)
XPx2a x2y Q VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPx2b x2y x1y VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNx2a x2y Q x2_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNx2b x2_s x1y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* x3: x3y = NAND(RA0, x1y)
XPx3a x3y RA0 VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPx3b x3y x1y VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNx3a x3y RA0 x3_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNx3b x3_s x1y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* x4: DR = NAND(x2y, x3y)
XPx4a DR x2y VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPx4b DR x3y VARY VARY sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XNx4a DR x2y x4_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNx4b x4_s x3y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends gelram_io
