#!/usr/bin/env python3
"""Eye at the hold nodes from a lane run: writes doc/plots/lane_eye_<corner>.png."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yelma import measure, prbs, rawfile, spice  # noqa: E402

UI = prbs.UI


def hold_traces(waves, vdd, start):
    """Differential hold voltage of every slice around each falling edge of its clock."""
    time = waves["time"]
    offsets = np.linspace(-1.5 * UI, 0.5 * UI, 161)
    traces, held = [], []
    for k in range(4):
        edges = measure.crossings(time, waves[f"v(xlane.ck{k})"], vdd / 2, rising=False)
        edges = edges[(edges > start) & (edges < time[-1] - UI)]
        difference = waves[f"v(xlane.h{k}p)"] - waves[f"v(xlane.h{k}n)"]
        for edge in edges:
            traces.append(np.interp(edge + offsets, time, difference))
            held.append(np.interp(edge + 0.5 * UI, time, difference))
    return offsets, np.array(traces), np.array(held)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--raw")
    parser.add_argument("--start", type=float, default=15e-9)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    raw = pathlib.Path(args.raw or ROOT / "build" / "runs" / "lane" / args.corner / "lane.raw")
    out = pathlib.Path(args.out or ROOT / "doc" / "plots" / f"lane_eye_{args.corner}.png")

    waves = rawfile.read(raw)
    offsets, traces, held = hold_traces(waves, args.vdd, args.start)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for trace in traces:
        axes.plot(offsets / UI, trace * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.plot(np.full(held.size, 0.5), held * 1e3, "o", color="tab:red", markersize=3, label="0.5 UI after the edge")
    axes.axvline(0, color="black", linewidth=0.8)
    for threshold in (-150, -100, -50, 0, 50, 100, 150):
        axes.axhline(threshold, color="grey", linewidth=0.5, linestyle=":",
                     label="nominal thresholds" if threshold == 0 else None)
    axes.set_xlabel("time from the falling edge of the slice clock CKk (UI)")
    axes.set_ylabel("hold node, differential (mV)")
    cells = raw.parent / "cells.spice"
    source = "extracted th_quad" if cells.is_file() and spice.drawn(cells.read_text()) else "schematic"
    axes.set_title(f"Hold-node eye, transistor lane at {args.corner} ({len(held)} samples, {source})",
                   fontsize=10)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
