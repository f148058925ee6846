import pathlib
import re
import tomllib

import numpy as np
import pytest

from bench import detector_paths, measure, skew, spice

PS = 1e-12
STABLE = 23.8 * PS
BEFORE = 0.26
AFTER = 0.15
PATH = 0.5 * PS


def kinked_shift(position, stable=STABLE):
    """Correction curve that bends at the stable point, as the ring's does."""
    offset = np.asarray(position) - stable
    return np.where(offset < 0, BEFORE * offset, AFTER * offset)


def points(positions, stable=STABLE):
    positions = np.asarray(positions, dtype=float)
    return list(zip(positions, kinked_shift(positions, stable), -positions + PATH))


# DETECTOR EDGES

def test_feedback_before_reference_reads_negative():
    assert skew.detector_skew([10.000e-9], [9.977e-9]) == pytest.approx(-23 * PS, abs=1e-15)


def test_swapped_edges_change_sign():
    assert skew.detector_skew([9.977e-9], [10.000e-9]) == pytest.approx(23 * PS, abs=1e-15)


@pytest.mark.parametrize("reference, feedback", [([], [1e-9]), ([1e-9], []), ([1e-9, 2e-9], [1e-9])])
def test_missing_or_extra_detector_edge_fails(reference, feedback):
    with pytest.raises(measure.MeasurementError, match="not one of each"):
        skew.detector_skew(reference, feedback)


def test_detector_edge_that_is_not_a_number_fails():
    with pytest.raises(measure.MeasurementError):
        skew.detector_skew([np.nan], [1e-9])


# STAGE DELAYS

def test_chain_takes_each_stage_after_the_one_before():
    times = [[1.0e-9, 2.02e-9], [0.5e-9, 2.10e-9, 3.0e-9], [2.35e-9]]
    assert skew.chain(times, 2.0e-9) == pytest.approx([20 * PS, 80 * PS, 250 * PS])


def test_chain_with_a_missing_stage_reads_not_a_number_after_it():
    delays = skew.chain([[2.02e-9], [], [2.35e-9]], 2.0e-9)
    assert delays[0] == pytest.approx(20 * PS)
    assert np.isnan(delays[1]) and np.isnan(delays[2])


# NULL

def test_null_of_a_kinked_curve():
    found = skew.null(points([19.1 * PS, 24.7 * PS, 40.2 * PS, 30.1 * PS]))
    assert found["stable"] == pytest.approx(STABLE, abs=0.6 * PS)
    assert found["skew"] == pytest.approx(-STABLE + PATH, abs=0.6 * PS)
    assert BEFORE > found["beta"] > AFTER


def test_null_interpolates_skew_between_the_bracketing_pair():
    found = skew.null([(20 * PS, -1 * PS, -10 * PS), (24 * PS, 1 * PS, -30 * PS)])
    assert found["stable"] == pytest.approx(22 * PS)
    assert found["skew"] == pytest.approx(-20 * PS)
    assert found["beta"] == pytest.approx(0.5)


def test_null_takes_the_tightest_bracket_in_any_order():
    rows = points([10 * PS, 23.5 * PS, 24.0 * PS, 40 * PS])
    forward = skew.null(rows)
    backward = skew.null(rows[::-1])
    assert forward["stable"] == pytest.approx(backward["stable"])
    assert forward["stable"] == pytest.approx(STABLE, abs=0.1 * PS)


def test_inverted_correction_has_no_stable_point():
    rows = [(position, -shift, value) for position, shift, value in points([15 * PS, 30 * PS])]
    with pytest.raises(measure.MeasurementError, match="brackets"):
        skew.null(rows)


def test_one_side_only_fails():
    with pytest.raises(measure.MeasurementError, match="brackets"):
        skew.null(points([30 * PS, 40 * PS]))


@pytest.mark.parametrize("rows", [[(1e-12, 0.1e-12, 0.0)], [(1e-12, np.nan, 0.0), (2e-12, 0.1e-12, 0.0)],
                                  [(1e-12, -0.1e-12, 0.0), (1e-12, 0.1e-12, 0.0)], [(1e-12, 0.1e-12)] * 2])
