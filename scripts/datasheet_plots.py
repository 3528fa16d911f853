#!/usr/bin/env python3
"""The datasheet's curves and its table of characteristics, from a sign-off run and the longer runs."""
import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import readcheck  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
BUDGET = (("t_clk_wl_ns", "CLK to WL"), ("t_wl_sae_ns", "WL to SAE"), ("t_sae_decide_ns", "SAE to decision"),
          ("t_decide_dout_ns", "decision to DOUT"))
SMALL = (4.8, 3.0)


def figures(path):
    """name = number lines of a bench's log."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def values(spec):
    rows = {}
    with open(os.path.join(spec, "values.csv")) as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(row["row"], []).append(row)
    return rows


def finish(fig, axis, out, xlabel, ylabel, title, legend=True):
    axis.set_xlabel(xlabel, fontsize=7)
    axis.set_ylabel(ylabel, fontsize=7)
    axis.set_title(title, fontsize=9)
    if legend:
        axis.legend(fontsize=6)
    axis.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def plot_budget(spec, out):
    parts = {}
    for corner in CORNERS:
        log = os.path.join(spec, "read", corner, "post.log")
        found = figures(log)
        parts[corner] = [found[name] for name, _ in BUDGET]
    fig, axis = plt.subplots(figsize=SMALL)
    bottom = np.zeros(len(CORNERS))
    for index, (_, label) in enumerate(BUDGET):
        heights = np.array([parts[corner][index] for corner in CORNERS])
        axis.bar(CORNERS, heights, bottom=bottom, label=label)
        bottom += heights
    finish(fig, axis, out, "corner", "ns", "Slowest read, CLK to DOUT (read bench)")
    return parts


def plot_timing(spec, out, corner="tt"):
    directory = os.path.join(spec, "read", corner)
    time, dout, wordline, bl, blb, vclamp = readcheck.read_waves(os.path.join(directory, "read_waves.txt"))
    _, clk, sae, a, b = readcheck.read_budget_waves(os.path.join(directory, "read_budget.txt"))
    window = (time > 100e-9) & (time < 142e-9)
    t = time[window] * 1e9
    fig, axes = plt.subplots(5, 1, figsize=(4.8, 5.0), sharex=True)
    axes[0].plot(t, clk[window], lw=0.8)
    axes[0].set_ylabel("CLK", fontsize=7)
    axes[1].plot(t, wordline[window], lw=0.8)
    axes[1].set_ylabel("WL", fontsize=7)
    axes[2].plot(t, 1e3 * (bl[window] - vclamp[window]), lw=0.8, label="BL")
    axes[2].plot(t, 1e3 * (blb[window] - vclamp[window]), lw=0.8, label="BLB")
    axes[2].set_ylabel("BL-VCLAMP\nmV", fontsize=7)
    axes[2].set_ylim(-120, 60)
    axes[2].legend(fontsize=6, loc="lower right")
    axes[3].plot(t, sae[window], lw=0.8, label="SAE")
    axes[3].plot(t, a[window], lw=0.6, label="A")
    axes[3].plot(t, b[window], lw=0.6, label="B")
    axes[3].set_ylabel("latch", fontsize=7)
    axes[3].legend(fontsize=6, loc="lower right")
    axes[4].plot(t, dout[window], lw=0.8)
    axes[4].set_ylabel("DOUT", fontsize=7)
    axes[4].set_xlabel("ns", fontsize=7)
    for axis in axes:
        axis.tick_params(labelsize=7)
    axes[0].set_title(f"Write 0, read 0, write 1, read 1 on row 9 ({corner}, read bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def plot_sweep(sweep_csv, out_taps, out_offset, transistor=None):
    with open(sweep_csv) as handle:
        rows = list(csv.DictReader(handle))
    corners = [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]
    fig, axis = plt.subplots(figsize=SMALL)
    for corner in corners:
        taps, access, clock = [], [], []
        for row in rows:
            if row["corner"] == corner and float(row["offset_ua"]) == 0 and row["access_ns"]:
                taps.append(2 + 2 * int(row["tap"]))
                access.append(float(row["access_ns"]))
                clock.append(float(row["clk_dout_ns"]))
        line, = axis.plot(taps, access, marker="o", ms=3, label=f"{corner} WL-DOUT")
        axis.plot(taps, clock, marker="s", ms=3, ls="--", color=line.get_color())
    if transistor:
        axis.plot([4] * len(transistor), list(transistor.values()), "kx", ms=5, label="read bench, WL-DOUT")
    axis.axhline(3.5, color="k", lw=0.6, ls=":")
    finish(fig, axis, out_taps, "delay-chain stages (tap 00, 01, 10, 11)", "ns",
           "Access (solid) and CLK to DOUT (dashed), model")

    fig, axis = plt.subplots(figsize=SMALL)
    for corner in corners:
        points = sorted((float(row["offset_ua"]), int(row["errors"])) for row in rows
                        if row["corner"] == corner and row["tap"] == "1")
        axis.step([p[0] for p in points], [p[1] for p in points], where="post", label=corner)
    finish(fig, axis, out_offset, "offset added at the latch, either sign, uA", "reads failed of 4",
           "Read failures against offset, tap 01, model")


def plot_offset(offset_folder, out):
    samples = []
    for log in glob.glob(os.path.join(offset_folder, "*_sample_*", "run.log")):
        found = figures(log)
        if "ioffset_ua" not in found:
            raise ValueError(f"{log}: no ioffset_ua")
        samples.append(found["ioffset_ua"])
    if not samples:
        raise ValueError(f"{offset_folder}: no sample logs")
    samples = np.array(samples)
    fig, axis = plt.subplots(figsize=SMALL)
    axis.hist(samples, bins=24)
    finish(fig, axis, out, "input-referred offset, uA", "samples",
           f"Offset, {len(samples)} samples at ss_cold: sigma {samples.std(ddof=1):.2f} uA", legend=False)
    return len(samples), float(samples.mean()), float(samples.std(ddof=1))


def characteristics(spec):
    """Markdown rows: each row of values.csv with its minimum, typical (tt) and maximum over the corners."""
    lines = ["| row | min | typ (tt) | max | unit | netlist |", "|---|---|---|---|---|---|"]
    for name, rows in values(spec).items():
        numbers = [float(row["value"]) for row in rows]
        typical = [float(row["value"]) for row in rows if row["where"] == "tt"]
        typical_text = f"{typical[0]:.4g}" if typical else ""
        netlists = sorted({row["netlist"] for row in rows})
        lines.append(f"| {name} | {min(numbers):.4g} | {typical_text} | {max(numbers):.4g} | {rows[0]['unit']} | "
                     f"{', '.join(netlists)} |")
    return "\n".join(lines)


def main(argv=None):
    """The curves, as small PNGs, from a sign-off run's spec folder (values.csv, the read bench's post.log and waveforms),
    the model sweep's CSV and the offset run's sample logs; prints the table of characteristics.
    """
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", help="the sign-off run's spec folder")
    parser.add_argument("--sweep", required=True, help="the model sweep's CSV")
    parser.add_argument("--offset", required=True, help="the offset run's sample folder (SPEC/offset)")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    plot_timing(args.spec, os.path.join(args.out, "read_timing.png"))
    plot_budget(args.spec, os.path.join(args.out, "read_budget.png"))
    transistor = {row["where"]: float(row["value"]) for row in values(args.spec).get("read_access", [])}
    plot_sweep(args.sweep, os.path.join(args.out, "access_taps.png"), os.path.join(args.out, "offset_failures.png"),
               transistor)
    count, mean, sigma = plot_offset(args.offset, os.path.join(args.out, "offset_histogram.png"))
    print(f"offset: {count} samples, mean {mean:.2f} uA, sigma {sigma:.2f} uA")
    print(characteristics(args.spec))
    return 0


if __name__ == "__main__":
    sys.exit(main())
