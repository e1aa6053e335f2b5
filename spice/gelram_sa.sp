* gelram_sa: cross-coupled latch sense amplifier of one folded column.
* The NMOS pair fires first on SAN (falling to VSS), the PMOS pair then restores the high side on SAP
* (rising to VARY). Matched devices are single instances, never m > 1 (one mismatch draw each).
* The PMOS n-well is tied to SAP: the block has no VARY port, SAP is never below a bitline, and
* SAP = VBLEQ during equalize, so the well is never forward-biased.
.subckt gelram_sa BL BLB SAN SAP VSS
* NMOS pair W 3 L 0.5: sigma(Vt) ~ 3.9 mV*um / sqrt(1.5 um2) = 3.2 mV each, 4.5 mV for the pair;
* the long-ish L also keeps the latch gain high at the 0.54 V common mode (target offset <= 6 mV).
XMN1 BL BLB SAN VSS sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XMN2 BLB BL SAN VSS sg13_lv_nmos w=3u l=0.5u ng=1 m=1
* PMOS pair W 1 L 1: weak on purpose (design review R7): a write through the W 0.5 L 0.13 column switch
* (W/L 3.8, >= 1.5x this pair's W/L of 1.0) must overpower it at sf, -40 C; 1 um2 gives
* sigma(Vt) ~ 3.9 mV, about 1.5 mV of input-referred offset at the moment the NMOS pair decides.
XMP1 BL BLB SAP SAP sg13_lv_pmos w=1u l=1u ng=1 m=1
XMP2 BLB BL SAP SAP sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends gelram_sa
