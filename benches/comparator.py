#!/usr/bin/env python3
"""Comparator offset before and after the one-shot trim, one mismatch sample of one flash."""

import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yelma import prbs, spice, thresholds  # noqa: E402
from yelma.measure import MeasurementError  # noqa: E402
from yelma.ngspice_pipe import Session, measures  # noqa: E402
from yelma.threshold_search import Bisection, EdgeError  # noqa: E402

COMPARATORS = 7
BITS = 6
PERIOD = 1562.5e-12
PRBS_SEED = 0x7F
TRIM_SOURCES = ROOT / "benches" / "comparator" / "trim_bench.sv"
RTL = ROOT / "rtl" / "rx_trim.sv"

# trim run: a start edge, then two edges a bit
TRIM_CLOCK_DELAY = 100e-12
TRIM_EDGES = 12
TRIM_MARGIN_CYCLES = 1

# searches, levels in held volts; seven halvings of +-64 mV and five of +-16 mV leave 1 mV
CENTRES = [(j - 3) * 0.05 for j in range(7)]
WINDOW = 0.064
WIDE_STEPS = 7
NARROW_WINDOW = 0.016
NARROW_STEPS = 5
LOW_LEVEL = -0.25
LEVEL_DELAY = 300e-12
LEVEL_EDGE = 10e-12
TRIM_EDGE = 50e-12
READ_DELAY = 600e-12
STOP_DELAY = 620e-12
HELD_AT = 975e-12
MAX_STEP = 100e-12


def mismatch_header(corner, seed):
    """The corner's model sections with the kit's mismatch, for runs outside signoff."""
    text, entry = spice.corner_header(corner)
    lines = []
    for line in text.splitlines():
        if line.startswith(".lib ") and "cornerDIO" not in line:
            line += "_mismatch"
        if line.startswith(".option seed"):
            line = f".option seed={seed}"
        lines.append(line)
    return "\n".join(lines) + "\n", entry


def trim_ports():
    return [f"t{j}_{b}" for j in range(COMPARATORS) for b in range(BITS)]


def continued(expression, terms=4):
    """A long expression on continuation lines, broken between its terms."""
    parts = expression.split(" ")
    return "\n".join("+ " + " ".join(parts[index:index + terms]) for index in range(0, len(parts), terms))


def driver(trim):
    """PRBS7 at the pads for the trim, 800 mVppd from 50 ohm a side around the centre tap, 60 ps tanh edges."""
    lines = []
    symbols = int(trim_stop() / prbs.UI) + 2
    bits = prbs.prbs7(symbols, PRBS_SEED)
    for side, sign in (("p", 1.0), ("n", -1.0)):
        if trim:
            lines.append(f"bdrv{side} drv{side} 0 v=0.8+")
            lines.append(continued(prbs.smooth_nrz_expression(bits, 0.4 * sign)))
        else:
            lines.append(f"vdrv{side} drv{side} 0 0.8")
        lines.append(f"rdrv{side} drv{side} pad{side} 50")
    return "\n".join(lines)


