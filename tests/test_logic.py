import json
import pathlib
import re

import pytest

from bench.logic import checks
from bench.logic import plant
from bench.logic import run
from model import logic

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"


# RTL CONSTANTS

def localparams(text):
    """Literal localparams of one RTL file, by name. Values that are not a literal are left out."""
    found = {}
    for name, value in re.findall(r"localparam\s+[^=;]*?\b(\w+)\s*=\s*([^;]+);", text):
        literal = re.fullmatch(r"\s*(-?)\s*(?:\d+\s*'s?d)?(\d+)\s*", value)
        if literal:
            found[name] = int(literal.group(2)) * (-1 if literal.group(1) else 1)
    return found


def rtl_constant(module, name):
    values = localparams((ROOT / "rtl" / f"{module}.sv").read_text())
    if name not in values:
        raise KeyError(f"{module} has no literal localparam {name}")
    return values[name]


def test_localparam_reader_known_answer_and_garbled():
    text = """
        localparam int LOCK_CYCLES = 256;
        localparam logic [4:0] CENTRE_CODE    = 5'd15;  // tap at 1.25 V
        localparam logic signed [7:0] TRIM_C_RESET = -8'sd2;
        localparam logic [5:0] CENTRE_TWICE = {CENTRE_CODE, 1'b0} - 6'd1;
        localparam int BROKEN = 5'hz;
    """
    assert localparams(text) == {"LOCK_CYCLES": 256, "CENTRE_CODE": 15, "TRIM_C_RESET": -2}
    with pytest.raises(KeyError):
        rtl_constant("apprel_seq", "NO_SUCH_CONSTANT")


