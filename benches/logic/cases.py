"""Cases of the logic bench: rx_top in Verilator with its loops closed around the lane model."""

import json
import os
import pathlib
import time

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer

from checks import circular_distance, code_span, mean_code, prbs_mismatches
from model import params as model_params
from model.lane import Lane, thermometer_value, trim_from_bus
from model.symbols import Flipped, Prbs
from yelma import lane_eye, pi_code

WORD = 16
SLICES = 4
UI_PS = 390.625
HALF_PERIOD_NS = 4
WORD_PERIOD_NS = 8

# lane_controls of tb_rx_top
TRIM_BITS = 168
PI_SHIFT = 168
CONTROL_SHIFT = 202
# status of tb_rx_top
VALID_BIT, LINK_BIT, FAULT_BIT, CODE_SHIFT, STATE_SHIFT, FAULT_CODE_SHIFT, CHANGED_BIT = 16, 17, 18, 19, 26, 29, 33

# register map of rx_regs
CONTROL, PATTERN, SEED_LOW, SEED_HIGH, GAINS, LOCK_OFFSET, MANUAL_CODE = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06
STEPS, INIT_FFE, INIT_DFE = 0x07, 0x08, 0x09
WAIT_COMMON_MODE, TIMEOUT_TRIM, TIMEOUT_ACQUIRE, WAIT_ADAPT, TIMEOUT_CHECK = 0x0A, 0x0B, 0x0C, 0x0D, 0x0E
CHECK_WORDS, ACTIVITY_WINDOW, LOCK_WORDS, WAIT_ENABLE, CHOICE_WORDS = 0x0F, 0x10, 0x11, 0x12, 0x13
MANUAL_TRIM = 0x20
STATUS, ERROR_COUNT, CODE, TAPS, LEVEL, DETECTOR, FAILED_LOW, FAILED_HIGH = 0x40, 0x41, 0x42, 0x43, 0x44, 0x45, 0x46, 0x47
CHOICE, CANDIDATE_EYES, EYE = 0x48, 0x49, 0x4C
TRIM_READ = 0x50
ADAPT_ALL = 0xF << 9
RESTART, ERROR_CLEAR, TRIM_BYPASS, TAPS_HOLD, CHOICE_BYPASS = 1, 1 << 1, 1 << 2, 1 << 6, 1 << 13
LONG_PATTERN = 1

# sequencer
ADAPT, LINK, FAILED = 4, 6, 7
TRIM_FAILED, TRIM_TIMEOUT, ACQUIRE_TIMEOUT, NO_SIGNAL, CHECK_TIMEOUT, LINK_LOST = 1, 2, 3, 4, 5, 6

BRINGUP_LIMIT = 12000
CHECKED_WORDS = 4096
# codes the lock may move between the end of acquisition and the link
CREEP_CODES = 2
SEED = 7

# interpolator weights and signs back to codes
PI_CODES = {}
for _code in range(pi_code.CODES):
    _bits, _sign_i, _sign_q = pi_code.weights(_code)
    PI_CODES[sum(bit << unit for unit, bit in enumerate(_bits)) | _sign_i << 32 | _sign_q << 33] = _code

RESULTS = pathlib.Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))


def record(name, passed, message="", **figures):
    with RESULTS.open("a") as stream:
        stream.write(json.dumps({"case": name, "passed": bool(passed), "message": message,
                                 "figures": figures}) + "\n")


