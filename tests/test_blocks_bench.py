import copy
import sys
import types

import numpy as np
import pytest

from model import params as model_params
from yelma import spice
from yelma.measure import MeasurementError

sys.path.insert(0, str(spice.ROOT / "benches"))
import blocks  # noqa: E402

PERIOD = blocks.PERIOD
UI = blocks.UI


def instants(start=1500e-12, slope=PERIOD / 128, spacing=UI):
    codes = np.arange(128)
    return {k: (start + k * spacing + codes * slope) % PERIOD for k in range(4)}


def test_sampling_table_starts_slice_0_in_the_first_period_and_keeps_the_slices_in_order():
    table = blocks.sampling_table(instants())
    assert table.shape == (4, 128)
    assert 0 <= table[0, 0] < PERIOD
    assert table[0, 0] == pytest.approx(1500e-12)
    assert np.allclose(np.diff(table, axis=1), PERIOD / 128)
    assert np.allclose(table[:, 0] - table[0, 0], np.arange(4) * UI)


def test_sampling_table_keeps_a_late_slice_near_its_place():
    late = instants(start=200e-12, spacing=UI + 20e-12)
    table = blocks.sampling_table(late)
    assert np.allclose(table[1:, 0] - table[:-1, 0], UI + 20e-12)


def test_trim_table_runs_from_end_to_end_through_zero():
    table = blocks.trim_table(-0.0496, 0.0476)
    assert table.shape == (64,)
    assert table[0] == pytest.approx(-0.0496)
    assert table[32] == 0
    assert table[-1] == pytest.approx(0.0476)
    assert np.all(np.diff(table) > 0)


def synthetic_results():
    offsets = np.arange(2560) * blocks.GRID + 3e-9
    response = 0.1 * np.exp(-0.5 * ((offsets - 5e-9) / 200e-12) ** 2)
    pulse = {"offsets": offsets, "response": response}
    dc = {"ctle_offset_mv": 0.0}
    clock = {"pin_delay": 1.2e-12, "instants": instants()}
    thresholds = {"thresholds": np.array([-0.138, -0.086, -0.044, 0.0, 0.043, 0.086, 0.129]),
                  "trim_low": -0.0496, "trim_high": 0.0476}
    noise = {"jitter": 1.6e-12, "hold": 0.2e-3, "comparator": 0.9e-3}
    short = {"mean": [0.1e-3, -0.05e-3]}
    return pulse, dc, clock, thresholds, noise, short


def test_parameter_file_passes_the_model_reader():
    data = blocks.parameters("slow", "test", "schematic", *synthetic_results(), "notes")
    params = model_params.from_dict(data)
    assert params.lsb_mv == pytest.approx(267 / 6, abs=1e-3)
    assert params.thresholds_mv[2][6] == pytest.approx(129.0)
    assert params.offsets_mv[3][0] == pytest.approx(0.0)
    assert params.launch_ps == pytest.approx(-1.2)
    assert params.short_residue_mv == pytest.approx([0.1, -0.05, 0.1, -0.05])
    assert params.pulse_step_ps == pytest.approx(UI / 128 * 1e12)
    assert max(params.pulse_mv) == pytest.approx(100.0, abs=0.01)
    assert data["generator"] == "benches/blocks.py" and list(data)[:2] == ["generator", "run"]


def test_parameter_file_with_a_pulse_cut_short_is_refused():
    pulse, *rest = synthetic_results()
    pulse["response"] = pulse["response"][:680]
    pulse["offsets"] = pulse["offsets"][:680]
    with pytest.raises(model_params.ParameterError):
        model_params.from_dict(blocks.parameters("typical", "test", "schematic", pulse, *rest, "notes"))


def test_clock_schedule_holds_the_steady_codes_longer():
    schedule, stop = blocks.clock_schedule()
    assert [code for code, _, _ in schedule] == blocks.CLOCK_CODES
    lengths = {code: length for code, _, length in schedule}
    assert lengths[0] == pytest.approx(blocks.CLOCK_STEADY[0] * PERIOD)
    assert lengths[48] == pytest.approx(blocks.CLOCK_PERIODS_PER_CODE * PERIOD)
    starts = [start for _, start, _ in schedule]
    assert np.allclose(np.diff(starts), [length for _, _, length in schedule][:-1])
    assert stop > starts[-1] + lengths[112]


def test_threshold_levels_must_rise_within_a_segment(tmp_path):
    env = types.SimpleNamespace(rundir=tmp_path, vdd=1.2)

    def run(name, deck):
        raise AssertionError("no simulation expected")

    with pytest.raises(MeasurementError):
        blocks.threshold_levels(env, run, "falling", [(np.array([0.1, 0.05]), 0)])


