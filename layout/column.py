# GELRAM folded column (gelram_column, spice/gelram_column.sp), drawn with gdstk.
# Usage: python3 layout/column.py PCELLS.gds OUT.gds  (make layout: layout/pcells.py writes PCELLS.gds,
# the kit's PCells called once per device variant; this script places and wires them).
#
# Plan (x across, y up; um). Column 14.88 wide; the pair's axis at XC. Left half mirrored to the right.
#   array: 8 physical rows on the MIM pitch (6 x 6 um cap_cmim; its Metal5 plate, 7.2 um, is the storage
#     node, so plates sit 0.24 apart: pitch 7.44). Row k holds WL2k's true cell (left, on BL) and WL2k+1's
#     anti cell (right, on BLB). Access device (sg13_hv_nmos W 0.3 L 2) vertical under its plate; its gate
#     contacted by its Metal1 wordline, which runs across over the gate (design review S7). One TopMetal1
#     sheet (VSS) is every capacitor's top plate. A substrate tie a row on the axis, up to a Metal4 VSS spine.
#   below, from the array down: eq (short on the axis, precharge devices outside BL/BLB, compensation
#     devices on EQB under BL/BLB below the short), latch NMOS pair,
#     latch PMOS pair in one n-well on SAP (its own tie; no VARY well here), column switches, LIO/LIOB.
#   layers: M1 wordlines, EQ, CSL and local wiring; M2 BL/BLB; M3 VBLEQ EQB SAN SAP LIO LIOB buses across;
#     M4 VSS spine on the axis; M5 storage plates; TopMetal1 VSS plate.
import datetime
import sys
import gdstk

L = dict(activ=1, poly=5, cont=6, m1=8, v1=19, m2=10, v2=29, m3=30, v3=49, m4=50, v4=66, m5=67,
         tv1=125, tm1=126, nwell=31)
W, XC, PITCH = 14.88, 7.44, 7.44
C0, P0, N0, E0 = 1.8, 4.0, 6.4, 10.4        # bottoms of colsw, PMOS, NMOS, eq short (LIOB at 0)
Y0 = 13.0                                   # array bottom
YTOP = Y0 + 8 * PITCH
XBL = 4.59                                  # BL centre (BLB mirrored)

lib = gdstk.Library("gelram", unit=1e-6, precision=1e-9)
pc = {}
for c in gdstk.read_gds(sys.argv[1]).cells:    # kit cells, less their labels and pin shapes
    c.remove(*c.labels)
    c.remove(*[p for p in c.polygons if p.datatype != 0])
    pc[c.name] = c
    lib.add(c)
top = lib.new_cell("gelram_column")


def mx(x):
    return 2 * XC - x


def box(layer, x0, y0, x1, y1, both=True, right=False):
    """A rectangle, and its mirror about the axis when both (only the mirror if right)."""
    for m in ((False, True) if both else ((True,) if right else (False,))):
        a, b = (mx(x1), mx(x0)) if m else (x0, x1)
        top.add(gdstk.rectangle((round(a, 3), round(y0, 3)), (round(b, 3), round(y1, 3)), layer=L[layer]))


def dev(name, x, y, rot=False, both=True):
    """Kit cell with its origin at (x, y), rotated 90 degrees if rot; and its mirror image."""
    top.add(gdstk.Reference(pc[name], (x, y), rotation=1.5707963267948966 if rot else 0))
    if both:
        top.add(gdstk.Reference(pc[name], (mx(x), y), rotation=1.5707963267948966 if rot else 3.141592653589793,
                                x_reflection=True))


def cut(layer, x, y, s=0.19, both=True):
    box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2, both)


def stack(x, y, lo, hi, both=True):
    """Vias from metal lo up to metal hi at (x, y): pads on the metals between, and on Metal1."""
    for n in range(lo, hi):
        cut("v%d" % n, x, y, both=both)
        if n > lo:
            box("m%d" % n, x - 0.2, y - 0.2, x + 0.2, y + 0.2, both)
    if lo == 1:
        box("m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155, both)


def gate_contact(xg, wg, yedge, up, both=True):
    """Poly tab beyond the device end at yedge (PCell poly ends 0.18 past Activ), contact 0.29 past it."""
    s, h = (1 if up else -1), max(wg, 0.3) / 2
    ya, yb = sorted((yedge + s * 0.18, yedge + s * 0.52))
    box("poly", xg - h, ya, xg + h, yb, both)
    cut("cont", xg, yedge + s * 0.37, 0.16, both)


def hline(layer, y0, y1, x0=0.0, x1=W):
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer]))


