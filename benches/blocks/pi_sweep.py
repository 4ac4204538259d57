"""Interpolator code sweep: output delay against the input for all 128 codes in one transient."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from yelma import crossed, pi_code  # noqa: E402
from yelma.spice import Environment, SimulationError  # noqa: E402

PERIOD = 1562.5e-12
STEP = PERIOD / pi_code.CODES
EDGE_2080 = 60e-12
REGISTER_EDGE = 40e-12
SETTLE_CYCLES = 4
TIME_STEP = 20e-12
CONTROLS = [f"W{unit}" for unit in range(pi_code.UNITS)] + ["SI", "SQ"]


def control_levels(code):
    bits, sign_i, sign_q = pi_code.weights(code)
    return bits + [sign_i, sign_q]


def clock_source(name, node, delay):
    """CML clock as a smooth square wave, 60 ps from 20 to 80 %, with no breakpoints to slow the run."""
    sharpness = 2 * np.arctanh(0.6) / (EDGE_2080 * 2 * np.pi / PERIOD)
    return (f"b{name} d{node} 0 v = 0.9 + 0.2 * tanh({sharpness:.4f} * "
            f"sin({2 * np.pi / PERIOD:.6e} * (time - {delay:.5e})))\n"
            f"r{name} d{node} {node} 50\n")


def deck(codes, switch_times, cycles_per_code, stop):
    """One transient: each code is loaded from a register edge, clocks run throughout."""
    lines = ["* pi sweep: output delay for every interpolator code",
             ".include header.spice",
             ".include cells.spice",
             "",
             "vdd vdd 0 {vdd}",
             "vbias vddb 0 {vdd}",
             "ibias vddb ibias 50u",
             "ven en 0 {vdd}",
             "",
             "* quadrature clocks, CKQ lags CKI by 90 degrees"]
    lines.append(clock_source("ckip", "ip", 0.0))
    lines.append(clock_source("ckin", "in", PERIOD / 2))
    lines.append(clock_source("ckqp", "qp", PERIOD / 4))
    lines.append(clock_source("ckqn", "qn", 3 * PERIOD / 4))

    lines.append("* code register, 1 kohm drive and an estimated 30 fF of wire to both interpolators")
    levels = [control_levels(code) for code in codes]
    for index, name in enumerate(CONTROLS):
        level = levels[0][index]
        points = [f"0 {{vdd*{level}}}"]
        for switch, (before, after) in zip(switch_times, zip(levels, levels[1:])):
            if before[index] != after[index]:
                points.append(f"{switch:.5e} {{vdd*{before[index]}}}")
                points.append(f"{switch + REGISTER_EDGE:.5e} {{vdd*{after[index]}}}")
        lines.append(f"v{name.lower()} s{name.lower()} 0 pwl({' '.join(points)})")
        lines.append(f"r{name.lower()} s{name.lower()} {name.lower()} 1k")
        lines.append(f"c{name.lower()} {name.lower()} 0 30f")

    weights = " ".join(name.lower() for name in CONTROLS[:pi_code.UNITS])
    lines += ["",
              f"xpi ip in qp qn {weights} si sq outp outn ibias en vdd 0 pi",
              "",
              "* clock buffer input, estimated",
              "cloadp outp 0 20f",
              "cloadn outn 0 20f",
              "",
              ".control",
              f"tran {TIME_STEP:.1e} {stop:.5e} 0 {TIME_STEP:.1e}",
              "let out = v(outp) - v(outn)",
              "let clk = v(ip) - v(in)",
              "let common = (v(outp) + v(outn)) / 2",
              "wrdata pi_sweep_wave.txt out clk common",
              f"meas tran supply_avg avg i(vdd) from={SETTLE_CYCLES * PERIOD:.5e} to={stop:.5e}",
              "let supply_ua = -supply_avg * 1e6",
              "let mixer = v(xpi.sip) - v(xpi.sin)",
              f"meas tran mixer_peak max mixer from={SETTLE_CYCLES * PERIOD:.5e} to={stop:.5e}",
              "let mixer_mv = mixer_peak * 1e3",
              'echo "pi_mixer_input_peak_mv = $&mixer_mv"',
              'echo "pi_supply_ua = $&supply_ua"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def rising_crossings(time, value):
    index = np.where((value[:-1] <= 0) & (value[1:] > 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--crossing", choices=sorted(crossed.CROSSINGS),
                        help="a crossed corner instead of --corner, outside signoff")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "runs" / "pi" / "pi_sweep"))
    parser.add_argument("--cycles-per-code", type=int, default=2)
    parser.add_argument("--codes", type=int, default=pi_code.CODES,
                        help="sweep codes 0 to this less one, for a quick look at one quadrant")
    parser.add_argument("--delay0", type=float, default=535e-12,
                        help="rough output delay at code 0, places the code edges near output peaks")
    args = parser.parse_args(argv)

    codes = list(range(args.codes)) + ([0] if args.codes == pi_code.CODES else [])
    cpc = args.cycles_per_code
    switch_times = []
    for slot in range(1, len(codes)):
        phase = args.delay0 + PERIOD / 4 + (slot - 1) * STEP
        switch_times.append((SETTLE_CYCLES + slot * cpc) * PERIOD + phase % PERIOD)
    stop = switch_times[-1] + cpc * PERIOD

    if args.crossing:
        env = Environment(args.crossing, args.rundir, ["pi"], entry=crossed.crossing(args.crossing))
    else:
        env = Environment(args.corner, args.rundir, ["pi"])
    try:
        log = env.run("pi_sweep.sp", deck(codes, switch_times, cpc, stop))
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("pi_"):
            print(line.strip())

    data = np.loadtxt(env.rundir / "pi_sweep_wave.txt")
    time, out, clk, common = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    outputs = rising_crossings(time, out)
    clock_edge = rising_crossings(time, clk)[0]

    # the last crossing of each code, a full cycle after its register edge
    starts = [SETTLE_CYCLES * PERIOD] + switch_times
    delays, settle, peaks = [], [], []
    for slot, start in enumerate(starts):
        end = starts[slot + 1] if slot + 1 < len(starts) else stop
        inside = outputs[(outputs > start) & (outputs < end)]
        delays.append((inside[-1] - clock_edge) % PERIOD)
        last_cycle = (time > inside[-1] - PERIOD) & (time < inside[-1])
        peaks.append(np.abs(out[last_cycle]).max())
        if len(inside) > 1:
            settle.append(inside[-1] - inside[-2] - PERIOD)
    delays = np.unwrap(np.array(delays) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    steps = np.diff(delays)
    ratios = steps / STEP

    np.savetxt(env.rundir / "pi_sweep_delays.txt",
               np.column_stack([codes, delays * 1e12]), fmt="%.4f", header="code delay_ps")
    print(f"pi_delay_code0_ps = {delays[0] * 1e12:.2f}")
    print(f"pi_reversals = {int(np.sum(steps <= 0))}")
    print(f"pi_step_min_ratio = {ratios.min():.3f}")
    print(f"pi_step_max_ratio = {ratios.max():.3f}")
    print(f"pi_span_ps = {(delays[-1] - delays[0]) * 1e12:.2f}")
    settled = time > SETTLE_CYCLES * PERIOD
    print(f"pi_output_cm_v = {common[settled].mean():.4f}")
    print(f"pi_output_peak_min_mv = {min(peaks) * 1e3:.1f}")
    print(f"pi_output_peak_max_mv = {max(peaks) * 1e3:.1f}")
    if settle:
        print(f"pi_settle_worst_ps = {np.max(np.abs(settle)) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
