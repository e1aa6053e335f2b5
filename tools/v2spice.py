#!/usr/bin/env python3
"""Turn the Yosys gate netlist of the GELRAM sequencer into a self-contained SPICE subcircuit.

usage: python3 tools/v2spice.py NETLIST.v KIT_STDCELL.spice OUT.sp

NETLIST.v is build/logic/gelram_seq_syn.v (write_verilog -noattr after splitnets -ports), KIT is
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice. The output holds one
subcircuit gelram_seq_gl whose pins are the sequencer's ports with bus bits flattened (RA[0] ->
RA0) followed by VDD VSS, every cell instance with its pins in the order of the kit's .subckt line
(not Liberty's), and verbatim copies of exactly the kit subcircuits used. Standard library only.
"""
import re
import sys

PORTS = ("CLK RST_N ACT RD WR PRE REF RA0 RA1 RA2 RA3 CA0 CA1 DIN0 DIN1 DIN2 DIN3 "
         "DR0 DR1 DR2 DR3 DOUT0 DOUT1 DOUT2 DOUT3 REFUSED IDLE BRA0 BRA1 BRA2 BRA3 ROWEN "
         "CSL0 CSL1 CSL2 CSL3 LPRE_N WE DW0 DW1 DW2 DW3").split()
SUPPLY = {"VDD": "VDD", "VSS": "VSS"}


def die(msg):
    sys.stderr.write("v2spice: " + msg + "\n")
    sys.exit(1)


def read_kit(path):
    """Return {cell: (pins, text)} for every .subckt in the kit's SPICE file."""
    cells, cur, buf = {}, None, []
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
    """Verilog net (escaped or plain, maybe a bit select) -> SPICE node name."""
    tok = tok.strip()
    if re.fullmatch(r"\d+'[bB][01]", tok):
        die("constant %s left in the netlist (run hilomap)" % tok)
    if tok.startswith("\\"):
        tok = tok[1:]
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
            if re.search(r"\[\s*\d+\s*:\s*\d+\s*\]", s):
                die("vector declaration left (run splitnets -ports): " + s[:60])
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
            pins[pm.group(1)] = pm.group(2)
        insts.append((cell, inst, pins))
    return name, alias, insts


def resolve(alias, n):
    seen = 0
    while n in alias:
        n = alias[n]
        seen += 1
        if seen > 1000:
            die("assign loop at " + n)
    return n


def main():
    if len(sys.argv) != 4:
        die("usage: v2spice.py NETLIST.v KIT_STDCELL.spice OUT.sp")
    vpath, kpath, opath = sys.argv[1:]
    kit = read_kit(kpath)
    _, alias, insts = parse(vpath)
    # A port driven through an assign keeps its port name: point the internal net at the port.
    for p in PORTS:
        if p in alias:
            src = resolve(alias, p)
            if src in PORTS:
                die("port %s is a copy of port %s: add a buffer" % (p, src))
            del alias[p]
            alias[src] = p
    lines, used, count = [], [], {}
    for i, (cell, inst, pins) in enumerate(insts):
        if cell not in kit:
            die("cell %s is not in the kit's SPICE library" % cell)
        kpins, _ = kit[cell]
        nodes = []
        for kp in kpins:
            if kp in SUPPLY:
                nodes.append(SUPPLY[kp])
            elif kp in pins:
                nodes.append(resolve(alias, net_name(pins[kp])))
            else:
                die("%s %s: pin %s unconnected" % (cell, inst, kp))
        extra = set(pins) - set(kpins)
        if extra:
            die("%s %s: pins %s not in the kit subcircuit" % (cell, inst, sorted(extra)))
        lines.append("X%d_%s %s %s" % (i, net_name(inst), " ".join(nodes), cell))
        if cell not in used:
            used.append(cell)
        count[cell] = count.get(cell, 0) + 1
    out = []
    out.append("* gelram_seq_gl: the GELRAM sequencer as SG13G2 standard cells.")
    out.append("* Generated by tools/v2spice.py from build/logic/gelram_seq_syn.v (flow/synth.ys);")
    out.append("* do not edit. Kit subcircuits copied from $PDK_ROOT/ihp-sg13g2/libs.ref/")
    out.append("* sg13g2_stdcell/spice/sg13g2_stdcell.spice (Apache-2.0, IHP PDK Authors).")
    out.append("* cells = %d: %s" % (len(insts), ", ".join("%s %d" % (c, count[c]) for c in sorted(count))))
    out.append("")
    out.append(".subckt gelram_seq_gl " + " ".join(PORTS[:17]))
    out.append("+ " + " ".join(PORTS[17:]) + " VDD VSS")
    out.extend(lines)
    out.append(".ends gelram_seq_gl")
    out.append("")
    for c in sorted(used):
        out.append(kit[c][1].rstrip("\n"))
        out.append("")
    with open(opath, "w") as f:
        f.write("\n".join(out) + "\n")
    # every port must reach the netlist
    body = " ".join(lines).split()
    missing = [p for p in PORTS if p not in body]
    if missing:
        die("ports not connected to any cell: " + " ".join(missing))
    print("v2spice: %d cells, %d kit subcircuits -> %s" % (len(insts), len(used), opath))


if __name__ == "__main__":
    main()