def test_garbled_null_points_fail(rows):
    with pytest.raises(measure.MeasurementError):
        skew.null(rows)


# SEARCH

def test_secant_step_aims_past_the_zero_of_a_straight_curve():
    rows = [(40 * PS, 0.2 * (40 - 24) * PS, 0.0), (30 * PS, 0.2 * (30 - 24) * PS, 0.0)]
    assert skew.next_position(rows, 0.5) == pytest.approx(24 * PS - skew.PAST_NULL)
    rows = [(10 * PS, 0.2 * (10 - 24) * PS, 0.0), (20 * PS, 0.2 * (20 - 24) * PS, 0.0)]
    assert skew.next_position(rows, 0.5) == pytest.approx(24 * PS + skew.PAST_NULL)


def test_first_step_uses_the_guessed_beta():
    assert skew.next_position([(30 * PS, 2 * PS, 0.0)], 0.2) == pytest.approx(20 * PS - skew.PAST_NULL)


def test_close_point_steps_across_the_zero():
    assert skew.next_position([(24 * PS, 0.05 * PS, 0.0)], 0.2) == pytest.approx(24 * PS - skew.SIDE_STEP)
    assert skew.next_position([(24 * PS, -0.05 * PS, 0.0)], 0.2) == pytest.approx(24 * PS + skew.SIDE_STEP)


def test_good_guess_brackets_the_null_in_two_runs():
    rows = points([22 * PS])
    rows += points([skew.next_position(rows, BEFORE)])
    assert skew.converged(rows)
    assert skew.null(rows)["stable"] == pytest.approx(STABLE, abs=0.4 * PS)


def test_wide_bracket_is_not_converged():
    rows = points([STABLE - 3 * PS, STABLE + 3 * PS])
    assert not skew.converged(rows)
    assert skew.converged(rows + points([STABLE + 0.9 * PS]))


def test_wide_bracket_with_one_end_on_the_null_is_converged():
    assert skew.converged(points([STABLE - 0.3 * PS, STABLE + 5 * PS]))
    assert not skew.converged(points([STABLE - 0.3 * PS, STABLE - 0.1 * PS]))


def test_search_on_a_kinked_curve_converges():
    rows = []
    position = 40 * PS
    for _ in range(skew.SEARCH_RUNS):
        rows.append(points([position])[0])
        if skew.converged(rows):
            break
        position = skew.next_position(rows, 0.2)
    assert skew.converged(rows)
    assert len(rows) <= 4
    assert skew.null(rows)["stable"] == pytest.approx(STABLE, abs=0.4 * PS)


# FIRST GUESS

def result(ratio, strength, stable, beta=0.2):
    return {"ratio": ratio, "strength": strength, "stable": stable * PS, "beta": beta,
            "period": 1 / (ratio * skew.REFERENCE_HZ)}


START = {"stable": 33.0 * PS, "beta": 0.2, "latency": 380 * PS}


def test_first_case_of_a_corner_scales_its_start():
    stable, beta = skew.guess([], 32, 15, 1 / 3.2e9, START)
    assert stable == pytest.approx((33 * PS + 10 * skew.STABLE_PER_CODE) * 24 / 32)
    assert beta == pytest.approx(0.2 * 3 * 32 / 24)
    assert skew.guess([], 24, 5, 1 / 2.4e9, START) == pytest.approx((33 * PS, 0.2))


def test_other_code_moves_the_stable_point_and_scales_the_start_beta():
    stable, beta = skew.guess([result(24, 5, 30.0, 0.11)], 24, 15, 1 / 2.4e9, START)
    assert stable == pytest.approx(30 * PS + 10 * skew.STABLE_PER_CODE)
    assert beta == pytest.approx(0.2 * 3)


def test_every_corner_of_the_specification_has_a_start():
    corners = {entry["name"] for entry in tomllib.loads(spice.LIMITS.read_text())["corner"]}
    assert corners <= set(skew.CORNER_STARTS)