def circuit(header, netlist, vdd, trim):
    """One flash behind the hold, with the CTLE in TRIM and both shorts for the trim, else released."""
    source = 1e12 if trim else 50
    flash_trims = " ".join(trim_ports())
    on, off = (vdd, 0) if trim else (0, vdd)
    low = 0 if trim else LOW_LEVEL / 0.8
    return f"""* comparator: one flash, trimmed by rx_trim with the CTLE in TRIM, or searched at its own references
.include {header}
.include {netlist}
.include {ROOT}/circuits/adc_flash.sp

* supplies and bias
vdd vdd 0 {vdd}
vddflash vddflash 0 {vdd}
xbias ibctle spare1 spare2 ibias spare3 spare4 spare5 spare6 vdd 0 bias
vspare1 spare1 0 0.5
vspare2 spare2 0 0.5
vspare3 spare3 0 0.5
vspare4 spare4 0 0.5
vspare5 spare5 0 0.5

* pads, termination and CTLE
{driver(trim)}
xterm padp padn vcmt precharge vdd 0 rx_term
vprecharge precharge 0 0
xctle padp padn vcmt ctp ctn ibctle en trimctle vdd 0 ctle
ven en 0 {on}
vtrimctle trimctle 0 {on}
cwctp ctp 0 20f ; estimated wire load, CTLE to the slices
cwctn ctn 0 20f

* search source on the CTLE outputs, open during the trim
* The CTLE's output swing ends near +-200 mV, short of the outer thresholds plus their
* offsets, so the searches switch it off and drive its outputs through 50 ohm instead.
vmeasp measp 0 pwl(0 {0.508 * vdd + low / 2:.6f})
vmeasn measn 0 pwl(0 {0.508 * vdd - low / 2:.6f})
rmeasp measp ctp {source:g}
rmeasn measn ctn {source:g}

* input short and hold-pair short of the track-and-hold in SHORT
vshort short 0 {on}
vshortb shortb 0 {off}
xshortn ctp short ctn 0 sg13_lv_nmos w=4u l=0.13u ng=2 ; the size of th_quad's input short
xshortp ctp shortb ctn vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; the size of th_quad's input short
xholdshortn hp short hn 0 sg13_lv_nmos w=8u l=0.13u ng=4 ; a few hundred ohm, the hold pair settles within a cycle
xholdshortp hp shortb hn vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; with xholdshortn, at every common mode

* held input, a bootstrapped-like NMOS switch and a half-size dummy on each side onto 100 fF
vgate gatedrive 0 pulse(0 {{0.6*{vdd}+{vdd}}} 0 30p 30p 751.25p 1562.5p)
rgate gatedrive gate 100
vgateb gatebdrive 0 pulse({{0.6*{vdd}+{vdd}}} 0 0 30p 30p 751.25p 1562.5p)
rgateb gatebdrive gateb 100
xswitchp ctp gate hp 0 sg13_lv_nmos w=16u l=0.13u ng=8 ; th_quad's sampling switch
xswitchn ctn gate hn 0 sg13_lv_nmos w=16u l=0.13u ng=8 ; th_quad's sampling switch
xdummyp hp gateb hp 0 sg13_lv_nmos w=9.1u l=0.13u ng=4 ; about half the switch, takes back its channel charge
xdummyn hn gateb hn 0 sg13_lv_nmos w=9.1u l=0.13u ng=4 ; about half the switch, takes back its channel charge
xholdp hp 0 cap_cmim w=8.2u l=8.2u ; 100 fF, as the block decks
xholdn hn 0 cap_cmim w=8.2u l=8.2u ; 100 fF, as the block decks
cwirep hp 0 10f ; estimated wire load, hold node to its flash
cwiren hn 0 10f

* comparator clock, 200 ps after the hold edge, 30 ps edges through 100 ohm
vclk clkdrive 0 pulse(0 {vdd} 981.25p 37.5p 37.5p 512.5p 1562.5p)
rclk clkdrive clk 100
cwclk clk 0 30f

xflash hp hn clk short ctp ctn ibias {flash_trims}
+ d0 d1 d2 d3 d4 d5 d6 vddflash 0 adc_flash
cload0 d0 0 10f
cload1 d1 0 10f
cload2 d2 0 10f
cload3 d3 0 10f
cload4 d4 0 10f
cload5 d5 0 10f
cload6 d6 0 10f

{trim_logic(vdd) if trim else trim_sources()}
"""


def trim_stop():
    return (TRIM_EDGES + TRIM_MARGIN_CYCLES) * PERIOD + TRIM_CLOCK_DELAY