@pytest.mark.parametrize("module, name, value", [
    ("apprel_seq", "CENTRE_CODE", logic.CENTRE_CODE),
    ("apprel_seq", "LOSS_LOW_CODE", logic.LOSS_CODES[0]),
    ("apprel_seq", "LOSS_HIGH_CODE", logic.LOSS_CODES[1]),
    ("apprel_seq", "FIRST_BAND", logic.BANDS // 2),
    ("apprel_seq", "LOWEST_STRENGTH", logic.LOWEST_CODE),
    ("apprel_seq", "HIGHEST_STRENGTH", logic.CODES - 1),
    ("apprel_seq", "BIAS_CYCLES", logic.BIAS_CYCLES),
    ("apprel_seq", "PRESET_CYCLES", logic.PRESET_CYCLES),
    ("apprel_seq", "RUN_CYCLES", logic.RUN_CYCLES),
    ("apprel_regs", "WINDOW_LOW_RESET", logic.WINDOW_CODES[0]),
    ("apprel_regs", "WINDOW_HIGH_RESET", logic.WINDOW_CODES[1]),
    ("apprel_lock", "LOCK_CYCLES", logic.LOCK_CYCLES),
    ("apprel_lock", "PE_WINDOW", logic.LOSS_WINDOW),
    ("apprel_lock", "PE_LIMIT", logic.LOSS_COUNT),
    ("apprel_lock", "OUTSIDE_LIMIT", logic.VCTRL_CYCLES),
    ("apprel_refmon", "SILENT_LIMIT", logic.SILENT_LIMIT),
])
def test_rtl_holds_the_model_constants(module, name, value):
    assert rtl_constant(module, name) == value


def test_toggle_changes_every_four_reference_cycles():
    text = (ROOT / "rtl" / "apprel_ctrl.sv").read_text()
    width = re.search(r"logic \[(\d+):0\]\s+toggle_count;", text)
    wrap = re.search(r"if \(toggle_count == 2'd(\d+)\)\s+ref_toggle <= !ref_toggle;", text)
    assert width and wrap
    assert 2 ** (int(width.group(1)) + 1) == logic.TOGGLE_CYCLES == int(wrap.group(1)) + 1


def test_trim_reset_values_are_the_fitted_law():
    trim = json.loads((ROOT / "model" / "fitted" / "trim.json").read_text())
    assert rtl_constant("apprel_regs", "TRIM_A_RESET") == trim["a"] * 8
    assert rtl_constant("apprel_regs", "TRIM_B_RESET") == trim["b"] * 32
    assert rtl_constant("apprel_regs", "TRIM_C_RESET") == trim["c"] * 32


@pytest.mark.parametrize("corner", plant.CORNERS)
def test_silent_limit_covers_the_fastest_search_clock(corner):
    """A toggle period at the fastest feedback clock, plus the synchroniser, stays under the silent limit."""
    model = plant.parameters(plant.read_fit(corner))
    fastest = max(model.tuning.extended(0, vctrl, temperature)
                  for vctrl in logic.PUMP_RANGE_V for temperature in logic.TEMPERATURES)
    feedback_per_reference = fastest / 24 / 100e6
    assert logic.TOGGLE_CYCLES * feedback_per_reference + logic.SYNC_STAGES + 1 < logic.SILENT_LIMIT


# CORNER FITS

def small_fit():
    return json.loads((CASES / "logic_fit.json").read_text())


def test_fit_loads_and_scales():
    fitted = small_fit()
    model = plant.parameters(fitted)
    scaled = plant.parameters(fitted, 0.5)
    assert scaled.tuning.frequency(12, 1.25, 27.0) == pytest.approx(0.5 * model.tuning.frequency(12, 1.25, 27.0))
    assert fitted["band_ghz_by_temp"]["27"][12][0] == small_fit()["band_ghz_by_temp"]["27"][12][0]


def test_fit_search_and_strength_known_answer():
    """Bands 4 % apart from 4.5 GHz at the centre: 2.8 GHz falls on band 12.1."""
    model = plant.parameters(small_fit())
    assert plant.expected_search(model, 28)[0] == 12
    assert plant.settled_vctrl(model, 12, 28) == pytest.approx(1.25 + (4.5 / 1.04 ** 12 - 2.8) / -0.6, abs=1e-3)
    assert plant.strength_code((64, 4, -8), 13, 28) == 10
    assert plant.strength_code((64, 4, -8), 13, 32) == 9
    assert plant.strength_code((64, -32, 0), 31, 28) == 5
    assert plant.strength_code((127, 127, 0), 31, 28) == 15
    assert plant.strength_code((44, 0, 0), 0, 28) == 6
    assert plant.strength_code((43, 0, 0), 0, 28) == 5


def test_fit_with_another_window_or_missing_key_fails():
    fitted = small_fit()
    fitted["window_v"] = [1.11, 1.39]
    with pytest.raises(plant.CornerDataError, match="SAR codes"):
        plant.parameters(fitted)
    fitted = small_fit()
    del fitted["detector"]
    with pytest.raises(plant.CornerDataError, match="detector"):
        plant.parameters(fitted)


def test_missing_garbled_or_stale_fit_fails(tmp_path):
    for reader in (plant.read_fit, plant.load_fit):
        with pytest.raises(plant.CornerDataError):
            reader("tt", tmp_path)
    fitted = tmp_path / "model" / "fitted"
    fitted.mkdir(parents=True)
    (fitted / "tt.json").write_text("{\"vctrl_v\": [0.8,")
    for reader in (plant.read_fit, plant.load_fit):
        with pytest.raises(plant.CornerDataError):
            reader("tt", tmp_path)
    (fitted / "tt.json").write_text(json.dumps(dict(small_fit(), netlist_hash="0" * 64)))
    assert plant.read_fit("tt", tmp_path)["corner"] == "tt"
    with pytest.raises(plant.CornerDataError, match="other netlists"):
        plant.load_fit("tt", tmp_path)


def test_committed_fits_search():
    for corner in plant.CORNERS:
        assert plant.expected_search(plant.parameters(plant.read_fit(corner)), 28)[2]


def test_boundary_scale_puts_two_bands_equally_far():
    fitted = small_fit()
    scale = plant.boundary_scale(fitted, 28)
    model = plant.parameters(fitted, scale)
    settled = sorted(plant.settled_vctrl(model, band, 28) for band in range(logic.BANDS))
    below = max(volts for volts in settled if volts <= logic.CENTRE)
    above = min(volts for volts in settled if volts > logic.CENTRE)
    assert logic.CENTRE - below == pytest.approx(above - logic.CENTRE, abs=1e-4)
    assert above - below > 0.05


def test_next_feedback_edge():
    assert plant.next_feedback_edge_ps(10000, 10000, 5000) == 10000
    assert plant.next_feedback_edge_ps(10000, 10000, 10000) == 20000
    assert plant.next_feedback_edge_ps(10003, 4000, 5000) == 6003
    assert plant.next_feedback_edge_ps(9990, 10000, 5000) == 9990
    assert plant.next_feedback_edge_ps(9990, 10000, 7600) == 19990


# SEQUENCE AND RESULTS

def sequence(preset_cycles=64, pump_wait=200, final_preset=64):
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
    hold(final_preset, preset=1, cp_en=1, band=13)
    hold(300, cp_en=1, band=13, rs=9)
    return log


def test_sequence_known_good():
    assert checks.sequence_faults(sequence(), 200) == []


def test_sequence_faults_found():
    assert any("settling time" in fault for fault in checks.sequence_faults(sequence(pump_wait=100), 200))
    assert any("lasted 63" in fault for fault in checks.sequence_faults(sequence(final_preset=63), 200))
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


def test_monitor_figures_and_verdict():
    output = ("monitor.false_losses = 0\nmonitor.lock_drops = 0\nmonitor.locked_cycles = 120000\n"
              "monitor.detected = 1\n")
    figures = run.monitor_figures(output)
    assert figures == {"false_losses": 0, "lock_drops": 0, "locked_cycles": 120000, "detected": 1}
    assert run.monitor_passed(figures)
    for name, value in (("false_losses", 1), ("lock_drops", 2), ("locked_cycles", 99999), ("detected", 0)):
        assert not run.monitor_passed(dict(figures, **{name: value}))
    with pytest.raises(run.SimulatorError, match="detected"):
        run.monitor_figures(output.replace("monitor.detected = 1\n", ""))
    with pytest.raises(run.SimulatorError, match="lock_drops"):
        run.monitor_figures(output + "monitor.lock_drops = 3\n")
    with pytest.raises(run.SimulatorError):
        run.monitor_figures(output, returncode=1)
