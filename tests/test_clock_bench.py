import sys

import numpy as np
import pytest

from yelma import spice
from yelma.measure import MeasurementError

sys.path.insert(0, str(spice.ROOT / "benches"))
import clock  # noqa: E402

PERIOD = clock.PERIOD
UI = clock.UI
GATES = [f"v(xth.xslice{k}.xswitch_p.gate)" for k in range(4)]


def test_mismatch_header_switches_every_section_and_sets_the_seed():
    text, _ = spice.corner_header("typical")
    header = clock.mismatch_header(text, 7)
    assert not clock.has_mismatch(text)
    assert clock.has_mismatch(header)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in header
    assert "dio_tt_mismatch" not in header
    assert ".option seed=7" in header and ".option seed=1" not in header
    assert clock.mismatch_header(header, 7) == header


def test_mismatch_header_refuses_a_header_it_cannot_read():
    text, _ = spice.corner_header("typical")
    with pytest.raises(spice.SimulationError):
        clock.mismatch_header(text.replace("cornerRES.lib", "nokit.lib"), 3)
    with pytest.raises(spice.SimulationError):
        clock.mismatch_header(text.replace(".option seed=1", ""), 3)


def square(time, fall, sharpness=8.0):
    """1 to 0 at fall + k PERIOD and back half a period later, smooth edges."""
    return 0.5 - 0.5 * np.tanh(sharpness * np.sin(2 * np.pi * (time - fall) / PERIOD))


def synthetic(offsets, interpolator_offsets=(0, 0, 0, 0), vdd=1.2, cycles=6):
    """Slice k samples at 300 ps + k UI + its offset, and its clock and interpolator output match."""
    time = np.arange(0, cycles * PERIOD, 1e-12)
    waves = {"time": time, "v(ctp)": np.full_like(time, 0.7)}
    for k in range(4):
        fall = 300e-12 + k * UI + offsets[k]
        waves[f"v(xth.xslice{k}.xswitch_p.gate)"] = 0.7 + 1.2 * square(time, fall)
        waves[f"v(ck{k})"] = vdd * square(time, fall - 100e-12)
    for name, k in (("i", 0), ("q", 1)):
        fall = 200e-12 + k * UI + interpolator_offsets[k]
        value = -0.1 * np.sin(2 * np.pi * (time - fall) / PERIOD)
        waves[f"v({name}op)"] = 1 + value
        waves[f"v({name}on)"] = 1 - value
    return waves


def test_known_sampling_offsets_give_known_spacing():
    offsets = [0, 6e-12, 0, -3e-12]
    result = clock.analyse(synthetic(offsets, (0, 4e-12, 0, 0)), 1.2, 2 * PERIOD, GATES)
    assert np.allclose(result["switch"], [6e-12, -6e-12, -3e-12, 3e-12], atol=0.05e-12)
    assert np.allclose(result["buffer"], [6e-12, -6e-12, -3e-12, 3e-12], atol=0.05e-12)
    assert np.allclose(result["duty"], 0, atol=0.05e-12)
    # a late Q output moves its falling and rising crossings alike
    assert np.allclose(result["interpolator"], [4e-12, -4e-12, 4e-12, -4e-12], atol=0.05e-12)


def test_a_missing_slice_fails():
    waves = synthetic([0, 0, 0, 0])
    waves["v(xth.xslice2.xswitch_p.gate)"] = np.full_like(waves["time"], 1.9)
    with pytest.raises(MeasurementError, match="no sampling instant"):
        clock.analyse(waves, 1.2, 2 * PERIOD, GATES)


def test_the_bench_window_reads_whole_periods_of_its_own_run():
    offsets = [0, -5e-12, 2e-12, 0]
    waves = synthetic(offsets, cycles=clock.CYCLES)
    start = clock.CYCLES * PERIOD - clock.READ_CYCLES * PERIOD - PERIOD / 2
    result = clock.analyse(waves, 1.2, start, GATES)
    assert np.allclose(result["switch"], [-5e-12, 7e-12, -2e-12, 0], atol=0.05e-12)
    assert np.allclose(result["duty"], 0, atol=0.05e-12)


def test_gate_probes_follow_the_schematic_or_the_extraction():
    schematic = ".subckt th_quad_switch IN OUT\n.ends\n.subckt th_quad INP\n.ends\n"
    extracted = ".subckt th_quad INP INN\nX0 INP xslice0_xswitch_p_gate H0P VSS sg13_lv_nmos w=2u l=0.13u\n.ends\n"
    assert clock.gate_vectors(schematic) == GATES
    assert clock.gate_vectors(extracted) == [f"v(xth.xslice{k}_xswitch_p_gate)" for k in range(4)]
    with pytest.raises(spice.SimulationError):
        clock.gate_vectors(".subckt th_quad INP INN\n.ends\n")
