import importlib.util
import re

import pytest

from yelma import crossed, spice

CASES = spice.ROOT / "tests" / "cases"


def figures(text):
    pairs = (re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip()) for line in text.splitlines())
    return {match[1]: float(match[2]) for match in pairs if match}


def test_slow_cold_header():
    lines = crossed.header("slow_cold").splitlines()
    sections = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert sections == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]
    assert ".temp 0" in lines
    assert ".param vdd=1.14" in lines


def test_fast_mos_against_slow_passives_header():
    lines = crossed.header("fast_mos_slow_passives").splitlines()
    sections = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert sections == ["mos_ff", "mos_ff", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ff"]
    assert ".temp 0" in lines
    assert ".param vdd=1.26" in lines


def test_fast_hot_runs_at_low_supply():
    lines = crossed.header("fast_hot").splitlines()
    assert ".temp 100" in lines
    assert ".param vdd=1.14" in lines
    assert any(line.endswith("res_bcs") for line in lines)


def test_unknown_crossing_fails():
    with pytest.raises(KeyError):
        crossed.header("nokit")
    with pytest.raises(SystemExit) as stop:
        crossed.main([str(CASES / "crossed_probe.sp"), "--crossing", "nokit", "--cells", ""])
    assert stop.value.code != 0


def test_run_uses_the_crossing(tmp_path, capsys):
    probe = str(CASES / "crossed_probe.sp")
    assert crossed.main([probe, "--crossing", "slow_mos_fast_passives", "--cells", "",
                         "--rundir", str(tmp_path / "crossed")]) == 0
    swapped = figures(capsys.readouterr().out)
    assert swapped["supply_v"] == pytest.approx(1.14)

    # the locked slow corner differs only in its passives, so the unit's current moves with rppd alone
    slow = spice.Environment("slow", tmp_path / "slow", cells=[])
    locked = figures(slow.run("probe.sp", (CASES / "crossed_probe.sp").read_text()))
    assert locked["supply_v"] == pytest.approx(1.14)
    assert 1.05 < swapped["unit_ua"] / locked["unit_ua"] < 1.6


def test_failed_simulation_exits_non_zero(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken\n.include header.spice\nxunit vdd 0 0 nosuchmodel\n.op\n.end\n")
    assert crossed.main([str(broken), "--crossing", "slow_cold", "--cells", "",
                         "--rundir", str(tmp_path / "run")]) != 0


def test_crossings_stay_inside_the_ranges_and_off_the_locked_corners():
    locked = spice.corners().values()
    supplies = [corner["vdd"] for corner in locked]
    temperatures = [corner["temp"] for corner in locked]
    taken = {(corner["process"], corner["vdd"], corner["temp"], corner.get("res")) for corner in locked}
    for name in crossed.CROSSINGS:
        entry = crossed.crossing(name)
        assert min(supplies) <= entry["vdd"] <= max(supplies)
        assert min(temperatures) <= entry["temp"] <= max(temperatures)
        assert (entry["process"], entry["vdd"], entry["temp"], entry["res"]) not in taken
        assert entry["res"] == entry["cap"] == entry["hbt"]


def test_sweep_refuses_an_unknown_crossing():
    path = spice.ROOT / "benches" / "blocks" / "pi_sweep.py"
    spec = importlib.util.spec_from_file_location("pi_sweep", path)
    sweep = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sweep)
    with pytest.raises(SystemExit) as stop:
        sweep.main(["--crossing", "nokit"])
    assert stop.value.code != 0


def test_missing_deck_exits_non_zero(tmp_path):
    assert crossed.main([str(tmp_path / "absent.sp"), "--crossing", "fast_hot", "--cells", "",
                         "--rundir", str(tmp_path / "run")]) != 0


def test_refuses_to_run_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert crossed.main([str(CASES / "crossed_probe.sp"), "--crossing", "slow_cold", "--cells", "",
                         "--rundir", str(tmp_path / "run")]) == 1
    assert not (tmp_path / "run").exists()
