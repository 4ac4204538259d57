import os
import subprocess
import sys

import numpy as np
import pytest

from yelma import spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import th_skew  # noqa: E402

SCRIPT = spice.ROOT / "benches" / "th_skew.py"
CASES = spice.ROOT / "tests" / "cases"
PERIODS = range(2, 8)


def write_held(path, delays, gains=(1, 1, 1, 1), offsets=(0, 0, 0, 0), periods=PERIODS, noise=0.0):
    """Held values of a 100 mV sine at the bench frequency, slice k sampling delays[k] late, as the deck writes them."""
    generator = np.random.default_rng(7)
    omega = 2 * np.pi * th_skew.FREQUENCY
    lines = ["# slice period nominal_s ckc_rise_s held_v"]
    for k in range(4):
        for period in periods:
            nominal = 1e-9 + k * th_skew.UI + period * th_skew.PERIOD
            held = gains[k] * 0.1 * np.sin(omega * (nominal + delays[k]) + 0.3) + offsets[k]
            held += noise * generator.standard_normal()
            lines.append(f"{k} {period} {nominal:.6g} {nominal + 480e-12:.6g} {held:.6g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def deviations_ps(path):
    deviations, _ = th_skew.skew(th_skew.read_held(path))
    return deviations * 1e12


def run(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_one_late_slice_moves_the_mean_too(tmp_path):
    held = write_held(tmp_path / "held.txt", [0, 0, 4e-12, 0])
    assert deviations_ps(held) == pytest.approx([-1, -1, 3, -1], abs=0.01)


def test_late_and_early_slices_in_both_orders(tmp_path):
    first = write_held(tmp_path / "first.txt", [0, 6e-12, 0, -2e-12])
    second = write_held(tmp_path / "second.txt", [0, -2e-12, 0, 6e-12])
    assert deviations_ps(first) == pytest.approx([-1, 5, -1, -3], abs=0.01)
    assert deviations_ps(second) == pytest.approx([-1, -3, -1, 5], abs=0.01)


def test_an_early_slice_is_negative(tmp_path):
    held = write_held(tmp_path / "held.txt", [-8e-12, 0, 0, 0])
    assert deviations_ps(held) == pytest.approx([-6, 2, 2, 2], abs=0.01)


def test_gain_and_offset_of_a_slice_do_not_move_it(tmp_path):
    delays = [0, 0, 4e-12, 0]
    held = write_held(tmp_path / "held.txt", delays, gains=(1.0, 0.8, 1.3, 0.95), offsets=(0.02, -0.03, 0.0, 0.05))
    assert deviations_ps(held) == pytest.approx([-1, -1, 3, -1], abs=0.01)


def test_figures_printed_and_twice_the_delay_gives_twice_the_skew(tmp_path):
    write_held(tmp_path / "held.txt", [0, 0, 8e-12, 0])
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["skew_ps"] == pytest.approx(6, abs=0.01)
    assert found["skew_slice2_ps"] == pytest.approx(6, abs=0.01)
    assert found["skew_slice0_ps"] == pytest.approx(-2, abs=0.01)
    assert found["fit_residual_mv"] < 0.01


def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert "held.txt" in done.stderr and "skew_ps" not in done.stdout


def test_garbled_line_fails(tmp_path):
    (tmp_path / "held.txt").write_text((CASES / "th_skew_garbled.txt").read_text())
    done = run(tmp_path)
    assert done.returncode != 0
    assert ":21:" in done.stderr and "skew_ps" not in done.stdout


def test_too_few_samples_fail(tmp_path):
    write_held(tmp_path / "held.txt", [0, 0, 0, 0], periods=range(2, 7))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "fewer than" in done.stderr


def test_residual_that_hides_the_phase_fails(tmp_path):
    write_held(tmp_path / "held.txt", [0, 0, 0, 0], noise=0.01)
    with pytest.raises(th_skew.SkewError, match="uncertain"):
        deviations_ps(tmp_path / "held.txt")
