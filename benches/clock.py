#!/usr/bin/env python3
"""Sampling instants of the four slices from the real interpolator outputs, with mismatch."""

import argparse
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pi  # noqa: E402
from yelma import clock_measure, pi_code, rawfile, spice  # noqa: E402

PERIOD = pi.PERIOD
UI = PERIOD / 4
# The clock buffer's duty loops close in the fourth or fifth cycle and settle about seven
# cycles later at typical (slow still moves a few ps at the end), so the last two and a half
# of fourteen cycles are read.
CYCLES = 14
READ_CYCLES = 2
MAX_STEP = 20e-12
# Code 16 has equal weights on both pairs, so the interpolator output is at its smallest and
# slowest there, which is where trip-point mismatch in the clock buffer costs the most time.
CODE = 16
# The switch is taken as off once its gate is 0.4 V above the input, about its threshold.
GATE_OVERDRIVE = 0.4
MISMATCH_SECTIONS = re.compile(r"(?m)^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(?:_mismatch)?\s*$")


def mismatch_header(text, seed):
    """A corner header with the kit's mismatch sections and a sample's seed, as signoff writes one."""
    text, count = MISMATCH_SECTIONS.subn(r"\1_mismatch", text)
    if count != 5:
        raise spice.SimulationError(f"the header names {count} of the 5 model sections that have mismatch")
    text, count = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if count != 1:
        raise spice.SimulationError("the header sets no seed")
    return text


def has_mismatch(text):
    return len(re.findall(r"(?m)^\.lib\s.*_mismatch\s*$", text)) >= 5


def gate_vectors(netlist_text):
    """Each slice's positive switch gate, as the schematic or the flat extraction of th_quad names it."""
    if "xslice0_xswitch_p_gate" in netlist_text.lower():
        return [f"v(xth.xslice{k}_xswitch_p_gate)" for k in range(4)]
    if ".subckt th_quad_switch" in netlist_text.lower():
        return [f"v(xth.xslice{k}.xswitch_p.gate)" for k in range(4)]
    raise spice.SimulationError("the netlist holds no th_quad switch gate to probe")


