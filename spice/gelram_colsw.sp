* gelram_colsw: column switches joining one folded bitline pair to its local I/O pair.
.subckt gelram_colsw BL BLB LIO LIOB CSL VSS
* W 0.5 L 0.13 (W/L 3.8): on read, weaker than the latch NMOS (W/L 6), so a precharged-high LIO
* cannot flip a latched column; on write, W/L >= 1.5x the latch PMOS's W/L of 1.0 so that the write
* driver wins at sf, -40 C (design review R7). CSL swings 0 to VARY.
XM1 BL CSL LIO VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 BLB CSL LIOB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends gelram_colsw