def trim_logic(vdd):
    """rx_trim in Icarus, clocked early in each comparator cycle, while the SR latches hold the last decisions."""
    codes_out = " ".join(f"c{j}_{b}" for j in reversed(range(COMPARATORS)) for b in reversed(range(BITS)))
    dac_in = " ".join(f"c{j}_{b}" for j in range(COMPARATORS) for b in reversed(range(BITS)))
    dac_out = " ".join(f"t{j}_{b}" for j in range(COMPARATORS) for b in reversed(range(BITS)))
    delay = TRIM_CLOCK_DELAY * 1e12
    return f"""* rx_trim, one decision a step
* The trim clock samples each decision 100 ps into the next cycle, and a new code then has
* 880 ps before the comparators evaluate again.
vtrimclk trimclka 0 pulse(0 {vdd} {delay:g}p 30p 30p 750p 1562.5p)
vrst rsta 0 pwl(0 0 20p 0 30p {vdd})
vstart starta 0 pwl(0 0 40p 0 50p {vdd} 800p {vdd} 810p 0)
vvalid valida 0 {vdd}
abits [trimclka rsta starta d6 d5 d4 d3 d2 d1 d0 valida] [trimclk rst start e6 e5 e4 e3 e2 e1 e0 valid] tobits
.model tobits adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
atrim [trimclk rst start e6 e5 e4 e3 e2 e1 e0 valid] [{codes_out} done failed] trimlogic
.model trimlogic d_cosim simulation="ivlng" sim_args=["trim_bench"] delay=10p
acodes [{dac_in} done failed] [{dac_out} donea faileda] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rdonea donea 0 1meg
rfaileda faileda 0 1meg"""


def trim_sources():
    """Trim bits for the searches on plain sources, changed between searches by the controller."""
    return "* trim bits\n" + "\n".join(f"vt{j}_{b} t{j}_{b} 0 pwl(0 0)" for j in range(COMPARATORS) for b in range(BITS))


def trim_control(vdd, max_step=MAX_STEP):
    # Icarus hangs when d_cosim is set up a second time in one run, so this run has one
    # transient and no operating point of its own, and takes its fingerprint at time 0.
    stop = trim_stop()
    out = [".control", f"let supply = {vdd}"]
    out += [
        "* trim with SHORT asserted and the CTLE in TRIM, PRBS at the pads",
        "* ngspice cuts trtol to 1 for every device when it finds XSPICE devices; the logic here",
        "* only samples settled decisions, so the analog part keeps the searches' trtol.",
        "option xtrtol=7",
        f"tran 25p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p",
        "let fingerprint_uv = 1e6*(v(xbias.a)[0] - v(xbias.b)[0])",
        "echo \"fingerprint_uv = $&fingerprint_uv\"",
        "let last = length(time) - 1",
        "let finished = v(donea)[last]",
        "if finished < supply/2",
        "  echo \"error: rx_trim did not finish\"",
        "  quit 1",
        "end",
        "let trim_failed = v(faileda)[last] gt supply/2",
        "echo \"trim_failed = $&trim_failed\"",
    ]
    for j in range(COMPARATORS):
        for b in range(BITS):
            out.append(f"let trim_bit{j}_{b} = v(t{j}_{b})[last] gt supply/2")
            out.append(f"echo \"trim_bit{j}_{b} = $&trim_bit{j}_{b}\"")
    out += ["rusage all", ".endc", ".end", ""]
    return "\n".join(out)


def search_deck(header, netlist, vdd, options=""):
    saved = ["v(hp)", "v(hn)", "v(xbias.a)", "v(xbias.b)"] + [f"v(d{j})" for j in range(COMPARATORS)]
    extra = f".options {options}\n" if options else ""
    return circuit(header, netlist, vdd, False) + f".save {' '.join(saved)}\n{extra}.end\n"


def run_search_deck(rundir, name, header, netlist, environ, vdd, searches, max_step):
    """A search run, once more with gear integration if the trapezoidal rule gives up.

    At fast, sample 16 stopped with "timestep too small" at the bandgap's bipolar, 25 ns into
    its transient. Gear damps the ringing that the trapezoidal rule lets through there."""
    try:
        found = run_searches(rundir, name, search_deck(header, netlist, vdd), environ, vdd, searches, max_step)
        found["gear"] = 0
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        found = run_searches(rundir, f"{name}_gear", search_deck(header, netlist, vdd, "method=gear"), environ,
                             vdd, searches, max_step)
        found["gear"] = 1
    return found


