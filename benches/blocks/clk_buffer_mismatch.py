#!/usr/bin/env python3
"""Clock buffer alone with mismatch: spacing of the CK falling edges from ideal interpolator sines."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import clock  # noqa: E402
from yelma import clock_measure, rawfile, spice  # noqa: E402

PERIOD = clock.PERIOD
# 84 mV a side at 640 MHz slopes at 0.34 mV/ps, as the interpolator output does at code 16.
AMPLITUDE = 0.084
COMMON_MODE = 1.0
# The duty loops settle by the eighth cycle.
CYCLES = 10


def deck(header, netlist, stop):
    lines = ["* clk_buffer alone from quadrature sines at the weakest interpolator swing",
             f".include {header}", f".include {netlist}", "",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "",
             "* interpolator outputs, 570 ohm loads and 10 fF of wire"]
    for name, phase in (("iop", 0), ("ion", 180), ("qop", -90), ("qon", 90)):
        lines.append(f"v{name} {name}_source 0 sin({COMMON_MODE} {AMPLITUDE} {1 / PERIOD:.6e} 0 0 {phase})")
        lines.append(f"r{name} {name}_source {name} 570")
        lines.append(f"c{name} {name} vss 10f")
    lines += ["", "xbias spare0 spare1 spare2 spare3 spare4 spare5 spare6 ibias vdd vss bias", "xclk iop ion qop qon vss ck0 ck1 ck2 ck3 clkhalf clkword rstd ibias vdd vss clk_buffer"]
    for k in range(4):
        lines.append(f"cck{k} ck{k} vss 50f ; estimated, th_quad clock pin, demux clock and wire")
    lines += ["cclkhalf clkhalf vss 20f", "cclkword clkword vss 20f", "crstd rstd vss 30f", "",
              ".control",
              f"tran 5p {stop:.6e} 0 5p",
              "set filetype=binary",
              "write mismatch.raw v(ck0) v(ck1) v(ck2) v(ck3) i(vdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse(waves, vdd, start):
    time = waves["time"]
    falls = [clock_measure.falling_edges(time, waves[f"v(ck{k})"], vdd / 2, start) for k in range(4)]
    duty = [clock_measure.duty_error(time, waves[f"v(ck{k})"], vdd / 2, start, PERIOD) for k in range(4)]
    return clock_measure.spacing_errors(falls, PERIOD), np.array(duty)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir")
    parser.add_argument("--samples", type=int, default=12, help="seeds 1 to this")
    args = parser.parse_args(argv)

    rundir = pathlib.Path(args.rundir or ROOT / "build" / "runs" / "clock" / f"buffer-mismatch-{args.corner}")
    env = spice.Environment(args.corner, rundir, cells=["clk_buffer", "bias"])
    stop = CYCLES * PERIOD
    skews, duties = [], []
    for seed in range(1, args.samples + 1):
        header = env.rundir / "header_mismatch.spice"
        header.write_text(clock.mismatch_header(env.header.read_text(), seed))
        try:
            env.run("mismatch.sp", deck(header, env.netlist, stop))
        except spice.SimulationError as error:
            print(error, file=sys.stderr)
            return 1
        spacing, duty = analyse(rawfile.read(env.rundir / "mismatch.raw"), env.vdd, stop - 2 * PERIOD - PERIOD / 2)
        skews.append(np.max(np.abs(spacing)))
        duties.append(np.max(np.abs(duty)))
        print(f"skew_ps_seed{seed} = {skews[-1] * 1e12:.2f}")
        print(f"duty_error_ps_seed{seed} = {duties[-1] * 1e12:.2f}")
    print(f"skew_ps_median = {np.median(skews) * 1e12:.2f}")
    print(f"skew_ps_worst = {np.max(skews) * 1e12:.2f}")
    print(f"duty_error_ps_median = {np.median(duties) * 1e12:.2f}")
    print(f"duty_error_ps_worst = {np.max(duties) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
