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

COMPARATORS = 7
BITS = 6
PERIOD = 1562.5e-12
TRIM_STOP = 40e-9
SEARCH_STEPS = 9
WINDOW = 0.064  # held volts either side of (j - 3) x 50 mV
PRBS_SEED = 0x7F
TRIM_SOURCES = ROOT / "benches" / "comparator" / "trim_bench.sv"
RTL = ROOT / "rtl" / "rx_trim.sv"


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


def driver(vdd):
    """PRBS7 at the pads for the trim, 800 mVppd from 50 ohm a side around the centre tap."""
    symbols = int(TRIM_STOP / prbs.UI) + 2
    times, values = prbs.pwl_edges(prbs.prbs7(symbols, PRBS_SEED), rise=100e-12)
    lines = []
    for side, sign in (("p", 1.0), ("n", -1.0)):
        lines.append(f"vdrv{side} drv{side} 0 pwl(")
        lines.append(prbs.pwl_text(times, values, scale=0.4 * sign, offset=0.8))
        lines.append("+ )")
        lines.append(f"rdrv{side} drv{side} pad{side} 50")
    return "\n".join(lines)


def circuit(header, netlist, vdd, cosim):
    source = 1e12 if cosim else 50
    trims = trim_ports()
    flash_trims = " ".join(trims)
    return f"""* comparator: one flash trimmed by rx_trim with the CTLE in TRIM, then its thresholds
.include {header}
.include {netlist}
.include {ROOT}/circuits/adc_flash.sp

* supplies and bias
vdd vdd 0 {vdd}
vddflash vddflash 0 {vdd}
xbias ibctle spare1 spare2 ibias spare3 spare4 spare5 vdd 0 bias
vspare1 spare1 0 0.5
vspare2 spare2 0 0.5
vspare3 spare3 0 0.5
vspare4 spare4 0 0.5
vspare5 spare5 0 0.5

* pads, termination and CTLE
{driver(vdd)}
xterm padp padn vcmt vdd 0 rx_term
xctle padp padn vcmt ctp ctn ibctle en trimctle vdd 0 ctle
ven en 0 {vdd}
vtrimctle trimctle 0 {vdd}
cwctp ctp 0 20f ; estimated wire load, CTLE to the slices
cwctn ctn 0 20f

* search source on the CTLE outputs, open during the trim
* The CTLE's output swing ends near +-200 mV, short of the outer thresholds plus their
* offsets, so the searches switch it off and drive its outputs through 50 ohm instead.
vmeasp measp 0 pwl(0 {0.508 * vdd:.6f})
vmeasn measn 0 pwl(0 {0.508 * vdd:.6f})
rmeasp measp ctp {source:g}
rmeasn measn ctn {source:g}

* input short and hold-pair short of the track-and-hold in SHORT
vshort short 0 {vdd}
vshortb shortb 0 0
xshortn ctp short ctn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xshortp ctp shortb ctn vdd sg13_lv_pmos w=8u l=0.13u ng=4
xholdshortn hp short hn 0 sg13_lv_nmos w=8u l=0.13u ng=4
xholdshortp hp shortb hn vdd sg13_lv_pmos w=8u l=0.13u ng=4

* held input, a bootstrapped-like NMOS switch and a half-size dummy on each side onto 100 fF
vgate gatedrive 0 pulse(0 {{0.6*{vdd}+{vdd}}} 0 30p 30p 751.25p 1562.5p)
rgate gatedrive gate 100
vgateb gatebdrive 0 pulse({{0.6*{vdd}+{vdd}}} 0 0 30p 30p 751.25p 1562.5p)
rgateb gatebdrive gateb 100
xswitchp ctp gate hp 0 sg13_lv_nmos w=16u l=0.13u ng=8
xswitchn ctn gate hn 0 sg13_lv_nmos w=16u l=0.13u ng=8
xdummyp hp gateb hp 0 sg13_lv_nmos w=9.1u l=0.13u ng=4
xdummyn hn gateb hn 0 sg13_lv_nmos w=9.1u l=0.13u ng=4
xholdp hp 0 cap_cmim w=8.2u l=8.2u
xholdn hn 0 cap_cmim w=8.2u l=8.2u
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

{trim_logic(vdd) if cosim else trim_sources()}
"""