# ---- array: 8 rows, two cells a row -------------------------------------------------------------
XA = XBL - 0.15                                      # access device Activ left edge (BL over its contacts)
for k in range(8):
    yk = Y0 + k * PITCH
    yd = yk + 1.5                                    # device Activ bottom; Activ 0.3 x 2.68, gate yd + 0.34 .. 2.34
    dev("pc_cmim", 0.72, yk + 0.72)                  # MIM 6 x 6; Metal5 plate 0.12 .. 7.32
    dev("pc_acc", XA + 0.3, yd, rot=True)
    cut("v1", XBL, yd + 0.15)                        # bit-line end onto BL
    box("m1", XBL - 0.155, yd - 0.005, XBL + 0.155, yd + 0.305)
    box("m1", XA - 1.155, yd + 2.375, XA + 0.3, yd + 2.685)   # storage end out to its via stack
    stack(XA - 1.0, yd + 2.53, 1, 5)
    # both Metal1 wordlines over the 2 um gate, centred on it: 0.295 and 0.275 um clear of the ends' pads
    for side, ywl in ((0, yk + 2.1), (1, yk + 3.3)):  # WL2k gates the left cell, WL2k+1 the right one
        hline("m1", ywl, ywl + 0.3)
        box("poly", XA + 0.48, ywl, XA + 0.675, ywl + 0.3, both=False, right=side)   # tab past Activ
        box("cont", XA + 0.445, ywl + 0.07, XA + 0.605, ywl + 0.23, both=False, right=side)
        top.add(gdstk.Label("WL%d" % (2 * k + side), (0.3, ywl + 0.15), layer=L["m1"], texttype=2))
        top.add(gdstk.rectangle((0.0, ywl), (0.6, ywl + 0.3), layer=L["m1"], datatype=2))
    dev("pc_ptap", XC - 0.39, yk + 4.35, both=False)  # substrate tie to the VSS spine
    stack(XC, yk + 4.74, 1, 4, both=False)
# top plates: one TopMetal1 sheet, taken down to the spine above the array
top.add(gdstk.rectangle((1.2, Y0 + 1.2), (W - 1.2, YTOP + 1.5), layer=L["tm1"]))
top.add(gdstk.rectangle((1.2, YTOP + 0.12), (W - 1.2, YTOP + 1.62), layer=L["m5"]))
for x in (2.5, 4.5, XC, mx(4.5), mx(2.5)):
    top.add(gdstk.rectangle((x - 0.21, YTOP + 0.54), (x + 0.21, YTOP + 0.96), layer=L["tv1"]))
for y in (YTOP + 0.5, YTOP + 1.0):
    cut("v4", XC, y, both=False)
box("m4", XC - 0.3, C0 - 0.06, XC + 0.3, YTOP + 1.3, both=False)   # VSS spine
box("m2", XBL - 0.12, C0, XBL + 0.12, Y0 + 7 * PITCH + 1.85)       # BL and BLB

# ---- eq: short BL-BLB on the axis, precharge to VBLEQ outside the pair, all gated by EQ on Metal1 -------
dev("pc_eqs", XC - 0.405, E0 + 1.0, both=False)                    # W 2 from E0 + 1: its gate tab at E0 + 3
box("m1", XBL - 0.155, E0 + 1.845, XC - 0.175, E0 + 2.155)        # short's ends to BL / BLB
cut("v1", XBL, E0 + 2.0)
dev("pc_n05", 2.9, E0 + 2.5)                                        # precharge: 3.48-3.64 BL side
box("m1", 3.48, E0 + 2.595, XBL + 0.155, E0 + 2.905)
cut("v1", XBL, E0 + 2.75)
stack(3.05, E0 + 2.75, 1, 3)                                        # VBLEQ side up to its bus
hline("m3", E0 + 2.5, E0 + 3.0)
for xg, wg, both in ((XC, 0.13, False), (3.305, 0.13, True)):
    gate_contact(xg, wg, E0 + 3.0, True, both)
hline("m1", E0 + 3.22, E0 + 3.52)                                   # EQ
# compensation on EQB (revision 3): W 1 beside each line, below the short; drain and source joined over
# the gate onto BL / BLB; gate contacted from the top and taken up to EQB on Metal3, which runs across
# between them and the short's strap. Every shape near EQB is one of a mirrored pair, so EQB couples
# alike to BL and BLB: a first draw with EQB on Metal1 just above the latch's gate strap (a BLB net)
# coupled 1.14 fF to BLB against 0.26 fF to BL, and one with its gate pads there 0.36 against 0.22 fF
YD = E0                                                              # Activ 10.40 .. 11.40
dev("pc_eqd", XBL + 0.295, YD)                                       # gate at XBL + 0.7
box("m1", XBL - 0.155, YD, XBL + 1.035, YD + 1.0)                   # both ends joined over the gate
cut("v1", XBL, YD + 0.5)
gate_contact(XBL + 0.7, 0.13, YD + 1.0, True)
stack(XBL + 0.7, YD + 1.37, 1, 3)
hline("m3", YD + 1.17, YD + 1.57)                                   # EQB