class Controller:
    """Runs one transient a few cycles at a time and sets the levels of the cycles ahead.

    Cycle k runs from k periods. Its level arrives LEVEL_DELAY into the cycle, while the hold
    tracks, its held value is read just before the comparator clock, and its decisions are read
    READ_DELAY into cycle k + 1, where the SR latches still hold them. Every run of cycles ends
    with a cycle at the low level, and the transient stops in it after its decisions are read
    and well before the next level change."""

    def __init__(self, session, vdd, stop, max_step=MAX_STEP):
        self.session = session
        self.vdd = vdd
        self.stop = stop
        self.max_step = max_step
        self.base = 0.508 * vdd
        self.cycle = 0
        self.started = False
        self.source = LOW_LEVEL / 0.8
        self.gain = None
        self.codes = [0] * COMPARATORS
        self.fingerprint = None

    def start(self):
        """The first cycle at the low level: the gain from the search source to the hold."""
        held, _ = self.run_cycles([])
        self.gain = held[0] / self.source
        if not 0.5 < self.gain < 1.0:
            raise MeasurementError(f"gain from the search source to the hold of {self.gain:.3f}")

    def changes(self, levels, codes):
        """Source steps for the cycles after the present one, then the low level, and trim code
        steps at the next cycle."""
        lines = []
        points = {"p": [], "n": []}
        source = self.source
        for index, level in enumerate(list(levels) + [LOW_LEVEL], start=1):
            at = ((self.cycle + index) * PERIOD + LEVEL_DELAY) * 1e12
            new = level / (self.gain or 0.8)
            for side, sign in (("p", 1), ("n", -1)):
                points[side] += [f"{at:.1f}p {self.base + sign * source / 2:.6f}",
                                 f"{at + LEVEL_EDGE * 1e12:.1f}p {self.base + sign * new / 2:.6f}"]
            source = new
        for side in "pn":
            lines.append(f"alter vmeas{side} pwl = [ {' '.join(points[side])} ]")
        if codes is not None and codes != self.codes:
            at = ((self.cycle + 1) * PERIOD + LEVEL_DELAY) * 1e12
            for j in range(COMPARATORS):
                for b in range(BITS):
                    old = (self.codes[j] & 0x3F) >> b & 1
                    new = (codes[j] & 0x3F) >> b & 1
                    lines.append(f"alter vt{j}_{b} pwl = [ {at:.1f}p {old * self.vdd:g} "
                                 f"{at + TRIM_EDGE * 1e12:.1f}p {new * self.vdd:g} ]")
            self.codes = list(codes)
        self.source = source
        return lines

    def run_cycles(self, levels, codes=None):
        """Held value and decisions of the present cycle and of one more cycle at each level."""
        first = self.cycle
        last = first + len(levels) + 1
        lines = self.changes(levels, codes)
        lines += ["delete all", f"stop when time > {(last * PERIOD + STOP_DELAY) * 1e12:.1f}p"]
        lines.append("resume" if self.started else f"tran 25p {self.stop * 1e12:.1f}p 0 {self.max_step * 1e12:g}p")
        lines += ["let last = length(time) - 1", "let now_ps = 1e12*time[last]", "echo \"now_ps = $&now_ps\""]
        for k in range(first, last):
            held_at = (k * PERIOD + HELD_AT) * 1e12
            lines += [f"meas tran hp_{k} find v(hp) at={held_at:.1f}p", f"meas tran hn_{k} find v(hn) at={held_at:.1f}p"]
            read = ((k + 1) * PERIOD + READ_DELAY) * 1e12
            lines += [f"meas tran d{j}_{k} find v(d{j}) at={read:.1f}p" for j in range(COMPARATORS)]
        if not self.started:
            lines += ["let fingerprint_uv = 1e6*(v(xbias.a)[0] - v(xbias.b)[0])",
                      "echo \"fingerprint_uv = $&fingerprint_uv\""]
        found = measures(self.session.command(lines))
        if found["now_ps"] * 1e-12 >= (last + 1) * PERIOD + LEVEL_DELAY - 10e-12:
            raise MeasurementError(f"the transient stopped past the level change of cycle {last + 1}")
        if not self.started:
            self.fingerprint = found["fingerprint_uv"]
            self.started = True
        held, decisions = [], []
        for k in range(first, last):
            held.append(found[f"hp_{k}"] - found[f"hn_{k}"])
            row = []
            for j in range(COMPARATORS):
                level = found[f"d{j}_{k}"]
                if abs(level - self.vdd / 2) < 0.3 * self.vdd:
                    raise MeasurementError(f"comparator {j} output at {level:.3f} V in cycle {k}")
                row.append(int(level > self.vdd / 2))
            decisions.append(row)
        self.cycle = last
        return held, decisions

    def search(self, centres, window, steps, codes):
        """Seven thresholds in held volts at the given trim codes, and the cycles they took.

        New codes arrive in an extra cycle at the low level, so that the first trials come
        after a 0 at those codes."""
        first = self.cycle
        switch = codes != self.codes
        bisection = Bisection(centres, window, steps, LOW_LEVEL)
        while True:
            levels = bisection.round_levels()
            if levels is None:
                return bisection.thresholds(), self.cycle - first
            if switch:
                held, decisions = self.run_cycles([LOW_LEVEL] + levels[1:], codes)
                held, decisions = held[1:], decisions[1:]
                switch = False
            else:
                held, decisions = self.run_cycles(levels[1:])
            bisection.record_round(held, decisions)