def test_other_ratio_scales_with_the_period_and_takes_the_code_beta():
    results = [result(24, 5, 32.0, 0.17), result(24, 15, 35.0, 0.38)]
    stable, beta = skew.guess(results, 32, 15, 1 / 3.2e9, START)
    assert stable == pytest.approx(35 * PS * 24 / 32)
    assert beta == pytest.approx(0.38 * 32 / 24)


# WORST CASE AND CLOSED RUN

@pytest.mark.parametrize("values, expected", [([-3, 5], 5), ([5, -3], 5), ([3, -5], -5), ([-5, 3], -5),
                                              ([-23.4, -18.0, -30.1], -30.1)])
def test_worst_keeps_sign_and_order_does_not_matter(values, expected):
    assert skew.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 2.0]]])
def test_worst_of_garbled_values_fails(values):
    with pytest.raises(measure.MeasurementError):
        skew.worst(values)


def test_settled_skew_is_the_mean_of_the_last_cycles():
    errors = np.array([-40, -30, -24.2, -23.8, -24.0]) * PS
    assert skew.settled_skew(errors) == pytest.approx(-24.0 * PS)


def test_moving_closed_run_fails():
    with pytest.raises(measure.MeasurementError, match="still moves"):
        skew.settled_skew(np.array([-40, -30, -26, -24]) * PS)


def test_short_closed_run_fails():
    with pytest.raises(measure.MeasurementError):
        skew.settled_skew(np.array([-24.0]) * PS)


# DECK

PULSE_PORTS = "ref_p ref_n ibias isig icc b0 b1 b2 b3 b4 rl_p rl_n ctr_p ctr_n clr_p clr_n VCC GND"


@pytest.fixture
def stub_cells(tmp_path):
    for name in skew.CELLS:
        ports = PULSE_PORTS if name == "rl_pulsegen" else "a b"
        first, second = ports.split()[:2]
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} {ports}\nr1 {first} {second} 1k\n.ends\n")
    return tmp_path


def devices(text):
    return [line.split()[0] for line in text.splitlines() if re.match(r"^[xXqQmMrRcC]", line)]


def test_every_stage_keeps_the_same_devices(stub_cells):
    case = {"band": 13, "strength": 8, "vctrl": 1.27, "ratio": 28, "cells": stub_cells}
    settle = skew.deck("tt", case, {"stage": "settle", "reference": "0", "tc": "0"})
    warm = skew.deck("tt", case, {"stage": "warm", "reference": "0", "tc": "0", "start": "", "stop": 1e-9})
    measured = skew.deck("tt", case, {"stage": "measure", "reference": "0", "tc": "0", "start": "", "stop": 1e-9})
    assert devices(settle) == devices(warm) == devices(measured)
    assert "uic" in settle and "uic" not in measured


def test_deck_sets_band_code_and_vctrl(stub_cells):
    case = {"band": 13, "strength": 8, "vctrl": 1.27672, "ratio": 28, "cells": stub_cells}
    text = skew.deck("tt", case, {"stage": "measure", "reference": "0", "tc": "0", "start": "", "stop": 1e-9})
    levels = [float(value) for value in re.findall(r"(?m)^vbit\d+ bit\d+ 0 (\S+)$", text)]
    assert [int(level > 0) for level in levels] == [1, 0, 1, 1, 0, 0, 0, 0, 1, 0]
    assert "vctrl vctrl 0 1.276720" in text
    assert "x_pfd ref_pfd fb_pfd" in text


def test_pulse_generator_takes_the_ring_bias_and_band(stub_cells):
    case = {"band": 13, "strength": 8, "vctrl": 1.27, "ratio": 28, "cells": stub_cells}
    text = skew.deck("tt", case, {"stage": "measure", "reference": "0", "tc": "0", "start": "", "stop": 1e-9})
    assert ("x_pulse ref_p ref_n ib_rlp isig icc b0h b1h b2h b3h b4h rl_p rl_n ctr_p ctr_n clr_p clr_n VCC 0 "
            "rl_pulsegen") in text.splitlines()


def test_instance_follows_the_port_order():
    cells = ".subckt blk out in VCC GND\nr1 in out 1k\n.ends\n"
    line = skew.instance("x1", "blk", cells, {"in": "a", "out": "b", "VCC": "VCC", "GND": "0"})
    assert line == "x1 b a VCC 0 blk"


