import json

import pytest

from bench.logic import checks
from bench.logic import plant as model
from bench.logic import run


def linear_corner():
    """Band b runs at 4.0 - 0.1 b + 0.6 (v - 1.25) GHz, so N = 28 settles band 12 at exactly 1.25 V."""
    volts = [0.8, 1.25, 1.7]
    bands = [[round(4.0 - 0.1 * band + 0.6 * (v - 1.25), 6) for v in volts] for band in range(32)]
    return {"vctrl_v": volts, "band_ghz": bands, "window_v": [0.8, 1.7],
            "beta_by_code": [0.0] + [0.02 * code for code in range(1, 16)]}


def controls(**changes):
    values = {"bias_en": 1, "mon_en": 1, "preset": 0, "cp_en": 1, "band": 12, "rs": 0, "code": 15, "p": 1, "s": 0}
    values.update(changes)
    return values


# CORNER DATA

def test_frequency_lookup_interpolates_and_extrapolates():
    data = linear_corner()
    assert model.frequency_ghz(data, 0, 1.25) == pytest.approx(4.0)
    assert model.frequency_ghz(data, 12, 1.0) == pytest.approx(2.65)
    assert model.frequency_ghz(data, 12, 1.9) == pytest.approx(3.19)
    assert model.frequency_ghz(data, 31, 0.5) == pytest.approx(0.45)


def test_band_vctrl_inverts_the_lookup():
    data = linear_corner()
    assert model.band_vctrl(data, 12, 2.8) == pytest.approx(1.25, abs=1e-9)
    assert model.band_vctrl(data, 13, 2.8) == pytest.approx(1.25 + 0.1 / 0.6, abs=1e-9)
    assert model.band_vctrl(data, 0, 2.8) is None


def test_centre_window_known_answer():
    window = model.centre_window(linear_corner(), 28)
    assert window["band"] == 12
    half = 0.5 * 0.1 / 0.6 + 0.04
    assert window["low"] == pytest.approx(1.25 - half)
    assert window["high"] == pytest.approx(1.25 + half)


def test_half_width_window_uses_the_table_span():
    data = linear_corner()
    data["window_v"] = 0.14
    model.check_corner(data)
    assert model.tuning_window(data) == (0.8, 1.7)
    assert model.band_vctrl(data, 13, 2.8) == pytest.approx(1.25 + 0.1 / 0.6, abs=1e-9)


def test_centre_window_none_when_no_band_reaches():
    data = linear_corner()
    data["band_ghz"] = [[value * 0.5 for value in row] for row in data["band_ghz"]]
    assert model.centre_window(data, 32) is None


def test_strength_law():
    assert model.strength_code(64, 4, -8, 13, 28) == 10
    assert model.strength_code(64, 4, -8, 13, 32) == 9
    assert model.strength_code(64, -32, 0, 31, 28) == 5
    assert model.strength_code(127, 127, 0, 31, 28) == 15
    assert model.strength_code(44, 0, 0, 0, 28) == 6
    assert model.strength_code(43, 0, 0, 0, 28) == 5
    assert model.strength_code(4, 0, 0, 0, 28) == 5


def test_taps_and_divider():
    assert model.tap_v(15) == pytest.approx(1.25)
    assert model.tap_v(0) == pytest.approx(0.65)
    assert model.divider_ratio(0, 0) == 24
    assert model.divider_ratio(1, 3) == 31
    assert model.divider_ratio(2, 0) == 32


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("band_ghz"), "no band_ghz"),
    (lambda data: data["vctrl_v"].reverse(), "not ascending"),
    (lambda data: data["band_ghz"].pop(), "31 bands"),
    (lambda data: data["band_ghz"][5].__setitem__(1, -1.0), "band 5"),
    (lambda data: data.__setitem__("window_v", [0.5, 1.7]), "outside"),
    (lambda data: data.__setitem__("window_v", 1.2), "half-width"),
    (lambda data: data["beta_by_code"].append(0.1), "beta_by_code"),
])
def test_garbled_corner_fails(change, message):
    data = linear_corner()
    change(data)
    with pytest.raises(model.CornerDataError, match=message):
        model.check_corner(data)


def test_corner_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.corner_path("tt", tmp_path)
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    (cases / "logic_tt.json").write_text("{\"vctrl_v\": [0.8,")
    assert model.corner_path("tt", tmp_path) == cases / "logic_tt.json"
    with pytest.raises(model.CornerDataError):
        model.load_corner(cases / "logic_tt.json")
    fitted = tmp_path / "model" / "fitted"
    fitted.mkdir(parents=True)
    (fitted / "tt.json").write_text(json.dumps(linear_corner()))
    assert model.corner_path("tt", tmp_path) == fitted / "tt.json"
    assert model.load_corner(fitted / "tt.json")["window_v"] == [0.8, 1.7]


def test_stored_corners_are_valid():
    for corner in ("tt", "slow", "fast"):
        model.load_corner(model.corner_path(corner))