def code_bits(found):
    """Trim bits per comparator from the trim run; each must read 0 or 1."""
    bits = []
    for j in range(COMPARATORS):
        row = []
        for b in range(BITS):
            name = f"trim_bit{j}_{b}"
            if name not in found or found[name] not in (0.0, 1.0):
                raise MeasurementError(f"trim bit {name} missing or not 0 or 1")
            row.append(int(found[name]))
        bits.append(row)
    return bits


def two_complement(row):
    value = sum(bit << index for index, bit in enumerate(row))
    return value - 64 if row[BITS - 1] else value


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_batch(rundir, name, text, env):
    deck = rundir / f"{name}.sp"
    deck.write_text(text)
    log = rundir / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, stdout=out,
                                stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "timestep too small" in line.lower()]
    if status.returncode != 0 or bad:
        raise spice.SimulationError(f"{name}: ngspice exit {status.returncode}; "
                                    + "; ".join(bad[:5]) + f" (log {log})")
    return text


def run_searches(rundir, name, text, env, vdd, searches, max_step=MAX_STEP):
    """One transient for every search in turn, each given as (label, centres, window, steps, codes)."""
    deck = rundir / f"{name}.sp"
    deck.write_text(text)
    session = Session(deck.name, rundir, env, rundir / f"{name}.log")
    rounds = sum(spec[3] + WIDE_STEPS for spec in searches)
    try:
        controller = Controller(session, vdd, (rounds * (COMPARATORS + 2) + 2) * PERIOD, max_step)
        controller.start()
        found = {}
        for label, centres, window, steps, codes in searches:
            try:
                values, used = controller.search(centres, window, steps, codes)
            except EdgeError:
                if window >= WINDOW:
                    raise
                # a threshold outside the narrow window: search again over the full one
                values, used = controller.search(CENTRES, WINDOW, WIDE_STEPS, codes)
                found[f"{label}_widened"] = 1
            found[label] = [value * 1e3 for value in values]
            found[f"{label}_cycles"] = found.get(f"{label}_cycles", 0) + used
        found["fingerprint_uv"] = controller.fingerprint
        found["front_gain"] = controller.gain
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{name}: {error} (log {rundir / name}.log)") from None
    finally:
        status = session.close()
    if status != 0:
        raise spice.SimulationError(f"{name}: ngspice exit {status} (log {rundir / name}.log)")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed outside signoff")
    parser.add_argument("--rundir")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12,
                        help="largest time step of every transient, for checks of the time step")
    args = parser.parse_args(argv)
    max_step = args.max_step_ps * 1e-12

    rundir = pathlib.Path(args.rundir or ROOT / "build" / "runs" / f"comparator-{args.corner}").resolve()
    env = spice.Environment(args.corner, rundir)
    rundir = env.rundir
    vdd = env.vdd
    if env.under_signoff:
        sample_header = env.header
    else:
        text, _ = mismatch_header(env.corner, args.seed)
        sample_header = rundir / "mismatch.spice"
        sample_header.write_text(text)
    reference_text, _ = spice.corner_header(env.corner)
    reference_header = rundir / "reference.spice"
    reference_header.write_text(reference_text)

    # trim logic for d_cosim
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            print(f"missing {tool}", file=sys.stderr)
            return 1
    build = subprocess.run(["iverilog", "-g2012", "-o", str(rundir / "trim_bench"),
                            str(TRIM_SOURCES), str(RTL)], capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        return 1

    environ = dict(os.environ)
    environ.setdefault("PDK_ROOT", str(spice.KIT.parent))
    environ["PDK"] = "ihp-sg13g2"
    if not env.under_signoff:
        environ["SPICE_USERINIT_DIR"] = str(rundir)
    cpu = {}
    try:
        start = cpu_seconds()
        trim_text = run_batch(rundir, "trim", circuit(sample_header, env.netlist, vdd, True) + trim_control(vdd, max_step),
                              environ)
        cpu["trim"] = cpu_seconds() - start
        trim_figures = thresholds.figures(trim_text)
        bits = code_bits(trim_figures)
        codes = [two_complement(row) for row in bits]

        zeros = [0] * COMPARATORS
        start = cpu_seconds()
        reference = run_search_deck(rundir, "reference", reference_header, env.netlist, environ, vdd,
                                    [("reference", CENTRES, NARROW_WINDOW, NARROW_STEPS, zeros)], max_step)
        cpu["reference"] = cpu_seconds() - start
        start = cpu_seconds()
        around_reference = [value * 1e-3 for value in reference["reference"]]
        sample = run_search_deck(rundir, "sample", sample_header, env.netlist, environ, vdd,
                                 [("raw", CENTRES, WINDOW, WIDE_STEPS, zeros),
                                  ("trimmed", around_reference, NARROW_WINDOW, NARROW_STEPS, codes)], max_step)
        cpu["sample"] = cpu_seconds() - start
        # The operating points of the two configurations agree within a few uV; another
        # mismatch draw moves the amplifier offset by hundreds of uV.
        if abs(trim_figures["fingerprint_uv"] - sample["fingerprint_uv"]) > 20.0:
            raise MeasurementError("the trim and search runs do not share their mismatch")
        if abs(sample["fingerprint_uv"] - reference["fingerprint_uv"]) < 1e-3:
            raise MeasurementError("the sample shows no mismatch against the reference")
        raw = sample["raw"]
        trimmed = sample["trimmed"]
        mismatch_free = reference["reference"]
    except (spice.SimulationError, MeasurementError, KeyError) as error:
        print(error, file=sys.stderr)
        return 1

    for j in range(COMPARATORS):
        print(f"trim_code{j} = {codes[j]}")
    for label, values in (("reference", mismatch_free), ("raw", raw), ("trimmed", trimmed)):
        for j, value in enumerate(values):
            print(f"{label}{j}_mv = {value:.3f}")
    print(f"trim_failed = {trim_figures['trim_failed']:.0f}")
    print(f"fingerprint_difference_uv = {trim_figures['fingerprint_uv'] - sample['fingerprint_uv']:.3f}")
    print(f"reference_gear = {reference['gear']}")
    print(f"sample_gear = {sample['gear']}")
    for label, found in (("raw", sample), ("trimmed", sample), ("reference", reference)):
        print(f"{label}_cycles = {found[f'{label}_cycles']}")
        print(f"{label}_widened = {found.get(f'{label}_widened', 0)}")
    print(f"offset_raw_mv = {abs(thresholds.worst(thresholds.offsets(raw, mismatch_free))):.3f}")
    print(f"offset_trimmed_mv = {abs(thresholds.worst(thresholds.offsets(trimmed, mismatch_free))):.3f}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