# ---- latch NMOS pair (W 3 L 0.5), mirrored: drains under BL/BLB, sources (SAN) inward ------------------
dev("pc_san", XBL - 0.15, N0)
cut("v1", XBL, N0 + 1.5)
box("m1", XBL - 0.155, N0 + 1.345, XBL + 0.155, N0 + 1.655)
box("m1", XBL + 0.8, N0 + 1.35, mx(XBL + 0.8), N0 + 1.65, both=False)   # SAN strap
stack(XC, N0 + 1.5, 1, 3, both=False)
hline("m3", N0 + 1.3, N0 + 1.7)                                     # SAN
gate_contact(XBL + 0.44, 0.5, N0 + 3.0, True, both=False)           # left gate (BLB) from the top
box("m1", XBL + 0.29, N0 + 3.22, mx(XBL) + 0.155, N0 + 3.52, both=False)
cut("v1", mx(XBL), N0 + 3.37, both=False)
gate_contact(mx(XBL + 0.44), 0.5, N0, False, both=False)            # right gate (BL) from below
box("m1", XBL - 0.155, N0 - 0.52, mx(XBL + 0.44) + 0.15, N0 - 0.22, both=False)
cut("v1", XBL, N0 - 0.37, both=False)
dev("pc_ptap", XC - 0.39, N0 + 0.2, both=False)
stack(XC, N0 + 0.59, 1, 4, both=False)

# ---- latch PMOS pair (W 1 L 1), same plan, in one n-well on SAP with its tie between the sources --------
dev("pc_sap", XBL - 0.15, P0)
cut("v1", XBL, P0 + 0.5)
box("m1", XBL - 0.155, P0 + 0.345, XBL + 0.155, P0 + 0.655)
dev("pc_ntap", XC - 0.5, P0, both=False)
box("m1", XBL + 1.3, P0 + 0.35, mx(XBL + 1.3), P0 + 0.65, both=False)   # SAP strap through the tie
stack(XC, P0 + 0.5, 1, 3, both=False)
hline("m3", P0 + 0.3, P0 + 0.7)                                     # SAP
box("nwell", XBL - 0.46, P0 - 0.31, mx(XBL - 0.46), P0 + 1.31, both=False)
gate_contact(XBL + 0.69, 1.0, P0 + 1.0, True, both=False)           # left gate (BLB) from the top
box("m1", XBL + 0.54, P0 + 1.22, mx(XBL) + 0.155, P0 + 1.52, both=False)
cut("v1", mx(XBL), P0 + 1.37, both=False)
gate_contact(mx(XBL + 0.69), 1.0, P0, False, both=False)            # right gate (BL) from below
box("m1", XBL - 0.155, P0 - 0.52, mx(XBL + 0.69) + 0.15, P0 - 0.22, both=False)
cut("v1", XBL, P0 - 0.37, both=False)

# ---- column switches (W 0.5 L 0.13): BL to LIO, BLB to LIOB, gated by CSL on Metal1 --------------------
dev("pc_n05", XBL - 0.66, C0)
cut("v1", XBL, C0 + 0.25)
box("m1", XBL - 0.155, C0 + 0.095, XBL + 0.155, C0 + 0.405)
box("m1", XBL - 1.155, C0 + 0.095, XBL - 0.43, C0 + 0.405)          # LIO end out to its via
cut("v1", XBL - 1.0, C0 + 0.25)
box("m2", XBL - 1.2, C0 - 1.0, XBL - 0.8, C0 + 0.45, both=False)
cut("v2", XBL - 1.0, C0 - 0.8, both=False)
box("m2", mx(XBL - 0.8), C0 - 1.8, mx(XBL - 1.2), C0 + 0.45, both=False)
cut("v2", mx(XBL - 1.0), C0 - 1.6, both=False)
hline("m3", C0 - 1.0, C0 - 0.6)                                     # LIO
hline("m3", C0 - 1.8, C0 - 1.4)                                     # LIOB
gate_contact(XBL - 0.255, 0.13, C0 + 0.5, True)
hline("m1", C0 + 0.72, C0 + 1.02)                                   # CSL
dev("pc_ptap", XC - 0.39, C0 - 0.25, both=False)
stack(XC, C0 + 0.14, 1, 4, both=False)

# ---- ports, labelled on their metal in the top cell -----------------------------------------------------
for name, layer, x, y in (("BL", "m2", XBL, C0 + 1.5), ("BLB", "m2", mx(XBL), C0 + 1.5),
                          ("EQ", "m1", 0.3, E0 + 3.37), ("EQB", "m3", 0.3, YD + 1.37),
                          ("CSL", "m1", 0.3, C0 + 0.87),
                          ("VBLEQ", "m3", 0.3, E0 + 2.75), ("SAN", "m3", 0.3, N0 + 1.5),
                          ("SAP", "m3", 0.3, P0 + 0.5), ("LIO", "m3", 0.3, C0 - 0.8),
                          ("LIOB", "m3", 0.3, C0 - 1.6), ("VSS", "m4", XC, C0 + 1.5)):
    top.add(gdstk.Label(name, (x, y), layer=L[layer], texttype=2))
    top.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=L[layer], datatype=2))

lib.write_gds(sys.argv[2], timestamp=datetime.datetime(2026, 1, 1))   # the same bytes each build