def deck(env, header, code, stop, max_step=MAX_STEP):
    bits, sign_i, sign_q = pi_code.weights(code)
    level = {0: "vss", 1: "vddck"}
    weights = " ".join(level[bit] for bit in bits)
    signs = f"{level[sign_i]} {level[sign_q]}"
    lines = [f"* clock: sampling instants from the interpolator pair at code {code}",
             f".include {header}", f".include {env.netlist}", "",
             "vddck vddck 0 {vdd}", "vdda vdda 0 {vdd}", "vss vss 0 0", "",
             "* Some mismatch samples find no operating point, because the clock buffer's inputs sit",
             "* at their trip points there. A 1 Gohm shunt on every node lets gmin stepping through",
             "* (1 Tohm was not enough for every sample) and leaks 1 nA at most.",
             ".option rshunt=1e9", ""]
    lines += pi.clock_lines()
    lines += ["",
              "* interpolators, Q fed with its inputs rotated by 90 degrees",
              f"xpii ckip ckin ckqp ckqn {weights} {signs} iop ion ibpii vddck vddck vss pi",
              f"xpiq ckqp ckqn ckin ckip {weights} {signs} qop qon ibpiq vddck vddck vss pi",
              "xbias ibctle ibpii ibpiq iblad0 iblad1 iblad2 iblad3 ibclk vdda vss bias",
              "",
              "* clock buffer, dividers held in reset",
              "xclk iop ion qop qon vss ck0 ck1 ck2 ck3 clkhalf clkword rstd ibclk vddck vss clk_buffer",
              "",
              "* each slice clock's demux clock pin (release flop and divider), held in reset"]
    for k in range(4):
        lines.append(f"cwck{k} ck{k} vss 30f ; estimated wire load, slice clock to th_quad and demux")
        lines.append(f"xrelease{k} vss ck{k} vss run{k} vddck vss demux_release")
        lines.append(f"xdivider{k} ck{k} run{k} clkd2_{k} clkd2b_{k} vddck vss demux_divider")
    lines += ["cclkhalf clkhalf vss 20f ; estimated, logic clock root",
              "cclkword clkword vss 20f ; estimated, logic clock root",
              "crstd rstd vss 30f ; estimated, four demux resets",
              "",
              "* quiet input from the termination and the CTLE",
              "xterm rxp rxn vcmt vss vdda vss rx_term",
              "xctle rxp rxn vcmt ctp ctn ibctle vdda vss vdda vss ctle",
              "cwctp ctp vss 20f ; estimated wire load, CTLE to the four slices",
              "cwctn ctn vss 20f ; estimated wire load, CTLE to the four slices",
              "",
              "* track-and-hold, input short off",
              "xth ctp ctn vss ck0 ck1 ck2 ck3 h0p h0n h1p h1n h2p h2n h3p h3n ckc0 ckc1 ckc2 ckc3 vcms vddck vss th_quad"]
    for k in range(4):
        lines.append(f"cckc{k} ckc{k} vss 190f ; estimated, seven comparator clocks and wire as th_quad drives them")
        for side in "pn":
            lines.append(f"cwh{k}{side} h{k}{side} vss 10f ; estimated wire load, hold node to its flash")
    gates = " ".join(gate_vectors(pathlib.Path(env.netlist).read_text()))
    clocks = " ".join(f"v(ck{k})" for k in range(4)) + " v(iop) v(ion) v(qop) v(qon)"
    lines += ["",
              ".control",
              f"save {gates} {clocks} v(ctp)",
              f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
              "set filetype=binary",
              f"write clock.raw {gates} {clocks} v(ctp)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def analyse(waves, vdd, start, gates):
    """Spacing errors at the switches, the clock buffer outputs and the interpolator outputs, and CK duty errors.

    Slice k samples as CKk falls, and CKk follows IOP, QOP, ION and QON in turn, each AC-coupled,
    so the interpolator's own instants are where each output side falls through its mean."""
    time = waves["time"]
    switches, buffers = [], []
    for k in range(4):
        overdrive = waves[gates[k]] - waves["v(ctp)"]
        switches.append(clock_measure.falling_edges(time, overdrive, GATE_OVERDRIVE, start))
        buffers.append(clock_measure.falling_edges(time, waves[f"v(ck{k})"], vdd / 2, start))
    interpolators = []
    for side in ("iop", "qop", "ion", "qon"):
        value = waves[f"v({side})"]
        middle = clock_measure.mean_level(time, value, time[-1] - 2 * PERIOD, time[-1])
        interpolators.append(clock_measure.falling_edges(time, value, middle, start))
    duty = [clock_measure.duty_error(time, waves[f"v(ck{k})"], vdd / 2, start, PERIOD) for k in range(4)]
    return {"switch": clock_measure.spacing_errors(switches, PERIOD),
            "buffer": clock_measure.spacing_errors(buffers, PERIOD),
            "interpolator": clock_measure.spacing_errors(interpolators, PERIOD),
            "duty": np.array(duty)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir")
    parser.add_argument("--code", type=int, default=CODE)
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample outside signoff, 0 for none")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="largest time step (ps)")
    parser.add_argument("--extracted", action="store_true",
                        help="th_quad from its extraction, build/extracted/th_quad.spice (outside signoff)")
    args = parser.parse_args(argv)

    env = spice.Environment(args.corner, args.rundir or ROOT / "build" / "runs" / "pi" / f"clock-{args.corner}",
                            cells=["pi", "bias", "clk_buffer", "rx_term", "ctle", "th_quad", "demux"],
                            drawn=args.extracted)
    header = env.header
    if env.under_signoff:
        if args.seed:
            parser.error("under signoff the sample comes with the header")
    elif args.seed:
        header = env.rundir / "header_mismatch.spice"
        header.write_text(mismatch_header(env.header.read_text(), args.seed))
    mismatch = has_mismatch(pathlib.Path(header).read_text())

    stop = args.cycles * PERIOD
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env.run("clock.sp", deck(env, header, args.code, stop, args.max_step * 1e-12))
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    waves = rawfile.read(env.rundir / "clock.raw")
    result = analyse(waves, env.vdd, stop - READ_CYCLES * PERIOD - PERIOD / 2,
                     gate_vectors(pathlib.Path(env.netlist).read_text()))
    spacing, duty = result["switch"], result["duty"]
    print(f"corner: {env.corner}, code {args.code}, mismatch {'on' if mismatch else 'off'}"
          + (f", seed {args.seed}" if args.seed else ""))
    for k in range(4):
        print(f"spacing_error_{k}{(k + 1) % 4}_ps = {spacing[k] * 1e12:.2f}")
    print(f"skew_ps = {np.max(np.abs(spacing)) * 1e12:.2f}")
    print(f"buffer_skew_ps = {np.max(np.abs(result['buffer'])) * 1e12:.2f}")
    print(f"interpolator_skew_ps = {np.max(np.abs(result['interpolator'])) * 1e12:.2f}")
    for k in range(4):
        print(f"duty_error_ck{k}_ps = {duty[k] * 1e12:.2f}")
    print(f"duty_error_ps = {np.max(np.abs(duty)) * 1e12:.2f}")
    print(f"cpu_seconds = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
