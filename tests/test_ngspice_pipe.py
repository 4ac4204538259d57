import os

import pytest

from yelma.ngspice_pipe import Session, measures
from yelma.spice import SimulationError

DECK = "* rc\nv1 a 0 pwl(0 0 1n 0 1.01n 1)\nr1 a b 1k\nc1 b 0 1p\n.end\n"


def test_measures_reads_values_and_skips_prompts():
    found = measures(["ngspice 3 -> let a = 2", "x = 1.5", "Y=2e-3", "Doing analysis at TEMP = 27.0"])
    assert found == {"x": 1.5, "y": 0.002}


def test_garbled_measure_fails():
    with pytest.raises(SimulationError):
        measures(["x = 1.5.2"])


def session(tmp_path, text=DECK):
    (tmp_path / "rc.sp").write_text(text)
    return Session("rc.sp", tmp_path, dict(os.environ), tmp_path / "rc.log")


def test_stop_read_and_resume(tmp_path):
    run = session(tmp_path)
    try:
        first = measures(run.command(["stop when time > 2n", "tran 10p 5n", "meas tran vb find v(b) at=2n"]))
        assert first["vb"] == pytest.approx(1 - 2.718281828 ** -1, abs=0.01)
        run.command(["alter v1 pwl = [ 2.5n 1 2.51n 0 ]", "delete all", "resume"])
        last = measures(run.command(["meas tran vb find v(b) at=4.9n"]))
        assert last["vb"] < 0.2
    finally:
        assert run.close() == 0


def test_failed_measure_fails(tmp_path):
    run = session(tmp_path)
    try:
        run.command(["tran 10p 1n"])
        with pytest.raises(SimulationError):
            run.command(["meas tran vb find v(b) at=3n"])
    finally:
        run.close()


def test_broken_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        run = session(tmp_path, "* broken\n.include missing.sp\n.end\n")
        run.command(["tran 10p 1n"])