def test_instance_with_an_unknown_port_fails():
    with pytest.raises(spice.SimulationError, match="spare"):
        skew.instance("x1", "blk", ".subckt blk in spare\n.ends\n", {"in": "a"})


def test_instance_of_a_missing_cell_fails():
    with pytest.raises(spice.SimulationError, match="no subcircuit"):
        skew.instance("x1", "blk", ".subckt other in\n.ends\n", {"in": "a"})


def test_failed_klu_run_is_repeated_with_the_default_solver(stub_cells, monkeypatch, tmp_path):
    decks = []

    def run(text, folder, timeout=3600):
        decks.append(text)
        if len(decks) == 1:
            raise spice.SimulationError("timestep too small")
        (pathlib.Path(folder) / "skew.dat").write_text("0 2.3 0 2.1\n1e-12 2.2 1e-12 2.2\n")
        return ""

    monkeypatch.setattr(spice, "run", run)
    case = {"band": 13, "strength": 8, "vctrl": 1.27, "ratio": 28, "cells": stub_cells}
    tmp_path.joinpath("run").mkdir()
    skew.simulate("tt", case, {"stage": "other", "reference": "0", "tc": "0", "start": "", "stop": 1e-9},
                  tmp_path / "run")
    assert "klu" in decks[0] and "klu" not in decks[1]


def test_only_band_switch_drains_are_released():
    state = ".ic v(x_ring.x2n4) = 2.11\n.ic v(x_ring.x0p1) = 2.08\n.ic v(ph0p) = 2.35\n.ic v(x_ring.erl) = 0.85\n"
    lines = skew.released(state).splitlines()
    assert lines == [".ic v(x_ring.x2n4) = 0", ".ic v(x_ring.x0p1) = 0", ".ic v(ph0p) = 2.35",
                     ".ic v(x_ring.erl) = 0.85"]


# VCTRL ON THE DECK

TARGET = 2.8e9
GAIN = 0.55e9


def ring_at(vctrl, centre=1.31):
    """Frequency of a ring that runs at N x 100 MHz at centre, with a straight tuning curve."""
    return TARGET + GAIN * (vctrl - centre)


def test_first_vctrl_step_uses_the_guessed_gain():
    assert skew.next_vctrl([(1.25, 2.73e9)], TARGET, gain=0.7e9) == pytest.approx(1.35)


def test_secant_vctrl_step_lands_on_a_straight_curve():
    points = [(1.25, ring_at(1.25)), (1.36, ring_at(1.36))]
    assert skew.next_vctrl(points, TARGET, GAIN * 1.5) == pytest.approx(1.31)


def test_fast_ring_lowers_vctrl():
    assert skew.next_vctrl([(1.25, 2.9e9)], TARGET, GAIN) < 1.25


def test_falling_tuning_curve_falls_back_to_the_guessed_gain():
    points = [(1.25, 2.70e9), (1.35, 2.69e9)]
    assert skew.next_vctrl(points, TARGET, gain=0.5e9) == pytest.approx(1.35 + 0.11e9 / 0.5e9)


@pytest.mark.parametrize("points", [[], [(1.25,)], [(1.25, np.nan)]])
def test_garbled_vctrl_points_fail(points):
    with pytest.raises(measure.MeasurementError):
        skew.next_vctrl(points, TARGET, GAIN)


def test_vctrl_step_without_a_gain_fails():
    with pytest.raises(measure.MeasurementError):
        skew.next_vctrl([(1.25, 2.73e9)], TARGET, 0.0)


def fake_warm(tmp_path, monkeypatch, centre):
    runs = []

    def warm_run(corner, case, folder):
        runs.append(case["vctrl"])
        state = pathlib.Path(folder) / "warm" / "state.ic"
        state.parent.mkdir(parents=True, exist_ok=True)
        state.write_text(f".ic v(vctrl) = {case['vctrl']}\n")
        return ring_at(case["vctrl"], centre)

    monkeypatch.setattr(skew, "warm_run", warm_run)
    return runs


