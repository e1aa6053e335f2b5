* gelram_colwire: estimated wire capacitance of one folded column, placed beside each
* gelram_column (bank and share bench) until the column is drawn and extracted (design review R3).
* Estimates for a cap_cmim cell pitch of about 7 um: BL and BLB each run the 16 rows plus the
* equalizer, latch and switches, ~130 um of Metal2 at ~0.1 fF/um to ground plus neighbours, and
* couple to each other side by side; each wordline crosses the column's ~14 um width in Metal1/Poly.
.subckt gelram_colwire BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS
CBL BL VSS 13f     ; 130 um of bitline to ground and neighbouring columns
CBLB BLB VSS 13f
CBB BL BLB 2f      ; side-by-side coupling of the pair
CW0 WL0 VSS 1.5f  ; WL0 across this column
CW1 WL1 VSS 1.5f  ; WL1 across this column
CW2 WL2 VSS 1.5f  ; WL2 across this column
CW3 WL3 VSS 1.5f  ; WL3 across this column
CW4 WL4 VSS 1.5f  ; WL4 across this column
CW5 WL5 VSS 1.5f  ; WL5 across this column
CW6 WL6 VSS 1.5f  ; WL6 across this column
CW7 WL7 VSS 1.5f  ; WL7 across this column
CW8 WL8 VSS 1.5f  ; WL8 across this column
CW9 WL9 VSS 1.5f  ; WL9 across this column
CW10 WL10 VSS 1.5f  ; WL10 across this column
CW11 WL11 VSS 1.5f  ; WL11 across this column
CW12 WL12 VSS 1.5f  ; WL12 across this column
CW13 WL13 VSS 1.5f  ; WL13 across this column
CW14 WL14 VSS 1.5f  ; WL14 across this column
CW15 WL15 VSS 1.5f  ; WL15 across this column
.ends gelram_colwire
