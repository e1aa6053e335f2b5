* gelram_column: one folded column, the core that stage 2 draws.
* 8 true cells on BL (even rows) and 8 anti cells on BLB (odd rows), so each wordline opens one cell
* on one line of the pair and the other line stays at VBLEQ as the reference (folded sensing).
* EQ gates the equalizer; EQB, its complement (revision 3), the equalizer's compensation devices.
* Its wire loads come from the extraction of the drawn column (stage 1 estimated them in a separate
* leaf, gelram_colwire, which left the bank with the layout: design review R3).
* Drawn by layout/column.py (make layout). Its four leaves are included here, so that the layout's match
* (signoff/column.toml) finds them beside this file.
.include gelram_cell.sp
.include gelram_eq.sp
.include gelram_sa.sp
.include gelram_colsw.sp
.subckt gelram_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ EQ EQB VBLEQ SAN SAP CSL LIO LIOB VSS
XC0 BL WL0 VSS gelram_cell   ; row 0, true cell
XC1 BLB WL1 VSS gelram_cell   ; row 1, anti cell
XC2 BL WL2 VSS gelram_cell   ; row 2, true cell
XC3 BLB WL3 VSS gelram_cell   ; row 3, anti cell
XC4 BL WL4 VSS gelram_cell   ; row 4, true cell
XC5 BLB WL5 VSS gelram_cell   ; row 5, anti cell
XC6 BL WL6 VSS gelram_cell   ; row 6, true cell
XC7 BLB WL7 VSS gelram_cell   ; row 7, anti cell
XC8 BL WL8 VSS gelram_cell   ; row 8, true cell
XC9 BLB WL9 VSS gelram_cell   ; row 9, anti cell
XC10 BL WL10 VSS gelram_cell   ; row 10, true cell
XC11 BLB WL11 VSS gelram_cell   ; row 11, anti cell
XC12 BL WL12 VSS gelram_cell   ; row 12, true cell
XC13 BLB WL13 VSS gelram_cell   ; row 13, anti cell
XC14 BL WL14 VSS gelram_cell   ; row 14, true cell
XC15 BLB WL15 VSS gelram_cell   ; row 15, anti cell
XEQ BL BLB EQ EQB VBLEQ VSS gelram_eq
XSA BL BLB SAN SAP VSS gelram_sa
XSW BL BLB LIO LIOB CSL VSS gelram_colsw
.ends gelram_column
