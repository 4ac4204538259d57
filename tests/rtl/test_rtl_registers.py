"""APB registers of rx_top: reset values, writes and reads, reserved range, status."""

import re

import pytest

from yelma import icarus

# address: (reset value, writable bits)
CONTROL = {
    0x00: (0x1E00, 0x3FFC), 0x01: (0x0000, 0x0007), 0x02: (0xFFFF, 0xFFFF),
    0x03: (0x7FFF, 0x7FFF), 0x04: (0x005A, 0x00FF), 0x05: (0x0000, 0x00FF),
    0x06: (0x0000, 0x007F), 0x07: (0x0333, 0x0FFF), 0x08: (0x0000, 0xFFFF),
    0x09: (0x2800, 0xFFFF), 0x0A: (1920, 0xFFFF), 0x0B: (1024, 0xFFFF), 0x0C: (8192, 0xFFFF),
    0x0D: (512, 0xFFFF), 0x0E: (2048, 0xFFFF), 0x0F: (256, 0xFFFF), 0x10: (256, 0xFFFF),
    0x11: (128, 0xFFFF), 0x12: (256, 0xFFFF), 0x13: (64, 0xFFFF),
}
CONTROL.update({address: (0x0000, 0x3F3F) for address in range(0x20, 0x2E)})


def run(tmp_path, accesses):
    path = tmp_path / "accesses.txt"
    path.write_text("".join(f"{kind} {address:x} {data:x}\n" for kind, address, data in accesses))
    output = icarus.run([*icarus.rtl_sources(), icarus.ROOT / "tests/rtl/tb_registers.sv"],
                        "tb_registers", tmp_path, plusargs=[f"+accesses={path}"])
    reads = [(int(a, 16), int(d, 16)) for a, d in re.findall(r"^read ([0-9a-f]+) ([0-9a-f]+)$",
                                                             output, re.M)]
    assert len(reads) == sum(kind == "r" for kind, _, _ in accesses), output[-1000:]
    return reads


def test_reset_values_writes_and_reads(tmp_path):
    accesses = [("r", address, 0) for address in CONTROL]
    patterns = {address: (0xA5C3 + 0x1111 * index) & 0xFFFF for index, address in enumerate(CONTROL)}
    patterns[0x00] &= ~0x0003  # no restart or clear pulse
    accesses += [("w", address, pattern) for address, pattern in patterns.items()]
    accesses += [("r", address, 0) for address in CONTROL]
    reads = run(tmp_path, accesses)
    count = len(CONTROL)
    assert reads[:count] == [(address, reset) for address, (reset, _) in CONTROL.items()]
    assert reads[count:] == [(address, patterns[address] & CONTROL[address][1])
                             for address in CONTROL]


def test_reserved_and_unused_addresses_read_zero(tmp_path):
    addresses = [0x14, 0x1F, 0x2E, 0x3F, 0x4D, 0x4F, 0x5E, 0x7F, 0x80, 0xC3, 0xFF]
    accesses = [("w", address, 0xFFFF) for address in addresses]
    accesses += [("r", address, 0) for address in addresses]
    assert run(tmp_path, accesses) == [(address, 0) for address in addresses]


def test_status_after_reset(tmp_path):
    reads = dict(run(tmp_path, [("r", 0x40, 0), ("r", 0x41, 0), ("r", 0x42, 0), ("r", 0x46, 0)]))
    status = reads[0x40]
    assert status & 0x7 == 1  # common-mode wait
    assert (status >> 8) & 1 == 1 and (status >> 9) & 1 == 0  # fault high, link down
    assert reads[0x41] == 0 and reads[0x42] == 0 and reads[0x46] == 0


def test_manual_trim_reaches_the_pins_in_bypass(tmp_path):
    accesses = [("w", 0x20 + i, ((2 * i + 1) & 0x3F) << 8 | (2 * i) & 0x3F) for i in range(14)]
    accesses += [("w", 0x00, 0x1E04)] + [("r", 0x50 + i, 0) for i in range(14)]
    reads = run(tmp_path, accesses)
    assert [data for _, data in reads] == [((2 * i + 1) << 8) | (2 * i) for i in range(14)]


def test_zero_seed_is_refused_and_flagged(tmp_path):
    reads = run(tmp_path, [("w", 0x02, 0), ("w", 0x03, 0), ("r", 0x40, 0), ("w", 0x00, 0x1E02),
                           ("r", 0x40, 0)])
    assert (reads[0][1] >> 12) & 1 == 1 and (reads[1][1] >> 12) & 1 == 0


def test_garbled_access_fails(tmp_path):
    path = tmp_path / "accesses.txt"
    path.write_text("x 10\n")
    with pytest.raises(icarus.SimulationError):
        icarus.run([*icarus.rtl_sources(), icarus.ROOT / "tests/rtl/tb_registers.sv"],
                   "tb_registers", tmp_path, plusargs=[f"+accesses={path}"])
