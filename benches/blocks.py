#!/usr/bin/env python3
"""Block figures at one corner, written as the model's parameter file."""

import argparse
import json
from concurrent.futures import ThreadPoolExecutor
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as model_params  # noqa: E402
from yelma import block_figures, lane_logic, pi_code, prbs, rawfile, spice  # noqa: E402
from yelma.measure import MeasurementError, crossings  # noqa: E402

UI = prbs.UI
PERIOD = 4 * UI
GRID = UI / 128
NYQUIST = 1 / (2 * UI)
FORMAT = model_params.FORMAT
FLASH = ROOT / "circuits" / "adc_flash.sp"
THRESHOLD_DECK = ROOT / "benches" / "blocks" / "thresholds.sp"

# pulse run: PRBS7 from LAUNCH, the pulse fitted over cursors PULSE_FIRST to PULSE_LAST - 1 UI
# after each symbol's launch, from symbol PULSE_SKIP on, the slices sampling PULSE_PHASE into a UI
LAUNCH = UI
PULSE_SEED = 0x7F
PULSE_SYMBOLS = 104
PULSE_FIRST = 8
PULSE_LAST = 30
PULSE_SKIP = 32
PULSE_PHASE = 300e-12
PULSE_STEP = 20e-12
PULSE_SPAN = 20 * UI
PULSE_LEAD = 5 * UI
PULSE_TAIL = 0.02

# 1 Gohm from every node to ground: at fast and 0 C the operating point with the bandgap and
# more than the front end does not converge without it (Newton ends in NaN); 1 nA at 1 V
OPTIONS = "method=gear reltol=1e-3 rshunt=1e9"

# the logic's word clock, 16 symbols at 2.56 GBd
WORD_US = 6.25e-3

# threshold run
THRESHOLD_START = 0.4e-9
THRESHOLD_STEP = 10e-12
COMPARATOR_DELAY = 520e-12
HELD_LEAD = 10e-12
TRIM_HIGH = 31
TRIM_LOW = -32
BALANCE_AT = 0.35
TRANSFER_SPAN = 1.2
TRANSFER_STEP = 0.005
HELD_PER_OUTPUT = 0.98
FINE_STEP = 2e-3
# a threshold moves by 2.7 to 4 mV with the comparator's last decision, so decisions may disagree
# over that much around it
DITHER = 6e-3
COARSE_GAIN = 0.9
# one level beyond each outer threshold as well, since the outer thresholds move with the held
# common mode
COARSE_LEVELS = 10
PRECONDITION = 0.1
TRIM_TARGETS = [0.03, 0.06, 0.09, 0.12, 0.15]

# trim run
SHORT_SEED = 0x7F
SHORT_SYMBOLS = 18
SHORT_FIRST_FALL = 0.6e-9
SHORT_SETTLE = 1.5e-9

# noise run
NOISE_POINTS = 10
NOISE_START = 1e6
NOISE_STOP = 100e9

# clock run
CLOCK_CODES = list(range(0, pi_code.CODES, 16))
CLOCK_STEADY = {0: 5, 16: 4.5}
CLOCK_PERIODS_PER_CODE = 1.5
CLOCK_STEP = 20e-12
SINE_FREQUENCY = 23 / 64 * 2 / PERIOD
SINE_AMPLITUDE = 0.3
HELD_AFTER = 700e-12

DOMAINS = ["pad", "term", "bias", "ctle", "th", "adc", "pi", "clk"]


class Cells:
    """Port lists of the leaf blocks being simulated, so that the decks connect them by port name."""

    def __init__(self, text):
        self.ports = {}
        lines = []
        for raw in text.splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip():
                lines.append(line.strip())
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                self.ports[words[1].lower()] = [w.upper() for w in words[2:] if "=" not in w]

    def has(self, cell, port):
        return port.upper() in self.ports.get(cell, [])

    def instance(self, name, cell, nets):
        """An instance line; every port must have a net, and nets for ports the block lacks are dropped."""
        if cell not in self.ports:
            raise MeasurementError(f"the netlist has no block {cell}")
        nets = {port.upper(): net for port, net in nets.items()}
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise MeasurementError(f"{cell} has ports that the bench does not connect: {' '.join(missing)}")
        return f"{name} {' '.join(nets[port] for port in self.ports[cell])} {cell}"

    def comparator_clocks_from_th_quad(self):
        return self.has("th_quad", "CKC0")


def comparator_clock(cells, k, wave):
    """A bench comparator clock for slice k, unless th_quad makes its own."""
    if cells.comparator_clocks_from_th_quad():
        return []
    return [f"vckc{k} ckc{k}_source 0 {wave}", f"rckc{k} ckc{k}_source CKC{k} 50"]


def flash_instance(cells, k, trim_nets=("0",) * 6):
    """Flash k on slice k; its ladder takes VCMS, or the CTLE outputs where it centres on their midpoint."""
    nets = {"INP": f"H{k}P", "INN": f"H{k}N", "CLK": f"CKC{k}", "SHORT": "SHORT", "VCMREF": "VCMS",
            "CMP": "CTP", "CMN": "CTN", "IBIAS": f"IBLAD{k}", "VDD": "VDD_ADC", "VSS": "0"}
    nets.update({f"T{j}_{bit}": trim_nets[bit] for j in range(7) for bit in range(6)})
    nets.update({f"D{j}": f"D{k}_{j}" for j in range(7)})
    return cells.instance(f"xadc{k}", "adc_flash", nets)


def supplies(vdd):
    lines = ["* one ammeter a block", f"vsupply VDD 0 {vdd}"]
    lines += [f"vm{d} VDD VDD_{d.upper()} 0" for d in DOMAINS]
    return lines


def front_end(cells):
    term = {"INP": "PADP", "INN": "PADN", "VCM": "VCMT", "PRECHARGE": "PRECHARGE", "VDD": "VDD_TERM", "VSS": "0"}
    quad = {"INP": "CTP", "INN": "CTN", "SHORT": "SHORT", "VCMS": "VCMS", "VDD": "VDD_TH", "VSS": "0"}
    for k in range(4):
        quad.update({f"CK{k}": f"CK{k}", f"H{k}P": f"H{k}P", f"H{k}N": f"H{k}N", f"CKC{k}": f"CKC{k}"})
    lines = ["* pads, termination, bias and CTLE",
             "xpadp RXP PADP VDD_PAD 0 rx_pad",
             "xpadn RXN PADN VDD_PAD 0 rx_pad",
             cells.instance("xterm", "rx_term", term),
             "xbias IBCTLE IBPII IBPIQ IBLAD0 IBLAD1 IBLAD2 IBLAD3 VDD_BIAS 0 bias",
             "xctle PADP PADN VCMT CTP CTN IBCTLE EN TRIM VDD_CTLE 0 ctle",
             "cwctp CTP 0 20f ; estimated wire load, CTLE to the four slices",
             "cwctn CTN 0 20f ; estimated wire load, CTLE to the four slices",
             "",
             "* track-and-hold",
             cells.instance("xth", "th_quad", quad)]
    return lines + [f"cwh{k}{s} H{k}{s.upper()} 0 10f ; estimated wire load, hold node to its flash"
                    for k in range(4) for s in "pn"]


def controls(vdd, trim=0, short=0, enable=1):
    return ["* static controls from the logic, the pads' precharge off",
            f"ven EN 0 {vdd * enable}", f"vtrim TRIM 0 {vdd * trim}", f"vshort SHORT 0 {vdd * short}",
            "vprecharge PRECHARGE 0 0"]


def header(title, env):
    return [f"* {title}", f".include {env.header}", f".include {env.netlist}",
            f".include {FLASH}"]


