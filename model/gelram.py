#!/usr/bin/env python3
"""GELRAM model: bit-line signal, sense offset, noise and cell leakage, hence retention.

A command bench of signoff/gelram.toml (bench `model`, cell gelram_column). At the corner signoff
gives, it simulates what it needs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted
column), in $SIGNOFF_DIR, one ngspice run a deck:

  share    the transistor figure: two extracted columns in the bank's place (model/share.sp), a full
           and an empty cell of row 0, signal at ctrl's own SEN; also the precharge's result (the
           pair's levels as the wordline starts) and the wordline's rise
  cmatrix  AC of the extracted column with row 0 open: the 2x2 capacitance matrix of BL and BLB
           (the cell joined), and the storage capacitor Cs (the drawn cap_cmim at this corner)
  kick     the drawn access device and Cs, bit line held: the charge the wordline's rise puts on
           the cell's bit line, and the step its fall leaves on the storage node
  leak     the drawn cell, wordline at 0 V: storage-node current against its voltage, bit line at
           0 V and at VARY, access-device threshold shifted -4 to +4 sigma; and at +3 sigma over
           temperature
  latch    the drawn latch's devices: metastable point, gm of each pair (Pelgrom offset), and
           .noise of one half as an amplifier (no KLU: it breaks .noise)
  latchiv  DC tables: each latch device's current against gate and drain (SAN, SAP as the share
           run has them), and the access device's against storage node and bit line, its gate at
           the wordline's top (the sharing and the latch's conduction before SEN)

The model (equations below, in the order of the datasheet):

  signal   C * dV = q, with C the 2x2 matrix, q = (Cs (Vcell - V0) + Qkick + Cw_BL,WL dVwl,
           Cw_BLB,WL dVwl): the cell's charge, the access device's kick and the wordline wire's
           coupling shared over BL and BLB; signal = dBL - dBLB + the residual split, for a full
           (Vcell = VARY) and an empty (Vcell = 0) cell; the smaller is compared with the share run
  offset   sigma_os^2 = 2 [sVt_n^2 + (Id/gm_n sB_n)^2] + 2 (gm_p/gm_n)^2 [sVt_p^2 + (Id/gm_p sB_p)^2]
           with sVt = A_Vt / sqrt(WL), sB = A_beta / sqrt(WL) from the kit's mismatch parameters
  noise    sigma_n^2 = 2 kT/C_bl (each line sampled as EQ opens) + g^2 kT/Cs (the cell sampled as its
           wordline closes) + 2 S_in gm/(4 C_bl) (each half of the latch, its input-referred
           density over the regeneration bandwidth). An estimate: ngspice has no periodic noise
           analysis, so the latch's time-varying noise is taken at its metastable point.
  margin   M = 4 sigma_os + 4 sigma_n
  retention  a stored 1 from VARY + its wordline-fall step, leaking out through the access device
           (bit line at 0 V, the worst rail) and its junction, a stored 0 from 0 V + its step,
           leaking in from a bit line at VARY; dV/dt = -I(V)/Cs with I at +3 sigma of threshold
           (the worst of 256 cells); retention = the time at which the signal falls to M.

Prints `name = number` lines; exits non-zero if any simulation or measure fails. Writes, for the
datasheet's curves (model/plots.py), retention_temp.csv, bits_lost.csv and misread.csv in $SIGNOFF_DIR.
"""
import os
import re
import subprocess
import sys

import numpy as np

K_B = 1.380649e-23
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fail(msg):
    print("model: " + msg, file=sys.stderr)
    sys.exit(1)


# ---- the corner and the files signoff gives --------------------------------------------------
try:
    RUN = os.environ["SIGNOFF_DIR"]
    HEADER = os.environ["SIGNOFF_HEADER"]
    NETLIST = os.environ["SIGNOFF_NETLIST"]
    VDD = float(os.environ["SIGNOFF_VDD"])
    VPP = float(os.environ["SIGNOFF_VPP"])
    TEMP = float(os.environ["SIGNOFF_TEMP"])
except (KeyError, ValueError) as e:
    fail("needs signoff's environment (SIGNOFF_DIR, _HEADER, _NETLIST, _VDD, _VPP, _TEMP): %s" % e)
VBLEQ = VDD / 2
KT = K_B * (TEMP + 273.15)


