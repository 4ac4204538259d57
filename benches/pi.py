#!/usr/bin/env python3
"""Interpolator pair: phase of every code on I and Q, and edges across the 31/32 and 127/0 steps."""

import argparse
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yelma import pi_code, pi_measure, prbs, rawfile, spice  # noqa: E402

PERIOD = 1562.5e-12
STEP = PERIOD / pi_code.CODES
SETTLE_CYCLES = 4
# A code is held one cycle, and two where either pair carries one unit or none, because the
# first unit into an empty pair settles over about 2 ns (design note on the interpolator).
CYCLES_PER_CODE = 1
EDGE_CYCLES_PER_CODE = 2
EDGE_STEPS = (pi_code.UNITS - 1, 0, 1)
MAX_STEP = 20e-12
REGISTER_EDGE = 40e-12
TOGGLE_PHASES = 16

# The code edges are placed from the I output's delay at code 0, measured once a corner. The
# read windows hold one crossing whatever the delay, but a delay far from this table leaves
# the edges close to the crossings, so the bench fails rather than read a code that has not
# settled.
DELAY_CODE0 = {"typical": 537e-12, "slow": 583e-12, "fast": 486e-12}
DELAY_TOLERANCE = 100e-12

# A sweep edge comes 3/8 of a period after the old code's I rising crossing, so every edge is
# an eighth of a period from the nearest I or Q crossing, and each code is read on the last
# I and Q rising crossings before the next edge.
EDGE_PHASE = 3 * PERIOD / 8

CONTROLS = [f"W{unit}" for unit in range(pi_code.UNITS)] + ["SI", "SQ"]
OUTPUTS = {"i": ("iop", "ion"), "q": ("qop", "qon")}


def next_time(after, phase):
    """The first time from after whose phase in the clock period is phase."""
    wait = (phase - after) % PERIOD
    # Where after already has the phase, rounding can leave a whole period in place of zero, and
    # the code would be held a cycle longer than planned.
    if wait > PERIOD - 1e-18:
        wait = 0.0
    return after + wait


