#!/usr/bin/env python3
"""Transistor lane with the codes that the logic finds on the model, and at slow the code sweep."""

import argparse
import copy
import json
import os
import pathlib
import resource
import subprocess
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from circuits import lane_top  # noqa: E402
from model import params as model_params  # noqa: E402
from yelma import lane_eye, lane_logic, lane_sweep, measure, netlist, operation, pi_code, prbs, rawfile, spice  # noqa: E402

# lane settings
PRBS_SEED = 0x7F
SYMBOLS = 208
RESET_RELEASE = 6e-9
SKIPPED_FRAMES = 2
ALIGN_WINDOW = 16
MIN_COMPARED = 127
STEP = 2e-12
MAX_STEP = 20e-12
# 1 Gohm from every node to ground, as in the blocks bench, for the bandgap's operating point
# at fast
OPTIONS = "method=gear reltol=2e-3 rshunt=1e9"
JOBS = 3

# sweep jobs: no demux, at most 100 symbols, held values read from SWEEP_START on
SWEEP_SYMBOLS = 96
SWEEP_START = 8e-9
SWEEP_CORNERS = ("slow",)

UI = prbs.UI
CLOCK_PERIOD = 4 * UI
CODE_STEP = UI / 32

# symbol order of one CLKHALF frame, oldest first: (slice, half), from demux_window.sp
# The first frame after reset holds the dividers' reset state and the second the odd latches'
# power-up state, hence two skipped frames.
FRAME = [(2, "O"), (3, "O"), (0, "O"), (1, "O"), (2, "E"), (3, "E"), (0, "E"), (1, "E")]
DOMAINS = ["VDDA", "VDDADC", "VDDCK", "VDDD"]


def trim_bits(code):
    value = code & 0x3F
    return [(value >> bit) & 1 for bit in range(6)]


def driver_sources(bits):
    lines = ["* bench driver, 800 mVppd into 100 ohm from 50 ohm a side, 60 ps tanh edges"]
    for side, sign in (("p", 1.0), ("n", -1.0)):
        expression = prbs.smooth_nrz_expression(bits, 0.4 * sign)
        lines.append(f"btx{side} tx{side}_open 0 v=")
        lines += ["+ " + chunk for chunk in prbs.expression_lines(expression)]
        lines.append(f"rtx{side} tx{side}_open TX{side.upper()} 50")
    return lines


def clock_sources():
    return prbs.quadrature_clocks("open")


def lane_instance(code, trims, cell="lane_top"):
    """The lane as the logic leaves it after bring-up: CTLE on, no trim or short, precharge over."""
    weights, sign_i, sign_q = pi_code.weights(code)
    level = {0: "0", 1: "VDD"}
    nets = {port: port for port in lane_top.ports()}
    nets.update({f"W{i}": level[w] for i, w in enumerate(weights)})
    nets.update({"SI": level[sign_i], "SQ": level[sign_q], "TRIM": "0", "SHORT": "0", "EN": "VDD",
                 "PRECHARGE": "0", "VSS": "0"})
    if cell == "lane_sweep":
        # the demux outputs have nothing left to drive them
        nets.update({port: "0" for port in lane_top.output_ports()})
    trims = np.asarray(trims, dtype=int)
    for k in range(4):
        bits = [b for j in range(7) for b in trim_bits(int(trims[k, j]))]
        nets.update({port: level[b] for port, b in zip(lane_top.trim_ports(k), bits)})
    return ["xlane"] + lane_top.wrap([nets[port] for port in lane_top.ports()] + [cell])


def saved_vectors():
    vectors = ["v(clkhalf)"] + [f"v({q.lower()})" for q in lane_top.output_ports()]
    vectors += [f"v(xlane.h{k}{s})" for k in range(4) for s in "pn"]
    vectors += [f"v(xlane.ck{k})" for k in range(4)] + [f"v(xlane.clkd2_{k})" for k in range(4)]
    vectors += ["v(xlane.rstd)"] + [f"v(xlane.ckc{k})" for k in range(4)]
    vectors += [f"v(xlane.d{k}_{j})" for k in range(4) for j in range(7)]
    vectors += ["v(xlane.ctp)", "v(xlane.ctn)", "v(rxp)", "v(rxn)"]
    vectors += [f"i(vm{d.lower()})" for d in DOMAINS]
    return vectors


def sweep_vectors():
    vectors = [f"v(xlane.h{k}{s})" for k in range(4) for s in "pn"]
    vectors += [f"v(xlane.ckc{k})" for k in range(4)]
    vectors += [f"v(xlane.d{k}_{j})" for k in range(4) for j in range(7)]
    return vectors