def fake_clock_sweep(tmp_path, drains):
    env = types.SimpleNamespace(rundir=tmp_path, vdd=1.2, header="h", netlist="n")
    clock = np.linspace(0.24, 0.96, len(drains))

    def run(name, deck):
        assert "dc vcomparator_clock" in deck
        rows = ["clock drainp clock latchp"] + [
            f"{c:.6e} {d:.6e} {c:.6e} {1.2 if d > 0.6 else 0.6:.6e}" for c, d in zip(clock, drains)]
        (tmp_path / "comparator_clock.txt").write_text("\n".join(rows) + "\n")
        return ""

    return env, run, clock


def test_comparator_clock_level_is_the_last_level_before_the_drains_fall(tmp_path):
    drains = np.array([1.1] * 40 + [0.05] * 20)
    env, run, clock = fake_clock_sweep(tmp_path, drains)
    assert blocks.comparator_clock_level(env, run, 0.7) == pytest.approx(clock[39])


@pytest.mark.parametrize("drains", [np.full(30, 1.1), np.full(30, 0.05)])
def test_comparator_clock_level_refuses_a_sweep_without_the_fall(tmp_path, drains):
    env, run, _ = fake_clock_sweep(tmp_path, drains)
    with pytest.raises(MeasurementError):
        blocks.comparator_clock_level(env, run, 0.7)


