#!/usr/bin/env python3
"""Logic bench: rx_top in Verilator with its loops closed around the lane model, and the Icarus
reset test. Prints failures, cases and unknown_outputs."""

import argparse
import json
import os
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cocotb_tools.runner import get_runner  # noqa: E402

from yelma import icarus, rtl_reset  # noqa: E402

BENCH = pathlib.Path(__file__).resolve().parent
TOP = "tb_rx_top"
CASES = ["no_interpolator_clock",
         "bringup_prbs7_typical", "bringup_prbs31_typical", "bringup_prbs7_slow",
         "bringup_prbs31_slow", "bringup_prbs7_fast", "bringup_prbs31_fast",
         "trim_out_of_range", "dead_input", "both_loops_million_symbols", "lock_wander", "phase_wrap",
         "frequency_offset", "tap_choice_slow",
         "trim_timeout", "acquire_timeout", "check_timeout", "link_lost", "restart", "counted_errors",
         "registers"]


class BenchError(RuntimeError):
    pass


def build(rundir, sources=None):
    for tool in ("verilator", "iverilog"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    runner = get_runner("verilator")
    sources = sources or sorted((ROOT / "rtl").glob("*.sv")) + [BENCH / "tb_rx_top.sv"]
    missing = [str(source) for source in sources if not pathlib.Path(source).is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=rundir / "verilator",
                     build_args=["-Wno-fatal", "-Wno-lint", "-Wno-style", "-O3"],
                     timescale=("1ns", "1ps"), log_file=rundir / "build.log", always=True)
    except SystemExit as error:
        raise BenchError(f"the Verilator build failed ({error}); see {rundir / 'build.log'}") from None
    except Exception as error:
        raise BenchError(f"the Verilator build failed: {error}") from None
    return runner


def run_cases(runner, rundir, cases, speed_words=None, trace=False):
    results = rundir / "results.jsonl"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_RESULTS": str(results),
                   "PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    if speed_words:
        environment["LOGIC_SPEED_WORDS"] = str(speed_words)
    if trace:
        environment["LOGIC_TRACE"] = "1"
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, testcase=cases, build_dir=rundir / "verilator",
                    test_dir=rundir, extra_env=environment, seed=1, log_file=rundir / "cases.log",
                    results_xml=str(rundir / "results.xml"))
    except SystemExit as error:
        raise BenchError(f"the simulation stopped ({error}); see {rundir / 'cases.log'}") from None
    if not results.exists():
        raise BenchError(f"the simulation wrote no results; see {rundir / 'cases.log'}")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rundir", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "logic")))
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--trace", action="store_true", help="save each bring-up's codes, states and taps")
    parser.add_argument("--speed", type=int, metavar="WORDS",
                        help="measure closed-loop symbols a CPU second over WORDS words, nothing else")
    args = parser.parse_args(argv)
    rundir = args.rundir.resolve()
    rundir.mkdir(parents=True, exist_ok=True)

    try:
        runner = build(rundir)
        if args.speed:
            records = run_cases(runner, rundir, ["model_speed"], args.speed)
            speed = [record["speed"] for record in records if "speed" in record]
            if not speed:
                raise BenchError("the speed run recorded nothing")
            print(f"model_words = {speed[0]['words']}")
            print(f"model_cpu_s = {speed[0]['cpu_s']:.2f}")
            print(f"model_symbols_per_cpu_second = {speed[0]['symbols_per_cpu_second']:.0f}")
            return 0

        cases = args.case or CASES
        records = run_cases(runner, rundir, cases, trace=args.trace)
        reset = rtl_reset.run(rundir / "reset")
    except (BenchError, icarus.SimulationError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    by_name = {record["case"]: record for record in records if "case" in record}
    failures = 0
    stopped = False
    for name in cases:
        record = by_name.get(name)
        if record is None:
            print(f"case {name}: FAILED, no result (the simulation stopped before or in it)")
            failures += 1
            stopped = True
            continue
        verdict = "passed" if record["passed"] else f"FAILED, {record['message']}"
        details = ", ".join(f"{key} {value}" for key, value in record["figures"].items())
        print(f"case {name}: {verdict}" + (f" ({details})" if details else ""))
        failures += not record["passed"]
    # the Icarus reset test is a case of its own
    details = ", ".join(f"{key} {value}" for key, value in reset.items())
    print(f"case reset_icarus: {'passed' if rtl_reset.passed(reset) else 'FAILED'} ({details})")
    failures += not rtl_reset.passed(reset)

    print(f"cases = {len(cases) + 1}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    if stopped:
        print("logic bench: the simulation stopped early", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
