"""rx_top in Verilator for the lane bench: bring-up on the model, and the transistor words replayed."""

import json
import pathlib
import shutil
import sys

import numpy as np

from model.lane import FRAME as LOGIC_FRAME, bit_positions

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "lane_logic"
LOGIC_BENCH = ROOT / "benches" / "logic"
TOP = "tb_rx_top"
WORD = 16
COMPARATORS = 7

# Output word i + PIPELINE_WORDS of the replay holds the decisions of input word i (from the
# wrapper's frame capture through the gearbox, the FFE and the DFE select chain to rx_word).
PIPELINE_WORDS = 9
FLUSH_WORDS = 8


class LogicError(RuntimeError):
    pass


def build(rundir):
    if shutil.which("verilator") is None:
        raise LogicError("verilator is not on PATH")
    from cocotb_tools.runner import get_runner
    runner = get_runner("verilator")
    # the logic bench's own wrapper; the equalised samples are read inside rx_top, hence public signals
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [LOGIC_BENCH / "tb_rx_top.sv"]
    # The C++ is compiled without optimisation. The runs here last a few thousand words, and -O0
    # saves about 10 CPU seconds of the build against about 1 more in the bring-up.
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=rundir / "verilator",
                     build_args=["-Wno-fatal", "-Wno-lint", "-Wno-style", "-O3", "--public-flat-rw",
                                 "-CFLAGS", "-O0"],
                     timescale=("1ns", "1ps"), log_file=rundir / "verilator_build.log", always=True)
    except SystemExit as error:
        raise LogicError(f"the Verilator build failed ({error}); see {rundir / 'verilator_build.log'}") from None
    return runner


def _run(runner, rundir, test, environment):
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(LOGIC_BENCH), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module="lane_cases", hdl_toplevel=TOP, testcase=[test], build_dir=rundir / "verilator",
                    test_dir=rundir, extra_env=environment, seed=1, log_file=rundir / f"{test}.log",
                    results_xml=str(rundir / f"{test}.xml"))
    except SystemExit as error:
        raise LogicError(f"{test} stopped ({error}); see {rundir / (test + '.log')}") from None


def find_codes(runner, rundir, params_path, seed=7):
    """Trim codes, interpolator code and taps that the logic settles on with the model."""
    output = rundir / "codes.json"
    output.unlink(missing_ok=True)
    _run(runner, rundir, "find_codes", {"LANE_PARAMS": str(params_path), "LANE_OUTPUT": str(output),
                                         "LANE_SEED": str(seed)})
    if not output.exists():
        raise LogicError(f"the bring-up on the model wrote no result; see {rundir / 'find_codes.log'}")
    result = json.loads(output.read_text())
    if result["link_words"] is None:
        raise LogicError(f"no link on the model: state {result['state']}, fault code {result['fault_code']}")
    if result["illegal_weights"]:
        raise LogicError("the logic drove illegal interpolator weights")
    return result


def pack_words(thermometers, slices):
    """112-bit words of the logic bench's wrapper from time-ordered symbols.

    thermometers holds each symbol's seven comparator bits and slices the slice that took it.
    Words start at the first symbol of the slice that opens the logic's frame order, and each
    symbol goes where rx_gearbox expects it. Returns the words and the index of the first
    symbol packed."""
    thermometers = np.asarray(thermometers, dtype=np.uint8)
    slices = np.asarray(slices)
    first_slice = LOGIC_FRAME[0][0]
    starts = np.nonzero(slices == first_slice)[0]
    if starts.size == 0:
        raise LogicError("no symbol of the first slice of a frame")
    start = int(starts[0])
    count = (len(slices) - start) // WORD
    if count < 1:
        raise LogicError("fewer than 16 symbols to pack")
    expected = np.array([k for k, _ in LOGIC_FRAME] * (WORD // len(LOGIC_FRAME)))
    positions = bit_positions()
    words = []
    for index in range(count):
        block = slice(start + WORD * index, start + WORD * (index + 1))
        if not np.array_equal(slices[block], expected):
            raise LogicError(f"slices {slices[block].tolist()} are not in the logic's frame order")
        wire = np.zeros(2 * 56, dtype=np.uint8)
        wire[positions.ravel()] = thermometers[block].ravel()
        words.append(int.from_bytes(np.packbits(wire, bitorder="little").tobytes(), "little"))
    return words, start


def replay(runner, rundir, params_path, words, taps):
    """Decisions and equalised samples (1/64 half-LSB) of every symbol of the words, in order."""
    setup = rundir / "replay.json"
    output = rundir / "replay.npz"
    output.unlink(missing_ok=True)
    setup.write_text(json.dumps({"words": [f"{word:x}" for word in words], "flush": FLUSH_WORDS,
                                 "taps": {name: int(taps[name]) for name in ("pre", "post", "dfe", "level")}}))
    _run(runner, rundir, "replay", {"LANE_PARAMS": str(params_path), "LANE_REPLAY": str(setup),
                                    "LANE_OUTPUT": str(output)})
    if not output.exists():
        raise LogicError(f"the replay wrote no result; see {rundir / 'replay.log'}")
    record = np.load(output)
    decisions, fine, held = record["decisions"], record["fine"], record["taps"]
    expected = (taps["pre"] & 0xFF) | (taps["post"] & 0xFF) << 8 | (taps["dfe"] & 0xFF) << 16 | (taps["level"] & 0xFF) << 24
    rows = slice(PIPELINE_WORDS, PIPELINE_WORDS + len(words))
    if decisions.shape[0] < PIPELINE_WORDS + len(words):
        raise LogicError("the replay returned fewer words than it was fed")
    if np.any(held[rows] != expected):
        raise LogicError("the taps moved during the replay")
    return decisions[rows].ravel(), fine[rows].ravel()
