#!/usr/bin/env python3
"""The datasheet's model curves, drawn from one `signoff sim signoff/gelram.toml model` (make
plots-model): retention against temperature and bits lost against refresh interval (the fast
corner at VARY 1.08 V, the retention row's), a misread written back full on the wrong side, and
the charge-sharing signal of model and extracted column at each corner.
Usage: python3 model/plots.py RUN_FOLDER (build/signoff/gelram.sim.model/spec/model) OUT_FOLDER
Needs matplotlib. Writes retention_temp.png, bits_lost.png, misread.png, signal_corners.png."""
import csv
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

run, out = sys.argv[1], sys.argv[2]
ret = os.path.join(run, "fast_vdd_1.08")


def rows(name):
    with open(os.path.join(ret, name)) as f:
        return list(csv.DictReader(f))


def figures(folder):
    """The `name = number` lines the model printed in a run folder."""
    d = {}
    for l in open(os.path.join(run, folder, "command.log")):
        m = re.match(r"(\w+) = (\S+)$", l.strip())
        if m:
            d[m.group(1)] = float(m.group(2))
    return d


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(out, name), dpi=80)
    plt.close(fig)


f = figures("fast_vdd_1.08")
note = "model, fast (ff), VARY 1.08 V, worst cell (+3 sigma leakage), margin %.1f mV" % f["margin_mv"]

r = rows("retention_temp.csv")
fig, ax = plt.subplots(figsize=(5, 3.4))
ax.semilogy([float(x["temp_c"]) for x in r], [float(x["retention_ms"]) for x in r], "o-")
ax.axhline(16, color="r", ls="--", lw=1, label="limit 16 ms")
ax.axhline(8, color="gray", ls=":", lw=1, label="refresh interval 8 ms")
ax.set_xlabel("temperature (C)")
ax.set_ylabel("retention (ms)")
ax.set_title("Retention against temperature", fontsize=10)
ax.legend(fontsize=8)
ax.text(0.02, 0.03, note, transform=ax.transAxes, fontsize=6)
ax.grid(True, which="both", lw=0.3)
save(fig, "retention_temp.png")

r = rows("bits_lost.csv")
fig, ax = plt.subplots(figsize=(5, 3.4))
ax.semilogx([float(x["refresh_ms"]) for x in r], [int(x["bits_lost"]) for x in r], "o-")
ax.axvline(8, color="gray", ls=":", lw=1, label="8 ms refresh")
ax.set_xlabel("refresh interval (ms)")
ax.set_ylabel("bits lost of 256")
ax.set_title("Bits lost against refresh interval, 85 C", fontsize=10)
ax.legend(fontsize=8)
ax.text(0.02, 0.9, "model, fast, VARY 1.08 V; 256 cells, fixed seed", transform=ax.transAxes, fontsize=6)
ax.grid(True, which="both", lw=0.3)
save(fig, "bits_lost.png")

r = rows("misread.csv")
thr = [float(x["v_sn"]) for x in r if x["time_ms"] == "threshold_v"][0]
r = [x for x in r if x["time_ms"] != "threshold_v"]
fig, ax = plt.subplots(figsize=(5, 3.4))
ax.plot([float(x["time_ms"]) for x in r], [float(x["v_sn"]) for x in r])
ax.axhline(thr, color="r", ls="--", lw=1, label="read as 1 above %.2f V" % thr)
for x in r:
    if x["event"]:
        ax.annotate(x["event"], (float(x["time_ms"]), float(x["v_sn"])), fontsize=6,
                    xytext=(8, -28), textcoords="offset points")
ax.set_xlabel("time (ms)")
ax.set_ylabel("storage node (V)")
ax.set_title("A stored 1 refreshed late: misread, restored as 0", fontsize=10)
ax.legend(fontsize=7, loc="upper right")
ax.text(0.02, 0.03, note, transform=ax.transAxes, fontsize=6)
ax.grid(True, lw=0.3)
save(fig, "misread.png")

corners = [c for c in ("tt", "slow", "fast", "sf", "fs") if os.path.isdir(os.path.join(run, c))]
fig, ax = plt.subplots(figsize=(5, 3.4))
xs = range(len(corners))
for key, lab, m in (("signal_column_mv", "extracted column (transistors)", "o"),
                    ("signal_model_mv", "model", "x")):
    ax.plot(xs, [figures(c)[key] for c in corners], m, label=lab)
ax.axhline(120, color="r", ls="--", lw=1, label="row 2 limit 120 mV")
ax.set_xticks(list(xs))
ax.set_xticklabels(corners)
ax.set_ylabel("signal, smaller polarity (mV)")
ax.set_title("Charge-sharing signal over corners", fontsize=10)
ax.legend(fontsize=8)
ax.grid(True, lw=0.3)
save(fig, "signal_corners.png")
