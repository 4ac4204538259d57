#!/usr/bin/env python3
"""Equalised eye against the interpolator code from a lane run's sweep: writes doc/plots/lane_sweep_<corner>.png."""

import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yelma import spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--sweep", help="sweep.json of a lane run (default: build/runs/lane/CORNER)")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.sweep or ROOT / "build" / "runs" / "lane" / args.corner / "sweep.json")
    sweep = json.loads(path.read_text())

    jobs = sorted((int(offset), job) for offset, job in sweep["jobs"].items())
    offsets = [offset for offset, _ in jobs]
    heights = [job["height_half_lsb"] / 2 for _, job in jobs]
    model = sweep.get("model_heights_half_lsb")

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(offsets, heights, "o-", label="transistors (held values)")
    if model:
        axes.plot(offsets, [value / 2 for value in model], "s--", label="model (before its quantiser)")
    axes.axhline(0, color="grey", linewidth=0.8)
    for edge in sweep["edges"]:
        axes.axvline(edge, color="C0", linestyle=":", linewidth=1)
    for edge in sweep["model_edges"]:
        axes.axvline(edge, color="C1", linestyle=":", linewidth=1)
    axes.set_xlabel("interpolator code from the locked code")
    axes.set_ylabel("equalised inner eye (LSB)")
    cells = path.parent / "cells.spice"
    source = "extracted th_quad" if cells.is_file() and spice.drawn(cells.read_text()) else "schematic"
    axes.set_title(f"Code sweep at the {args.corner} corner, {source}")
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / f"lane_sweep_{args.corner}.png"
    figure.savefig(out, dpi=110)
    print(out)


if __name__ == "__main__":
    main()