def test_sample_finds_its_own_vctrl(tmp_path, monkeypatch):
    runs = fake_warm(tmp_path, monkeypatch, centre=1.14)
    case = {"ratio": 28, "vctrl": 1.25}
    state = skew.warm_state("tt", case, tmp_path / "n28_c8", lambda text: None)
    assert case["vctrl"] == pytest.approx(1.14, abs=0.005 * TARGET / GAIN)
    assert len(runs) <= 3
    assert state == f".ic v(vctrl) = {case['vctrl']}\n"
    assert case["frequency"] == pytest.approx(TARGET, rel=skew.TUNE_TOLERANCE)
    assert case["warm"] == tmp_path / "n28_c8" / f"tune{len(runs) - 1}"


def test_ring_that_does_not_tune_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(skew, "warm_run", lambda corner, case, folder: 2.5e9)
    with pytest.raises(spice.SimulationError, match="from N x 100 MHz"):
        skew.warm_state("tt", {"ratio": 28, "vctrl": 1.25}, tmp_path, lambda text: None)


# STATE FOR ANOTHER CODE

SETTLED = (".ic v(vcc) = 2.5\n.ic v(rs0h) = 2.5\n.ic v(x_ring.erl) = 0.8512\n.ic v(ph0p) = 2.3\n"
           ".ic v(x_ring.x0n0) = 1.9605\n.ic v(refq_p) = 2.3823\n")
SETTLED_OTHER = (".ic v(vcc) = 2.5\n.ic v(rs0h) = 0\n.ic v(x_ring.erl) = 0.8233\n.ic v(ph0p) = 2.3\n"
                 ".ic v(x_ring.x0n0) = 1.9579\n.ic v(refq_p) = 2.6188\n")
WARM_STATE = (".ic v(vcc) = 2.5\n.ic v(rs0h) = 2.49\n.ic v(x_ring.erl) = 0.8508\n.ic v(ph0p) = 2.41\n"
              ".ic v(x_ring.x0n0) = 0.0951\n.ic v(refq_p) = 2.3824\n")


def test_other_code_takes_only_the_nodes_that_the_code_moves():
    state, moved = skew.recoded(WARM_STATE, SETTLED, SETTLED_OTHER)
    assert moved == ["rs0h", "x_ring.erl"]
    assert skew.ic_values(state) == {"vcc": 2.5, "rs0h": 0.0, "x_ring.erl": 0.8233, "ph0p": 2.41,
                                     "x_ring.x0n0": 0.0951, "refq_p": 2.3824}


def test_code_that_moves_a_ring_phase_fails():
    with pytest.raises(spice.SimulationError, match="ph0p"):
        skew.recoded(WARM_STATE, SETTLED, SETTLED_OTHER.replace("v(ph0p) = 2.3", "v(ph0p) = 2.2"))


@pytest.mark.parametrize("other", ["", ".ic v(vcc) = 2.5\n"])
def test_garbled_settled_state_fails(other):
    with pytest.raises(spice.SimulationError):
        skew.recoded(WARM_STATE, SETTLED, other)
    with pytest.raises(spice.SimulationError):
        skew.recoded(other, SETTLED, SETTLED_OTHER)


def test_second_code_tries_no_ramp_twice():
    assert skew.ramps_from(skew.RAMPS[0]) == skew.RAMPS
    assert skew.ramps_from(skew.RAMPS[1]) == skew.RAMPS[1:]
    assert skew.ramps_from(skew.RAMPS[-1]) == skew.RAMPS[-1:]


def test_second_code_settles_on_the_first_code_ramp_first(monkeypatch):
    ramps = []

    def simulate(corner, case, run, folder):
        ramps.append(run["ramp"])
        return {}

    monkeypatch.setattr(skew, "simulate", simulate)
    assert skew.settle("tt", {}, "unused", (skew.RAMPS[1],) + skew.RAMPS) == skew.RAMPS[1]
    assert ramps == [skew.RAMPS[1]]


# BAND AND VCTRL TO START