def ngspice(name, body):
    """Run one deck (header, netlist, body) in the run folder; return its 'MODEL key value' lines
    as a dict (a deck's data files stay in the run folder). A non-zero exit, an error line or a
    failed measure fails."""
    deck = os.path.join(RUN, name + ".sp")
    with open(deck, "w") as f:
        f.write("* model/gelram.py: %s\n.include %s\n.include %s\n%s\n.end\n" % (name, HEADER, NETLIST, body))
    p = subprocess.run(["ngspice", "-b", deck], cwd=RUN, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(RUN, name + ".log"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines() if re.search(r"\berror\b|failed|timestep too small", l, re.I)
           and "warning" not in l.lower()]
    if p.returncode != 0 or bad:
        fail("ngspice %s failed (exit %d): %s" % (name, p.returncode, "; ".join(bad[:3])))
    out = {}
    for l in log.splitlines():
        m = re.match(r"MODEL (\S+) (\S+)", l.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                fail("%s: unparsed value in '%s'" % (name, l.strip()))
    return out


def report(**exprs):
    """Control lines that print each expression as a 'MODEL key value' line."""
    return "\n".join('let %s = %s\necho "MODEL %s $&%s"' % (k, e, k, k) for k, e in exprs.items())


def need(d, keys, name):
    for k in keys:
        if k not in d:
            fail("%s: no value for %s" % (name, k))


# ---- what the extracted column holds: row 0's cell, the latch, the wire ----------------------
def read_netlist():
    lines = [l.split() for l in open(NETLIST) if l.strip() and not l.startswith("*")]
    # row 0's cell, found by its connections (the layout labels it xc0_sn, but a slip may lose the
    # label): the device gated by WL0 with one side on BL, and the cap_cmim on its other side
    acc = [l for l in lines if l[0].upper().startswith("X") and len(l) > 5 and l[2].upper() == "WL0"
           and "BL" in (l[1].upper(), l[3].upper())]
    if len(acc) != 1:
        fail("netlist: not one device gated by WL0 on BL (%d)" % len(acc))
    d = acc[0]
    sn = d[3] if d[1].upper() == "BL" else d[1]
    cap = [l for l in lines if l[0].upper().startswith("X") and "cap_cmim" in l and sn in l[1:3]]
    if len(cap) != 1:
        fail("netlist: row 0's storage node %s has %d cap_cmim" % (sn, len(cap)))
    params = " ".join(t for t in d if "=" in t)
    model = [t for t in d[5:] if "=" not in t]                  # the device as drawn (sg13_hv_nmos)
    capp = " ".join(t for t in cap[0] if "=" in t)

    def pval(tokens, key):
        for t in tokens:
            if t.lower().startswith(key + "="):
                return float(t.split("=")[1].rstrip("u")) * (1e-6 if t.endswith("u") else 1)
        fail("netlist: no %s in %s" % (key, " ".join(tokens)))

    cw = {}
    for l in lines:
        if l[0].upper().startswith("C") and len(l) >= 4:
            a, b = l[1].upper(), l[2].upper()
            v = float(l[3])
            cw[(a, b)] = cw.get((a, b), 0) + v
            cw[(b, a)] = cw.get((b, a), 0) + v

    def wire(a, b):
        return cw.get((a.upper(), b.upper()), 0.0)

    lat_n = [l for l in lines if "sg13_lv_nmos" in l and "SAN" in (l[1].upper(), l[3].upper())]
    lat_p = [l for l in lines if "sg13_lv_pmos" in l and "SAP" in (l[1].upper(), l[3].upper())]
    if len(lat_n) != 2 or len(lat_p) != 2:
        fail("netlist: the latch's two NMOS on SAN and two PMOS on SAP not found")
    return {
        "sn": sn, "dev": model[0] + " " + params, "cap": capp,
        "mm": {"sg13_hv_nmos": "avt_hv", "sg13_lv_nmos": "avt_n"}.get(model[0]),
        "w": pval(d, "w"), "l": pval(d, "l"),
        "cw_bl_wl": wire("BL", "WL0") + wire(sn, "WL0"), "cw_blb_wl": wire("BLB", "WL0"),
        "cw_sn": sum(v for (a, b), v in cw.items() if a == sn.upper()),
        "n": " ".join(t for t in lat_n[0] if "=" in t), "p": " ".join(t for t in lat_p[0] if "=" in t),
        "wn": pval(lat_n[0], "w"), "ln": pval(lat_n[0], "l"),
        "wp": pval(lat_p[0], "w"), "lp": pval(lat_p[0], "l"),
    }


def kit_mismatch():
    """The kit's Pelgrom coefficients (V um and 1 um), from the mismatch files beside its models."""
    lib = None
    for l in open(HEADER):
        m = re.match(r"\.lib\s+(\S+)cornerMOSlv\.lib", l.strip(), re.I)
        if m:
            lib = m.group(1)
    if lib is None:
        fail("header: no cornerMOSlv.lib line to find the kit's models")
    par = {}
    for f in ("sg13g2_moslv_mismatch.lib", "sg13g2_moshv_mismatch.lib"):
        for l in open(os.path.join(lib, f)):
            m = re.match(r"\.param\s+(\S+)\s*=\s*(\S+)", l.strip())
            if m:
                par[m.group(1)] = float(m.group(2))
    try:
        return {k: par["sg13g2_%s_%s_mm" % (dev, k2)] for k, dev, k2 in (
            ("avt_n", "lv_nmos", "delvto"), ("ab_n", "lv_nmos", "factuo"),
            ("avt_p", "lv_pmos", "delvto"), ("ab_p", "lv_pmos", "factuo"),
            ("avt_hv", "hv_nmos", "delvto"))}
    except KeyError as e:
        fail("kit mismatch parameter missing: %s" % e)


TRAPZ = getattr(np, "trapezoid", None) or np.trapz
NL = read_netlist()
MM = kit_mismatch()
if NL["mm"] is None:
    fail("netlist: row 0's access device is a %s, which the model has no mismatch for" % NL["dev"].split()[0])
SVT_HV = MM[NL["mm"]] / np.sqrt(NL["w"] * NL["l"] * 1e12)      # access device, V

# ---- 1. the transistor figure, and the state the wordline finds ------------------------------
# row 0's cells start full (XA) and empty (XB)
sh = ngspice("share", ".include %s\n.ic v(xa.%s)={vdd} v(xb.%s)=0" % (os.path.join(ROOT, "model", "share.sp"), NL["sn"], NL["sn"]))
need(sh, ["san", "sap", "vw", "t_rise", "t_sen", "a_bl0", "a_blb0", "b_bl0", "b_blb0", "a_bl", "a_blb", "b_bl", "b_blb"], "share")
col_full = (sh["a_bl"] - sh["a_blb"]) * 1e3
col_empty = (sh["b_blb"] - sh["b_bl"]) * 1e3
V0 = {"full": (sh["a_bl0"] + sh["a_blb0"]) / 2, "empty": (sh["b_bl0"] + sh["b_blb0"]) / 2}
R0 = {"full": sh["a_bl0"] - sh["a_blb0"], "empty": sh["b_bl0"] - sh["b_blb0"]}
VW, TR = sh["vw"], sh["t_rise"]

# ---- 2. capacitances: BL/BLB matrix with row 0 open, and Cs ----------------------------------
v0 = V0["full"]
F = 1e6
cm = ngspice("cmatrix", f"""
* EQ low and EQB high (on lio's VDD), as while the cells share
XC bl blb wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lio vb san sap 0 lio lio 0 gelram_column
VWL wl0 0 {VW}
VSAN san 0 dc {v0} ac 0
VSAP sap 0 dc {v0} ac 0
VB vb 0 {v0}
VLIO lio 0 {VDD}
RB1 bl vb 1g
RB2 blb vb 1g
I1 0 bl dc 0 ac 1
I2 0 blb dc 0 ac 0
XCS cs 0 cap_cmim {NL['cap']}
RCS cs 0 1g
I3 0 cs dc 0 ac 1
.options rshunt=1e12
.control
set num_threads=1
ac lin 1 {F} {F}
{report(z11r="real(v(bl))", z11i="imag(v(bl))", z21r="real(v(blb))", z21i="imag(v(blb))", zci="imag(v(cs))")}
alter @i1[acmag]=0
alter @i2[acmag]=1
ac lin 1 {F} {F}
{report(z12r="real(v(bl))", z12i="imag(v(bl))", z22r="real(v(blb))", z22i="imag(v(blb))")}
alter @i2[acmag]=0
alter @vsan[acmag]=1
ac lin 1 {F} {F}
{report(tn_blr="real(v(bl))", tn_bli="imag(v(bl))", tn_blbr="real(v(blb))", tn_blbi="imag(v(blb))")}
alter @vsan[acmag]=0
alter @vsap[acmag]=1
ac lin 1 {F} {F}
{report(tp_blr="real(v(bl))", tp_bli="imag(v(bl))", tp_blbr="real(v(blb))", tp_blbi="imag(v(blb))")}
.endc""")
need(cm, ["z11r", "z11i", "z21r", "z21i", "z12r", "z12i", "z22r", "z22i", "zci",
          "tn_blr", "tn_bli", "tn_blbr", "tn_blbi", "tp_blr", "tp_bli", "tp_blbr", "tp_blbi"], "cmatrix")
Z = np.array([[cm["z11r"] + 1j * cm["z11i"], cm["z12r"] + 1j * cm["z12i"]],
              [cm["z21r"] + 1j * cm["z21i"], cm["z22r"] + 1j * cm["z22i"]]])
CMAT = np.imag(np.linalg.inv(Z)) / (2 * np.pi * F)           # Maxwell matrix, F: C11, C22 totals
CS = -1 / (2 * np.pi * F * cm["zci"]) + NL["cw_sn"]           # the drawn cap_cmim and its node's wire
CBL = CMAT[0, 0] - CS                                         # the bit line without the cell


def share(q_bl, q_blb):
    """Bit-line moves for charges put on BL (cell side) and BLB: C dV = q."""
    d = np.linalg.solve(CMAT, np.array([q_bl, q_blb]))
    return d[0] - d[1]


G = share(CS, 0.0)                                            # split per volt of cell data
# how far BL and BLB follow a move of SAN and of SAP through capacitance alone (the latch's gate,
# overlap and junction capacitance; its conduction is in the tables below): with SAN (SAP) driven
# and the pair open, Z (Y_pair,S) = -v, so C_pair,S = Im(Y)/w and the pair moves -C^-1 C_pair,S
TSA = np.zeros((2, 2))
for j, nm in enumerate(("tn", "tp")):
    vv = np.array([cm[nm + "_blr"] + 1j * cm[nm + "_bli"], cm[nm + "_blbr"] + 1j * cm[nm + "_blbi"]])
    y_s = -np.linalg.solve(Z, vv)
    TSA[:, j] = -np.linalg.solve(CMAT, np.imag(y_s) / (2 * np.pi * F))

# ---- 3. the wordline's kick, and the step its fall leaves ------------------------------------
tr = TR / 0.8                                                 # a linear ramp with the same 10-90%
# at the end: the charge into each held bit line, and each storage node's level
MEAS_KICK = "\n".join(["meas tran %s integ i(%s) from=0 to=12n" % (k, src) for k, src in
                        (("q", "vbl"), ("qa", "vbla"), ("qb", "vblb"))]
                       + ["meas tran %s find v(%s) at=12n" % (k, n) for k, n in
                          (("snend", "sn"), ("sna", "sna"), ("snb", "snb"), ("s1", "sn1"), ("s0", "sn0"))]
                       + ['echo "MODEL %s $&%s"' % (k, k) for k in ("q", "qa", "qb", "snend", "sna", "snb", "s1", "s0")])
kk = ngspice("kick", f"""
XM sn wl bl 0 {NL['dev']}
XC 0 sn cap_cmim {NL['cap']}
VBL bl 0 {v0}
VWL wl 0 PWL(0 0 1n 0 {1e-9 + tr} {VW})
* the same at 0.3 V below and above: the kick grows as the level falls (more channel under the gate)
XMA sna wl bla 0 {NL['dev']}
XCA 0 sna cap_cmim {NL['cap']}
VBLA bla 0 {v0 - 0.3}
XMB snb wl blb 0 {NL['dev']}
XCB 0 snb cap_cmim {NL['cap']}
VBLB blb 0 {v0 + 0.3}
* the fall: a cell holding VARY on a bit line at VARY, and one holding 0 V on a bit line at 0 V
XM1 sn1 wlf bl1 0 {NL['dev']}
XC1 0 sn1 cap_cmim {NL['cap']}
VBL1 bl1 0 {VDD}
XM0 sn0 wlf bl0 0 {NL['dev']}
XC0 0 sn0 cap_cmim {NL['cap']}
VBL0 bl0 0 0
VWLF wlf 0 PWL(0 {VW} 1n {VW} {1e-9 + tr} 0)
.ic v(sn)={v0} v(sn1)={VDD} v(sn0)=0 v(sna)={v0 - 0.3} v(snb)={v0 + 0.3}
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1p 12n uic
{MEAS_KICK}
.endc""")
need(kk, ["q", "snend", "s1", "s0", "qa", "qb", "sna", "snb"], "kick")
# charge into the held bit line (ngspice's source current is positive from + through the source
# to -, so charge the device puts on the bit line counts positive), plus what the storage node kept
Q_KICK = kk["q"] + CS * (kk["snend"] - v0)
# its slope against the level the cell and bit line end at (C/V): the channel's charge
DQ_KICK = ((kk["qb"] + CS * (kk["snb"] - v0 - 0.3)) - (kk["qa"] + CS * (kk["sna"] - v0 + 0.3))) / 0.6
STEP1, STEP0 = kk["s1"] - VDD, kk["s0"]
dVW = VW                                                      # the wordline from 0 V to its top
KICK = share(Q_KICK + NL["cw_bl_wl"] * dVW, NL["cw_blb_wl"] * dVW)


# ---- 3b. the latch before SEN: its devices conduct once the pair has split -------------------
# SAN and SAP float near VBLEQ from the wordline's rise to SEN; a pair split by a few hundred mV
# turns on the device whose source is the low bit line (NMOS) or the high one (PMOS), and the pair
# loses signal. Drain current of each drawn latch device against gate and drain, source and body
# at SAN (NMOS: body 0 V) or SAP (PMOS: body SAP), as the share run has them.
dvl = 0.01
lt = ngspice("latchiv", f"""
XN d g s 0 sg13_lv_nmos {NL['n']}
VD d 0 0
VG g 0 0
VS s 0 {sh['san']}
XP dp gp sp sp sg13_lv_pmos {NL['p']}
VDP dp 0 0
VGP gp 0 0
VSP sp 0 {sh['sap']}
* and the access device of row 0, its gate at the wordline's top
XM sn wl bl 0 {NL['dev']}
VWL wl 0 {VW}
VSN sn 0 0
VBL bl 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vd 0 {VDD} {dvl} vg 0 {VDD} {dvl}
wrdata latch_n.dat i(vd)
dc vdp 0 {VDD} {dvl} vgp 0 {VDD} {dvl}
wrdata latch_p.dat i(vdp)
dc vbl 0 {VDD} {dvl} vsn 0 {VDD} {dvl}
wrdata access.dat i(vsn)
echo "MODEL done 1"
.endc""")
need(lt, ["done"], "latchiv")
LGRID = np.arange(0, VDD + dvl / 2, dvl)


def table(name):
    a = np.loadtxt(os.path.join(RUN, name), skiprows=1)
    n = len(LGRID)
    if a.ndim != 2 or a.shape[0] != n * n:
        fail("latchiv: %s has %s rows, expected %d" % (name, a.shape, n * n))
    return -a[:, 1].reshape(n, n)                                # [gate, drain]: current into the drain


I_LN, I_LP = table("latch_n.dat"), table("latch_p.dat")


def lat(tab, g, d):
    """Bilinear look-up of a device's current in a table on LGRID x LGRID."""
    x, y = np.clip(g / dvl, 0, len(LGRID) - 1.001), np.clip(d / dvl, 0, len(LGRID) - 1.001)
    i, j = int(x), int(y)
    fx, fy = x - i, y - j
    return ((1 - fx) * (1 - fy) * tab[i, j] + fx * (1 - fy) * tab[i + 1, j]
            + (1 - fx) * fy * tab[i, j + 1] + fx * fy * tab[i + 1, j + 1])


# the access device of row 0 with its gate at the wordline's top (from the latchiv run): current
# from the storage node to the bit line against both
I_ACC = table("access.dat")                                     # [SN, BL]: current SN -> BL

SP = np.loadtxt(os.path.join(RUN, "share_sanp.dat"), skiprows=1)
if SP.ndim != 2 or SP.shape[1] < 3:
    fail("share: SAN/SAP waveform unreadable")
# the cell joins its bit line once the wordline is halfway up (its 10% point plus half its 10-90%
# time, the access device then well on); SEN is ctrl's own, from the share run
T_ON = sh["t_w10"] + sh["t_rise"] / 2
T_WAIT = sh["t_sen"] - T_ON
CPAIR = CMAT - np.array([[CS, 0], [0, 0]])                      # the pair without the cell
CPINV = np.linalg.inv(CPAIR)
# the wait for SEN in 10 ps steps, the same for every cell level: at each step's middle SAN and
# SAP less the tables' sources (DN, DP), and the pair's capacitive move with SAN/SAP's over the
# step (CPL)
N_WAIT = max(1, int(T_WAIT / 10e-12))
DT = T_WAIT / N_WAIT
T_MID = T_ON + (np.arange(N_WAIT) + 0.5) * DT
DN = np.interp(T_MID, SP[:, 0], SP[:, 1]) - sh["san"]
DP = np.interp(T_MID, SP[:, 0], SP[:, 2]) - sh["sap"]
SA = np.column_stack([np.interp(np.concatenate(([T_ON], T_MID + DT / 2)), SP[:, 0], SP[:, c]) for c in (1, 2)])
CPL = (np.diff(SA, axis=0)) @ TSA.T


def split(vcell, which):
    """BL - BLB at SEN for row 0's cell (on BL) holding vcell: the model of row 2's figure.
    From the wordline's rise the kick's charge sits on BL; then, in 10 ps steps to SEN,
      Cs dVsn/dt = -I_acc(Vsn, Vbl)                                   (the cell shares)
      Cpair d(BL, BLB)/dt = (I_acc - I_latch,BL, -I_latch,BLB)       (the pair, the latch's leak)
      + T d(SAN, SAP)/dt                                            (coupled through the latch)
    with SAN and SAP as the share run has them; each latch device's current is taken at its own
    gate and drain less the source's move from its table's (the PMOS's body is its source; the
    NMOS's body effect over that move is left out)."""
    d = CPINV @ np.array([Q_KICK + NL["cw_bl_wl"] * dVW, NL["cw_blb_wl"] * dVW])
    bl, blb, sn = V0[which] + R0[which] / 2 + d[0], V0[which] - R0[which] / 2 + d[1], vcell
    for dn, dp, cpl in zip(DN, DP, CPL):
        i_a = lat(I_ACC, sn, bl)
        i_bl = lat(I_LN, blb - dn, bl - dn) + lat(I_LP, blb - dp, bl - dp)    # MN1, MP1: drain BL
        i_blb = lat(I_LN, bl - dn, blb - dn) + lat(I_LP, bl - dp, blb - dp)   # MN2, MP2: drain BLB
        sn -= i_a * DT / CS
        dv = CPINV @ np.array([i_a - i_bl, -i_blb]) * DT
        bl, blb = bl + dv[0] + cpl[0], blb + dv[1] + cpl[1]
    # the kick was taken at the precharge level; the channel under the gate holds more charge the
    # lower the level the cell and its bit line end at
    d = np.linalg.solve(CMAT, np.array([DQ_KICK * ((sn * CS + bl * CBL) / (CS + CBL) - V0[which]), 0.0]))
    return bl + d[0] - blb - d[1]


def signal(vcell, which):
    """The split, positive when read right."""
    s = split(vcell, which)
    return s if vcell > V0[which] else -s


mod_full = signal(VDD, "full") * 1e3
mod_empty = signal(0.0, "empty") * 1e3
sig_col = min(col_full, col_empty)
sig_mod = min(mod_full, mod_empty)
err = abs(sig_mod - sig_col) / abs(sig_col) * 100

# ---- 4. the latch: metastable point, gm, offset and noise ------------------------------------
la = ngspice("latch", f"""
* one half of the drawn latch, gate and drain tied: its metastable point with SAN at 0, SAP at VARY
XN1 m m 0 0 sg13_lv_nmos {NL['n']}
XP1 m m vary vary sg13_lv_pmos {NL['p']}
VARY vary 0 {VDD}
* each device alone, drain at the metastable point, gate at it plus VD (swept +-1 mV)
EDN dn 0 m 0 1
EG g0 0 m 0 1
VD g g0 0
XN2 dn g 0 0 sg13_lv_nmos {NL['n']}
XP2 dp g vary vary sg13_lv_pmos {NL['p']}
EDP dp 0 m 0 1
* the other half as an amplifier for .noise: input at the metastable point, output on C_bl
EIN inb 0 m 0 1
VIN in inb dc 0 ac 1
XN3 out in 0 0 sg13_lv_nmos {NL['n']}
XP3 out in vary vary sg13_lv_pmos {NL['p']}
COUT out 0 {CBL}
.control
set num_threads=1
dc vd -1m 1m 1m
let vm = v(m)[1]
let in_lo = i(edn)[0]
let in_hi = i(edn)[2]
let ip_lo = i(edp)[0]
let ip_hi = i(edp)[2]
let gmn = abs(in_hi - in_lo) / 2e-3
let gmp = abs(ip_hi - ip_lo) / 2e-3
let id = abs(i(edn)[1])
echo "MODEL vm $&vm"
echo "MODEL gmn $&gmn"
echo "MODEL gmp $&gmp"
echo "MODEL id $&id"
noise v(out) vin dec 1 1e9 1e10
let sin = noise1.inoise_spectrum[0]
echo "MODEL sin $&sin"
.endc""")
need(la, ["vm", "gmn", "gmp", "id", "sin"], "latch")
gmn, gmp, idq = la["gmn"], la["gmp"], abs(la["id"])
if gmn <= 0 or gmp <= 0:
    fail("latch: gm not positive (gm_n %g, gm_p %g)" % (gmn, gmp))
svn = MM["avt_n"] / np.sqrt(NL["wn"] * NL["ln"] * 1e12)
sbn = MM["ab_n"] / np.sqrt(NL["wn"] * NL["ln"] * 1e12)
svp = MM["avt_p"] / np.sqrt(NL["wp"] * NL["lp"] * 1e12)
sbp = MM["ab_p"] / np.sqrt(NL["wp"] * NL["lp"] * 1e12)
SIG_OS = np.sqrt(2 * (svn**2 + (idq / gmn * sbn)**2)
                 + 2 * (gmp / gmn)**2 * (svp**2 + (idq / gmp * sbp)**2))
s_in = la["sin"]**2 if la["sin"] < 1e-3 else None             # ngspice gives V/sqrt(Hz)
if s_in is None:
    fail("latch: input-referred noise density unreadable")
SIG_N = np.sqrt(2 * KT / CBL + G**2 * KT / CS + 2 * s_in * (gmn + gmp) / (4 * CBL))
MARGIN = 4 * SIG_OS + 4 * SIG_N

# ---- 5. leakage of the drawn cell, and retention ---------------------------------------------
NS = 9                                                        # threshold shifts -4 .. +4 sigma
shifts = np.arange(NS) - 4
dv = 0.005
lk = ngspice("leak", f"""
* the access device's gate at 0 V plus n sigma of threshold (a threshold n sigma lower)
XM sn g bl 0 {NL['dev']}
XC 0 sn cap_cmim {NL['cap']}
VSN sn 0 0
VG g 0 0
VBL bl 0 0
.options rshunt=1e15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsn 0 {VDD} {dv} vg {-4 * SVT_HV} {4.001 * SVT_HV} {SVT_HV}
wrdata leak_bl0.dat i(vsn)
alter vbl dc = {VDD}
dc vsn 0 {VDD} {dv} vg {-4 * SVT_HV} {4.001 * SVT_HV} {SVT_HV}
wrdata leak_blv.dat i(vsn)
alter vg dc = {3 * SVT_HV}
alter vbl dc = 0
dc vsn 0 {VDD} {dv} temp -40 125.1 15
wrdata leak_t_bl0.dat i(vsn)
alter vbl dc = {VDD}
dc vsn 0 {VDD} {dv} temp -40 125.1 15
wrdata leak_t_blv.dat i(vsn)
echo "MODEL done 1"
.endc""")
need(lk, ["done"], "leak")
VGRID = np.arange(0, VDD + dv / 2, dv)
NV = len(VGRID)


def load(name, nouter):
    a = np.loadtxt(os.path.join(RUN, name), skiprows=1)
    if a.ndim != 2 or a.shape[0] != NV * nouter:
        fail("leak: %s has %s rows, expected %d" % (name, a.shape, NV * nouter))
    return a[:, 1].reshape(nouter, NV)


# current out of the storage node (discharging it) is -i(vsn)
I_OUT = -load("leak_bl0.dat", NS)                               # stored 1, bit line at 0 V
I_IN = load("leak_blv.dat", NS)                                 # stored 0, bit line at VARY
TEMPS = np.arange(-40, 125.1, 15)
IT_OUT = -load("leak_t_bl0.dat", len(TEMPS))
IT_IN = load("leak_t_blv.dat", len(TEMPS))
K3 = 7                                                          # index of +3 sigma
# the split at SEN against the stored level (it rises with it): a 1 is read right while its split
# exceeds the margin, a 0 while its split is below minus the margin
SV = np.linspace(0, VDD, 45)
S1 = np.array([split(v, "full") for v in SV])
S0 = np.array([split(v, "empty") for v in SV])
if np.any(np.diff(S1) <= 0) or np.any(np.diff(S0) <= 0):
    fail("the modelled split does not rise with the stored level")


def thr1(m):
    return float(np.interp(m, S1, SV))


def thr0(m):
    return float(np.interp(-m, S0, SV))


THR1, THR0 = thr1(MARGIN), thr0(MARGIN)
START1, START0 = VDD + STEP1, STEP0


def t_decay(i_of_v, v_from, v_to, rising):
    """Time (s) for the storage node to leak from v_from to v_to: integral of Cs / I dV."""
    if (not rising and v_from <= v_to) or (rising and v_from >= v_to):
        return 0.0
    lo, hi = min(v_from, v_to), max(v_from, v_to)
    v = np.linspace(lo, hi, 400)
    i = np.interp(v, VGRID, i_of_v)
    if np.any(i <= 0):
        return float("inf")                                     # the cell holds: no leak that way
    return float(TRAPZ(CS / i, v))


RET1 = t_decay(I_OUT[K3], START1, THR1, False)
RET0 = t_decay(I_IN[K3], START0, THR0, True)
RET = min(RET1, RET0)

# ---- 6. curves for the datasheet (model/plots.py) --------------------------------------------
with open(os.path.join(RUN, "retention_temp.csv"), "w") as f:
    f.write("temp_c,retention_ms,stored1_ms,stored0_ms\n")
    for k, t in enumerate(TEMPS):
        r1 = t_decay(IT_OUT[k], START1, THR1, False)
        r0 = t_decay(IT_IN[k], START0, THR0, True)
        f.write("%g,%.4g,%.4g,%.4g\n" % (t, min(r1, r0) * 1e3, r1 * 1e3, r0 * 1e3))
# 256 cells (16 columns x 16 rows) with their own threshold and the column's offset, fixed seed:
# a cell is lost at a refresh interval longer than the shorter of its stored 1's and 0's times
LOG_OUT, LOG_IN = (np.log(np.maximum(I, 1e-30)) for I in (I_OUT, I_IN))   # log-interpolated in shift
rng = np.random.default_rng(1)
dvt = rng.normal(0, 1, 256)                                     # threshold shift, in sigma
os_col = rng.normal(0, SIG_OS, 16)                              # each column's latch offset, V
ret_cell = []
for c in range(256):
    s = np.clip(dvt[c], -4, 4)
    li = lambda L: np.exp(np.array([np.interp(s, shifts, L[:, j]) for j in range(NV)]))
    o = os_col[c % 16]
    t1 = t_decay(li(LOG_OUT), START1, thr1(max(o, 0) + 4 * SIG_N), False)
    t0 = t_decay(li(LOG_IN), START0, thr0(max(-o, 0) + 4 * SIG_N), True)
    ret_cell.append(min(t1, t0))
ret_cell = np.array(ret_cell)
with open(os.path.join(RUN, "bits_lost.csv"), "w") as f:
    f.write("refresh_ms,bits_lost\n")
    for t in np.logspace(0, 3.5, 36):
        f.write("%.4g,%d\n" % (t, int(np.sum(ret_cell * 1e3 < t))))
# a misread restored wrong: the worst stored 1, refreshed once in time (0.8 of its retention) and
# then late (1.15 of it): the late refresh senses it below its threshold, as a 0, and the restore
# writes it back full on that side, to 0 V
with open(os.path.join(RUN, "misread.csv"), "w") as f:
    f.write("time_ms,v_sn,event\n")
    R = RET1 if np.isfinite(RET1) and RET1 > 0 else 1e-3
    refreshes = [0.8 * R, 0.8 * R + 1.15 * R]
    h = R / 200
    v, t, t_end = START1, 0.0, refreshes[-1] + 0.5 * R
    while t < t_end:
        ev = ""
        if refreshes and t >= refreshes[0]:
            refreshes.pop(0)
            f.write("%.5g,%.5g,\n" % (t * 1e3, v))
            if v > THR1:
                v, ev = START1, "refresh at %.0f ms: read 1, restored" % (t * 1e3)
            else:
                v, ev = STEP0, "refresh at %.0f ms: read 0, restored to 0 V" % (t * 1e3)
        f.write("%.5g,%.5g,%s\n" % (t * 1e3, v, ev))
        v -= np.interp(v, VGRID, I_OUT[K3]) * h / CS if v > 0 else 0
        t += h
    f.write("threshold_v,%.5g,\n" % THR1)

# ---- figures ----------------------------------------------------------------------------------
fig = [
    ("retention_ms", RET * 1e3),
    ("signal_model_mv", sig_mod),
    ("signal_column_mv", sig_col),
    ("signal_error_pct", err),
    ("signal_full_model_mv", mod_full),
    ("signal_full_column_mv", col_full),
    ("signal_empty_model_mv", mod_empty),
    ("signal_empty_column_mv", col_empty),
    ("offset_sigma_mv", SIG_OS * 1e3),
    ("noise_sigma_mv", SIG_N * 1e3),
    ("margin_mv", MARGIN * 1e3),
    ("cs_ff", CS * 1e15),
    ("cbl_ff", CBL * 1e15),
    ("transfer_ratio", G),
    ("kick_mv", KICK * 1e3),
    ("kick_slope_ff", DQ_KICK * 1e15),
    ("precharge_v0_mv", V0["empty"] * 1e3),
    ("wl_fall_step_mv", STEP1 * 1e3),
    ("leak_stored1_fa", I_OUT[K3][-1] * 1e15),
    ("leak_stored0_fa", I_IN[K3][0] * 1e15),
    ("bits_lost_at_16ms", int(np.sum(ret_cell * 1e3 < 16))),
]
# a polarity whose leakage reverses before its threshold (the junction outweighs the access device)
# holds for ever: it has no time of its own
for k, r in (("retention_stored1", RET1), ("retention_stored0", RET0)):
    fig.append((k + "_ms", r * 1e3) if np.isfinite(r) else (k.replace("retention_", "") + "_holds", 1))
if not np.isfinite(RET):
    fail("neither a stored 1 nor a stored 0 leaks to its threshold: check the leakage tables")
for k, v in fig:
    if not np.isfinite(v):
        fail("figure %s is not finite (%s)" % (k, v))
    print("%s = %.6g" % (k, v))
