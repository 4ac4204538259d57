import sys
import types

import numpy as np
import pytest

from model import params as model_params
from yelma import measure, prbs, rawfile, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import lane  # noqa: E402


def test_smooth_edge_is_60ps_20_to_80():
    bits = [0, 0, 1, 1, 1]
    time = np.linspace(0, 5 * prbs.UI, 20001)
    value = prbs.smooth_nrz(time, bits)
    assert value[0] == pytest.approx(0.0, abs=1e-3)
    t20 = measure.crossings(time, value, -0.6, rising=True)
    t80 = measure.crossings(time, value, 0.6, rising=True)
    assert t80[-1] - t20[-1] == pytest.approx(60e-12, rel=0.01)
    assert (t20[-1] + t80[-1]) / 2 == pytest.approx(2 * prbs.UI, abs=1e-13)
    centres = (np.arange(5) + 0.5) * prbs.UI
    assert np.allclose(np.interp(centres[1:], time, value), [-1, 1, 1, 1], atol=1e-3)


def test_sources_in_ngspice_match_their_formulas(tmp_path):
    bits = prbs.prbs7(20)
    stop = 20 * prbs.UI
    deck = ["* bench sources", *lane.driver_sources(bits), "rlp TXP 0 50", "rln TXN 0 50",
            *lane.clock_sources(), "rc1 CKIP 0 1meg", "rc2 CKIN 0 1meg", "rc3 CKQP 0 1meg", "rc4 CKQN 0 1meg",
            f".tran 2p {stop * 1e12:.1f}p 0 2p", ".control", "set filetype=binary", "run",
            "write sources.raw v(txp_open) v(txn_open) v(ckip) v(ckqp) v(ckin)", ".endc", ".end"]
    env = spice.Environment("typical", tmp_path, cells=[])
    env.run("sources.sp", "\n".join(deck) + "\n")
    waves = rawfile.read(tmp_path / "sources.raw")
    time = waves["time"]
    assert np.max(np.abs(waves["v(txp_open)"] - 0.4 * prbs.smooth_nrz(time, bits))) < 1e-4
    assert np.max(np.abs(waves["v(txn_open)"] + 0.4 * prbs.smooth_nrz(time, bits))) < 1e-4

    # I leads Q by a quarter period, and CKIN is CKIP inverted about 0.9 V
    rise_i = measure.crossings(time, waves["v(ckip)"], 0.9, rising=True)
    rise_q = measure.crossings(time, waves["v(ckqp)"], 0.9, rising=True)
    assert rise_q[0] - rise_i[0] == pytest.approx(prbs.UI, abs=1e-12)
    assert np.max(np.abs(waves["v(ckip)"] + waves["v(ckin)"] - 1.8)) < 2e-4
    assert waves["v(ckip)"].max() == pytest.approx(1.1, abs=1e-3)
    assert waves["v(ckip)"].min() == pytest.approx(0.7, abs=1e-3)
    t20 = measure.crossings(time, waves["v(ckip)"], 0.78, rising=True)
    t80 = measure.crossings(time, waves["v(ckip)"], 1.02, rising=True)
    widths = [t80[t80 > start][0] - start for start in t20 if np.any(t80 > start)]
    assert np.median(widths) == pytest.approx(60e-12, rel=0.03)


def test_lane_takes_the_committed_parameter_file_of_its_corner(tmp_path):
    for corner in ("typical", "slow", "fast"):
        env = types.SimpleNamespace(corner=corner, rundir=tmp_path / corner)
        env.rundir.mkdir()
        path, params = lane.model_parameters(env)
        assert params.corner == corner and params.generator == "benches/blocks.py"
        assert path.read_text() == model_params.corner_file(corner).read_text()


def test_lane_refuses_a_parameter_file_of_another_corner_or_none(tmp_path):
    env = types.SimpleNamespace(corner="slow", rundir=tmp_path)
    with pytest.raises(model_params.ParameterError, match="typical corner"):
        lane.model_parameters(env, model_params.corner_file("typical"))
    with pytest.raises(model_params.ParameterError, match="no parameter file"):
        lane.model_parameters(env, tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(model_params.corner_file("slow").read_text()[:500])
    with pytest.raises(model_params.ParameterError, match="not valid JSON"):
        lane.model_parameters(env, garbled)
    assert not (tmp_path / "model_params.json").exists()
