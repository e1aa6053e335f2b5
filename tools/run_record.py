#!/usr/bin/env python3
"""Per-corner tables for a run record in doc/runs/, from a finished signoff run.

Usage: python3 tools/run_record.py BUILD_SIGNOFF_DIR > tables.md
BUILD_SIGNOFF_DIR is the build/signoff folder of a whole run (gelram/ and column/ inside).
It reads signoff's values.csv of each configuration and the closing 'name = value' lines that
the benches print in their run.log; it judges nothing (signoff's table.md is the verdict).
"""
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast", "sf", "fs"]
LINE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$")


def fmt(v):
    v = float(v)
    return f"{v:.4g}"


def values_table(csv_path):
    rows, units = {}, {}
    with open(csv_path) as f:
        for r in csv.DictReader(f):
            rows.setdefault(r["row"], {})[r["where"]] = r["value"]
            units[r["row"]] = r["unit"]
    wheres = []
    for cells in rows.values():
        for w in cells:
            if w not in wheres:
                wheres.append(w)
    plain = [c for c in CORNERS if c in wheres]
    out = ["| figure | " + " | ".join(plain) + " | other |", "|---" * (len(plain) + 2) + "|"]
    for name, cells in rows.items():
        other = [f"{w}: {fmt(v)}" for w, v in cells.items() if w not in plain]
        line = [fmt(cells[c]) if c in cells else "" for c in plain]
        out.append(f"| {name} ({units[name]}) | " + " | ".join(line) + " | " + "; ".join(other) + " |")
    return "\n".join(out)


def bench_figures(bench_dir):
    """Closing figures of every run folder of one bench: {run: {name: value}}."""
    runs = {}
    logs = sorted(Path(bench_dir).glob("*/run.log")) or sorted(Path(bench_dir).glob("*/command.log"))
    for log in logs:   # a deck's run.log, or a command bench's command.log
        figs = {}
        for line in log.read_text(errors="replace").splitlines():
            m = LINE.match(line)
            if m:
                figs[m.group(1)] = m.group(2)
        runs[log.parent.name] = figs
    return runs


def bench_table(bench_dir, names):
    runs = bench_figures(bench_dir)
    order = sorted(runs, key=lambda r: (next((i for i, c in enumerate(CORNERS) if r == c or r.startswith(c + "_")), 9), r))
    out = ["| run | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for r in order:
        out.append(f"| {r} | " + " | ".join(fmt(runs[r][n]) if n in runs[r] else "" for n in names) + " |")
    return "\n".join(out)


def main():
    top = Path(sys.argv[1])
    spec = top / "gelram" / "spec"
    print("Bank (signoff/gelram.toml), from values.csv:\n")
    print(values_table(spec / "values.csv"))
    print("\nColumn (signoff/column.toml), from values.csv:\n")
    print(values_table(top / "column" / "spec" / "values.csv"))
    extras = [
        ("pattern", ["cm_step_mv", "eq_after_sen_ns", "eq_lead_ns", "wl_lead_ns", "hv_vgs_max"]),
        ("history", ["eq_residual_mv", "signal_hist_mv", "bits_wrong"]),
        ("powerup", ["rows_open_after_reset", "wl_max_ramp_v", "wl_max_reset_v", "i_vpp_ramp_max_ua",
                     "i_vary_ramp_max_ua", "q_vpp_ramp_pc", "bits_wrong", "cmds_refused"]),
        ("wlsense", ["t_split_ns", "t_act_to_split_ns", "eq_lead_ns", "sen_after_wl_ns", "reset_wl_hold_ns"]),
        ("share", ["signal_mv", "signal_full_mv", "signal_empty_mv", "t_sen_ns"]),
        ("shifter", ["t_rise_ns", "t_fall_ns", "q_flip_fc", "i_vpp_static_na", "hv_vgs_max"]),
        ("energy", ["e_cycle_pj", "e_vary_pj", "e_seq_pj", "e_vpp_pj", "e_vbleq_pj", "t_wl_open_ns"]),
        ("model", ["retention_ms", "signal_model_mv", "signal_column_mv", "signal_error_pct",
                   "offset_sigma_mv", "noise_sigma_mv", "margin_mv", "cs_ff", "cbl_ff", "kick_mv",
                   "leak_stored1_fa", "bits_lost_at_16ms"]),
        ("seq", ["failures", "commands", "failures_gates", "checked_busy", "checked_trcd", "checked_trp"]),
        ("seqreset", ["unknown_outputs", "unknown_outputs_gates", "samples"]),
        ("flow", ["violations", "slack_slow_ns", "slack_fast_ns", "setup_slack_slow_ns", "hold_slack_fast_ns",
                  "cells", "area_um2", "die_area_um2"]),
        ("standby", ["i_standby_na", "i_idle_na", "i_idle_seq_na", "i_idle_vary_na", "i_idle_vpp_na", "q_ref_pc"]),
    ]
    for bench, names in extras:
        if (spec / bench).is_dir():
            print(f"\nBench {bench}, closing figures of each run folder:\n")
            print(bench_table(spec / bench, names))


if __name__ == "__main__":
    main()
