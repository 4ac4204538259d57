import numpy as np
import pytest

from yelma import rawfile, spice

DECK = """* raw file check
.include header.spice
v1 a 0 sin(0.6 0.5 1g)
r1 a b 1k
c1 b 0 1p
.tran 10p 4n 0 10p
.control
set filetype=binary
run
write check.raw v(a) v(b) i(v1)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_path(tmp_path_factory):
    env = spice.Environment("typical", tmp_path_factory.mktemp("raw"), cells=[])
    env.run("check.sp", DECK)
    return env.rundir / "check.raw"


def test_reads_known_sine(raw_path):
    waves = rawfile.read(raw_path)
    time = waves["time"]
    assert time[-1] == pytest.approx(4e-9)
    expected = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    assert np.max(np.abs(waves["v(a)"] - expected)) < 1e-6
    # source current flows into the RC, so the branch current is negative while v(b) charges up
    assert waves["i(v1)"][np.argmin(np.abs(time - 0.25e-9))] < 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "absent.raw")


def test_truncated_file_fails(raw_path, tmp_path):
    data = raw_path.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) - 100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_header_fails(raw_path, tmp_path):
    data = raw_path.read_bytes().replace(b"No. Points:", b"No. Pixels:")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_text_file_fails(tmp_path):
    bad = tmp_path / "text.raw"
    bad.write_text("Title: nothing\nValues:\n0 0\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_failed_simulation_raises(tmp_path):
    env = spice.Environment("typical", tmp_path, cells=[])
    with pytest.raises(spice.SimulationError):
        env.run("broken.sp", "* broken\nv1 a 0 1\nr1 a 0 nokit_resistor\n.op\n.end\n")
