#!/usr/bin/env python3
"""Turn the GELRAM sequencer as routed into a self-contained SPICE subcircuit.

usage: python3 tools/v2spice.py NETLIST.v NETLIST.spef KIT_STDCELL.spice OUT.sp

NETLIST.v is the flow's final Verilog (results/ihp-sg13g2/gelram_seq/base/6_final.v of flow/run.sh)
and NETLIST.spef its parasitics (6_final.spef, OpenROAD's extraction); KIT is
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice. The output holds one
subcircuit gelram_seq_gl whose pins are the sequencer's ports with bus bits flattened (RA[0] ->
RA0) followed by VDD VSS: every cell instance with its pins in the order of the kit's .subckt line
(not Liberty's), every routed net's total capacitance from the SPEF (its *D_NET total: wire to
ground and coupling, no pin capacitance, which the cells' transistors carry) as one capacitor to
VSS, and verbatim copies of exactly the kit subcircuits used. Standard library only.

What the routed netlist holds that a synthesized one does not (tool notes, "Logic and the flow"):
port declarations with bus ranges (`output [3:0] BRA`), read as the bits the port list below
names; physical cells without pins (fill cells: their kit subcircuits have supply pins only), put
on VDD and VSS; an output pin left unconnected (the clock tree's dummy load, if the flow places
one), given a node of its own. Every other pin must be connected.
"""
import re
import sys

PORTS = ("CLK RST_N ACT RD WR PRE REF RA0 RA1 RA2 RA3 CA0 CA1 DIN0 DIN1 DIN2 DIN3 "
         "DR0 DR1 DR2 DR3 DOUT0 DOUT1 DOUT2 DOUT3 REFUSED IDLE BRA0 BRA1 BRA2 BRA3 ROWEN "
         "CSL0 CSL1 CSL2 CSL3 LPRE_N WE DW0 DW1 DW2 DW3").split()
SUPPLY = {"VDD": "VDD", "VSS": "VSS"}
# the kit's output pin names: only these may be left unconnected
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}


def die(msg):
    sys.stderr.write("v2spice: " + msg + "\n")
    sys.exit(1)


def read_kit(path):
    """Return {cell: (pins, text)} for every .subckt in the kit's SPICE file."""
    cells, cur, buf, pins = {}, None, [], []
    with open(path) as f:
        for line in f:
            low = line.strip().lower()
            if low.startswith(".subckt"):
                tok = line.split()
                cur, buf = tok[1], [line]
                pins = tok[2:]
                continue
            if cur is not None:
                buf.append(line)
                if low.startswith(".ends"):
                    cells[cur] = (pins, "".join(buf))
                    cur = None
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


def net_name(tok):
    """Verilog or SPEF net (escaped or plain, maybe a bit select) -> SPICE node name."""
    tok = tok.strip()
    if re.fullmatch(r"\d+'[bB][01]", tok):
        die("constant %s left in the netlist (tie cells expected)" % tok)
    if tok.startswith("\\"):
        tok = tok[1:]
    tok = tok.replace("\\", "")            # SPEF escapes: rcnt\[0\] -> rcnt[0]
    m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_$.]*)\s*\[(\d+)\]", tok)
    if m:
        tok = m.group(1) + m.group(2)      # RA[0] -> RA0
    tok = re.sub(r"[^A-Za-z0-9_]", "_", tok)
    return tok


def parse(path):
    text = strip_comments(open(path).read())
    mods = re.findall(r"\bmodule\s+(" + IDENT + r")\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(mods) != 1:
        die("expected one module, found %d" % len(mods))
    name, _, body = mods[0]
    stmts = [s.strip() for s in body.split(";") if s.strip()]
    alias, insts = {}, []
    for s in stmts:
        head = s.split()[0]
        if head in ("input", "output", "inout", "wire"):
            # declarations: bus ranges are read as their bits (the port list is fixed above)
            continue
        if head == "assign":
            m = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", s, re.S)
            if not m:
                die("cannot read: " + s[:60])
            alias[net_name(m.group(1))] = net_name(m.group(2))
            continue
        m = re.fullmatch(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)", s, re.S)
        if not m:
            die("cannot read statement: " + s[:80])
        cell, inst, conns = m.group(1), m.group(2), m.group(3)
        pins = {}
        for pm in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns):
            if pm.group(2):
                pins[pm.group(1)] = pm.group(2)
        insts.append((cell, inst, pins))
    return name, alias, insts


def read_spef(path):
    """Return {net: total capacitance in F} from the *D_NET lines of a SPEF file."""
    scale = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
    unit, names, caps = None, {}, {}
    section = None
    with open(path) as f:
        for line in f:
            tok = line.split()
            if not tok:
                continue
            if tok[0] == "*C_UNIT":
                unit = float(tok[1]) * scale[tok[2].upper()]
            elif tok[0] == "*NAME_MAP":
                section = "map"
            elif tok[0] in ("*PORTS", "*D_NET"):
                section = None
            if section == "map" and tok[0].startswith("*") and tok[0][1:].isdigit():
                names[tok[0]] = tok[1]
            if tok[0] == "*D_NET":
                net = names.get(tok[1], tok[1])
                if unit is None:
                    die("%s: *C_UNIT missing before the first *D_NET" % path)
                caps[net] = float(tok[2]) * unit
    if not caps:
        die("%s: no *D_NET" % path)
    return caps