def fake_bands(monkeypatch, runs):
    """Ring testbench whose band b runs at 4.5 / (1 + 0.05 b) GHz at 1.25 V."""
    def tuning_point(corner, band, vctrl, folder, temp=None):
        runs.append(band)
        return 4.5 / (1 + 0.05 * band)

    monkeypatch.setattr(skew.ring, "tuning_point", tuning_point)


def test_start_takes_the_band_nearest_in_frequency(monkeypatch, tmp_path):
    runs = []
    fake_bands(monkeypatch, runs)
    band, vctrl, ghz = skew.start_point("tt", 24, tmp_path, {})
    assert band == 18
    assert ghz == pytest.approx(4.5 / 1.9)
    assert vctrl == pytest.approx(1.25 + np.log(2.4 / ghz) / skew.RELATIVE_GAIN)
    assert len(runs) == len(set(runs)) <= 6


def test_start_reuses_cached_bands_and_takes_the_deck_offset(monkeypatch, tmp_path):
    runs = []
    fake_bands(monkeypatch, runs)
    centre = {}
    skew.start_point("tt", 24, tmp_path, centre)
    count = len(runs)
    band, vctrl, ghz = skew.start_point("tt", 32, tmp_path, centre, offset=0.02)
    assert band == 8
    assert vctrl == pytest.approx(1.25 + (np.log(3.2 / ghz) - 0.02) / skew.RELATIVE_GAIN)
    assert len(runs) - count < 5


def test_start_without_a_band_near_the_target_fails(monkeypatch, tmp_path):
    fake_bands(monkeypatch, [])
    with pytest.raises(spice.SimulationError, match="no band"):
        skew.start_point("tt", 60, tmp_path, {})


def test_settling_run_retries_with_a_slower_ramp(monkeypatch):
    ramps = []

    def simulate(corner, case, run, folder):
        ramps.append(run["ramp"])
        if len(ramps) == 1:
            raise spice.SimulationError("Timestep too small")
        return {}

    monkeypatch.setattr(skew, "simulate", simulate)
    skew.settle("tt", {}, "unused")
    assert ramps == list(skew.RAMPS[:2])


def test_settling_run_that_always_fails_raises(monkeypatch):
    def simulate(corner, case, run, folder):
        raise spice.SimulationError("Timestep too small")

    monkeypatch.setattr(skew, "simulate", simulate)
    with pytest.raises(spice.SimulationError):
        skew.settle("tt", {}, "unused")


# TRIMMED CODES

LAW = (6.5, 0.0, -0.0625)


def test_reset_law_gives_codes_six_and_seven():
    assert skew.trim_codes(LAW, [18, 9]) == [6, 7]
    assert skew.swept_codes("trim", LAW, [18, 9]) == [6, 7]


def test_band_term_widens_the_codes_over_the_bands_found():
    law = (7.0, 0.25, 0.0)
    assert skew.trim_codes(law, [2, 10]) == [8, 9, 10]
    assert skew.trim_codes(law, [10, 2]) == [8, 9, 10]
    assert skew.swept_codes("trim", law, [10, 2]) == [8, 10]
    assert skew.swept_codes("trim-all", law, [2, 10]) == [8, 9, 10]


def test_trim_codes_are_held_to_five_to_fifteen():
    assert skew.trim_codes((2.0, 0.0, 0.0), [9]) == [5]
    assert skew.trim_codes((14.0, 0.0, 0.5), [9]) == [12, 13, 14, 15]
    assert skew.swept_codes("trim", (2.0, 0.0, 0.0), [9]) == [5]


def test_listed_codes_are_kept_in_order():
    assert skew.swept_codes("15,5", LAW, [9]) == [15, 5]


@pytest.mark.parametrize("request_text", ["", "five", "5,16", "trims"])
def test_garbled_codes_fail(request_text):
    with pytest.raises(measure.MeasurementError):
        skew.swept_codes(request_text, LAW, [9])


@pytest.mark.parametrize("bands", [[], [32], [-1, 4]])
def test_trim_codes_without_a_band_fail(bands):
    with pytest.raises(measure.MeasurementError):
        skew.trim_codes(LAW, bands)