# CYCLE MODEL

def test_preset_needs_the_monitor():
    plant = model.Plant(linear_corner())
    plant.step(controls(preset=1))
    assert plant.vctrl == pytest.approx(1.25)
    plant.step(controls(preset=1, mon_en=0))
    assert plant.vctrl == 0.0


def test_slow_ring_pumps_vctrl_up():
    plant = model.Plant(linear_corner())
    plant.step(controls(preset=1, band=13))
    plant.error_ns = 0.0
    plant.step(controls(band=13))
    assert plant.error_ns == pytest.approx(28 / (4.0 - 1.3) - 10.0)
    assert plant.vctrl > 1.25
    assert plant.pe_big

    fast = model.Plant(linear_corner())
    fast.step(controls(preset=1, band=11))
    fast.error_ns = 0.0
    fast.step(controls(band=11))
    assert fast.vctrl < 1.25


def test_realignment_removes_beta_of_the_error():
    plant = model.Plant(linear_corner())
    plant.step(controls(preset=1, band=13))
    plant.error_ns = 0.0
    plant.step(controls(band=13, cp_en=0, rs=10))
    assert plant.error_ns == pytest.approx((28 / 2.7 - 10.0) * 0.8)


def test_monitor_sees_the_old_tap_while_settling():
    plant = model.Plant(linear_corner())
    plant.step(controls(preset=1, code=0))
    for _ in range(30):
        plant.step(controls(preset=1, code=0))
    decisions = [plant.step(controls(preset=1, code=31))[0] for _ in range(25)]
    assert decisions[:model.MONITOR_SETTLE_CYCLES] == [True] * model.MONITOR_SETTLE_CYCLES
    assert decisions[model.MONITOR_SETTLE_CYCLES:] == [False] * (25 - model.MONITOR_SETTLE_CYCLES)


def test_lost_reference_pumps_down():
    plant = model.Plant(linear_corner())
    plant.step(controls(preset=1))
    plant.step(controls(), reference_running=False)
    assert plant.vctrl < 1.25
    assert not plant.pe_big


# SEQUENCE AND RESULTS

def sequence(preset_cycles=64, pump_wait=200):
    log = []

    def hold(cycles, **values):
        for _ in range(cycles):
            row = {"bias_en": 1, "mon_en": 1, "preset": 0, "cp_en": 0, "band": 16, "rs": 0, "code": 15}
            row.update(values)
            log.append(row)

    hold(1, bias_en=0, mon_en=0)
    hold(2048)
    hold(64, preset=1)
    hold(pump_wait, preset=1, cp_en=1)
    hold(preset_cycles, preset=1, cp_en=1)
    hold(512, cp_en=1)
    hold(25, cp_en=1, code=16)
    hold(64, preset=1, cp_en=1, band=13)
    hold(300, cp_en=1, band=13, rs=9)
    return log


def test_sequence_known_good():
    assert checks.sequence_faults(sequence(), 200) == []


def test_sequence_faults_found():
    assert any("settling time" in fault for fault in checks.sequence_faults(sequence(pump_wait=100), 200))
    short = sequence()
    short[2048 + 64 + 200 + 64 + 100]["code"] = 3
    assert any("inside the run" in fault for fault in checks.sequence_faults(short, 200))
    moved = sequence()
    moved[-1]["band"] = 14
    assert any("band changed" in fault for fault in checks.sequence_faults(moved, 200))
    assert checks.sequence_faults([], 200)


def test_case_results_and_failure_count(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text("<testsuites><testsuite>"
                       "<testcase name=\"lock_tt_28\"/>"
                       "<testcase name=\"reference_lost\"><failure message=\"x\"/></testcase>"
                       "<testcase name=\"ratio_illegal\"><error message=\"y\"/></testcase>"
                       "</testsuite></testsuites>")
    passed, failed = checks.case_results(results)
    assert passed == ["lock_tt_28"]
    assert failed == ["reference_lost", "ratio_illegal"]
    assert checks.failure_count(["lock_tt_28", "reference_lost", "start_cleared"], passed) == 2


def test_case_results_garbled_or_missing(tmp_path):
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(ValueError):
        checks.case_results(garbled)
    with pytest.raises(ValueError):
        checks.case_results(tmp_path / "missing.xml")


def test_reset_count_parsing():
    assert run.reset_unknowns("unknown lock\nrtl.reset_unknowns = 3\n") == 3
    with pytest.raises(run.SimulatorError):
        run.reset_unknowns("compiled, then nothing\n")
    with pytest.raises(run.SimulatorError):
        run.reset_unknowns("rtl.reset_unknowns = 0\n", returncode=1)


def test_accepted_window_does_not_limit_the_plant():
    data = linear_corner()
    data["window_v"] = [1.14, 1.36]
    model.check_corner(data)
    assert model.tuning_window(data) == (0.8, 1.7)
