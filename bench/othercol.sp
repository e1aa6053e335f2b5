* othercol: the load of one more column of the bank beside the drawn column(s) in bench/column.sp
* and model/share.sp: schematic leaves (gelram_cell, gelram_eq, gelram_sa, which the including
* deck brings in) with the drawn column's extracted bit-line wire (parasitics c, 2026-12-24:
* BL 11.6 fF, BLB 11.4 fF). A cell on WL0 (bit line) and on WL1 (complement), the equalizer and the
* latch, so that the wordlines, EQ, EQB (revision 3), SAN and SAP carry the bank's load.
.subckt othercol wl0 wl1 eql eqlb vbleq san sap
XA bl wl0 0 gelram_cell
XB blb wl1 0 gelram_cell
XE bl blb eql eqlb vbleq 0 gelram_eq
XS bl blb san sap 0 gelram_sa
CB bl 0 11.6f
CBB blb 0 11.4f
.ends othercol