class Schedule:
    """Register edges of the code, where each code is read, and where edges are counted.

    Codes are tracked unwrapped (0 to 128) so that the expected phase of a code is
    delay0 + unwrapped * STEP, with code 0 at the end of the sweep one period later."""

    def __init__(self, delay0, cycles_per_code=CYCLES_PER_CODE, edge_cycles=EDGE_CYCLES_PER_CODE):
        self.delay0 = delay0
        self.cycles = cycles_per_code
        self.edge_cycles = edge_cycles
        self.changes = []  # (time, code)
        self.toggles = []  # (first edge, last edge)
        self.unwrapped = 0
        self.cursor = next_time(SETTLE_CYCLES * PERIOD, self.phase(0) + EDGE_PHASE)
        self.reads = [(0, self.cursor - PERIOD, self.cursor)]  # (code, start, stop)
        self.stop = None

    def phase(self, unwrapped):
        return self.delay0 + unwrapped * STEP

    def sweep_to(self, last):
        """Step up one code at a time to the unwrapped code last, reading each code as it is held."""
        while self.unwrapped < last:
            edge = next_time(self.cursor, self.phase(self.unwrapped) + EDGE_PHASE)
            self.unwrapped += 1
            code = self.unwrapped % pi_code.CODES
            self.changes.append((edge, code))
            hold = self.edge_cycles if code % pi_code.UNITS in EDGE_STEPS else self.cycles
            self.cursor = next_time(edge + hold * PERIOD, self.phase(self.unwrapped) + EDGE_PHASE)
            self.reads.append((code, self.cursor - PERIOD, self.cursor))

    def toggle(self, other):
        """Step to the unwrapped code other and back every cycle, the edge walking across the period."""
        home = self.unwrapped
        base = next_time(self.cursor, self.phase(home))
        edges = [base + k * PERIOD + (k // 2) * PERIOD / TOGGLE_PHASES for k in range(2 * TOGGLE_PHASES)]
        for index, edge in enumerate(edges):
            self.changes.append((edge, (other if index % 2 == 0 else home) % pi_code.CODES))
        self.toggles.append((edges[0], edges[-1]))
        self.cursor = edges[-1] + PERIOD

    def finish(self):
        self.stop = self.cursor + 4 * PERIOD


def plan(delay0, cycles_per_code=CYCLES_PER_CODE, edge_cycles=EDGE_CYCLES_PER_CODE):
    """0 to 31, 31/32 toggled, 32 to 127 and 0, then 0/127 toggled."""
    schedule = Schedule(delay0, cycles_per_code, edge_cycles)
    schedule.sweep_to(31)
    schedule.toggle(32)
    schedule.sweep_to(pi_code.CODES)
    schedule.toggle(pi_code.CODES - 1)
    schedule.finish()
    return schedule


def control_levels(code):
    bits, sign_i, sign_q = pi_code.weights(code)
    return bits + [sign_i, sign_q]


def control_pwl(changes, index):
    level = control_levels(0)[index]
    points = [f"0 {{vdd*{level}}}"]
    for time, code in changes:
        new = control_levels(code)[index]
        if new != level:
            points.append(f"{time * 1e12:.3f}p {{vdd*{level}}}")
            points.append(f"{(time + REGISTER_EDGE) * 1e12:.3f}p {{vdd*{new}}}")
            level = new
    lines, row = [], []
    for point in points:
        row.append(point)
        if len(row) == 6:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return lines


def clock_lines():
    lines = ["* 640 MHz quadrature clocks, CML levels, 60 ps edges, 50 ohm a side"]
    for name, delay, low, high in (("ckip", 0.0, 0.7, 1.1), ("ckin", 0.0, 1.1, 0.7),
                                   ("ckqp", PERIOD / 4, 0.7, 1.1), ("ckqn", PERIOD / 4, 1.1, 0.7)):
        lines.append(f"b{name} {name}_open 0 v={prbs.clock_expression(1 / PERIOD, low, high, delay)}")
        lines.append(f"r{name} {name}_open {name} 50")
    return lines


def deck(env, schedule, max_step=MAX_STEP):
    lines = ["* pi: both interpolators over every code, the real bias and the clock buffer as their load",
             f".include {env.header}", f".include {env.netlist}", "",
             "vddck vddck 0 {vdd}", "vdda vdda 0 {vdd}", "vss vss 0 0", ""]
    lines += clock_lines()
    lines += ["", "* code register, 1 kohm drive and an estimated 30 fF of wire to both interpolators"]
    for index, name in enumerate(CONTROLS):
        net = name.lower()
        lines.append(f"v{net} reg_{net} 0 pwl(")
        lines += control_pwl(schedule.changes, index)
        lines[-1] += ")"
        lines.append(f"r{net} reg_{net} {net} 1k")
        lines.append(f"c{net} {net} vss 30f")
    weights = " ".join(name.lower() for name in CONTROLS[:pi_code.UNITS])
    lines += ["",
              "* interpolators, Q fed with its inputs rotated by 90 degrees",
              f"xpii ckip ckin ckqp ckqn {weights} si sq iop ion ibpii vddck vddck vss pi",
              f"xpiq ckqp ckqn ckin ckip {weights} si sq qop qon ibpiq vddck vddck vss pi",
              "xbias ibctle ibpii ibpiq iblad0 iblad1 iblad2 iblad3 ibclk vdda vss bias",
              "",
              "* clock buffer as the load, dividers held in reset",
              "xclk iop ion qop qon vss ck0 ck1 ck2 ck3 clkhalf clkword rstd ibclk vddck vss clk_buffer"]
    for k in range(4):
        lines.append(f"cck{k} ck{k} vss 50f ; estimated, th_quad clock pin, demux clock and wire")
    lines += ["cclkhalf clkhalf vss 20f ; estimated, logic clock root",
              "cclkword clkword vss 20f ; estimated, logic clock root",
              "crstd rstd vss 30f ; estimated, four demux resets",
              "",
              ".control",
              "save v(iop) v(ion) v(qop) v(qon) v(ck0) v(ck1) v(ck2) v(ck3) i(vddck) i(vdda)",
              f"tran {max_step:.3e} {schedule.stop:.6e} 0 {max_step:.3e}",
              "set filetype=binary",
              "write pi.raw v(iop) v(ion) v(qop) v(qon) v(ck0) v(ck1) v(ck2) v(ck3) i(vddck) i(vdda)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def analyse(waves, schedule, vdd):
    """Figures of the pair from the saved waveforms."""
    time = waves["time"]
    delays = {}
    for name, (plus, minus) in OUTPUTS.items():
        value = waves[f"v({plus})"] - waves[f"v({minus})"]
        windows = [(start, stop) for _, start, stop in schedule.reads]
        delays[name] = pi_measure.slot_delays(time, value, windows, 0.0, PERIOD)

    codes = [code for code, _, _ in schedule.reads]
    steps = {name: pi_measure.steps(delays[name], PERIOD) for name in OUTPUTS}
    extremes = pi_measure.step_extremes([steps["i"], steps["q"]], STEP)
    quadrature = pi_measure.quadrature_errors(delays["i"], delays["q"], PERIOD)

    edges, buffer_edges = 0, 0
    for first, last in schedule.toggles:
        cycles = int(np.ceil((last - first) / PERIOD)) + 3
        for name, (plus, minus) in OUTPUTS.items():
            value = waves[f"v({plus})"] - waves[f"v({minus})"]
            anchor = pi_measure.first_rising(time, value, first - 2 * PERIOD) + PERIOD / 4
            edges += pi_measure.glitch_edges(time, value, anchor, PERIOD, cycles)
        for k in range(4):
            value = waves[f"v(ck{k})"] - vdd / 2
            anchor = pi_measure.first_rising(time, value, first - 2 * PERIOD) + PERIOD / 4
            buffer_edges += pi_measure.glitch_edges(time, value, anchor, PERIOD, cycles)

    return {"codes": codes, "delays": delays, "steps": steps, "extremes": extremes,
            "quadrature": quadrature, "glitch_edges": edges, "buffer_glitch_edges": buffer_edges}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir")
    parser.add_argument("--cycles-per-code", type=int, default=CYCLES_PER_CODE)
    parser.add_argument("--edge-cycles", type=int, default=EDGE_CYCLES_PER_CODE,
                        help="cycles a code where either pair carries one unit or none")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="largest time step (ps)")
    args = parser.parse_args(argv)

    env = spice.Environment(args.corner, args.rundir or ROOT / "build" / "runs" / "pi" / f"pi-{args.corner}",
                            cells=["pi", "bias", "clk_buffer"])
    if env.corner not in DELAY_CODE0:
        parser.error(f"no code 0 delay for corner {env.corner}")
    delay0 = DELAY_CODE0[env.corner]
    schedule = plan(delay0, args.cycles_per_code, args.edge_cycles)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env.run("pi.sp", deck(env, schedule, args.max_step * 1e-12))
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    waves = rawfile.read(env.rundir / "pi.raw")
    result = analyse(waves, schedule, env.vdd)
    delays = result["delays"]
    np.savetxt(env.rundir / "pi_delays.txt",
               np.column_stack([result["codes"], delays["i"] * 1e12, delays["q"] * 1e12]),
               fmt="%.4f", header="code delay_i_ps delay_q_ps, from the CKIP rising edge at the source")

    measured0 = delays["i"][0]
    settled = waves["time"] > SETTLE_CYCLES * PERIOD
    print(f"corner: {env.corner}, {len(result['codes'])} codes read, "
          f"{args.cycles_per_code} cycles a code ({args.edge_cycles} next to a quadrant edge), "
          f"largest time step {args.max_step:g} ps")
    print(f"delay_code0_ps = {measured0 * 1e12:.2f}")
    print(f"reversals = {pi_measure.reversals(np.concatenate([result['steps']['i'], result['steps']['q']]))}")
    print(f"step_min_ratio = {result['extremes'][0]:.3f}")
    print(f"step_max_ratio = {result['extremes'][1]:.3f}")
    print(f"step_min_ratio_i = {result['steps']['i'].min() / STEP:.3f}")
    print(f"step_max_ratio_i = {result['steps']['i'].max() / STEP:.3f}")
    print(f"step_min_ratio_q = {result['steps']['q'].min() / STEP:.3f}")
    print(f"step_max_ratio_q = {result['steps']['q'].max() / STEP:.3f}")
    print(f"quadrature_error_ps = {abs(pi_measure.worst(result['quadrature'])) * 1e12:.2f}")
    print(f"quadrature_mean_ps = {np.mean(result['quadrature']) * 1e12:.2f}")
    print(f"glitch_edges = {result['glitch_edges']}")
    print(f"buffer_glitch_edges = {result['buffer_glitch_edges']}")
    print(f"supply_ck_ma = {-np.mean(waves['i(vddck)'][settled]) * 1e3:.3f}")
    print(f"cpu_seconds = {cpu:.1f}")
    if abs(measured0 - delay0) > DELAY_TOLERANCE:
        print(f"code 0 delay {measured0 * 1e12:.1f} ps is more than {DELAY_TOLERANCE * 1e12:.0f} ps "
              f"from the {delay0 * 1e12:.0f} ps that placed the code edges", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