def pulse_bits():
    return prbs.prbs7(PULSE_SYMBOLS, PULSE_SEED)


def pulse_deck(env, cells, channel, fall_phase):
    """PRBS7 from the bench driver through the channel into the front end, every slice sampling."""
    lines = header("YELMA blocks: pulse response at the CTLE output, every slice sampling", env)
    lines += [f".include {channel}", ""] + supplies(env.vdd) + [""]
    lines += ["* bench driver, PRBS7 at 800 mVppd into 100 ohm, 60 ps tanh edges, 50 ohm a side,",
              "* from the middle level at the operating point; the pattern's symbol n starts at (n + 1) UI"]
    bits = np.concatenate([[0], pulse_bits()])
    for side, sign in (("p", 1.0), ("n", -1.0)):
        expression = prbs.smooth_nrz_expression(bits, 0.4 * sign)
        lines.append(f"btx{side} tx{side}_open 0 v=")
        lines += ["+ " + chunk for chunk in prbs.expression_lines(expression)]
        lines.append(f"rtx{side} tx{side}_open TX{side.upper()} 50")
    lines += ["xchannel TXP TXN RXP RXN channel", ""] + front_end(cells) + [""] + controls(env.vdd)
    level = env.vdd
    lines += ["", "* slice clocks from the bench at 640 MHz, 50 ohm and 40 ps edges, CKk falling",
              f"* {fall_phase * 1e12:.1f} ps into a UI, as in the lane; every flash decides"]
    for k in range(4):
        delay = fall_phase + (k + 1) * UI
        lines += [f"vck{k} ck{k}_source 0 pulse({level} 0 {delay * 1e12:.2f}p 40p 40p {2 * UI * 1e12 - 40:.2f}p "
                  f"{PERIOD * 1e12:.2f}p)", f"rck{k} ck{k}_source CK{k} 50"]
        lines += [flash_instance(cells, k)] + comparator_clock(cells, k, "0")
    saved = ["v(ctp)", "v(ctn)", "v(padp)", "v(padn)"] + [f"i(vm{d})" for d in DOMAINS]
    stop = LAUNCH + (PULSE_SYMBOLS + 1) * UI
    lines += ["", f".options {OPTIONS}", ".save " + " ".join(saved),
              f".tran 1p {stop * 1e12:.1f}p 0 {PULSE_STEP * 1e12:.1f}p",
              ".control", "set filetype=binary", "run", "write pulse.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_deck(env, cells):
    """CTLE offset and DC gain with every slice holding, as the frontend_dc deck takes them, and the taps."""
    lines = header("YELMA blocks: front end at DC", env) + [""] + supplies(env.vdd) + [""]
    lines += ["* bench driver at DC, a differential level on the centre tap",
              "vinput RXP VCMT dc 0", "einput RXN VCMT RXP VCMT -1", ""]
    lines += front_end(cells) + [""] + controls(env.vdd)
    lines += [f"vck{k} CK{k} 0 0" for k in range(4)]
    lines += [flash_instance(cells, 0)] + comparator_clock(cells, 0, "0")
    lines += [".control",
              "op",
              "let ctle_offset_mv = (v(ctp) - v(ctn)) * 1e3",
              "let ctle_output_cm_v = (v(ctp) + v(ctn)) / 2",
              "let term_vcm_v = v(vcmt)",
              "let ladder_step_mv = (v(xadc0.tap6) - v(xadc0.tap0)) / 6 * 1e3",
              "let ladder_middle_v = v(xadc0.tap3)",
              "print ctle_offset_mv ctle_output_cm_v term_vcm_v ladder_step_mv ladder_middle_v",
              "dc vinput -0.0025 0.0025 0.0025",
              "let output = v(ctp) - v(ctn)",
              "let small_gain = (output[2] - output[0]) / 0.01",
              "let ctle_dc_gain_db = db(small_gain)",
              "print ctle_dc_gain_db",
              f"dc vinput {-TRANSFER_SPAN / 2:g} {TRANSFER_SPAN / 2:g} {TRANSFER_STEP / 2:g}",
              "let pads = 2 * v(rxp, vcmt)",
              "let output = v(ctp) - v(ctn)",
              "wrdata transfer.txt pads output",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_schedule():
    """(code, start of its block, its length) for the codes of the clock run, and the run's end.

    The clock buffer takes several periods to settle after a large code step, so its delay is
    taken at the codes of CLOCK_STEADY after that many periods, and the other codes are held
    only long enough for the interpolator itself to settle."""
    blocks = []
    start = 0.0
    for code in CLOCK_CODES:
        length = CLOCK_STEADY.get(code, CLOCK_PERIODS_PER_CODE) * PERIOD
        blocks.append((code, start, length))
        start += length
    return blocks, start + PERIOD / 4 + HELD_AFTER


def code_sources(vdd, blocks):
    """Interpolator weights and signs from a register through 1 kohm and 30 fF of wire each."""
    names = [f"W{unit}" for unit in range(pi_code.UNITS)] + ["SI", "SQ"]
    levels = []
    for code, _, _ in blocks:
        bits, sign_i, sign_q = pi_code.weights(code)
        levels.append(bits + [sign_i, sign_q])
    lines = ["* code register, loaded a quarter period into each block, 40 ps edges"]
    for index, name in enumerate(names):
        points = [f"0 {vdd * levels[0][index]:g}"]
        for (_, start, _), before, after in zip(blocks[1:], levels, levels[1:]):
            if before[index] != after[index]:
                switch = start + PERIOD / 4
                points += [f"{switch:.5e} {vdd * before[index]:g}", f"{switch + 40e-12:.5e} {vdd * after[index]:g}"]
        lines += [f"v{name.lower()} {name.lower()}_register 0 pwl({' '.join(points)})",
                  f"r{name.lower()} {name.lower()}_register {name} 1k",
                  f"c{name.lower()} {name} 0 30f ; estimated wire to both interpolators"]
    return lines


def clock_nets(cells):
    weights = " ".join(f"W{unit}" for unit in range(pi_code.UNITS))
    buffer = {"IOP": "IOP", "ION": "ION", "QOP": "QOP", "QON": "QON", "RSTB": "RSTB", "CLKHALF": "CLKHALF",
              "CLKWORD": "CLKWORD", "RSTD": "RSTD", "VDD": "VDD_CLK", "VSS": "0"}
    buffer.update({f"CK{k}": f"CK{k}" for k in range(4)})
    buffer.update({f"CKC{k}": f"CKC{k}" for k in range(4)})
    return [f"xpii CKIP CKIN CKQP CKQN {weights} SI SQ IOP ION IBPII VDD_PI VDD_PI 0 pi",
            f"xpiq CKQP CKQN CKIN CKIP {weights} SI SQ QOP QON IBPIQ VDD_PI VDD_PI 0 pi",
            cells.instance("xclk", "clk_buffer", buffer),
            "vrstb rstb_source 0 0", "rrstb rstb_source RSTB 200",
            "cclkhalf CLKHALF 0 20f ; estimated, logic clock root",
            "cclkword CLKWORD 0 20f ; estimated, logic clock root",
            "crstd RSTD 0 30f ; estimated, four demux resets"] + [
        f"cwck{k} CK{k} 0 30f ; estimated wire load, slice clock to th_quad and demux" for k in range(4)] + [
        f"cwckc{k} CKC{k} 0 30f ; estimated wire load, comparator clock along the flash" for k in range(4)]


def bench_clocks():
    return prbs.quadrature_clocks("source")


def clock_deck(env, cells):
    """Interpolators, clock buffer and th_quad at a subset of codes, a sine at the pads."""
    blocks, stop = clock_schedule()
    lines = header("YELMA blocks: sampling instants against the bench clock", env) + [""]
    lines += supplies(env.vdd) + [""] + bench_clocks() + [""] + code_sources(env.vdd, blocks) + [""]
    lines += clock_nets(cells) + [""]
    lines += ["* slice 0's flash, the load that the sampling instant is measured with; its clock comes from",
              "* th_quad or the clock buffer, whichever makes it"]
    lines += [flash_instance(cells, 0), ""]
    lines += [f"* bench driver, a {SINE_FREQUENCY / 1e6:.2f} MHz sine of {2 * SINE_AMPLITUDE * 1e3:.0f} mVppd at the pads, 50 ohm a side"]
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"vtx{side} tx{side}_open 0 sin(0 {sign * SINE_AMPLITUDE:g} {SINE_FREQUENCY:.6e})")
        lines.append(f"ctx{side} tx{side}_open tx{side}_coupled 10n ; AC coupling as in the channel")
        lines.append(f"rtx{side} tx{side}_coupled RX{side.upper()} 50")
    lines += [""] + front_end(cells) + [""] + controls(env.vdd)
    saved = (["v(ctp)", "v(ctn)", "v(iop)", "v(ion)", "v(qop)", "v(qon)", "v(xclk.xphase0.stage1)", "v(ckip)", "v(ckin)",
              "v(ckc0)"]
             + [f"v(ck{k})" for k in range(4)] + [f"v(h{k}{s})" for k in range(4) for s in "pn"]
             + [f"i(vm{d})" for d in DOMAINS])
    lines += ["", f".options {OPTIONS}", ".save " + " ".join(saved),
              f".tran 1p {stop * 1e12:.1f}p 0 {CLOCK_STEP * 1e12:.1f}p",
              ".control", "set filetype=binary", "run", "write clock.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def staircase(levels, first_rise, vdd):
    """Pad levels that change as CK0 rises, each held one period."""
    points = [f"0 {levels[0]:.6f}"]
    for index in range(1, len(levels)):
        at = first_rise + index * PERIOD
        points += [f"{at:.5e} {levels[index - 1]:.6f}", f"{at + 40e-12:.5e} {levels[index]:.6f}"]
    return " ".join(points)


def trim_levels(codes, first_rise, vdd):
    """Trim bit sources of flash 0, every comparator on the same code, changing as CK0 rises."""
    lines = []
    for bit in range(6):
        values = [vdd * ((code & 0x3F) >> bit & 1) for code in codes]
        lines.append(f"vtrimbit{bit} TB{bit} 0 pwl({staircase(values, first_rise, vdd)})")
    return lines


def threshold_deck(env, cells, name, pads, codes):
    periods = len(pads)
    first_fall = THRESHOLD_START + PERIOD / 2
    stop = first_fall + periods * PERIOD
    vdd = env.vdd
    lines = header("YELMA blocks: effective thresholds of one flash", env) + [""] + supplies(vdd) + [""]
    lines += ["* bench driver, one level a period at the pads, 50 ohm a side",
              f"vlevel level 0 pwl({staircase(pads, THRESHOLD_START, vdd)})",
              "etxp txp_open VCMT level 0 1", "etxn txn_open VCMT level 0 -1",
              "rtxp txp_open RXP 50", "rtxn txn_open RXN 50", ""]
    lines += front_end(cells) + [""] + controls(vdd)
    clock = ["0 0", f"{THRESHOLD_START:.5e} 0", f"{THRESHOLD_START + 40e-12:.5e} {vdd}"]
    comparator = ["0 0"]
    for index in range(periods):
        fall = first_fall + index * PERIOD
        rise = fall + PERIOD / 2
        clock += [f"{fall:.5e} {vdd}", f"{fall + 40e-12:.5e} 0", f"{rise:.5e} 0", f"{rise + 40e-12:.5e} {vdd}"]
        on = fall + COMPARATOR_DELAY
        comparator += [f"{on:.5e} 0", f"{on + 40e-12:.5e} {vdd}", f"{on + PERIOD / 2:.5e} {vdd}",
                       f"{on + PERIOD / 2 + 40e-12:.5e} 0"]
    lines += ["", "* slice 0 samples once a period from the bench clock, 50 ohm and 40 ps edges; the others hold",
              "* It starts in hold, so the operating point charges its boost capacitors.",
              f"vck0 ck0_source 0 pwl({' '.join(clock)})", "rck0 ck0_source CK0 50"]
    lines += [f"vck{k} ck{k}_source 0 0\nrck{k} ck{k}_source CK{k} 50" for k in range(1, 4)]
    lines += ["* comparator clock after the held value has settled",
              *comparator_clock(cells, 0, f"pwl({' '.join(comparator)})"), ""]
    lines += trim_levels(codes, THRESHOLD_START, vdd)
    lines += [flash_instance(cells, 0, [f"TB{bit}" for bit in range(6)])]
    saved = (["v(h0p)", "v(h0n)", "v(ctp)", "v(ctn)", "v(ck0)", "v(ckc0)"] + [f"v(d0_{j})" for j in range(7)]
             + [f"v(xadc0.xcomp{j}.drain{s})" for j in range(7) for s in "pn"] + [f"i(vm{d})" for d in DOMAINS])
    lines += ["", f".options {OPTIONS}", ".save " + " ".join(saved),
              f".tran 1p {stop * 1e12:.1f}p 0 {THRESHOLD_STEP * 1e12:.1f}p",
              ".control", "set filetype=binary", "run", f"write {name}.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", first_fall


def decision(level, balance, vdd):
    """A comparator's decision from its output half a period after its clock. An output still
    between 0.2 and 0.8 of the supply then has not regenerated, and the decision is taken as the
    sign of its drain imbalance early in the evaluation, negative for 1."""
    if not (np.isfinite(level) and np.isfinite(balance)):
        raise MeasurementError("a decision needs a finite output level and drain imbalance")
    if abs(level - vdd / 2) >= 0.3 * vdd:
        return int(level > vdd / 2)
    if balance == 0:
        raise MeasurementError(f"an output at {level:.3f} V with no drain imbalance has no decision")
    return int(balance < 0)


def threshold_levels(env, run, name, segments):
    """Held value, late drain imbalance and decision of every comparator of flash 0, a period each.

    segments are (pad levels, trim code) pairs. The levels of a segment must rise, so that every
    threshold is approached from below, and a period 0.1 V lower at the pads goes ahead of each
    segment, since a comparator's threshold moves by about 2 mV with its last decision. A larger
    step ahead of a segment moves the held common mode, and with it the outer thresholds."""
    pads, codes, tested = [], [], []
    for levels, code in segments:
        if np.any(np.diff(levels) <= 0):
            raise MeasurementError(f"{name}: the levels of a segment must rise")
        pads += [levels[0] - PRECONDITION] + list(levels)
        codes += [code] * (len(levels) + 1)
        tested += [False] + [True] * len(levels)
    tested = np.array(tested)
    deck, first_fall = threshold_deck(env, run.cells, name, np.array(pads), codes)
    run(f"{name}.sp", deck)
    waves = rawfile.read(env.rundir / f"{name}.raw")
    time = waves["time"]
    half = env.vdd / 2
    falls = crossings(time, waves["v(ck0)"], half, rising=False)
    starts = crossings(time, waves["v(ckc0)"], half, rising=True)
    if len(falls) != len(pads) or len(starts) != len(pads):
        raise MeasurementError(f"{name}: {len(falls)} samples and {len(starts)} decisions for {len(pads)} levels")
    falls, starts = falls[tested], starts[tested]
    held = np.interp(starts - HELD_LEAD, time, waves["v(h0p)"] - waves["v(h0n)"])
    balance = np.zeros((7, len(falls)))
    decisions = np.zeros((7, len(falls)), dtype=int)
    windows = []
    for j in range(7):
        p = waves[f"v(xadc0.xcomp{j}.drainp)"]
        n = waves[f"v(xadc0.xcomp{j}.drainn)"]
        ends = crossings(time, (p + n) / 2, BALANCE_AT * env.vdd, rising=False)
        for index, start in enumerate(starts):
            following = ends[ends > start]
            if following.size == 0 or following[0] > start + PERIOD / 2:
                raise MeasurementError(f"{name}: comparator {j} does not evaluate at level {index}")
            balance[j, index] = np.interp(following[0], time, p - n)
            level = np.interp(start + PERIOD / 2 - 20e-12, time, waves[f"v(d0_{j})"])
            decisions[j, index] = decision(level, balance[j, index], env.vdd)
            windows.append(following[0] - start)
    return {"held": held, "balance": balance, "decisions": decisions, "windows": np.array(windows),
            "waves": waves, "falls": falls, "first_fall": first_fall}


def run_thresholds(env, run, dc, aperture):
    """Seven thresholds of flash 0 at trim code 0, and comparator 3 at both ends of its trim.

    A first run brackets every threshold between levels placed from the ladder's tap step and
    the CTLE's DC transfer. A second one tests each estimate 2 mV either side and takes
    comparator 3 through its trim range."""
    pads, outputs = dc["transfer"]
    step = dc["ladder_step_mv"] * 1e-3
    targets = (np.arange(COARSE_LEVELS) - (COARSE_LEVELS - 1) / 2) * 2 * step * COARSE_GAIN
    if targets[-1] / HELD_PER_OUTPUT > outputs[-1] or targets[0] / HELD_PER_OUTPUT < outputs[0]:
        raise MeasurementError("the CTLE cannot reach the outer comparators' thresholds")
    levels = np.interp(targets / HELD_PER_OUTPUT, outputs, pads)
    coarse = threshold_levels(env, run, "thresholds_coarse", [(levels, 0)])
    if np.any(np.diff(coarse["held"]) <= 0):
        raise MeasurementError("the held values do not rise with the pad level")
    estimates = [block_figures.decision_threshold(coarse["held"], coarse["balance"][j], coarse["decisions"][j])
                 for j in range(7)]

    def place(held):
        return np.interp(held, coarse["held"], levels)

    fine_targets = np.sort([e + side * FINE_STEP for e in estimates for side in (-1, 1)])
    trim_targets = np.array(TRIM_TARGETS)
    segments = [(place(fine_targets), 0), (place(estimates[3] - trim_targets[::-1]), TRIM_LOW),
                (place(estimates[3] + trim_targets), TRIM_HIGH)]
    fine = threshold_levels(env, run, "thresholds_fine", segments)
    count = len(fine_targets)
    thresholds = []
    for j in range(7):
        thresholds.append(block_figures.decision_threshold(
            np.concatenate([coarse["held"], fine["held"][:count]]),
            np.concatenate([coarse["balance"][j], fine["balance"][j, :count]]),
            np.concatenate([coarse["decisions"][j], fine["decisions"][j, :count]]), dither=DITHER))
    low = slice(count, count + len(trim_targets))
    high = slice(count + len(trim_targets), None)
    trim_low = block_figures.decision_threshold(fine["held"][low], fine["balance"][3, low], fine["decisions"][3, low])
    trim_high = block_figures.decision_threshold(fine["held"][high], fine["balance"][3, high], fine["decisions"][3, high])

    waves = coarse["waves"]
    time = waves["time"]
    sampled = np.interp(coarse["falls"] + aperture, time, waves["v(ctp)"] - waves["v(ctn)"])
    held_gain = np.polyfit(sampled, coarse["held"], 1)[0]
    return {"thresholds": np.array(thresholds), "trim_high": trim_high - thresholds[3],
            "trim_low": trim_low - thresholds[3], "held_gain": float(held_gain),
            "integration": float(np.median(coarse["windows"])),
            "currents": domain_currents(waves, coarse["first_fall"], time[-1])}


def threshold_deck_text(text, header, netlist):
    """The thresholds deck with the corner's header and netlist, whether or not it names its own."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasurementError(f"{THRESHOLD_DECK.name} has no title line")
    own = {".include header.spice": f".include {header}", ".include cells.spice": f".include {netlist}",
           ".include circuits/adc_flash.sp": f".include {FLASH}"}
    found = [line.strip().lower() in own for line in lines]
    lines = [own.get(line.strip().lower(), line) for line in lines]
    names = {line.strip().lower() for line, hit in zip(text.splitlines(), found) if hit}
    missing = [own[key] for key in (".include header.spice", ".include cells.spice") if key not in names]
    return "\n".join(lines[:1] + missing + lines[1:]) + "\n"


def run_threshold_deck(env, run):
    """The mismatch-free thresholds from the flash's own thresholds deck, where the project has one."""
    if not THRESHOLD_DECK.exists():
        return None
    text = threshold_deck_text(THRESHOLD_DECK.read_text(), env.header, env.netlist)
    log = run("thresholds_deck.sp", text)
    names = [f"threshold{j}_mv" for j in range(7)] + ["lsb_mv"]
    found = block_figures.figures(log, names)
    thresholds = np.array([found[f"threshold{j}_mv"] for j in range(7)]) * 1e-3
    lsb = block_figures.ladder_lsb(thresholds)
    if abs(lsb * 1e3 - found["lsb_mv"]) > 1e-3:
        raise MeasurementError(f"{THRESHOLD_DECK.name} prints an LSB of {found['lsb_mv']} mV for its thresholds' {lsb * 1e3} mV")
    return thresholds


def noise_deck(env, cells, held_cm):
    """Hold noise with two slices tracking, a lone comparator, and the clock path at its crossing."""
    vdd = env.vdd
    lines = header("YELMA blocks: noise", env) + [""] + supplies(vdd) + [""]
    lines += ["* bench driver at rest, 50 ohm a side",
              "vtxp txp_open VCMT dc 0 ac 0.5", "vtxn txn_open VCMT dc 0 ac -0.5",
              "rtxp txp_open RXP 50", "rtxn txn_open RXN 50", ""]
    lines += front_end(cells) + [""] + controls(vdd)
    lines += ["* slices 0 and 1 track, their flashes in reset"]
    for k in range(4):
        lines += [f"vck{k} ck{k}_source 0 {vdd if k < 2 else 0}", f"rck{k} ck{k}_source CK{k} 50"]
    for k in range(2):
        lines += [flash_instance(cells, k)] + comparator_clock(cells, k, "0")

    lines += ["* interpolators and clock buffer with the bench clocks held at the I crossing, code 0"]
    bits, sign_i, sign_q = pi_code.weights(0)
    for index, level in enumerate(bits + [sign_i, sign_q]):
        name = f"W{index}" if index < pi_code.UNITS else ("SI" if index == pi_code.UNITS else "SQ")
        lines.append(f"v{name.lower()} {name} 0 {vdd * level:g}")
    for name, level, ac in (("ckip", 0.9, "ac 0.5"), ("ckin", 0.9, "ac -0.5"), ("ckqp", 1.1, ""), ("ckqn", 0.7, "")):
        lines += [f"v{name} {name}_source 0 dc {level} {ac}", f"r{name} {name}_source {name.upper()} 50"]
    lines += clock_nets(cells)
    lines += ["", ".control",
              "op",
              "let buffer_trip_v = v(xclk.xphase0.stage1)",
              "print buffer_trip_v",
              f"noise v(h0p, h0n) vtxp dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
              "setplot noise1", "wrdata hold_noise.txt onoise_spectrum", "setplot const",
              f"noise v(xclk.xphase0.stage1) vckip dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
              "setplot noise3", "wrdata clock_noise.txt onoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck(env, held_cm, clock, analyses):
    """A lone comparator, inputs and references from the bench at the held common mode."""
    lines = [f"* YELMA blocks: comparator noise", f".include {env.header}", f".include {env.netlist}", "",
             f"vsupply VDD_ADC 0 {env.vdd}",
             f"vcomparator_cm comparator_cm 0 {held_cm:.4f}",
             "vcomparator_in comparator_p comparator_cm dc 0 ac 0.5",
             "ecomparator_in comparator_n comparator_cm comparator_p comparator_cm -1",
             f"vcomparator_clock comparator_clock 0 {clock}",
             "xcomparator comparator_p comparator_n comparator_cm comparator_cm comparator_clock 0 0 0 0 0 0 "
             "comparator_outp comparator_outn VDD_ADC 0 strongarm",
             ".control"] + analyses + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_clock_level(env, run, held_cm):
    """Highest clock level at which the reset devices still hold the drains above half the supply.

    There the tail conducts and the latch has not taken over, so the operating point stands for
    the start of an evaluation."""
    run("comparator_clock.sp", comparator_deck(env, held_cm, "dc 0", [
        f"dc vcomparator_clock {0.2 * env.vdd:.5f} {0.8 * env.vdd:.5f} {0.002 * env.vdd:.6f}",
        "wrdata comparator_clock.txt v(xcomparator.drainp) v(xcomparator.latchp)"]))
    path = env.rundir / "comparator_clock.txt"
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 4:
        raise MeasurementError(f"{path} holds {data.shape[1]} columns, expected 4")
    clock, drain, latch = data[:, 0], data[:, 1], data[:, 3]
    held = (drain > env.vdd / 2) & (latch > 0.9 * env.vdd)
    if held.all() or not held.any() or not held[0]:
        raise MeasurementError("the comparator's drains do not fall once as its clock rises")
    return float(clock[np.argmin(held) - 1])


def noise_spectrum(path):
    if not path.exists():
        raise MeasurementError(f"no noise output {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise MeasurementError(f"{path} holds {data.shape} values, expected two columns")
    return data[:, 0], data[:, 1]


def run_noise(env, run, held_cm, integration, clock_waves):
    log = run("noise.sp", noise_deck(env, run.cells, held_cm))
    trip = block_figures.figures(log, ["buffer_trip_v"])["buffer_trip_v"]
    frequency, density = noise_spectrum(env.rundir / "hold_noise.txt")
    hold = block_figures.integrated_noise(frequency, density)
    level = comparator_clock_level(env, run, held_cm)
    run("comparator_noise.sp", comparator_deck(env, held_cm, f"dc {level:.5f}", [
        f"noise v(xcomparator.drainp, xcomparator.drainn) vcomparator_in dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise1", "wrdata comparator_noise.txt inoise_spectrum"]))
    frequency, density = noise_spectrum(env.rundir / "comparator_noise.txt")
    bandwidth = 1 / (2 * integration)
    inside = frequency <= bandwidth
    comparator = block_figures.integrated_noise(np.append(frequency[inside], bandwidth),
                                                np.append(density[inside], np.interp(bandwidth, frequency, density)))
    frequency, density = noise_spectrum(env.rundir / "clock_noise.txt")
    clock = block_figures.integrated_noise(frequency, density)

    # CK0 falls after stage 1 of its buffer rises; the slew at the steady code 0
    time, stage = clock_waves
    steady = (time > (CLOCK_STEADY[0] - 1.25) * PERIOD) & (time < CLOCK_STEADY[0] * PERIOD)
    slews = block_figures.edge_slew(time[steady], stage[steady], trip, rising=True, span=1.5 * CLOCK_STEP)
    jitter = block_figures.jitter_from_slew(clock, float(np.mean(slews)))
    return {"hold": hold, "comparator": comparator, "clock": clock, "slew": float(np.mean(slews)),
            "jitter": jitter, "bandwidth": bandwidth, "comparator_clock": level}


def short_deck(env, cells):
    """PRBS7 at the pads with TRIM and SHORT asserted; slices 0 and 1 sample and decide."""
    vdd = env.vdd
    bits = np.tile(prbs.prbs7(prbs.PERIOD, SHORT_SEED), 2)[:SHORT_SYMBOLS]
    lines = header("YELMA blocks: held values in the trim", env) + [""] + supplies(vdd) + [""]
    lines += ["* bench driver at the pads without the channel, the full 800 mVppd PRBS7, 60 ps tanh edges,",
              "* 50 ohm a side and the channel's AC coupling"]
    for side, sign in (("p", 1.0), ("n", -1.0)):
        expression = prbs.smooth_nrz_expression(bits, 0.4 * sign)
        lines.append(f"btx{side} tx{side}_open 0 v={expression}")
        lines.append(f"ctx{side} tx{side}_open tx{side}_coupled 10n")
        lines.append(f"rtx{side} tx{side}_coupled RX{side.upper()} 50")
    lines += [""] + front_end(cells) + [""] + controls(vdd, trim=1, short=1)
    stop = SHORT_SYMBOLS * UI
    lines += ["", "* slice clocks from the bench as in the lane, 50 ohm and 40 ps edges; slices 2 and 3 hold"]
    for k in range(4):
        if k < 2:
            points, comparator = [f"0 {vdd}"], ["0 0"]
            fall = SHORT_FIRST_FALL + k * UI
            while fall + PERIOD / 2 < stop:
                rise = fall + PERIOD / 2
                points += [f"{fall:.5e} {vdd}", f"{fall + 40e-12:.5e} 0", f"{rise:.5e} 0", f"{rise + 40e-12:.5e} {vdd}"]
                on = fall + COMPARATOR_DELAY
                comparator += [f"{on:.5e} 0", f"{on + 40e-12:.5e} {vdd}", f"{rise + COMPARATOR_DELAY:.5e} {vdd}",
                               f"{rise + COMPARATOR_DELAY + 40e-12:.5e} 0"]
                fall += PERIOD
            lines += [f"vck{k} ck{k}_source 0 pwl({' '.join(points)})", f"rck{k} ck{k}_source CK{k} 50",
                      *comparator_clock(cells, k, f"pwl({' '.join(comparator)})"), flash_instance(cells, k)]
        else:
            lines += [f"vck{k} ck{k}_source 0 0", f"rck{k} ck{k}_source CK{k} 50"]
    saved = ["v(h0p)", "v(h0n)", "v(h1p)", "v(h1n)", "v(ckc0)", "v(ckc1)", "v(ctp)", "v(ctn)"]
    lines += ["", f".options {OPTIONS}", ".save " + " ".join(saved),
              f".tran 1p {stop * 1e12:.1f}p 0 {PULSE_STEP * 1e12:.1f}p",
              ".control", "set filetype=binary", "run", "write short.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_short(env, run):
    """Held difference of slices 0 and 1 as their comparators start, the trim's residue."""
    run("short.sp", short_deck(env, run.cells))
    waves = rawfile.read(env.rundir / "short.raw")
    time = waves["time"]
    residues = []
    for k in range(2):
        starts = crossings(time, waves[f"v(ckc{k})"], env.vdd / 2, rising=True)
        starts = starts[starts > SHORT_SETTLE]
        if len(starts) < 2:
            raise MeasurementError(f"slice {k} decides only {len(starts)} times in the trim run")
        residues.append(np.interp(starts, time, waves[f"v(h{k}p)"] - waves[f"v(h{k}n)"]))
    return {"mean": [float(np.mean(r)) for r in residues],
            "worst": float(max(np.max(np.abs(r)) for r in residues)),
            "count": int(sum(len(r) for r in residues))}


def domain_currents(waves, start, stop):
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    currents = {}
    for d in DOMAINS:
        current = waves[f"i(vm{d})"]
        t = time[inside]
        currents[d] = float(np.trapezoid(current[inside], t) / (t[-1] - t[0]))
    return currents


class Runner:
    """Runs the decks in the run folder, or with reuse reads what the last runs left there."""

    def __init__(self, env, reuse=False):
        self.env = env
        self.reuse = reuse
        self.cells = Cells(pathlib.Path(env.netlist).read_text() + "\n" + FLASH.read_text())

    def __call__(self, name, deck):
        log = self.env.rundir / (pathlib.Path(name).stem + ".log")
        if self.reuse and log.exists():
            return log.read_text()
        return self.env.run(name, deck)


def run_pulse(env, run, channel, aperture):
    """Pulse response at the CTLE output with every slice sampling, so that it carries what the
    slices do to that node when they sample and start tracking again.

    The slices sample PULSE_PHASE into a UI, near where the phase loop locks, since that
    disturbance moves with the clock against the data. The held value is the CTLE output at
    the sampling instant times the hold gain."""
    fall_phase = (PULSE_PHASE - aperture) % UI
    run("pulse.sp", pulse_deck(env, run.cells, channel, fall_phase))
    waves = rawfile.read(env.rundir / "pulse.raw")
    time = waves["time"]
    bits = pulse_bits()

    def fitted(wave):
        return block_figures.pulse_from_prbs(time, wave, bits, LAUNCH, UI, GRID, PULSE_FIRST, PULSE_LAST, PULSE_SKIP)

    grid, ctle = fitted(waves["v(ctp)"] - waves["v(ctn)"])
    _, pads = fitted(waves["v(padp)"] - waves["v(padn)"])
    offsets, response = block_figures.pulse_window(grid, ctle, GRID, PULSE_SPAN, PULSE_LEAD)
    gain_nyquist = block_figures.tone_gain(grid, pads, ctle, NYQUIST)
    ends = max(abs(response[0]), abs(response[-1]))
    if ends > PULSE_TAIL * np.max(np.abs(response)):
        raise MeasurementError(f"the pulse response is still {ends * 1e3:.2f} mV at an end of its window")
    currents = domain_currents(waves, LAUNCH + (PULSE_SKIP + 1) * UI, time[-1])
    return {"offsets": offsets, "ctle": response, "fall_phase": fall_phase,
            "ctle_gain_nyquist_db": 20 * np.log10(gain_nyquist), "currents": currents}


def held_pulse(pulse, hold_gain):
    """The pulse at the held value, and its main cursor and the cursors either side."""
    response = hold_gain * pulse["ctle"]
    at, main, pre, post = block_figures.cursor(pulse["offsets"], response, UI)
    return dict(pulse, response=response, main_at=at, main=main, pre=pre, post=post)


def run_clock(env, run):
    """Sampling instant of every slice, referred to the CTLE output, at every code.

    The interpolator's crossing is taken at every code of the run, the clock buffer's delay
    from that crossing to CKk falling only at the steady codes, and th_quad's own delay from
    CKk falling to the sampling instant from a fit of the held values over the whole run."""
    run("clock.sp", clock_deck(env, run.cells))
    waves = rawfile.read(env.rundir / "clock.raw")
    time = waves["time"]
    pins = waves["v(ctp)"] - waves["v(ctn)"]
    blocks, stop = clock_schedule()
    half = env.vdd / 2
    result = {"crossings": {}, "buffer": {}, "apertures": [], "gains": []}
    for k in range(4):
        edges = crossings(time, waves[f"v(ck{k})"], half, rising=False)
        hold = waves[f"v(h{k}p)"] - waves[f"v(h{k}n)"]

        # CK0 to CK3 follow IOP, QOP, ION and QON
        pair = waves["v(iop)"] - waves["v(ion)"] if k % 2 == 0 else waves["v(qop)"] - waves["v(qon)"]
        leading = crossings(time, pair, 0.0, rising=k >= 2)
        settled, buffer = [], {}
        for code, start, length in blocks:
            switch = start + PERIOD / 4 if start > 0 else 0.0
            end = start + length + PERIOD / 4
            last = leading[(leading > end - PERIOD) & (leading <= end)]
            if len(last) != 1 or last[0] < switch + PERIOD / 2:
                raise MeasurementError(f"slice {k}: no settled interpolator crossing at code {code}")
            settled.append(last[0])
            if code in CLOCK_STEADY:
                # half a period clear of the next code, which would change the edge the buffer sees
                steady = leading[(leading > end - 1.5 * PERIOD) & (leading <= end - PERIOD / 2)]
                following = edges[edges > steady[0]] if len(steady) == 1 else []
                if len(following) == 0 or following[0] > steady[0] + PERIOD / 2:
                    raise MeasurementError(f"CK{k} does not follow its interpolator crossing at code {code}")
                buffer[code] = following[0] - steady[0]
        result["crossings"][k] = np.array(settled)
        result["buffer"][k] = buffer

        # slice 0 carries its flash, so its held value is read just before its comparators start
        instants = edges[(edges > PERIOD) & (edges + HELD_AFTER < stop)]
        if k == 0:
            starts = crossings(time, waves["v(ckc0)"], half, rising=True)
            reads = np.array([starts[starts > edge][0] - HELD_LEAD for edge in instants])
        else:
            reads = instants + HELD_AFTER
        held = np.interp(reads, time, hold)
        delay, gain, _, _ = block_figures.best_delay(held, time, pins, instants, np.arange(0, 500e-12, 1e-12))
        result["apertures"].append(delay)
        result["gains"].append(gain)

    codes = [code for code, _, _ in blocks]
    result["codes"] = codes
    result["instants"] = {}
    for k in range(4):
        law = block_figures.periodic_law(codes, result["crossings"][k] % PERIOD, PERIOD, pi_code.CODES)
        buffer = block_figures.boundary_blend(result["buffer"][k][0], result["buffer"][k][16], pi_code.UNITS)
        result["instants"][k] = (law + buffer + result["apertures"][0]) % PERIOD
    # the time base is the I clock crossing at the interpolator's pins
    edges = crossings(time, waves["v(ckip)"] - waves["v(ckin)"], 0.0, rising=True)
    edges = edges[edges > PERIOD / 2]
    pin_delay = float(np.mean(edges - np.round(edges / PERIOD) * PERIOD))
    for k in range(4):
        result["instants"][k] = (result["instants"][k] - pin_delay) % PERIOD
    result["pin_delay"] = pin_delay
    result["stage"] = (time, waves["v(xclk.xphase0.stage1)"])
    result["currents"] = domain_currents(waves, PERIOD, stop)
    return result


def run_dc(env, run):
    log = run("dc.sp", dc_deck(env, run.cells))
    result = block_figures.figures(log, ["ctle_offset_mv", "ctle_output_cm_v", "term_vcm_v", "ctle_dc_gain_db",
                                         "ladder_step_mv", "ladder_middle_v"])
    path = env.rundir / "transfer.txt"
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 10 or np.any(np.diff(data[:, 3]) <= 0):
        raise MeasurementError(f"{path}: the CTLE's DC transfer is not a rising curve")
    result["transfer"] = (data[:, 1], data[:, 3])
    return result


def sampling_table(instants):
    """Slice 0 from code 0 within the first period, unwrapped along the code, slice k about k UI later."""
    table = []
    for k in range(4):
        values = np.unwrap(np.asarray(instants[k]) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
        target = (table[0][0] if table else values[0] % PERIOD) + k * UI
        values += PERIOD * np.round((target - values[0]) / PERIOD)
        table.append(values)
    return np.array(table)


def trim_table(low, high):
    """Threshold shift at codes -32 .. 31, straight from each end of the range to code 0."""
    codes = np.arange(-32, 32)
    return np.where(codes < 0, low * codes / -32, high * codes / 31)


# decimals that the parameter file keeps of each number; ui_ps is exact
DIGITS = {"launch_ps": 3, "pulse.start_ps": 4, "pulse.step_ps": 10, "pulse.mv": 4, "sampling_ps": 2,
          "jitter_ps": 4, "hold_noise_mv": 4, "comparator_noise_mv": 4, "ctle_offset_mv": 4,
          "short_residue_mv": 4, "thresholds_mv": 3, "offsets_mv": 3, "trim_mv": 4, "lsb_mv": 4}


def parameters(corner, run_line, source, pulse, dc, clock, thresholds, noise, short, notes):
    offset = thresholds["thresholds"][3]

    def kept(key, value):
        return round(value, DIGITS[key])

    return {
        "generator": "benches/blocks.py",
        "run": run_line,
        "format": FORMAT,
        "corner": corner,
        "source": source,
        "ui_ps": UI * 1e12,
        "launch_ps": kept("launch_ps", -clock["pin_delay"] * 1e12),
        "pulse": {"start_ps": kept("pulse.start_ps", pulse["offsets"][0] * 1e12),
                  "step_ps": kept("pulse.step_ps", GRID * 1e12),
                  "mv": [kept("pulse.mv", v * 1e3) for v in pulse["response"]]},
        "sampling_ps": [[kept("sampling_ps", v * 1e12) for v in row] for row in sampling_table(clock["instants"])],
        "jitter_ps": kept("jitter_ps", noise["jitter"] * 1e12),
        "hold_noise_mv": kept("hold_noise_mv", noise["hold"] * 1e3),
        "comparator_noise_mv": kept("comparator_noise_mv", noise["comparator"] * 1e3),
        "ctle_offset_mv": kept("ctle_offset_mv", dc["ctle_offset_mv"]),
        "short_residue_mv": [kept("short_residue_mv", v * 1e3) for v in short["mean"] * 2],
        "thresholds_mv": [[kept("thresholds_mv", (t - offset) * 1e3) for t in thresholds["thresholds"]]] * 4,
        "offsets_mv": [[kept("offsets_mv", offset * 1e3)] * 7] * 4,
        "trim_mv": [kept("trim_mv", v * 1e3) for v in trim_table(thresholds["trim_low"], thresholds["trim_high"])],
        "lsb_mv": kept("lsb_mv", block_figures.ladder_lsb(thresholds["thresholds"]) * 1e3),
        "notes": notes,
    }


def _numbers(value):
    """Every number of a value in order, or None where it holds anything else."""
    if isinstance(value, bool):
        return None
    if isinstance(value, (int, float)):
        return [float(value)]
    if isinstance(value, list):
        numbers = []
        for item in value:
            inner = _numbers(item)
            if inner is None:
                return None
            numbers.append(inner)
        return numbers
    return None


def _leaves(data, prefix=""):
    for key, value in data.items():
        name = prefix + key
        if isinstance(value, dict):
            yield from _leaves(value, name + ".")
        else:
            yield name, value


def parameter_differences(measured, committed):
    """Where two parameter files differ by more than one step of the file's own rounding.

    The run key names the command and is left out. A value next to a rounding boundary can
    round either way on another machine, so one step in the last kept decimal is allowed."""
    found, theirs = dict(_leaves(measured)), dict(_leaves(committed))
    differences = []
    for name in sorted(set(found) | set(theirs)):
        if name == "run":
            continue
        if name not in theirs:
            differences.append(f"{name} is missing from the committed file")
            continue
        if name not in found:
            differences.append(f"{name} is in the committed file only")
            continue
        ours, other = found[name], theirs[name]
        if name not in DIGITS and name != "ui_ps":
            if ours != other:
                differences.append(f"{name} differs")
            continue
        left, right = _numbers(ours), _numbers(other)
        if left is None or right is None:
            differences.append(f"{name} holds something other than numbers")
            continue
        try:
            left, right = np.array(left, dtype=float), np.array(right, dtype=float)
        except ValueError:
            differences.append(f"{name} is not a regular array")
            continue
        if left.shape != right.shape:
            differences.append(f"{name} has shape {right.shape} in the committed file, {left.shape} measured")
            continue
        step = 10.0 ** -DIGITS[name] if name in DIGITS else 0.0
        gap = np.abs(left - right)
        beyond = ~(gap <= step * (1 + 1e-6)) | ~np.isfinite(left) | ~np.isfinite(right)
        if np.any(beyond):
            worst = int(np.argmax(np.where(beyond, np.nan_to_num(gap, nan=np.inf), -1.0)))
            differences.append(f"{name}: {int(np.count_nonzero(beyond))} of {left.size} values differ, "
                               f"worst {left.flat[worst]:g} measured against {right.flat[worst]:g}")
    return differences


def refresh_or_compare(data, path, refresh):
    """Write the committed parameter file, or else the reasons why it is not this measurement.

    The lane bench takes its parameters from the committed file, so the file must be this
    measurement."""
    if refresh:
        write_parameters(data, path)
        return []
    name = shown(path)
    try:
        differences = [f"{name}: {text}" for text in check_committed(data, path)]
    except model_params.ParameterError as error:
        differences = [str(error)]
    if differences:
        differences.append(f"the committed parameter file {name} is not this measurement; "
                           "`make model-params` writes it again")
    return differences


def shown(path):
    path = pathlib.Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def check_committed(data, path):
    """Differences between the measured parameters and a committed parameter file, which must exist
    and pass the model reader."""
    path = pathlib.Path(path)
    committed = model_params.load(path)
    if committed.corner != data["corner"]:
        raise model_params.ParameterError(f"{path} is for the {committed.corner} corner, not {data['corner']}")
    return parameter_differences(data, json.loads(path.read_text()))


NOTES = ("From the blocks bench on the schematic. The mismatch-free comparators have no offset of "
         "their own, so every comparator carries the threshold of comparator 3, whose references are "
         "one tap, as its offset. Trim: comparator 3 of flash 0 at codes -32 and 31, straight to code 0 "
         "from either end. Sampling: interpolator crossings at every 16th code, linear between them, "
         "plus the clock buffer's delay at codes 0 and 16, linear in the distance from a quadrant "
         "boundary, plus th_quad's delay from its clock to the held instant. Short residue: slices 0 "
         "and 1, given to slices 2 and 3 as well. ")
IN_PLACE_NOTE = ("Thresholds: flash 0 behind slice 0, the CTLE and the bias block, each approached from "
                 "below, given to all four slices.")
DECK_NOTE = "Thresholds: the flash's thresholds deck, given to all four slices."


def write_parameters(data, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    items = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in data.items()]
    path.write_text("{\n" + ",\n".join(items) + "\n}\n")



def run_decks(env, run, channel):
    """Every deck of the corner, in two chains of about equal length side by side.

    The clock run and then the pulse run make one chain, and the DC run, the short run, the
    thresholds deck, the threshold searches and the noise runs the other. Two chains and not
    more: in a full CI run the machine is already busy, and a long chain of dependent runs
    then sets the wall time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        clock_run = pool.submit(run_clock, env, run)

        def other_chain():
            dc = run_dc(env, run)
            short = run_short(env, run)
            deck = run_threshold_deck(env, run)
            clock = clock_run.result()
            thresholds = run_thresholds(env, run, dc, clock["apertures"][0])
            noise = run_noise(env, run, dc["ctle_output_cm_v"], thresholds["integration"], clock["stage"])
            return dc, short, deck, thresholds, noise

        other = pool.submit(other_chain)
        clock = clock_run.result()
        pulse = run_pulse(env, run, channel, clock["apertures"][0])
        dc, short, deck, thresholds, noise = other.result()
    pulse = held_pulse(pulse, thresholds["held_gain"])
    if deck is not None:
        thresholds["in_place"] = thresholds["thresholds"]
        thresholds["thresholds"] = deck
    return dc, clock, thresholds, pulse, deck, noise, short


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir")
    parser.add_argument("--params", help="also write the model's parameter file here")
    parser.add_argument("--channel", default=str(ROOT / "channel" / "channel.sp"))
    parser.add_argument("--reuse", action="store_true",
                        help="analyse the last simulations in the run folder again, running only those missing")
    parser.add_argument("--extracted", action="store_true",
                        help="th_quad from its extraction, build/extracted/th_quad.spice (outside signoff)")
    parser.add_argument("--no-model", action="store_true", help="stop after the parameter file")
    parser.add_argument("--refresh", action="store_true",
                        help="write the corner's committed parameter file instead of comparing with it")
    args = parser.parse_args(argv)

    env = spice.Environment(args.corner, args.rundir or ROOT / "build" / "runs" / "blocks" / args.corner,
                            drawn=args.extracted)
    if args.reuse and env.under_signoff:
        parser.error("a sign-off run always simulates")
    if args.refresh and env.under_signoff:
        parser.error("a sign-off run compares with the committed parameter file and never writes it")
    if env.under_signoff:
        run_line = f"signoff, bench blocks at the {env.corner} corner"
    else:
        # a reuse reads the same simulations again, so the file names the run that made them
        words = [word for word in (argv if argv is not None else sys.argv[1:]) if word != "--reuse"]
        run_line = " ".join([".venv/bin/python benches/blocks.py"] + words)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run = Runner(env, args.reuse)
        dc, clock, thresholds, pulse, deck, noise, short = run_decks(env, run, args.channel)
        source = "extracted" if spice.drawn(env.netlist.read_text()) else "schematic"
        data = parameters(env.corner, run_line, source, pulse, dc, clock, thresholds, noise, short,
                          NOTES + (DECK_NOTE if deck is not None else IN_PLACE_NOTE))
        model_params.from_dict(data)
    except (spice.SimulationError, MeasurementError, rawfile.RawFileError, model_params.ParameterError,
            KeyError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    write_parameters(data, env.rundir / "params.json")
    if args.params:
        write_parameters(data, args.params)

    committed = model_params.corner_file(env.corner)
    stale = refresh_or_compare(data, committed, args.refresh)

    # the logic's bring-up on the model with these parameters, from reset to link_up
    bring_up = None
    if not args.no_model:
        try:
            logic_dir = (env.rundir / "logic").resolve()
            logic_dir.mkdir(exist_ok=True)
            bring_up = lane_logic.find_codes(lane_logic.build(logic_dir), logic_dir, (env.rundir / "params.json").resolve())
        except lane_logic.LogicError as error:
            print(f"blocks: model with the logic: {error}", file=sys.stderr)
            return 1

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime) + own.ru_utime + own.ru_stime

    lsb = block_figures.ladder_lsb(thresholds["thresholds"])
    instants = sampling_table(clock["instants"])
    spacing = np.diff(instants[:, 0])
    currents = {"pad": pulse, "term": pulse, "bias": pulse, "ctle": pulse, "th": clock, "pi": clock,
                "clk": clock, "adc": thresholds}
    figures = [
        ("main_cursor_mv", pulse["main"] * 1e3, 2),
        ("pre_cursor_mv", pulse["pre"] * 1e3, 2),
        ("post_cursor_mv", pulse["post"] * 1e3, 2),
        ("main_cursor_after_launch_ps", pulse["main_at"] * 1e12, 1),
        ("ctle_dc_gain_db", dc["ctle_dc_gain_db"], 2),
        ("ctle_peaking_db", pulse["ctle_gain_nyquist_db"] - dc["ctle_dc_gain_db"], 2),
        ("ctle_offset_mv", dc["ctle_offset_mv"], 3),
        ("ctle_output_cm_v", dc["ctle_output_cm_v"], 4),
        ("trim_residue_mv", short["worst"] * 1e3, 3),
        ("hold_gain", thresholds["held_gain"], 4),
        ("th_aperture_ps", clock["apertures"][0] * 1e12, 1),
        ("pulse_clock_fall_phase_ps", pulse["fall_phase"] * 1e12, 1),
        ("sampling_code0_ps", instants[0, 0] * 1e12, 1),
        ("slice_spacing_min_ps", spacing.min() * 1e12, 1),
        ("slice_spacing_max_ps", spacing.max() * 1e12, 1),
        ("clock_buffer_delay_ps", float(np.mean([clock["buffer"][k][0] for k in range(4)])) * 1e12, 1),
    ]
    figures += [(f"threshold{j}_mv", value * 1e3, 2) for j, value in enumerate(thresholds["thresholds"])]
    if "in_place" in thresholds:
        figures += [("ladder_lsb_in_place_mv", block_figures.ladder_lsb(thresholds["in_place"]) * 1e3, 3)]
    figures += [
        ("ladder_lsb_mv", lsb * 1e3, 3),
        ("ladder_tap_step_mv", dc["ladder_step_mv"], 3),
        ("ladder_middle_v", dc["ladder_middle_v"], 4),
        ("threshold_gain", lsb * 1e3 / (2 * dc["ladder_step_mv"]), 4),
        ("trim_step_mv", (thresholds["trim_high"] - thresholds["trim_low"]) / 63 * 1e3, 3),
        ("trim_low_mv", thresholds["trim_low"] * 1e3, 2),
        ("trim_high_mv", thresholds["trim_high"] * 1e3, 2),
        ("hold_noise_mv", noise["hold"] * 1e3, 3),
        ("comparator_noise_mv", noise["comparator"] * 1e3, 3),
        ("comparator_noise_clock_v", noise["comparator_clock"], 4),
        ("comparator_integration_ps", thresholds["integration"] * 1e12, 1),
        ("noise_mv", float(np.hypot(noise["hold"], noise["comparator"])) * 1e3, 3),
        ("clock_noise_mv", noise["clock"] * 1e3, 3),
        ("clock_slew_mv_per_ps", noise["slew"] * 1e-9, 3),
        ("rj_ps", noise["jitter"] * 1e12, 4),
    ]
    figures += [(f"{d}_supply_ua", currents[d]["currents"][d] * 1e6, 1) for d in DOMAINS]
    if bring_up is not None:
        figures += [("powerup_us", bring_up["link_words"] * WORD_US, 2), ("model_code", bring_up["code"], 0)]
    figures += [("cpu_seconds", cpu, 1)]
    print(f"corner: {env.corner}; parameter file {env.rundir / 'params.json'}")
    for name, value, digits in figures:
        print(f"{name} = {round(value, digits) + 0.0:.{digits}f}")
    if stale:
        for text in stale:
            print(f"blocks: {text}", file=sys.stderr)
        return 1
    print(f"parameter file {shown(committed)} {'written' if args.refresh else 'equals this measurement'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