def test_trim_law_is_read_from_the_fitted_file(tmp_path):
    path = tmp_path / "trim.json"
    path.write_text('{"a": 6.5, "b": 0.0, "c": -0.0625}\n')
    assert skew.trim_law(path) == LAW


@pytest.mark.parametrize("text", [None, "", '{"a": 6.5, "b": 0.0}', '{"a": "x", "b": 0, "c": 0}', "[1, 2, 3]",
                                  '{"a": NaN, "b": 0, "c": 0}'])
def test_missing_or_garbled_trim_law_fails(tmp_path, text):
    path = tmp_path / "trim.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        skew.trim_law(path)


# PRINTED FIGURES

def case_result(ratio, strength, skew_ps, stable_ps=25.0):
    paths = {"ctr_after_centre": -27e-12, "replica": 254e-12, "retimer": 247e-12,
             **{f"{path}_{stage}": 30e-12 for path in ("replica", "retimer")
                for stage in ("buffer", "flop", "converter")}}
    return {"ratio": ratio, "strength": strength, "skew": skew_ps * PS, "stable": stable_ps * PS, "vctrl": 1.27,
            "paths": paths}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_is_the_largest_magnitude_in_either_order(order):
    results = [case_result(24, 7, -2.9), case_result(32, 6, 6.3), case_result(32, 7, -4.0)][::order]
    found = skew.worst_case(results)
    assert (found["ratio"], found["strength"]) == (32, 6)
    assert skew.figures(results, seeded=False) == [("skew_ps", pytest.approx(6.3 * PS))]


def test_negative_worst_case_keeps_its_sign():
    results = [case_result(24, 7, -6.3), case_result(32, 6, 2.9)]
    for order in (results, results[::-1]):
        assert skew.worst_case(order)["skew"] == pytest.approx(-6.3 * PS)


def test_sample_prints_its_parts():
    printed = dict(skew.figures([case_result(24, 7, -2.9)], seeded=True))
    assert printed["skew_ps"] == pytest.approx(-2.9 * PS)
    assert printed["ctr_lead_ps"] == pytest.approx(27e-12)
    assert printed["retimer_converter_ps"] == pytest.approx(30e-12)
    assert printed["vctrl_v"] == pytest.approx(1.27)


def test_sample_with_a_missing_part_fails():
    result = case_result(24, 7, -2.9)
    result["paths"]["retimer_converter"] = float("nan")
    with pytest.raises(measure.MeasurementError, match="retimer_converter_ps"):
        skew.figures([result], seeded=True)


def test_no_case_or_a_skew_that_is_not_a_number_fails():
    with pytest.raises(measure.MeasurementError):
        skew.figures([], seeded=False)
    with pytest.raises(measure.MeasurementError):
        skew.figures([case_result(24, 7, float("nan"))], seeded=False)
    with pytest.raises(measure.MeasurementError):
        skew.figures([case_result(24, 7, 1.0), case_result(32, 7, 2.0)], seeded=True)


# RETRIES ARE LOGGED

def test_klu_retry_is_logged(stub_cells, monkeypatch, tmp_path, capsys):
    calls = []

    def run(text, folder, timeout=3600):
        calls.append(text)
        if len(calls) == 1:
            raise spice.SimulationError("ngspice failed in x: timestep too small")
        (pathlib.Path(folder) / "skew.dat").write_text("0 2.3 0 2.1\n1e-12 2.2 1e-12 2.2\n")
        return ""

    monkeypatch.setattr(spice, "run", run)
    case = {"band": 13, "strength": 8, "vctrl": 1.27, "ratio": 28, "cells": stub_cells}
    tmp_path.joinpath("run").mkdir()
    skew.simulate("tt", case, {"stage": "warm", "reference": "0", "tc": "0", "start": "", "stop": 1e-9},
                  tmp_path / "run")
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("# retried: ") and "timestep too small" in lines[0]


def test_ramp_retry_is_logged_and_a_last_failure_raises(monkeypatch, capsys):
    def simulate(corner, case, run, folder):
        raise spice.SimulationError("Timestep too small")

    monkeypatch.setattr(skew, "simulate", simulate)
    with pytest.raises(spice.SimulationError):
        skew.settle("tt", {}, "unused")
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(skew.RAMPS) - 1
    assert all(line.startswith("# retried: settling run on a ") for line in lines)
    assert "5 ns ramp" in lines[0] and "20 ns ramp" in lines[0]