def trim_logic(vdd):
    """rx_trim in Icarus, clocked 900 ps into each comparator cycle, when every decision stands."""
    codes_out = " ".join(f"c{j}_{b}" for j in reversed(range(COMPARATORS)) for b in reversed(range(BITS)))
    dac_in = " ".join(f"c{j}_{b}" for j in range(COMPARATORS) for b in reversed(range(BITS)))
    dac_out = " ".join(f"t{j}_{b}" for j in range(COMPARATORS) for b in reversed(range(BITS)))
    return f"""* rx_trim, one decision a step
vtrimclk trimclka 0 pulse(0 {vdd} 900p 30p 30p 750p 1562.5p)
vrst rsta 0 pwl(0 0 3n 0 3.05n {vdd})
vstart starta 0 pwl(0 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)
vvalid valida 0 {vdd}
abits [trimclka rsta starta d6 d5 d4 d3 d2 d1 d0 valida] [trimclk rst start e6 e5 e4 e3 e2 e1 e0 valid] tobits
.model tobits adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
atrim [trimclk rst start e6 e5 e4 e3 e2 e1 e0 valid] [{codes_out} done failed] trimlogic
.model trimlogic d_cosim simulation="ivlng" sim_args=["trim_bench"]
acodes [{dac_in} done failed] [{dac_out} donea faileda] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
rdonea donea 0 1meg
rfaileda faileda 0 1meg"""


def trim_sources():
    """Static trim bits for the searches; Icarus is left out, since a second transient with it can hang."""
    return "* trim bits\n" + "\n".join(f"vt{j}_{b} t{j}_{b} 0 0" for j in range(COMPARATORS) for b in range(BITS))


def search_control(label, steps, window):
    """Staircase search of all seven thresholds; cycle 0 holds the lowest level, as in the thresholds deck."""
    def staircase(side):
        points = [f"0 $&{side}low {PERIOD * 1e12:.1f}p $&{side}low"]
        for k in range(COMPARATORS):
            start = (k + 1) * PERIOD * 1e12
            if k:
                points.append(f"{start:.1f}p $&{side}{k - 1}")
            points.append(f"{start + 10:.1f}p $&{side}{k}")
        return f"alter vmeas{side} pwl = [ " + " ".join(points) + " ]"

    levels = []
    for k in range(COMPARATORS):
        levels.append(f"let p{k} = base + middle[{k}]/2")
        levels.append(f"let n{k} = base - middle[{k}]/2")
    prints = []
    for j in range(COMPARATORS):
        prints.append(f"meas tran reading find held at={(j + 1) * PERIOD * 1e12 + 975:.1f}p")
        prints.append("let value = 1000*reading")
        prints.append(f'echo "{label}{j}_mv = $&value"')
    indent = "\n  "
    return f"""
* {label} thresholds
let low = vector(7)
let high = vector(7)
let j = 0
while j < 7
  let low[j] = ((j - 3)*0.05 - {window})/gain
  let high[j] = ((j - 3)*0.05 + {window})/gain
  let j = j + 1
end
let plow = base - 0.2/gain
let nlow = base + 0.2/gain
let step = 0
while step < {steps}
  let middle = (low + high)/2
  {indent.join(levels)}
  {staircase("p")}
  {staircase("n")}
  tran 25p 13.2n
  let j = 0
  while j < 7
    let at_time = (j + 2)*1562.5p + 500p
    let reading = -1
    meas tran reading find v(d$&j) at=$&at_time
    if reading < -0.5
      echo "error: no decision read for comparator $&j"
      quit 1
    end
    if reading > supply/2
      let high[j] = middle[j]
    else
      let low[j] = middle[j]
    end
    let j = j + 1
  end
  destroy all
  let step = step + 1
end
let j = 0
while j < 7
  if low[j] = ((j - 3)*0.05 - {window})/gain
    echo "error: {label} search of comparator $&j ended at the low edge of its window"
    quit 1
  end
  if high[j] = ((j - 3)*0.05 + {window})/gain
    echo "error: {label} search of comparator $&j ended at the high edge of its window"
    quit 1
  end
  let j = j + 1
end
let middle = (low + high)/2
{chr(10).join(levels)}
{staircase("p")}
{staircase("n")}
tran 25p 13.2n
let held = v(hp) - v(hn)
{chr(10).join(prints)}
destroy all
"""


def fingerprint():
    """Operating point before any change, the same in every run of a sample if its mismatch is."""
    return [
        "op",
        "let fingerprint_uv = 1e6*(v(xbias.a) - v(xbias.b))",
        "echo \"fingerprint_uv = $&fingerprint_uv\"",
        "destroy all",
    ]