def resolve(alias, n):
    seen = 0
    while n in alias:
        n = alias[n]
        seen += 1
        if seen > 1000:
            die("assign loop at " + n)
    return n


def main():
    if len(sys.argv) != 5:
        die("usage: v2spice.py NETLIST.v NETLIST.spef KIT_STDCELL.spice OUT.sp")
    vpath, spath, kpath, opath = sys.argv[1:]
    kit = read_kit(kpath)
    _, alias, insts = parse(vpath)
    spef = read_spef(spath)
    # A port driven through an assign keeps its port name: point the internal net at the port.
    for p in PORTS:
        if p in alias:
            src = resolve(alias, p)
            if src in PORTS:
                die("port %s is a copy of port %s: add a buffer" % (p, src))
            del alias[p]
            alias[src] = p
    lines, used, count, open_outputs, nodes_used = [], [], {}, [], set()
    for i, (cell, inst, pins) in enumerate(insts):
        if cell not in kit:
            die("cell %s is not in the kit's SPICE library" % cell)
        kpins, _ = kit[cell]
        nodes = []
        for kp in kpins:
            if kp in SUPPLY:
                nodes.append(SUPPLY[kp])
            elif kp in pins:
                n = resolve(alias, net_name(pins[kp]))
                nodes.append(n)
                nodes_used.add(n)
            elif kp in OUTPUTS:
                n = "nc_%s_%s" % (net_name(inst), kp)      # an output left open: its own node
                nodes.append(n)
                open_outputs.append("%s.%s" % (inst, kp))
            else:
                die("%s %s: input pin %s unconnected" % (cell, inst, kp))
        extra = set(pins) - set(kpins)
        if extra:
            die("%s %s: pins %s not in the kit subcircuit" % (cell, inst, sorted(extra)))
        lines.append("X%d_%s %s %s" % (i, net_name(inst), " ".join(nodes), cell))
        if cell not in used:
            used.append(cell)
        count[cell] = count.get(cell, 0) + 1
    # every routed net's capacitance, each on a node of the netlist
    caps, c_total = [], 0.0
    for net in sorted(spef):
        n = resolve(alias, net_name(net))
        if n not in nodes_used and n not in PORTS:
            die("SPEF net %s is no node of the netlist" % net)
        caps.append("Cw_%s %s VSS %.4g" % (n, n, spef[net]))
        c_total += spef[net]
    unrouted = sorted(nodes_used - {resolve(alias, net_name(n)) for n in spef})
    out = []
    out.append("* gelram_seq_gl: the GELRAM sequencer as routed, SG13G2 standard cells with the routed wires'")
    out.append("* capacitance. Generated by tools/v2spice.py from the flow's final Verilog and SPEF")
    out.append("* (flow/run.sh: results/ihp-sg13g2/gelram_seq/base/6_final.v, 6_final.spef); do not edit.")
    out.append("* Wires: each routed net's total capacitance from the SPEF (*D_NET total, ground and coupling)")
    out.append("* as one capacitor to VSS, Cw_<net>; no wire resistance. Kit subcircuits copied from")
    out.append("* $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice (Apache-2.0, IHP PDK")
    out.append("* Authors).")
    out.append("* cells = %d: %s" % (len(insts), ", ".join("%s %d" % (c, count[c]) for c in sorted(count))))
    out.append("* nets with capacitance = %d, total %.1f fF" % (len(caps), c_total * 1e15))
    if open_outputs:
        out.append("* outputs left open by the flow: " + " ".join(open_outputs))
    if unrouted:
        out.append("* nets without a SPEF entry (no wire): " + " ".join(unrouted))
    out.append("")
    out.append(".subckt gelram_seq_gl " + " ".join(PORTS[:17]))
    out.append("+ " + " ".join(PORTS[17:]) + " VDD VSS")
    out.extend(lines)
    out.extend(caps)
    out.append(".ends gelram_seq_gl")
    out.append("")
    for c in sorted(used):
        out.append(kit[c][1].rstrip("\n"))
        out.append("")
    # every port must reach the netlist
    body = " ".join(lines).split()
    missing = [p for p in PORTS if p not in body]
    if missing:
        die("ports not connected to any cell: " + " ".join(missing))
    with open(opath, "w") as f:
        f.write("\n".join(out) + "\n")
    print("v2spice: %d cells, %d kit subcircuits, %d wire capacitors (%.1f fF) -> %s"
          % (len(insts), len(used), len(caps), c_total * 1e15, opath))


if __name__ == "__main__":
    main()