# DETECTOR PATHS ALONE


def test_mismatch_header_swaps_the_sections_and_sets_the_seed():
    text = detector_paths.mismatch_header("tt", 17)
    sections = re.findall(r"(?m)^\.lib \S+ (\S+)$", text)
    assert sections == ["mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch",
                        "hbt_typ_mismatch", "dio_tt"]
    assert text.splitlines()[-1] == ".option seed=17"


def test_seed_zero_is_the_corner_without_mismatch():
    text = detector_paths.mismatch_header("tt", 0)
    assert "_mismatch" not in text and "seed" not in text


def path_waves(ref_delays, fb_delays, vdd=1.2):
    """Linear edges: the clock crosses at the measured edge, each stage crosses its delay later."""
    time = np.linspace(0, 5e-9, 50001)
    waves = {"time": time}

    def ramp(at, low, high):
        return low + (high - low) * np.clip((time - at) / 20e-12 + 0.5, 0, 1)

    clock = detector_paths.MEASURED_CLOCK
    waves["clk_p"], waves["clk_n"] = ramp(clock, -0.1, 0.1), np.zeros_like(time)
    for path, (buffer, flop, converter) in (("ref", ref_delays), ("fb", fb_delays)):
        waves[f"ck_{path}_p"], waves[f"ck_{path}_n"] = ramp(clock + buffer, -0.1, 0.1), np.zeros_like(time)
        waves[f"q_{path}_p"], waves[f"q_{path}_n"] = ramp(clock + buffer + flop, -0.1, 0.1), np.zeros_like(time)
        waves[f"{path}_pfd"] = ramp(clock + buffer + flop + converter, 0, vdd)
    return waves


def test_path_delays_and_difference_known_answer():
    waves = path_waves((9e-12, 32e-12, 209e-12), (10e-12, 30e-12, 215e-12))
    found = detector_paths.delays(waves, 1.2)
    assert found["ref_converter"] == pytest.approx(209e-12, abs=0.05 * PS)
    assert found["fb_flop"] == pytest.approx(30e-12, abs=0.05 * PS)
    difference = detector_paths.differences(found)
    assert difference["buffer"] == pytest.approx(1 * PS, abs=0.05 * PS)
    assert difference["flop"] == pytest.approx(-2 * PS, abs=0.05 * PS)
    assert difference["total"] == pytest.approx(5 * PS, abs=0.1 * PS)


def test_swapped_paths_change_the_sign():
    forward = detector_paths.differences(detector_paths.delays(path_waves((9e-12, 32e-12, 209e-12),
                                                                         (9e-12, 32e-12, 215e-12)), 1.2))
    backward = detector_paths.differences(detector_paths.delays(path_waves((9e-12, 32e-12, 215e-12),
                                                                          (9e-12, 32e-12, 209e-12)), 1.2))
    assert forward["total"] == pytest.approx(6 * PS, abs=0.1 * PS)
    assert backward["total"] == pytest.approx(-6 * PS, abs=0.1 * PS)


def test_path_without_a_converter_edge_fails():
    waves = path_waves((9e-12, 32e-12, 209e-12), (9e-12, 32e-12, 215e-12))
    waves["fb_pfd"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasurementError, match="fb_converter"):
        detector_paths.delays(waves, 1.2)


def test_spread_known_answer():
    rows = [{"total": value * PS} for value in (-2.0, 0.0, 2.0, 4.0)]
    (mean, sigma), = detector_paths.spread(rows).values()
    assert mean == pytest.approx(1 * PS)
    assert sigma == pytest.approx(np.std([-2, 0, 2, 4], ddof=1) * PS)


@pytest.mark.parametrize("rows", [[], [{"total": 1e-12}], [{"total": 1e-12}, {"total": np.nan}]])
def test_spread_of_too_few_or_garbled_seeds_fails(rows):
    with pytest.raises(measure.MeasurementError):
        detector_paths.spread(rows)