def build_deck(env, bits, stop, code, trims, includes, channel, max_step=MAX_STEP, options=OPTIONS,
               top=ROOT / "circuits" / "lane_top.sp", cell="lane_top", vectors=None):
    lines = ["* YELMA lane, PRBS7 through the channel", f".include {env.header}", f".include {env.netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {top}", f".include {channel}", ""]
    lines += ["* supply and domain ammeters", f"vsupply VDD 0 {env.vdd}"]
    lines += [f"vm{d.lower()} VDD {d} 0" for d in DOMAINS]
    lines += [""] + driver_sources(bits)
    lines += ["xchannel TXP TXN RXP RXN channel", ""] + clock_sources()
    lines += ["* reset, released once the clocks run",
              f"vrst rst_open 0 pwl(0 0 {RESET_RELEASE * 1e12:.1f}p 0 {RESET_RELEASE * 1e12 + 100:.1f}p {env.vdd})",
              "rrst rst_open RSTB 200", ""]
    lines += lane_instance(code, trims, cell)
    lines += ["", f".options {options}", ".save " + " ".join(vectors or saved_vectors()),
              f".tran {STEP * 1e12:.1f}p {stop * 1e12:.1f}p 0 {max_step * 1e12:.1f}p",
              ".control", "set filetype=binary", "run", "write lane.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decode(waves, vdd, edges):
    """Comparator bits and slice of every symbol captured at the CLKHALF edges, in time order."""
    time = waves["time"]
    thermometers, slices, invalid = [], [], 0
    for edge in edges:
        for slice_index, half in FRAME:
            names = [f"v(q{slice_index}{half.lower()}{j})" for j in range(7)]
            levels = [measure.sample(time, waves[name], [edge])[0] for name in names]
            bits, valid = measure.logic_levels(levels, vdd)
            invalid += int(np.count_nonzero(~valid))
            thermometers.append(bits)
            slices.append(slice_index)
    return np.array(thermometers), np.array(slices), invalid


def held_values(waves, vdd, start, stop):
    """Differential hold-node voltage at each rising comparator clock, in time order, with its slice."""
    time = waves["time"]
    instants, values, slices = [], [], []
    for k in range(4):
        edges = measure.crossings(time, waves[f"v(xlane.ckc{k})"], vdd / 2, rising=True)
        edges = edges[(edges > start) & (edges < stop)]
        difference = waves[f"v(xlane.h{k}p)"] - waves[f"v(xlane.h{k}n)"]
        instants.append(edges)
        values.append(measure.sample(time, difference, edges))
        slices.append(np.full(edges.size, k))
    instants, values, slices = np.concatenate(instants), np.concatenate(values), np.concatenate(slices)
    order = np.argsort(instants)
    if np.any(np.diff(slices[order]) % 4 != 1):
        raise measure.MeasurementError("comparator clocks are missing or out of order")
    return instants[order], values[order], slices[order]


def comparator_codes(waves, vdd, instants, slices):
    """Code of each held sample from the comparators' SR latches, read just before the slice's next clock."""
    time = waves["time"]
    edges = {k: measure.crossings(time, waves[f"v(xlane.ckc{k})"], vdd / 2, rising=True) for k in range(4)}
    codes = np.zeros(len(instants), dtype=np.int64)
    for index, (instant, k) in enumerate(zip(instants, slices)):
        later = edges[k][edges[k] > instant + 0.5 * CLOCK_PERIOD]
        read = later[0] - 20e-12 if later.size else time[-1]
        levels = [measure.sample(time, waves[f"v(xlane.d{k}_{j})"], [read])[0] for j in range(7)]
        codes[index] = int(measure.logic_levels(levels, vdd)[0].sum())
    return codes


def decision_timing(waves, vdd, start, stop):
    """Comparator clock, slowest decision, held movement and demux capture margin of every sample.

    For each rising CKCk the slowest decision is the latest comparator output of slice k to
    change within a period, and the held value's movement is taken from CKCk up to it. The
    capture edge is the first CLKD2 toggle of slice k's demux after the CK(k+1) edge that
    follows the sample by 3 UI. Samples in which no output changes have no decision time."""
    time = waves["time"]
    clock_delays, arrivals, moves, margins = [], [], [], []
    for k in range(4):
        ckc = measure.crossings(time, waves[f"v(xlane.ckc{k})"], vdd / 2, rising=True)
        ckc = ckc[(ckc > start) & (ckc < stop)]
        falls = measure.crossings(time, waves[f"v(xlane.ck{k})"], vdd / 2, rising=False)
        samples = np.array([falls[falls < edge].max() for edge in ckc])
        outputs = [waves[f"v(xlane.d{k}_{j})"] for j in range(7)]
        decisions = measure.latest_crossings(time, outputs, vdd / 2, ckc, 0.9 * CLOCK_PERIOD)
        decided = ~np.isnan(decisions)
        difference = waves[f"v(xlane.h{k}p)"] - waves[f"v(xlane.h{k}n)"]
        clock_delays.append(ckc - samples)
        arrivals.append((decisions - samples)[decided])
        moves.append(measure.movement(time, difference, ckc[decided], decisions[decided]))

        capture_clock = measure.crossings(time, waves[f"v(xlane.ck{(k + 1) % 4})"], vdd / 2, rising=True)
        divider = waves[f"v(xlane.clkd2_{k})"]
        toggles = np.sort(np.concatenate([measure.crossings(time, divider, vdd / 2, rising)
                                          for rising in (True, False)]))
        for sample, decision in zip(samples[decided], decisions[decided]):
            edges = capture_clock[capture_clock > sample + 2 * UI]
            later = toggles[toggles > edges[0]] if edges.size else toggles[:0]
            if later.size:
                margins.append(later[0] - decision)
    if not margins:
        raise measure.MeasurementError("no decision with a capture edge after it")
    return (np.concatenate(clock_delays), np.concatenate(arrivals), np.concatenate(moves), np.array(margins))


def comparator_records(waves, vdd, start, stop):
    """Each comparator's held value, decision and lateness at every rising CKCk, and which samples had a late output.

    The held value is read as CKCk passes a tenth of the supply, at the start of the edge
    that releases the kick dummies' charge, and the decision just before the slice's next CKCk. An output is
    late when it last changes after CKk rises again, which ends the hold."""
    time = waves["time"]
    records, late_samples = {}, []
    for k in range(4):
        starts = measure.crossings(time, waves[f"v(xlane.ckc{k})"], 0.1 * vdd, rising=True)
        edges = measure.crossings(time, waves[f"v(xlane.ckc{k})"], vdd / 2, rising=True)
        rises = measure.crossings(time, waves[f"v(xlane.ck{k})"], vdd / 2, rising=True)
        edges = edges[(edges > start) & (edges < stop)]
        if edges.size < 2:
            raise measure.MeasurementError(f"slice {k} has {edges.size} comparator clocks in the record")
        if np.any([not np.any(starts < edge) for edge in edges]):
            raise measure.MeasurementError(f"slice {k} has a comparator clock with no start below a tenth of the supply")
        starts = np.array([starts[starts < edge].max() for edge in edges])
        ends = np.array([rises[rises > edge][0] if np.any(rises > edge) else np.nan for edge in edges])
        if np.any(np.isnan(ends)):
            raise measure.MeasurementError(f"slice {k} has a sample whose hold does not end in the record")
        reads = np.append(edges[1:], edges[-1] + CLOCK_PERIOD) - 20e-12
        if reads[-1] > time[-1]:
            raise measure.MeasurementError(f"slice {k}'s last decision is not read within the record")
        held = measure.sample(time, waves[f"v(xlane.h{k}p)"] - waves[f"v(xlane.h{k}n)"], starts)
        late_any = np.zeros(edges.size, dtype=bool)
        for j in range(7):
            output = waves[f"v(xlane.d{k}_{j})"]
            decisions = (measure.sample(time, output, reads) > vdd / 2).astype(int)
            changes = measure.latest_crossings(time, [output], vdd / 2, edges, 0.9 * CLOCK_PERIOD)
            late = ~np.isnan(changes) & (np.nan_to_num(changes) > ends)
            records[k, j] = operation.Record(held, decisions, late)
            late_any |= late
        late_samples.append(late_any)
    return records, np.concatenate(late_samples)


def report_operation(records, late_samples, thresholds_mv, memory_mv):
    """Bracketed thresholds against the parameter file's, and the late and wrong decisions."""
    overlaps, outside, bracketed = [], [], 0
    for (k, j), record in sorted(records.items()):
        for last, found in operation.brackets(record).items():
            expected = thresholds_mv[k][j] + memory_mv * last
            name = f"threshold slice {k} comparator {j} after {last}"
            if found is None:
                after = record.previous() == last
                seen = " and ".join(str(d) for d in sorted(set(record.decisions[after].tolist()))) or "nothing"
                print(f"{name}: not bracketed, decided {seen} in {np.count_nonzero(after)} samples; "
                      f"file {expected:.1f} mV")
                continue
            bracketed += 1
            overlaps.append(found.overlap * 1e3)
            outside.append(found.outside(expected * 1e-3) * 1e3)
            kind = "overlap" if found.overlap > 0 else "gap"
            print(f"{name}: highest 0 at {found.highest_zero * 1e3:.1f}, lowest 1 at {found.lowest_one * 1e3:.1f}, "
                  f"{kind} {abs(found.overlap) * 1e3:.1f}, middle {found.threshold * 1e3:.1f} mV; "
                  f"file {expected:.1f} mV, {outside[-1]:.1f} mV outside")
    wrong = sum(int(np.count_nonzero(operation.wrong(record))) for record in records.values())
    print(f"thresholds_bracketed = {bracketed}")
    print(f"thresholds_not_bracketed = {2 * len(records) - bracketed}")
    if bracketed:
        print(f"threshold_overlap_max_mv = {max(overlaps):.2f}")
        print(f"threshold_file_outside_max_mv = {max(outside):.2f}")
    print(f"late_decisions = {int(np.count_nonzero(late_samples))}")
    print(f"samples_judged = {late_samples.size}")
    print(f"wrong_decisions = {wrong}")


def capture_window(waves, vdd, edges):
    """Transition-free window of the 56 outputs around the CLKHALF edges, folded over the frame."""
    time = waves["time"]
    frame = 2 * CLOCK_PERIOD
    phases = []
    for name in lane_top.output_ports():
        for rising in (True, False):
            times = measure.crossings(time, waves[f"v({name.lower()})"], vdd / 2, rising)
            times = times[(times > edges[0] - frame) & (times < edges[-1] + frame)]
            phases.extend(((times - edges[0]) % frame).tolist())
    return measure.transition_window(np.array(phases), frame)


def demux_capacitance_deck(env, includes=()):
    """One demux at the corner, its clock and data pins driven through 50 ohm and ammeters."""
    lines = ["* demux input capacitance", f".include {env.header}", f".include {env.netlist}"]
    lines += [f".include {path}" for path in includes] + ["",
             f"vsupply VDD 0 {env.vdd}",
             f"bclk clk_open 0 v={prbs.clock_expression(1 / CLOCK_PERIOD, 0.0, env.vdd)}",
             "rclk clk_open clk_pin 50", "vmclk clk_pin CLK 0",
             # data toggles every 1.5 clock periods, so its edges meet the divider in all four phases
             f"bdata data_open 0 v={prbs.clock_expression(1 / (3 * CLOCK_PERIOD), 0.0, env.vdd, 0.25 * CLOCK_PERIOD)}",
             f"vrst rst_open 0 pwl(0 0 {RESET_RELEASE * 1e12:.1f}p 0 {RESET_RELEASE * 1e12 + 100:.1f}p {env.vdd})",
             "rrst rst_open RSTB 200"]
    for j in range(7):
        lines += [f"rdata{j} data_open data_pin{j} 50", f"vmd{j} data_pin{j} D{j} 0"]
    outputs = " ".join(f"QE{j}" for j in range(7)) + " " + " ".join(f"QO{j}" for j in range(7))
    lines += [f"xdmx D0 D1 D2 D3 D4 D5 D6 CLK RSTB VDD RUN {outputs} CLKD2 VDD 0 demux"]
    lines += [f"cq{name} {name} 0 15f" for name in outputs.split()] + ["crun RUN 0 5f"]
    vectors = "v(clk_open) v(data_open) i(vmclk) " + " ".join(f"i(vmd{j})" for j in range(7))
    lines += ["", f".options {OPTIONS}", f".save {vectors}", f".tran 1p {16 * CLOCK_PERIOD * 1e12:.1f}p 0 5p",
              ".control", "set filetype=binary", "run", "write demux_load.raw", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_capacitance(time, drive, current, vdd, start):
    """Mean charge a pin takes over each edge of its source, over the supply step."""
    edges = np.sort(np.concatenate([measure.crossings(time, drive, vdd / 2, rising) for rising in (True, False)]))
    edges = edges[(edges > start) & (edges < time[-1] - 0.3 * UI)]
    if edges.size < 4:
        raise measure.MeasurementError("too few source edges to measure a pin capacitance")
    charges = [abs(measure.integral(time, current, edge - 0.3 * UI, edge + 0.3 * UI)) for edge in edges]
    return float(np.mean(charges) / vdd)


def demux_capacitance(env, includes, ledger):
    job = job_environment(env, "demux_load")
    standin = [path for path in includes if path.name == "demux.sp" and path.parent.name == "standin"]
    simulate(job, "demux_load.sp", demux_capacitance_deck(job, standin), ledger, "sweep jobs")
    waves = rawfile.read(job.rundir / "demux_load.raw")
    time, start = waves["time"], RESET_RELEASE + 2 * CLOCK_PERIOD
    clock = edge_capacitance(time, waves["v(clk_open)"], waves["i(vmclk)"], env.vdd, start)
    data = np.mean([edge_capacitance(time, waves["v(data_open)"], waves[f"i(vmd{j})"], env.vdd, start)
                    for j in range(7)])
    return clock, float(data)


def simulate(env, deck_name, deck_text, ledger, part):
    """env.run's batch run, with the CPU seconds of this one ngspice process put on the ledger.

    ngspice reports elapsed time only, and jobs in threads share the process's child totals,
    so each run is waited for on its own."""
    deck = env.rundir / deck_name
    deck.write_text(deck_text)
    log = env.rundir / (deck.stem + ".log")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", str(spice.KIT.parent))
    if not env.under_signoff:
        environment["SPICE_USERINIT_DIR"] = str(env.rundir)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=env.rundir, stdout=out,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    ledger.add(part, usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "timestep too small" in line.lower()]
    if process.returncode != 0 or bad:
        raise spice.SimulationError(f"{deck_name}: ngspice exit {process.returncode}; "
                                    + "; ".join(bad[:5]) + f" (log {log})")
    return text


def job_environment(env, name):
    """A run folder of its own inside the bench's, with the bench's header and cells."""
    job = copy.copy(env)
    job.rundir = env.rundir / name
    job.rundir.mkdir(parents=True, exist_ok=True)
    if not env.under_signoff:
        (job.rundir / ".spiceinit").write_text(spice.spiceinit())
    return job


def model_parameters(env, given=None):
    """The model's parameter file for this corner, copied into the run folder.

    The blocks bench fails wherever its own measurement differs from the committed file, so that
    file is this commit's measurement."""
    source = pathlib.Path(given) if given else model_params.corner_file(env.corner)
    params = model_params.load(source)
    if params.corner != env.corner:
        raise model_params.ParameterError(f"{source} is for the {params.corner} corner, not {env.corner}")
    target = (env.rundir / "model_params.json").resolve()
    target.write_text(source.read_text())
    return target, params


def driver_bits(symbols):
    return np.tile(prbs.prbs7(prbs.PERIOD, PRBS_SEED), symbols // prbs.PERIOD + 2)[:symbols]


class Ledger:
    """CPU seconds by part of the bench."""

    def __init__(self):
        self.parts = {}
        self.lock = threading.Lock()

    def add(self, name, seconds):
        with self.lock:
            self.parts[name] = self.parts.get(name, 0.0) + seconds


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_main(env, args, code, trims, includes, ledger):
    if args.reuse:
        return rawfile.read(env.rundir / "lane.raw")
    deck = build_deck(env, driver_bits(args.symbols), args.symbols * UI, code, trims, includes, args.channel,
                      args.max_step * 1e-12, args.options)
    simulate(env, "lane.sp", deck, ledger, "transistor lane")
    return rawfile.read(env.rundir / "lane.raw")


class SweepJobs:
    """Sweep jobs at the locked code plus an offset, each in its own run folder.

    The held samples of a job are labelled with their symbols from `origin`, the time of symbol
    0's sample at the locked code, moved by the offset's nominal phase step."""

    def __init__(self, env, args, top, locked, trims, includes, ledger, taps, lsb_mv):
        self.env, self.args, self.top, self.locked, self.trims = env, args, top, locked, trims
        self.includes, self.ledger, self.taps, self.lsb_mv = includes, ledger, taps, lsb_mv
        self.records = {}
        self.origin = None

    def simulate(self, offset):
        args, env = self.args, self.env
        code = (self.locked + offset) % pi_code.CODES
        job = job_environment(env, f"sweep_{offset:+d}")
        if args.reuse and (job.rundir / "lane.raw").exists():
            self._read(offset, code, job)
            return
        deck = build_deck(job, driver_bits(args.sweep_symbols), args.sweep_symbols * UI, code, self.trims,
                          self.includes, args.channel, args.max_step * 1e-12, args.options, top=self.top,
                          cell="lane_sweep", vectors=sweep_vectors())
        simulate(job, "lane.sp", deck, self.ledger, "sweep jobs")
        self._read(offset, code, job)

    def _read(self, offset, code, job):
        env = self.env
        waves = rawfile.read(job.rundir / "lane.raw")
        instants, held, slices = held_values(waves, env.vdd, SWEEP_START, waves["time"][-1] - 0.25 * UI)
        codes = comparator_codes(waves, env.vdd, instants, slices)
        self.records[offset] = {"code": code, "instants": instants, "held_mv": 1e3 * held, "codes": codes}

    def height(self, offset):
        """Equalised inner eye in half-LSB."""
        record = self.records[offset]
        labels = lane_eye.symbol_labels(record["instants"], self.origin, offset * CODE_STEP, UI)
        sent = prbs.prbs7(prbs.PERIOD, PRBS_SEED)[labels % prbs.PERIOD]
        values = lane_eye.half_lsb(record["held_mv"], self.lsb_mv)
        equalised = lane_eye.equalise(values, sent, self.taps["pre"], self.taps["post"], self.taps["dfe"])
        height = lane_eye.inner_height(equalised, sent[1:-1])
        record.update(labels=labels, height=height)
        print(f"sweep code {record['code']} (offset {offset:+d}): equalised eye {height / 2:+.2f} LSB over "
              f"{len(labels) - 2} samples", flush=True)
        return height

    def measure(self, offset):
        self.simulate(offset)
        return self.height(offset)


def run_sweep(env, args, locked, trims, includes, ledger, taps, params, model_eye):
    """The locked code's own job first, whose alignment labels every job's symbols, then codes
    out from it until the eye has closed on both sides."""
    top = env.rundir / "lane_sweep.sp"
    if args.reuse and top.exists():
        return sweep_jobs(env, args, top, locked, trims, includes, ledger, taps, params, model_eye)
    clock_farad, data_farad = demux_capacitance(env, includes, ledger)
    print(f"demux input capacitance: clock {clock_farad * 1e15:.2f} fF, data {data_farad * 1e15:.2f} fF")
    top.write_text("* lane top of the sweep jobs: written by benches/lane.py from circuits/lane_top.sp\n"
                   + lane_sweep.top_without_demux((ROOT / "circuits" / "lane_top.sp").read_text(),
                                                  clock_farad, data_farad))
    return sweep_jobs(env, args, top, locked, trims, includes, ledger, taps, params, model_eye)


def sweep_jobs(env, args, top, locked, trims, includes, ledger, taps, params, model_eye):
    jobs = SweepJobs(env, args, top, locked, trims, includes, ledger, taps, params.lsb_mv)
    jobs.simulate(0)
    centre = jobs.records[0]
    pattern = prbs.prbs7(prbs.PERIOD, PRBS_SEED)
    shift, mismatches = measure.align((centre["held_mv"] > 0).astype(int), pattern, ALIGN_WINDOW)
    labels = lane_eye.absolute_labels(centre["instants"], shift, prbs.PERIOD, UI)
    jobs.origin = lane_eye.symbol_origin(centre["instants"], labels, UI)
    print(f"sweep alignment at the locked code: {mismatches} mismatches in {ALIGN_WINDOW} symbols")
    heights = {0: jobs.height(0)}

    if args.reuse:
        for folder in sorted(env.rundir.glob("sweep_*")):
            offset = int(folder.name.split("_")[1])
            if offset and (folder / "lane.raw").exists():
                jobs.simulate(offset)
                heights[offset] = jobs.height(offset)
        return {"heights": heights, "records": jobs.records, "predicted": None, "align_mismatches": mismatches}

    try:
        predicted = model_eye.predicted_edges()
    except measure.MeasurementError as error:
        print(f"model eye: {error}; the sweep starts from the nearest codes")
        predicted = (-lane_sweep.STEP, lane_sweep.STEP)
    heights.update(lane_sweep.run_sweep(jobs.measure, predicted, max(1, args.jobs - 1)))
    return {"heights": heights, "records": jobs.records, "predicted": predicted, "align_mismatches": mismatches}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--symbols", type=int, default=SYMBOLS)
    parser.add_argument("--standin", default="", help="blocks to run as behavioural stand-ins, comma-separated")
    parser.add_argument("--rundir")
    parser.add_argument("--params", help="model parameter file to use instead of the corner's committed one")
    parser.add_argument("--sweep", choices=("auto", "on", "off"), default="auto",
                        help="code sweep: at slow only (auto), always, or never")
    parser.add_argument("--sweep-symbols", type=int, default=SWEEP_SYMBOLS)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="largest time step (ps)")
    parser.add_argument("--options", default=OPTIONS, help="simulator options of the transient")
    parser.add_argument("--extracted", action="store_true",
                        help="th_quad from its extraction, build/extracted/th_quad.spice (outside signoff)")
    parser.add_argument("--channel", default=str(ROOT / "channel" / "channel.sp"))
    parser.add_argument("--reuse", action="store_true",
                        help="analyse the run folder's last parameters, codes and simulations again")
    args = parser.parse_args(argv)
    if args.sweep_symbols > 100:
        parser.error("a sweep job runs at most 100 symbols")

    standins = [name for name in args.standin.split(",") if name]
    for name in standins:
        if name not in spice.CELLS + ["adc_flash"]:
            parser.error(f"no block {name}")
    transistor_cells = [c for c in spice.CELLS if c not in standins]
    env = spice.Environment(args.corner, args.rundir or ROOT / "build" / "runs" / "lane" / args.corner,
                            cells=transistor_cells, drawn=args.extracted)
    if env.under_signoff and (standins or args.params or args.reuse):
        parser.error("stand-ins, given parameter files and reuse are for development runs only")
    includes = [ROOT / "benches" / "standin" / f"{name}.sp" for name in standins]
    if "adc_flash" not in standins:
        includes.append(ROOT / "circuits" / "adc_flash.sp")
    sweeping = args.sweep == "on" or (args.sweep == "auto" and env.corner in SWEEP_CORNERS)
    ledger = Ledger()

    try:
        return run(env, args, includes, standins, sweeping, ledger)
    except (measure.MeasurementError, spice.SimulationError, lane_logic.LogicError,
            model_params.ParameterError, OSError) as error:
        print(f"lane bench: {error}", file=sys.stderr)
        return 1


def run(env, args, includes, standins, sweeping, ledger):
    # model parameters and the codes the logic finds on the model
    if args.reuse:
        params_path = (env.rundir / "model_params.json").resolve()
        params = model_params.load(params_path)
    else:
        params_path, params = model_parameters(env, args.params)
    print(f"model parameters: {params.generator}, source {params.source}, corner {params.corner}, "
          f"LSB {params.lsb_mv:.2f} mV, run {params.run!r}")
    before = children_cpu()
    logic_dir = (env.rundir / "logic").resolve()
    logic_dir.mkdir(exist_ok=True)
    runner = lane_logic.build(logic_dir)
    if args.reuse:
        found = json.loads((logic_dir / "codes.json").read_text())
    else:
        found = lane_logic.find_codes(runner, logic_dir, params_path)
    ledger.add("logic on the model", children_cpu() - before)
    code, trims = found["code"], np.array(found["trims"])
    taps = {name: found[name] for name in ("pre", "post", "dfe", "level")}
    print(f"bring-up on the model: link after {found['link_words']} words")

    # transistor lane, with the sweep jobs beside it at slow
    model_eye = lane_sweep.ModelEye(params, code, taps)
    results, failures = {}, []

    def main_run():
        try:
            results["waves"] = run_main(env, args, code, trims, includes, ledger)
        except Exception as error:
            failures.append(error)

    def sweep_run():
        try:
            results["sweep"] = run_sweep(env, args, code, trims, includes, ledger, taps, params, model_eye)
        except Exception as error:
            results["sweep_failure"] = error

    threads = [threading.Thread(target=main_run)]
    if sweeping:
        threads.append(threading.Thread(target=sweep_run))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise failures[0]
    waves = results["waves"]
    stop = args.symbols * UI

    # demux words through the logic's datapath with the taps held
    edges = measure.crossings(waves["time"], waves["v(clkhalf)"], env.vdd / 2, rising=True)
    edges = edges[(edges > RESET_RELEASE) & (edges < stop - 0.25 * CLOCK_PERIOD)][SKIPPED_FRAMES:]
    if len(edges) < 2:
        raise measure.MeasurementError(f"only {len(edges)} CLKHALF edges after the settling time")
    thermometers, slices, invalid = decode(waves, env.vdd, edges)
    words, first = lane_logic.pack_words(thermometers, slices)
    before = children_cpu()
    decisions, fine = lane_logic.replay(runner, logic_dir, params_path, words, taps)
    ledger.add("logic replay", children_cpu() - before)
    # the last symbol's next neighbour is the flush
    decisions, fine = decisions[:-1], fine[:-1]
    pattern = prbs.prbs7(prbs.PERIOD, PRBS_SEED)
    shift, align_mismatches = measure.align(decisions, pattern, ALIGN_WINDOW)
    errors_counted, compared = measure.count_errors(decisions, pattern, shift, ALIGN_WINDOW)
    index = np.arange(ALIGN_WINDOW, len(decisions))
    eye_lsb = lane_eye.logic_eye_lsb(fine[ALIGN_WINDOW:], pattern[(index + shift) % prbs.PERIOD])
    for position in np.nonzero(decisions[:ALIGN_WINDOW] != pattern[(np.arange(ALIGN_WINDOW) + shift) % prbs.PERIOD])[0]:
        print(f"alignment window: symbol {position} mismatches")

    # held values at the locked code, unquantised and equalised, against the model's
    instants, held, held_slices = held_values(waves, env.vdd, edges[0] - 2 * CLOCK_PERIOD, edges[-1])
    held_shift, held_mismatches = measure.align((held > 0).astype(int), pattern, ALIGN_WINDOW)
    labels = lane_eye.absolute_labels(instants, held_shift, prbs.PERIOD, UI)
    sent = pattern[labels % prbs.PERIOD]
    values = lane_eye.half_lsb(1e3 * held, params.lsb_mv)
    equalised = lane_eye.equalise(values[ALIGN_WINDOW - 1:], sent[ALIGN_WINDOW - 1:], taps["pre"], taps["post"], taps["dfe"])
    transistor_height = lane_eye.inner_height(equalised, sent[ALIGN_WINDOW:-1])
    model_height = model_eye.height(0)
    np.savetxt(env.rundir / "held.txt", np.column_stack([instants, held, held_slices, labels]),
               fmt=["%.6e", "%.6f", "%d", "%d"], header="instant (s), held differential (V), slice, symbol")

    # figures of the timing plan, from the same record
    time = waves["time"]
    current = sum(waves[f"i(vm{d.lower()})"] for d in DOMAINS)
    energy = measure.energy_pj_per_bit(time, current, env.vdd, edges[0], edges[-1], UI)
    domain_mw = {d: env.vdd * 1e3 * measure.time_average(time, waves[f"i(vm{d.lower()})"], edges[0], edges[-1])
                 for d in DOMAINS}
    window, setup, hold = capture_window(waves, env.vdd, edges)
    records, late_samples = comparator_records(waves, env.vdd, edges[0] - 2 * CLOCK_PERIOD, edges[-1])
    clock_delays, arrivals, moves, margins = decision_timing(waves, env.vdd, edges[0] - 2 * CLOCK_PERIOD, edges[-1])
    mean_step, max_step = measure.time_steps(time)
    text = (ROOT / "circuits" / "lane_top.sp").read_text() + "\n" + env.netlist.read_text()
    for path in includes:
        text += "\n" + path.read_text()
    devices = netlist.count(text, "lane_top")

    print(f"corner: {env.corner}, PRBS7 seed 0x{PRBS_SEED:02x}, {len(edges)} frames from {edges[0] * 1e9:.2f} ns, "
          f"{len(words)} words replayed from symbol {first}")
    if standins:
        print("stand-ins: " + ", ".join(standins))
    print(f"interpolator code {code}, taps pre {taps['pre']} post {taps['post']} dfe {taps['dfe']} "
          f"level {taps['level']}")
    print(f"trim codes (slice 0 to 3, comparator 0 to 6): {lane_eye.trim_text(trims)}")
    thresholds = params.thresholds_mv + params.offsets_mv + np.take_along_axis(
        params.trim_mv, (trims + 32)[:, :, None], axis=2)[:, :, 0]
    print("model thresholds at these codes (mV): " + " / ".join(" ".join(f"{v:.1f}" for v in row) for row in thresholds))
    print(f"latency: sent symbol index = received index + {shift}")
    print(f"interpolator_code = {code}")
    print(f"tap_pre = {taps['pre']}")
    print(f"tap_post = {taps['post']}")
    print(f"tap_dfe = {taps['dfe']}")
    print(f"errors = {errors_counted}")
    print(f"bits_compared = {compared}")
    print(f"align_mismatches = {align_mismatches}")
    print(f"invalid_levels = {invalid}")
    print(f"eye_height_lsb = {eye_lsb:.3f}")
    print(f"held_align_mismatches = {held_mismatches}")
    print(f"equalised_height_lsb = {transistor_height / 2:.3f}")
    print(f"model_equalised_height_lsb = {model_height / 2:.3f}")
    print(f"model_height_error_pct = {lane_eye.relative_error_pct(model_height, transistor_height):.2f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    print(f"power_mw = {energy * 2.56:.2f}")
    for domain, power in domain_mw.items():
        print(f"power_{domain.lower()}_mw = {power:.3f}")
    print(f"ckc_after_ck_fall_max_ps = {clock_delays.max() * 1e12:.1f}")
    print(f"decision_after_ck_fall_max_ps = {arrivals.max() * 1e12:.1f}")
    print(f"capture_margin_min_ps = {margins.min() * 1e12:.1f}")
    print(f"held_move_max_mv = {moves.max() * 1e3:.2f}")
    print(f"held_move_median_mv = {np.median(moves) * 1e3:.2f}")
    print(f"capture_window_ps = {window * 1e12:.1f}")
    print(f"capture_setup_ps = {setup * 1e12:.1f}")
    print(f"capture_hold_ps = {hold * 1e12:.1f}")
    report_operation(records, late_samples, thresholds, params.memory_mv)
    print(f"mos_devices = {devices['mos']}")
    print(f"mean_step_ps = {mean_step * 1e12:.2f}")
    print(f"max_step_ps = {max_step * 1e12:.2f}")
    status = 0
    if "sweep_failure" in results:
        print(f"sweep: {results['sweep_failure']}", file=sys.stderr)
        status = 1
    elif sweeping:
        report_sweep(env, results["sweep"], model_eye)
    print_ledger(ledger)
    if compared < MIN_COMPARED:
        print(f"only {compared} bits compared", file=sys.stderr)
    return status


def report_sweep(env, sweep, model_eye):
    """Eye edges of the transistor sweep against the model's, which is found at every code."""
    heights = sweep["heights"]
    offsets = np.array(sorted(heights))
    values = np.array([heights[offset] for offset in offsets])
    model_values = np.array([model_eye.height(int(offset)) for offset in offsets])
    for offset, value, model_value in zip(offsets, values, model_values):
        code = sweep["records"][offset]["code"]
        print(f"sweep code {code:3d} offset {offset:+3d}: equalised eye {value / 2:+.3f} LSB, model {model_value / 2:+.3f} LSB")
    left, right = lane_eye.sweep_edges(offsets, values, 0)
    model_left, model_right = model_eye.predicted_edges()
    width, model_width = right - left, model_right - model_left
    centre, model_centre = (left + right) / 2, (model_left + model_right) / 2
    records = {int(offset): {"code": int(record["code"]), "height_half_lsb": float(record["height"]),
                             "held_mv": record["held_mv"].round(3).tolist(), "codes": record["codes"].tolist(),
                             "labels": record["labels"].tolist()}
               for offset, record in sweep["records"].items()}
    (env.rundir / "sweep.json").write_text(json.dumps({"edges": [left, right], "model_edges": [model_left, model_right],
                                                       "model_heights_half_lsb": model_values.tolist(),
                                                       "jobs": records}))
    print(f"sweep_jobs = {len(offsets) - 1}")
    print(f"sweep_align_mismatches = {sweep['align_mismatches']}")
    print(f"eye_left_codes = {left:.2f}")
    print(f"eye_right_codes = {right:.2f}")
    print(f"eye_width_codes = {width:.2f}")
    print(f"model_eye_left_codes = {model_left:.2f}")
    print(f"model_eye_right_codes = {model_right:.2f}")
    print(f"model_eye_width_codes = {model_width:.2f}")
    print(f"model_width_error_pct = {lane_eye.relative_error_pct(model_width, width):.2f}")
    print(f"eye_centre_shift_codes = {centre - model_centre:.2f}")
    print(f"eye_centre_offset_codes = {abs(centre - model_centre):.2f}")


def print_ledger(ledger):
    for name, seconds in ledger.parts.items():
        print(f"cpu_seconds_{name.replace(' ', '_')} = {seconds:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_seconds = {children_cpu() + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(main())