def trim_control(vdd):
    # Icarus hangs when d_cosim is set up a second time in one run, so this run has one
    # transient and no operating point of its own, and takes its fingerprint at time 0.
    out = [".control", f"let supply = {vdd}"]
    out += [
        "* trim with SHORT asserted and the CTLE in TRIM, PRBS at the pads",
        f"tran 25p {TRIM_STOP * 1e9:.1f}n",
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
    out += [".endc", ".end", ""]
    return "\n".join(out)


def search_run_control(vdd, labels, bits=None):
    """Both shorts released and the CTLE in normal mode, then one search for each label."""
    out = [".control", f"let supply = {vdd}"] + fingerprint()
    out += [
        "alter vshort dc = 0",
        f"alter vshortb dc = {vdd}",
        "alter vtrimctle dc = 0",
        "alter ven dc = 0",
        "alter vdrvp pwl = [ 0 0.8 ]",
        "alter vdrvn pwl = [ 0 0.8 ]",
        f"let base = {0.508 * vdd}",
        "* gain from the search source's open-circuit level to the held differential",
        f"alter vmeasp pwl = [ 0 {0.508 * vdd + 0.1} ]",
        f"alter vmeasn pwl = [ 0 {0.508 * vdd - 0.1} ]",
        "tran 25p 3.2n",
        "meas tran held_level find v(hp) at=2.53n",
        "meas tran held_other find v(hn) at=2.53n",
        "let gain = (held_level - held_other)/0.2",
        "echo \"front_gain = $&gain\"",
        "set gain_v = \"$&gain\"",
        "destroy all",
        "let gain = $gain_v",
        f"let base = {0.508 * vdd}",
    ]
    for label in labels:
        if label == "trimmed":
            for j in range(COMPARATORS):
                for b in range(BITS):
                    out.append(f"alter vt{j}_{b} dc = {bits[j][b] * vdd}")
        out.append(search_control(label, SEARCH_STEPS, WINDOW))
    out += [".endc", ".end", ""]
    return "\n".join(out)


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


def run(rundir, name, text, env):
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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed outside signoff")
    parser.add_argument("--rundir")
    args = parser.parse_args(argv)

    env = spice.Environment(args.corner, args.rundir or ROOT / "build" / "runs" / f"comparator-{args.corner}")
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
    try:
        trim_text = run(rundir, "trim", circuit(sample_header, env.netlist, vdd, True) + trim_control(vdd), environ)
        trim_figures = thresholds.figures(trim_text)
        bits = code_bits(trim_figures)
        sample = run(rundir, "sample", circuit(sample_header, env.netlist, vdd, False)
                     + search_run_control(vdd, ["raw", "trimmed"], bits), environ)
        reference = run(rundir, "reference", circuit(reference_header, env.netlist, vdd, False)
                        + search_run_control(vdd, ["reference"]), environ)
        sample_figures = thresholds.figures(sample)
        reference_figures = thresholds.figures(reference)
        # The two operating points converge by different routes and agree within about 1 uV;
        # another mismatch draw moves the amplifier offset by hundreds of uV.
        if abs(trim_figures["fingerprint_uv"] - sample_figures["fingerprint_uv"]) > 20.0:
            raise MeasurementError("the trim and search runs do not share their mismatch")
        if abs(sample_figures["fingerprint_uv"] - reference_figures["fingerprint_uv"]) < 1e-3:
            raise MeasurementError("the sample shows no mismatch against the reference")
        raw = thresholds.thresholds(sample_figures, prefix="raw")
        trimmed = thresholds.thresholds(sample_figures, prefix="trimmed")
        mismatch_free = thresholds.thresholds(reference_figures, prefix="reference")
    except (spice.SimulationError, MeasurementError, KeyError) as error:
        print(error, file=sys.stderr)
        return 1

    for j in range(COMPARATORS):
        print(f"trim_code{j} = {two_complement(bits[j])}")
    for label, values in (("reference", mismatch_free), ("raw", raw), ("trimmed", trimmed)):
        for j, value in enumerate(values):
            print(f"{label}{j}_mv = {value:.3f}")
    print(f"trim_failed = {trim_figures['trim_failed']:.0f}")
    print(f"offset_raw_mv = {abs(thresholds.worst(thresholds.offsets(raw, mismatch_free))):.3f}")
    print(f"offset_trimmed_mv = {abs(thresholds.worst(thresholds.offsets(trimmed, mismatch_free))):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
