#!/usr/bin/env python3
"""Plots one activate-precharge of the bank from the waves bench (bench/waves.sp) into
doc/activate_tt.png. Usage: python3 tools/plot_waves.py RUN_FOLDER TITLE"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAMES = ["ROWEN", "WL0", "WLUP_N", "EQ", "SEN", "SAN", "SAP", "BL0", "BLB0", "BL1", "BLB1",
         "SN(0,0)", "SN(0,1)"]


def main():
    folder, title = sys.argv[1], sys.argv[2]
    cols = []
    with open(f"{folder}/waves.txt") as f:
        for line in f:
            v = [float(x) for x in line.split()]
            if v:
                cols.append(v)
    if not cols:
        sys.exit("waves.txt is empty")
    t = [r[0] * 1e9 for r in cols]
    y = {n: [r[2 * i + 1] for r in cols] for i, n in enumerate(NAMES)}
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for n in ["WL0"]:
        a.plot(t, y[n], label=n)
    for n in ["ROWEN", "WLUP_N", "EQ", "SEN"]:
        a.plot(t, y[n], "--", label=n)
    a.set_ylabel("V")
    a.legend(loc="upper right", fontsize=8, ncol=5)
    a.set_title(title, fontsize=9)
    for n in ["BL0", "BLB0", "BL1", "BLB1", "SN(0,0)", "SN(0,1)"]:
        b.plot(t, y[n], label=n)
    b.set_ylabel("V")
    b.set_xlabel("ns")
    b.legend(loc="right", fontsize=8, ncol=2)
    fig.tight_layout()
    fig.savefig("doc/activate_tt.png", dpi=80)


if __name__ == "__main__":
    main()