class Bench:
    """Clocks, reset, APB and the lane model, fed one word a clk_word cycle."""

    def __init__(self, dut, corner="typical", pattern="prbs7", seed=SEED, offsets_mv=None, params=None):
        self.dut = dut
        self.params = params or model_params.load(model_params.corner_file(corner))
        self.lane = Lane(self.params, Prbs(pattern), seed=seed, offsets_mv=offsets_mv)
        self.statuses = []
        self.controls_seen = None
        self.trims = np.zeros((4, 7), dtype=np.int64)
        self.code = 0
        self.switches = (True, True, False, False)
        self.illegal_weights = 0
        self.event = Event()
        self.target = None
        self.tasks = []
        self.trace = os.environ.get("LOGIC_TRACE") == "1"
        self.taps = []

    def start_clocks(self):
        # clk_word rises with every other clk_half rise; the RTL has no delays, so 4 and 8 ns
        # stand in for the product's 3.125 and 6.25 ns. Clocks on the simulator side cost a
        # quarter of Python ones (22 against 92 us a word).
        self.tasks += [Clock(self.dut.clk_half, HALF_PERIOD_NS, unit="ns", impl="gpi").start(start_high=True),
                       Clock(self.dut.clk_word, WORD_PERIOD_NS, unit="ns", impl="gpi").start(start_high=True)]

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.adc_word.value = 0
        await Timer(3 * WORD_PERIOD_NS, unit="ns")
        await FallingEdge(dut.clk_word)
        dut.rst_n.value = 1

    def _decode(self, controls):
        self.controls_seen = controls
        self.trims = trim_from_bus(controls & ((1 << TRIM_BITS) - 1))
        pi = (controls >> PI_SHIFT) & ((1 << 34) - 1)
        if pi in PI_CODES:
            self.code = PI_CODES[pi]
        else:
            self.illegal_weights += 1
        switches = controls >> CONTROL_SHIFT
        ctle_trim, th_short, precharge, ctle_enable, adc_enable = ((switches >> bit) & 1 for bit in range(5))
        self.switches = (bool(ctle_enable and not precharge), bool(adc_enable), bool(th_short), bool(ctle_trim))

    async def feed(self):
        dut = self.dut
        edge = RisingEdge(dut.clk_word)
        controls_handle, status_handle, word_handle = dut.lane_controls, dut.status, dut.adc_word
        lane, statuses = self.lane, self.statuses
        while True:
            await edge
            status = status_handle.value.to_unsigned()
            statuses.append(status)
            if self.trace:
                self.taps.append(dut.taps.value.to_unsigned())
            if status >> CHANGED_BIT or self.controls_seen is None:
                self._decode(controls_handle.value.to_unsigned())
            ctle_enable, adc_enable, short, ctle_trim = self.switches
            word_handle.value = lane.word(self.code, self.trims, short=short, ctle_trim=ctle_trim,
                                          ctle_enable=ctle_enable, adc_enable=adc_enable)
            if self.target is not None and len(statuses) >= self.target:
                self.target = None
                self.event.set()

    async def start(self, registers=()):
        self.start_clocks()
        await self.reset()
        self.tasks.append(cocotb.start_soon(self.feed()))
        for address, value in registers:
            await self.write(address, value)

    def stop(self):
        """Stop the clocks and the feed, so that another bench can take the same test."""
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    async def words(self, count):
        self.event.clear()
        self.target = len(self.statuses) + count
        await self.event.wait()

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = address, value
        await FallingEdge(dut.clk_word)
        dut.penable.value = 1
        await FallingEdge(dut.clk_word)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def read(self, address):
        """APB read, sampled a quarter cycle into the access phase."""
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, address
        await FallingEdge(dut.clk_word)
        dut.penable.value = 1
        await Timer(WORD_PERIOD_NS // 4, unit="ns")
        value = dut.prdata.value.to_unsigned()
        ready = int(dut.pready.value)
        await FallingEdge(dut.clk_word)
        dut.psel.value, dut.penable.value = 0, 0
        if not ready:
            raise AssertionError(f"pready low on a read of 0x{address:02x}")
        return value

    # status history
    def field(self, shift, width, start=0):
        values = np.array(self.statuses[start:], dtype=np.int64)
        return (values >> shift) & ((1 << width) - 1)

    def last(self, shift, width=1):
        return (self.statuses[-1] >> shift) & ((1 << width) - 1)

    async def until_settled(self, limit=BRINGUP_LIMIT, step=64):
        """Words until link_up or a fault code, at most limit."""
        start = len(self.statuses)
        while len(self.statuses) - start < limit:
            await self.words(step)
            if self.last(LINK_BIT) or self.last(STATE_SHIFT, 3) == FAILED:
                break
        links = np.nonzero(self.field(LINK_BIT, 1, start))[0]
        return int(links[0]) if len(links) else None

    def received_bits(self, start):
        words = self.field(0, 16, start)
        return ((words[:, None] >> np.arange(16)) & 1).ravel()


async def case(name, body, **figures):
    """Run one case, record it, and fail the cocotb test on any failed check."""
    started = time.process_time()
    try:
        await body(figures)
    except AssertionError as error:
        record(name, False, str(error), cpu_s=round(time.process_time() - started, 2), **figures)
        raise
    except Exception as error:
        record(name, False, f"{type(error).__name__}: {error}", **figures)
        raise
    record(name, True, cpu_s=round(time.process_time() - started, 2), **figures)


def bringup_case(corner, pattern):
    async def run(dut):
        async def body(figures):
            bench = Bench(dut, corner, pattern)
            registers = [(PATTERN, LONG_PATTERN)] if pattern == "prbs31" else []
            await bench.start(registers)
            link = await bench.until_settled()
            figures["bringup_words"] = link
            if bench.trace:
                np.savez(RESULTS.parent / f"trace_{pattern}_{corner}.npz", status=np.array(bench.statuses),
                         taps=np.array(bench.taps), link=-1 if link is None else link)
            assert link is not None, (f"no link: state {bench.last(STATE_SHIFT, 3)}, "
                                      f"fault code {bench.last(FAULT_CODE_SHIFT, 4)}")
            # from the end of acquisition to the link the code must hold still
            adapt = int(np.argmax(bench.field(STATE_SHIFT, 3) == ADAPT))
            linked = int(np.argmax(bench.field(LINK_BIT, 1)))
            codes = bench.field(CODE_SHIFT, 7)
            figures["acquired_code"] = int(codes[adapt])
            figures["creep_codes"] = int(circular_distance(codes[adapt:linked + 1], codes[adapt]).max())

            start = len(bench.statuses)
            await bench.words(CHECKED_WORDS)
            mismatches = prbs_mismatches(bench.received_bits(start), pattern)
            errors = await bench.read(ERROR_COUNT)

            # a trimmed comparator, halfway through its memory, sits on the shorted input within
            # a few trim steps
            residue = bench.params.short_residue_mv[:, None] - bench.params.memory_mv / 2
            residual = np.abs(bench.lane.thresholds(bench.trims, short=True) - residue).max()
            step = np.ptp(bench.params.trim_mv, axis=-1).max() / 63
            figures["trim_residual_mv"] = round(float(residual), 2)
            # the eye repeats every 32 codes, one UI
            eye = bench.lane.inner_eye_mv()
            locked = int(bench.last(CODE_SHIFT, 7))
            figures["eye_best_code"] = int(np.argmax(eye))
            figures["eye_at_lock_lsb"] = round(float(eye[locked] / bench.params.lsb_mv), 2)
            figures["eye_best_lsb"] = round(float(eye.max() / bench.params.lsb_mv), 2)
            figures.update(symbols_checked=CHECKED_WORDS * WORD, mismatches=mismatches,
                           error_count=errors, code=int(bench.last(CODE_SHIFT, 7)),
                           powerup_us=round(link * 6.25e-3, 2))
            assert bench.field(LINK_BIT, 1, start).all(), "link dropped after bring-up"
            assert mismatches == 0, f"{mismatches} mismatches against {pattern}"
            assert errors == 0, f"error counter reads {errors}"
            assert bench.illegal_weights == 0, "illegal interpolator weights"
            assert residual <= 3 * step, f"a trimmed threshold is {residual:.1f} mV off the shorted input"
            assert figures["creep_codes"] <= CREEP_CODES, f"the code crept {figures['creep_codes']} codes after acquisition"
        await case(f"bringup_{pattern}_{corner}", body)
    run.__name__ = run.__qualname__ = f"bringup_{pattern}_{corner}"
    return cocotb.test()(run)


bringup_prbs7_typical = bringup_case("typical", "prbs7")
bringup_prbs31_typical = bringup_case("typical", "prbs31")
bringup_prbs7_slow = bringup_case("slow", "prbs7")
bringup_prbs31_slow = bringup_case("slow", "prbs31")
bringup_prbs7_fast = bringup_case("fast", "prbs7")
bringup_prbs31_fast = bringup_case("fast", "prbs31")


async def fault_end(bench, expected, figures, limit=BRINGUP_LIMIT):
    await bench.until_settled(limit)
    fault_code = bench.last(FAULT_CODE_SHIFT, 4)
    figures.update(fault_code=fault_code, state=bench.last(STATE_SHIFT, 3), words=len(bench.statuses))
    assert bench.last(FAULT_BIT) == 1, "fault is low"
    assert bench.last(LINK_BIT) == 0, "link_up is high"
    assert fault_code in expected, f"fault code {fault_code}, expected one of {expected}"


@cocotb.test()
async def trim_out_of_range(dut):
    async def body(figures):
        params = model_params.load(model_params.corner_file("typical"))
        offsets = params.offsets_mv.copy()
        offsets[2, 5] = params.trim_mv[2, 5, -1] + 30.0
        bench = Bench(dut, offsets_mv=offsets)
        await bench.start()
        await fault_end(bench, (TRIM_FAILED,), figures)
        failed = await bench.read(FAILED_LOW) | (await bench.read(FAILED_HIGH)) << 16
        figures["failed_comparators"] = failed
        assert failed == 1 << (7 * 2 + 5), f"failed comparators 0x{failed:07x}, expected slice 2 comparator 5"
    await case("trim_out_of_range", body)


@cocotb.test()
async def dead_input(dut):
    async def body(figures):
        bench = Bench(dut)
        bench.lane.signal_gain = 0.0
        await bench.start()
        await fault_end(bench, (NO_SIGNAL, ACQUIRE_TIMEOUT, CHECK_TIMEOUT), figures)
    await case("dead_input", body)


@cocotb.test()
async def no_interpolator_clock(dut):
    async def body(figures):
        dut.rst_n.value = 1
        dut.psel.value = 0
        dut.adc_word.value = 0
        await Timer(10, unit="ns")
        dut.rst_n.value = 0
        await Timer(20, unit="ns")
        dut.rst_n.value = 1

        # longer than a bring-up with the clocks running
        wait = Timer(BRINGUP_LIMIT * WORD_PERIOD_NS, unit="ns")
        edge = RisingEdge(dut.clk_word)
        assert await First(wait, edge) is wait, "clk_word ran in the case without a clock"
        status = dut.status.value.to_unsigned()
        controls = dut.lane_controls.value.to_unsigned()
        figures.update(fault=(status >> FAULT_BIT) & 1, link_up=(status >> LINK_BIT) & 1,
                       precharge=(controls >> (CONTROL_SHIFT + 2)) & 1)
        assert figures["fault"] == 1, "fault is low with no clock"
        assert figures["link_up"] == 0, "link_up is high with no clock"
        assert figures["precharge"] == 1, "the pads are not precharged with no clock"
    await case("no_interpolator_clock", body)


MILLION_WORDS = 62500
BLOCK_WORDS = 1250
# echoes that make the taps work, so that a phase loop pulled by the taps would show
STRESS_PRE, STRESS_POST = 0.10, 0.20


async def locked_codes(dut, release_taps):
    """Codes a word over a million symbols after the lock with the taps held, then either held
    or adapting. Both runs see the same symbols and noise, through a channel with echoes."""
    typical = model_params.load(model_params.corner_file("typical"))
    bench = Bench(dut, params=model_params.with_echoes(typical, STRESS_PRE, STRESS_POST))
    await bench.start([(CONTROL, ADAPT_ALL | TAPS_HOLD)])
    link = await bench.until_settled()
    assert link is not None, "no link with the taps held"
    if release_taps:
        await bench.write(CONTROL, ADAPT_ALL)
    else:
        await bench.words(3)
    start = len(bench.statuses)
    await bench.words(MILLION_WORDS)
    codes = bench.field(CODE_SHIFT, 7, start)[:MILLION_WORDS]
    mismatches = prbs_mismatches(bench.received_bits(start), "prbs7")
    taps = int(dut.taps.value.to_unsigned())
    bench.stop()
    return codes, mismatches, taps


@cocotb.test()
async def both_loops_million_symbols(dut):
    async def body(figures):
        alone, _, _ = await locked_codes(dut, release_taps=False)
        both, mismatches, taps = await locked_codes(dut, release_taps=True)
        if os.environ.get("LOGIC_TRACE") == "1":
            np.savez(RESULTS.parent / "trace_both_loops.npz", alone=alone, both=both)
        blocks_alone = [mean_code(block) for block in alone.reshape(-1, BLOCK_WORDS)]
        blocks_both = [mean_code(block) for block in both.reshape(-1, BLOCK_WORDS)]
        worst = float(circular_distance(np.array(blocks_both), np.array(blocks_alone)).max())
        figures.update(symbols=int(len(both) * WORD), code_alone=round(mean_code(alone), 2),
                       code_both=round(mean_code(both), 2), worst_block_distance=round(worst, 2),
                       alone_span=round(float(np.ptp(blocks_alone)), 2), mismatches=mismatches,
                       taps=f"0x{taps:08x}")
        assert worst <= 2, f"phase moved {worst:.2f} codes from the phase loop alone"
        assert mismatches == 0, f"{mismatches} mismatches with both loops on"
    await case("both_loops_million_symbols", body)


WANDER_WORDS = 24576
# every locked word within one code either side of the middle
WANDER_SPAN = 2


@cocotb.test()
async def lock_wander(dut):
    async def body(figures):
        for corner in ("typical", "slow", "fast"):
            bench = Bench(dut, corner)
            await bench.start()
            link = await bench.until_settled()
            assert link is not None, f"no link at {corner}"
            start = len(bench.statuses)
            await bench.words(WANDER_WORDS)
            codes = bench.field(CODE_SHIFT, 7, start)[:WANDER_WORDS]
            blocks = [mean_code(block) for block in codes.reshape(-1, 1024)]
            figures[f"{corner}_span"] = round(code_span(codes), 2)
            figures[f"{corner}_block_span"] = round(code_span(blocks), 2)
            figures[f"{corner}_mean"] = round(mean_code(codes), 2)
            bench.stop()
        worst = max(figures[f"{corner}_span"] for corner in ("typical", "slow", "fast"))
        assert worst <= WANDER_SPAN, f"the locked code spans {worst:g} codes"
    await case("lock_wander", body)


@cocotb.test()
async def phase_wrap(dut):
    async def body(figures):
        bench = Bench(dut)
        await bench.start()
        link = await bench.until_settled()
        assert link is not None, "no link"
        locked = int(bench.last(CODE_SHIFT, 7))

        # a slow data delay ramp drags the lock point up through 127 to 0
        start = len(bench.statuses)
        ramp_codes = (127 - locked) % 128 + 32
        delay = 0.0
        for _ in range(ramp_codes * 4):
            delay += UI_PS / 32 / 4
            bench.lane.set_data_delay(delay)
            await bench.words(16)
        await bench.words(512)
        codes = bench.field(CODE_SHIFT, 7, start)
        forward = int(np.count_nonzero((codes[:-1] == 127) & (codes[1:] == 0)))
        backward = int(np.count_nonzero((codes[:-1] == 0) & (codes[1:] == 127)))
        mismatches = prbs_mismatches(bench.received_bits(start), "prbs7")
        figures.update(code_before=locked, code_after=int(codes[-1]), forward_wraps=forward,
                       backward_wraps=backward, ramp_codes=ramp_codes, mismatches=mismatches)
        assert forward >= 1, "the code never stepped from 127 to 0"
        assert bench.field(LINK_BIT, 1, start).all(), "link dropped during the ramp"
        assert mismatches == 0, f"{mismatches} mismatches across the wrap"
        assert bench.illegal_weights == 0, "illegal interpolator weights"
    await case("phase_wrap", body)


# 100 ppm between the data and the reference clock, 0.625 ps a word
OFFSET_PS_PER_WORD = 100e-6 * 6250


@cocotb.test()
async def frequency_offset(dut):
    async def body(figures):
        bench = Bench(dut)
        await bench.start()

        # the data drifts from reset on, through bring-up and a checked stretch after the link
        delay, link, start = 0.0, None, None
        while len(bench.statuses) < BRINGUP_LIMIT + CHECKED_WORDS:
            delay += 16 * OFFSET_PS_PER_WORD
            bench.lane.set_data_delay(delay)
            await bench.words(16)
            if link is None and bench.last(LINK_BIT):
                link = len(bench.statuses)
            if link is None and bench.last(STATE_SHIFT, 3) == FAILED:
                break
            if link is not None and len(bench.statuses) >= link + CHECKED_WORDS:
                break
        assert link is not None, (f"no link: state {bench.last(STATE_SHIFT, 3)}, "
                                  f"fault code {bench.last(FAULT_CODE_SHIFT, 4)}")
        codes = bench.field(CODE_SHIFT, 7, link)
        mismatches = prbs_mismatches(bench.received_bits(link), "prbs7")
        steps = int(np.sum((np.diff(codes.astype(int)) + 64) % 128 - 64))
        figures.update(bringup_words=link, drift_codes=round(delay / (UI_PS / 32), 1),
                       code_steps_after_link=steps, mismatches=mismatches)
        assert bench.field(LINK_BIT, 1, link).all(), "link dropped under the frequency offset"
        assert mismatches == 0, f"{mismatches} mismatches under the frequency offset"
    await case("frequency_offset", body)


def timeout_case(name, registers, expected, pattern="prbs7"):
    async def run(dut):
        async def body(figures):
            bench = Bench(dut, pattern=pattern)
            await bench.start(registers)
            await fault_end(bench, expected, figures)
        await case(name, body)
    run.__name__ = run.__qualname__ = name
    return cocotb.test()(run)


trim_timeout = timeout_case("trim_timeout", [(TIMEOUT_TRIM, 100)], (TRIM_TIMEOUT,))
acquire_timeout = timeout_case("acquire_timeout", [(TIMEOUT_ACQUIRE, 64)], (ACQUIRE_TIMEOUT,))
check_timeout = timeout_case("check_timeout", [(PATTERN, LONG_PATTERN)], (CHECK_TIMEOUT,))


@cocotb.test()
async def link_lost(dut):
    async def body(figures):
        bench = Bench(dut)
        await bench.start()
        link = await bench.until_settled()
        assert link is not None, "no link"
        bench.lane.signal_gain = 0.0
        await fault_end(bench, (LINK_LOST, NO_SIGNAL), figures, limit=2048)
    await case("link_lost", body)


@cocotb.test()
async def restart(dut):
    async def body(figures):
        bench = Bench(dut)
        await bench.start()
        first = await bench.until_settled()
        assert first is not None, "no first link"
        start = len(bench.statuses)
        await bench.write(CONTROL, ADAPT_ALL | RESTART)
        await bench.words(8)
        assert bench.last(LINK_BIT) == 0, "link_up stayed high through the restart"
        second = await bench.until_settled()
        states = bench.field(STATE_SHIFT, 3, start)
        figures.update(first_link_words=first, second_link_words=second,
                       passed_reset_state=int(np.any(states == 0)))
        assert figures["passed_reset_state"], "restart did not take the sequencer back to reset"
        assert second is not None, "no link after the restart"
    await case("restart", body)


@cocotb.test()
async def counted_errors(dut):
    async def body(figures):
        bench = Bench(dut)
        bench.lane.source = Flipped(bench.lane.source)
        await bench.start()
        link = await bench.until_settled()
        assert link is not None, "no link"
        await bench.write(CONTROL, ADAPT_ALL | ERROR_CLEAR)
        start = len(bench.statuses)

        # flip symbols well beyond the words that the model has already worked out
        lane = bench.lane
        ahead = lane.origin + WORD * lane.word_index + SLICES * lane.turns + 2000
        flips = [ahead + 1000 * index for index in range(7)]
        lane.source.flip(flips)
        await bench.words(1024)
        errors = await bench.read(ERROR_COUNT)
        mismatches = prbs_mismatches(bench.received_bits(start), "prbs7")
        figures.update(flipped=len(flips), error_count=errors, mismatches=mismatches)
        assert errors == len(flips), f"error counter reads {errors} for {len(flips)} flipped symbols"
        assert mismatches == 3 * len(flips), f"{mismatches} mismatches for {len(flips)} flipped symbols"
        assert bench.field(LINK_BIT, 1, start).all(), "link dropped on isolated errors"
    await case("counted_errors", body)


# writable bits of each control register
REGISTER_MASKS = {CONTROL: 0x3FFC, PATTERN: 0x0007, SEED_LOW: 0xFFFF, SEED_HIGH: 0x7FFF, GAINS: 0x00FF,
                  LOCK_OFFSET: 0x00FF, MANUAL_CODE: 0x007F, STEPS: 0x0FFF, INIT_FFE: 0xFFFF,
                  INIT_DFE: 0xFFFF, WAIT_COMMON_MODE: 0xFFFF, TIMEOUT_TRIM: 0xFFFF, TIMEOUT_ACQUIRE: 0xFFFF,
                  WAIT_ADAPT: 0xFFFF, TIMEOUT_CHECK: 0xFFFF, CHECK_WORDS: 0xFFFF, ACTIVITY_WINDOW: 0xFFFF,
                  LOCK_WORDS: 0xFFFF, WAIT_ENABLE: 0xFFFF, CHOICE_WORDS: 0xFFFF}
REGISTER_MASKS.update({MANUAL_TRIM + index: 0x3F3F for index in range(14)})


@cocotb.test()
async def registers(dut):
    async def body(figures):
        bench = Bench(dut)
        bench.lane.signal_gain = 0.0
        await bench.start()
        wrong = []
        for pattern in (0xFFFF, 0x5A5A, 0xA5A5, 0x0000):
            for address, mask in REGISTER_MASKS.items():
                # control bits that stop the loops or restart the lane are left clear
                value = pattern & (0x0FF0 if address == CONTROL else 0xFFFF)
                await bench.write(address, value)
                read = await bench.read(address)
                if read != value & mask:
                    wrong.append(f"0x{address:02x}: wrote 0x{value:04x}, read 0x{read:04x}")
        for address in (0x14, 0x1F, 0x2E, 0x30, 0x4D, 0x80, 0xFF):
            await bench.write(address, 0xFFFF)
            if await bench.read(address):
                wrong.append(f"0x{address:02x} reads nonzero")

        # manual trim codes reach the comparators
        codes = np.arange(28) - 14
        for index in range(14):
            low, high = int(codes[2 * index]) & 0x3F, int(codes[2 * index + 1]) & 0x3F
            await bench.write(MANUAL_TRIM + index, low | high << 8)
        await bench.write(CONTROL, ADAPT_ALL | TRIM_BYPASS)
        await bench.words(4)
        if not np.array_equal(bench.trims.ravel(), codes):
            wrong.append(f"manual trim at the pins reads {bench.trims.ravel().tolist()}")
        for index in range(14):
            read = await bench.read(TRIM_READ + index)
            expected = (int(codes[2 * index]) & 0x3F) | (int(codes[2 * index + 1]) & 0x3F) << 8
            if read != expected:
                wrong.append(f"trim read 0x{TRIM_READ + index:02x}: 0x{read:04x}, expected 0x{expected:04x}")

        # the generator refuses an all-zero seed and keeps a good one, read right after the write
        await bench.write(CONTROL, ADAPT_ALL | ERROR_CLEAR)
        await bench.write(SEED_LOW, 0)
        await bench.write(SEED_HIGH, 0)
        status = await bench.read(STATUS)
        if not status >> 12 & 1:
            wrong.append(f"an all-zero seed was not refused (status 0x{status:04x})")
        await bench.write(CONTROL, ADAPT_ALL | ERROR_CLEAR)
        await bench.write(SEED_LOW, 0x1234)
        await bench.write(SEED_HIGH, 0)
        if (await bench.read(STATUS)) >> 12 & 1:
            wrong.append("a nonzero seed was refused")

        # status reads the pins' fault and link
        status = await bench.read(STATUS)
        if (status >> 8) & 1 != bench.last(FAULT_BIT) or (status >> 9) & 1 != bench.last(LINK_BIT):
            wrong.append(f"status 0x{status:04x} disagrees with fault and link_up at the pins")
        figures["wrong_registers"] = len(wrong)
        assert not wrong, "; ".join(wrong[:6])
    await case("registers", body)


EYE_WORDS = 4096
ALIGN_SEARCH = 64
LSB_FINE = 128


def signed16(value):
    return value - (1 << 16) if value & 0x8000 else value


def code_eye_lsb(params, code, trims, taps, words=EYE_WORDS):
    """Inner eye on the model's codes at one interpolator code, equalised with the given taps
    as the logic does it, against the sent bits."""
    lane = Lane(params, Prbs("prbs7"), seed=SEED)
    values, labels = [], []
    for _ in range(words):
        held, indices = lane.samples(code)
        values.append(thermometer_value(lane.decide(held, trims)))
        labels.append(indices)
    values, labels = np.concatenate(values), np.concatenate(labels)
    bits = Prbs("prbs7").bits_at(int(labels[0]) - ALIGN_SEARCH, len(values) + ALIGN_SEARCH)
    sent, _, misses = lane_eye.align_bits(values, bits, ALIGN_SEARCH)
    equalised = lane_eye.equalise(values, sent, taps["pre"], taps["post"], taps["dfe"])
    return lane_eye.inner_height(equalised, sent[1:-1]) / 2, misses


async def chosen_taps(dut, params, control):
    bench = Bench(dut, params=params)
    await bench.start([(CONTROL, control)])
    link = await bench.until_settled()
    assert link is not None, (f"no link: state {bench.last(STATE_SHIFT, 3)}, "
                              f"fault code {bench.last(FAULT_CODE_SHIFT, 4)}")
    taps = int(dut.taps.value.to_unsigned())
    fields = {"pre": taps & 0xFF, "post": taps >> 8 & 0xFF, "dfe": taps >> 16 & 0xFF}
    result = {name: value - 256 if value & 0x80 else value for name, value in fields.items()}
    choice = await bench.read(CHOICE)
    result.update(link=link, code=int(bench.code), trims=bench.trims.copy(), candidate=choice & 0x3,
                  choosing=choice >> 4 & 1, fixed=choice >> 5 & 1,
                  eyes=[signed16(await bench.read(CANDIDATE_EYES + index)) for index in range(3)])
    bench.stop()
    return result


@cocotb.test()
async def tap_choice_slow(dut):
    async def body(figures):
        params = model_params.load(model_params.corner_file("slow"))
        chosen = await chosen_taps(dut, params, ADAPT_ALL)
        lms = await chosen_taps(dut, params, ADAPT_ALL | CHOICE_BYPASS)

        # both tap sets judged on the same codes, those of the chosen run
        chosen_eye, misses = code_eye_lsb(params, chosen["code"], chosen["trims"], chosen)
        lms_eye, _ = code_eye_lsb(params, chosen["code"], chosen["trims"], lms)
        eyes = chosen["eyes"]
        best = int(np.argmax(eyes))
        figures.update(code=chosen["code"], taps=[chosen[name] for name in ("pre", "post", "dfe")],
                       lms_taps=[lms[name] for name in ("pre", "post", "dfe")],
                       candidate=chosen["candidate"],
                       candidate_eyes_lsb=[round(eye / LSB_FINE, 2) for eye in eyes],
                       eye_chosen_lsb=round(chosen_eye, 2), eye_lms_lsb=round(lms_eye, 2),
                       raw_sign_misses=misses, link_words=chosen["link"], link_words_lms=lms["link"])
        assert misses == 0, f"{misses} raw codes of the wrong sign in the eye's record"
        assert chosen["fixed"] == 1 and chosen["choosing"] == 0, "the choice did not finish"
        assert lms["fixed"] == 0, "the choice ran with CHOICE_BYPASS set"
        assert chosen["candidate"] == best, f"candidate {chosen['candidate']} kept, {best} had the larger eye"
        assert min(eyes) > 0, "a candidate's window saw no ones or no zeros"
        assert chosen_eye >= lms_eye, f"the chosen taps give {chosen_eye:.2f} LSB, the LMS taps {lms_eye:.2f}"
        assert chosen_eye >= 2.0, f"the chosen taps give {chosen_eye:.2f} LSB on the model's codes"
    await case("tap_choice_slow", body)


@cocotb.test()
async def model_speed(dut):
    """Closed-loop throughput, printed as a figure and judged by nobody."""
    words = int(os.environ.get("LOGIC_SPEED_WORDS", "20000"))
    bench = Bench(dut, pattern="prbs31")
    await bench.start()
    started = time.process_time()
    await bench.words(words)
    spent = time.process_time() - started
    with RESULTS.open("a") as stream:
        stream.write(json.dumps({"speed": {"words": words, "cpu_s": spent,
                                           "symbols_per_cpu_second": words * WORD / spent}}) + "\n")