def test_noise_spectrum_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.noise_spectrum(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency onoise\n1e6 abc\n")
    with pytest.raises(MeasurementError):
        blocks.noise_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text("frequency onoise\n1e6 1e-9\n2e6 1e-9\n")
    with pytest.raises(MeasurementError):
        blocks.noise_spectrum(short)


NETLIST = """* two versions of a block
.subckt rx_term INP INN VCM
+ PRECHARGE VDD VSS ; continued
xleg INP VCM VSS rppd w=10u l=1.65u
.ends rx_term
.subckt th_quad INP INN CK0 H0P CKC0 VDD VSS size=1
.ends th_quad
"""


def test_cells_connect_by_port_name_and_drop_ports_a_block_lacks():
    cells = blocks.Cells(NETLIST)
    assert cells.ports["rx_term"] == ["INP", "INN", "VCM", "PRECHARGE", "VDD", "VSS"]
    line = cells.instance("xterm", "rx_term", {"VSS": "0", "VDD": "VDDT", "INP": "P", "INN": "N", "VCM": "C",
                                               "PRECHARGE": "PRE", "EXTRA": "X"})
    assert line == "xterm P N C PRE VDDT 0 rx_term"
    assert cells.comparator_clocks_from_th_quad()
    assert blocks.comparator_clock(cells, 0, "0") == []
    older = blocks.Cells(NETLIST.replace(" CKC0", ""))
    assert not older.comparator_clocks_from_th_quad()
    assert blocks.comparator_clock(older, 2, "0") == ["vckc2 ckc2_source 0 0", "rckc2 ckc2_source CKC2 50"]


def test_cells_refuse_an_unconnected_port_or_a_missing_block():
    cells = blocks.Cells(NETLIST)
    with pytest.raises(MeasurementError):
        cells.instance("xterm", "rx_term", {"INP": "P", "INN": "N", "VCM": "C", "VDD": "V", "VSS": "0"})
    with pytest.raises(MeasurementError):
        cells.instance("xpi", "pi", {})


@pytest.mark.parametrize("own", [True, False])
def test_threshold_deck_gets_the_corner_header_and_netlist(own):
    head = [".include header.spice", ".include cells.spice"] if own else []
    text = "\n".join(["* thresholds", *head, ".include circuits/adc_flash.sp", "vdd vdd 0 {vdd}", ".end"]) + "\n"
    lines = blocks.threshold_deck_text(text, "/run/header.spice", "/run/cells.spice").splitlines()
    assert lines[0] == "* thresholds"
    assert lines.count(".include /run/header.spice") == 1
    assert lines.count(".include /run/cells.spice") == 1
    assert f".include {blocks.FLASH}" in lines
    assert not any(line in (".include header.spice", ".include cells.spice") for line in lines)
    assert lines[-2:] == ["vdd vdd 0 {vdd}", ".end"]


def test_threshold_deck_without_a_title_is_refused():
    with pytest.raises(MeasurementError):
        blocks.threshold_deck_text(".include circuits/adc_flash.sp\n.end\n", "h", "n")


def committed_file(tmp_path, data, change=None):
    committed = copy.deepcopy(data)
    if change:
        change(committed)
    path = tmp_path / f"{data['corner']}.json"
    blocks.write_parameters(committed, path)
    return path


def measured():
    return blocks.parameters("typical", "signoff, bench blocks at the typical corner", "extracted", *synthetic_results(), "notes")


def test_committed_file_equal_to_the_measurement_passes_whatever_its_run_line(tmp_path):
    data = measured()
    path = committed_file(tmp_path, data, lambda d: d.update(run="make model-params"))
    assert blocks.check_committed(data, path) == []


def test_committed_file_within_one_rounding_step_passes(tmp_path):
    data = measured()

    def nudge(d):
        d["lsb_mv"] = round(d["lsb_mv"] + 1e-4, 4)
        d["pulse"]["mv"][100] = round(d["pulse"]["mv"][100] - 1e-4, 4)
        d["sampling_ps"][2][7] = round(d["sampling_ps"][2][7] + 0.01, 2)
    assert blocks.check_committed(data, committed_file(tmp_path, data, nudge)) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_a_changed_value_fails_either_way(tmp_path, sign):
    data = measured()
    path = committed_file(tmp_path, data, lambda d: d.update(lsb_mv=round(d["lsb_mv"] + sign * 2e-4, 4)))
    differences = blocks.check_committed(data, path)
    assert len(differences) == 1 and differences[0].startswith("lsb_mv")

    # the same change made on the measured side
    data["lsb_mv"] = round(data["lsb_mv"] - sign * 0.5, 4)
    assert len(blocks.check_committed(data, committed_file(tmp_path, measured()))) == 1


def test_differences_name_every_changed_key_and_count_the_values(tmp_path):
    data = measured()

    def change(d):
        d["sampling_ps"][1] = [2 * v for v in d["sampling_ps"][1]]
        d["trim_mv"][-1] = 2 * d["trim_mv"][-1]
        d["notes"] = "other notes"
    differences = blocks.check_committed(data, committed_file(tmp_path, data, change))
    assert [text.split(":")[0].split(" ")[0] for text in differences] == ["notes", "sampling_ps", "trim_mv"]
    assert "128 of 512 values differ" in differences[1]
    assert "1 of 64 values differ" in differences[2]


def test_a_shorter_pulse_in_the_committed_file_fails(tmp_path):
    data = measured()

    def shorten(d):
        d["pulse"]["mv"] = d["pulse"]["mv"][:-1]
    differences = blocks.check_committed(data, committed_file(tmp_path, data, shorten))
    assert len(differences) == 1 and differences[0].startswith("pulse.mv has shape")


def test_a_missing_garbled_or_wrong_corner_file_fails(tmp_path):
    data = measured()
    with pytest.raises(model_params.ParameterError, match="no parameter file"):
        blocks.check_committed(data, tmp_path / "typical.json")

    path = committed_file(tmp_path, data)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(model_params.ParameterError, match="not valid JSON"):
        blocks.check_committed(data, path)

    path = committed_file(tmp_path, data, lambda d: d.pop("jitter_ps"))
    with pytest.raises(model_params.ParameterError, match="missing keys: jitter_ps"):
        blocks.check_committed(data, path)

    path = committed_file(tmp_path, data, lambda d: d.update(corner="slow"))
    with pytest.raises(model_params.ParameterError, match="slow corner"):
        blocks.check_committed(data, path)


def test_refresh_writes_the_file_and_a_later_run_compares_equal(tmp_path):
    data = measured()
    path = tmp_path / "typical.json"
    assert blocks.refresh_or_compare(data, path, refresh=True) == []
    assert model_params.load(path).lsb_mv == data["lsb_mv"]
    assert blocks.refresh_or_compare(data, path, refresh=False) == []


def test_a_stale_or_missing_file_names_itself_and_the_way_to_refresh_it(tmp_path):
    data = measured()
    path = committed_file(tmp_path, data, lambda d: d.update(ctle_offset_mv=d["ctle_offset_mv"] + 1))
    stale = blocks.refresh_or_compare(data, path, refresh=False)
    assert len(stale) == 2 and stale[0].startswith(f"{path}: ctle_offset_mv")
    assert str(path) in stale[1] and "make model-params" in stale[1]

    path.unlink()
    stale = blocks.refresh_or_compare(data, path, refresh=False)
    assert len(stale) == 2 and "no parameter file" in stale[0] and "make model-params" in stale[1]


def test_a_number_turned_into_text_or_moved_in_an_exact_key_fails():
    data = measured()
    garbled = dict(data, offsets_mv=[[str(v) for v in row] for row in data["offsets_mv"]])
    assert blocks.parameter_differences(garbled, data) == ["offsets_mv holds something other than numbers"]
    assert blocks.parameter_differences(dict(data, ui_ps=data["ui_ps"] + 1e-9), data)[0].startswith("ui_ps")


@pytest.mark.parametrize("level, balance, expected", [(1.1, 0.05, 1), (0.02, -0.05, 0), (0.78, -0.01, 1),
                                                       (0.40, 0.01, 0), (0.70, 0.002, 0), (0.45, -0.002, 1)])
def test_decision_takes_the_output_or_for_an_undecided_one_the_drain_imbalance(level, balance, expected):
    assert blocks.decision(level, balance, 1.14) == expected


@pytest.mark.parametrize("level, balance", [(0.6, 0.0), (float("nan"), 0.01), (1.1, float("nan"))])
def test_decision_refuses_an_undecided_output_without_an_imbalance_or_a_garbled_value(level, balance):
    with pytest.raises(MeasurementError):
        blocks.decision(level, balance, 1.14)
