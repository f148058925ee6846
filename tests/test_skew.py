import re

import numpy as np
import pytest

from bench import measure, skew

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

def test_secant_step_lands_on_a_straight_curve():
    rows = [(40 * PS, 0.2 * (40 - 24) * PS, 0.0), (30 * PS, 0.2 * (30 - 24) * PS, 0.0)]
    assert skew.next_position(rows, 0.5) == pytest.approx(24 * PS)


def test_first_step_uses_the_guessed_beta():
    assert skew.next_position([(30 * PS, 2 * PS, 0.0)], 0.2) == pytest.approx(20 * PS)


def test_close_point_steps_across_the_zero():
    assert skew.next_position([(24 * PS, 0.05 * PS, 0.0)], 0.2) == pytest.approx(24 * PS - skew.SIDE_STEP)
    assert skew.next_position([(24 * PS, -0.05 * PS, 0.0)], 0.2) == pytest.approx(24 * PS + skew.SIDE_STEP)


def test_search_on_a_kinked_curve_converges():
    rows = []
    position = 40 * PS
    for _ in range(skew.SEARCH_RUNS):
        rows.append(points([position])[0])
        if skew.converged(rows):
            break
        position = skew.next_position(rows, 0.2)
    assert skew.converged(rows)
    assert skew.null(rows)["stable"] == pytest.approx(STABLE, abs=0.2 * PS)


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

@pytest.fixture
def stub_cells(tmp_path):
    for name in skew.CELLS:
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a b\nr1 a b 1k\n.ends\n")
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


def test_only_band_switch_drains_are_released():
    state = ".ic v(x_ring.x2n4) = 2.11\n.ic v(x_ring.x0p1) = 2.08\n.ic v(ph0p) = 2.35\n.ic v(x_ring.erl) = 0.85\n"
    lines = skew.released(state).splitlines()
    assert lines == [".ic v(x_ring.x2n4) = 0", ".ic v(x_ring.x0p1) = 0", ".ic v(ph0p) = 2.35",
                     ".ic v(x_ring.erl) = 0.85"]
