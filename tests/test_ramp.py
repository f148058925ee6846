import numpy as np
import pytest

from bench import measure, ring
from model import logic, loop, ramp

VCTRL = list(ramp.RAMP_VCTRL)
GAIN = 0.3          # relative frequency per volt
COOLING = 0.0005    # relative frequency lost per degree


def tuning(centres_ghz, cooling=COOLING):
    """Tables linear in VCTRL and temperature, so interpolation in both is exact."""
    by_temperature = {}
    for temp in (-40.0, 27.0, 125.0):
        rows = [[centre * (1 + GAIN * (v - 1.25)) * (1 - cooling * (temp - 27)) for v in VCTRL] for centre in centres_ghz]
        by_temperature[str(temp)] = rows
    return logic.Tuning(VCTRL, by_temperature)


BANDS = tuning([3.6 / (1 + 0.025 * band) for band in range(logic.BANDS)])


# CALIBRATION EDGES
def test_accepted_edges_follow_the_sar_read():
    # codes 10 to 19 read VCTRL above 1.05 V and up to 1.45 V
    assert ramp.accepted_edges(0.2) == pytest.approx((1.051, 1.45))
    assert ramp.accepted_edges(0.12) == pytest.approx((1.131, 1.37))


def test_accepted_edges_refuse_a_window_that_holds_nothing():
    with pytest.raises(loop.ModelError):
        ramp.accepted_edges(0.2, low=1.9, high=2.0)


# EDGE CASE
def test_edge_case_moves_a_calibration_at_125_c_to_the_low_edge():
    case = ramp.edge_case(BANDS, 28, 125.0, -40.0, 0.2, (1.051, 1.45))
    assert case["accepted"] and case["drift_v"] < 0 and case["edge_v"] == 1.051

    # the band's tables scaled to run at 2.8 GHz at 1.051 V and 125 C, then solved at -40 C
    keep = (1 - GAIN * 0.199) * (1 - COOLING * 98) / (1 + COOLING * 67)
    end = 1.25 + (keep - 1) / GAIN
    assert case["end_v"] == pytest.approx(end, abs=1e-6)
    assert case["margin_v"] == pytest.approx(end - logic.VCTRL_LIMITS[0], abs=1e-6)


def test_edge_case_moves_a_calibration_at_minus_40_c_to_the_high_edge():
    case = ramp.edge_case(BANDS, 28, -40.0, 125.0, 0.2, (1.051, 1.45))
    assert case["drift_v"] > 0 and case["edge_v"] == 1.45
    keep = (1 + GAIN * 0.2) * (1 + COOLING * 67) / (1 - COOLING * 98)
    end = 1.25 + (keep - 1) / GAIN
    assert case["end_v"] == pytest.approx(end, abs=1e-6)
    assert case["margin_v"] == pytest.approx(logic.VCTRL_LIMITS[1] - end, abs=1e-6)


def test_edge_case_gives_a_negative_margin_beyond_the_table():
    hotter = tuning([3.6 / (1 + 0.025 * band) for band in range(logic.BANDS)], cooling=0.002)
    case = ramp.edge_case(hotter, 28, 125.0, -40.0, 0.2, (1.051, 1.45))
    keep = (1 - GAIN * 0.199) * (1 - 0.002 * 98) / (1 + 0.002 * 67)
    end = 1.25 + (keep - 1) / GAIN
    assert end < VCTRL[0]
    assert case["end_v"] == pytest.approx(end, abs=1e-6)
    assert case["margin_v"] == pytest.approx(end - logic.VCTRL_LIMITS[0], abs=1e-6)


def test_edge_case_marks_a_failed_calibration():
    narrow = tuning([3.6 / (1 + 0.1 * band) for band in range(logic.BANDS)])
    cases = [ramp.edge_case(narrow, n, 125.0, -40.0, 0.01, (1.25, 1.289)) for n in range(24, 33)]
    failed = [case for case in cases if not case["accepted"]]
    assert failed and all(case["margin_v"] == -np.inf for case in failed)


# WORST CASE
def case(n, margin, accepted=True):
    return {"n": n, "accepted": accepted, "margin_v": margin}


def test_worst_case_takes_the_least_margin_in_either_order():
    assert ramp.worst_case([case(24, 0.30), case(32, 0.05)])["n"] == 32
    assert ramp.worst_case([case(24, 0.05), case(32, 0.30)])["n"] == 24
    assert ramp.worst_case([case(24, -0.1), case(28, 0.2), case(32, -0.3)])["n"] == 32


def test_worst_case_takes_a_failed_calibration_first():
    assert ramp.worst_case([case(24, -0.5), case(32, -np.inf, accepted=False)])["n"] == 32
    assert ramp.worst_case([case(24, -np.inf, accepted=False), case(32, -0.5)])["n"] == 24


@pytest.mark.parametrize("cases", [[], [case(24, float("nan"))], [case(24, None)], [{"n": 24, "accepted": True}]])
def test_worst_case_refuses_a_missing_margin(cases):
    with pytest.raises(loop.ModelError):
        ramp.worst_case(cases)


def test_a_failed_calibration_counts_every_cycle_of_the_ramp():
    found = ramp.run_ramp(BANDS, {"n": 28, "start_c": 125.0, "stop_c": -40.0, "accepted": False, "band": 3},
                          (6.5, 0.0, 0.0), None, None, (100.0, 100.0))
    assert found["cal_fail"] and found["unlocked"] == found["cycles"] == 1_650_000


# TABLES
def test_tables_reach_both_loss_limits_at_every_temperature():
    jobs = ramp.table_jobs(27, (-40, 27, 125))
    for temp in (-40, 27, 125):
        for band in (0, 31):
            points = {point for code, point, when, fitted in jobs if code == band and when == temp and fitted}
            assert min(points) <= logic.VCTRL_LIMITS[0] and max(points) >= logic.VCTRL_LIMITS[1]


def test_tables_fit_a_known_band_law():
    weights = np.array([0.04, 0.08, 0.15, 0.28, 0.45])
    period = [0.30 - 0.1 * (v - 1.25) for v in VCTRL]
    span = [0.25 + 0.02 * v for v in VCTRL]
    power = [1.1] * len(VCTRL)
    truth = ring.band_curves(weights, period, span, power)
    jobs = ramp.table_jobs(27, (27,))
    measured = [(band, point, temp, fitted, float(truth[band, VCTRL.index(point)])) for band, point, temp, fitted in jobs]
    tables, errors = ramp.fit_tables(measured, 27)
    assert tables[27] == pytest.approx(truth, rel=2e-3)
    assert errors[27] < 0.2


def test_tables_refuse_a_missing_end_point():
    jobs = [job for job in ramp.table_jobs(27, (27,)) if not (job[0] == 0 and job[1] == ramp.RAMP_VCTRL[-1])]
    measured = [(band, point, temp, fitted, 3.0 / (1 + 0.03 * band)) for band, point, temp, fitted in jobs]
    with pytest.raises(measure.MeasurementError):
        ramp.fit_tables(measured, 27)


# DETECTOR
def test_detector_interpolates_and_extends_the_end_slopes():
    table = {"offset_ps": [-150, -100, -50, 0, 50, 100, 150], "charge_fc": [-9, -6, -1, 0.5, 1.5, 6, 9]}
    detector = ramp.Detector(table)
    assert detector(25e-12) == pytest.approx(1.0e-15)
    assert detector(-25e-12) == pytest.approx(-0.25e-15)
    assert detector(200e-12) == pytest.approx(12e-15)


def test_detector_refuses_a_garbled_table():
    with pytest.raises(measure.MeasurementError):
        ramp.Detector({"offset_ps": [0, -50, 50, 100, 150], "charge_fc": [0, -1, 1, 2, 3]})
    with pytest.raises(measure.MeasurementError):
        ramp.Detector({"offset_ps": [-100, -50, 0, 50, 100], "charge_fc": [-2, -1, float("nan"), 1, 2]})


def test_tracked_realignment_passes_the_shift_and_keeps_the_largest_error():
    tracked = ramp.Tracked(loop.Realignment(0.2, 357e-12))
    assert tracked(5e-12) == pytest.approx(-1e-12)
    assert tracked(-8e-12) == pytest.approx(1.6e-12)
    tracked(2e-12)
    assert tracked.largest == pytest.approx(8e-12)


def test_steps_follow_the_fastest_band_against_its_guess():
    # band 0 is guessed at 5 GHz and band 31 at 1.84 GHz; band 31 runs 1.3 times faster
    assert ramp.steps_a_guess([0, 31], [5.5, 1.3 * 5 / (1 + 0.055 * 31)]) == (65, pytest.approx(1.3))
    assert ramp.steps_a_guess([31, 0], [1.3 * 5 / (1 + 0.055 * 31), 5.5]) == (65, pytest.approx(1.3))
    assert ramp.steps_a_guess([0], [4.0])[0] == 40
    with pytest.raises(measure.MeasurementError):
        ramp.steps_a_guess([0, 31], [5.0, float("nan")])
    with pytest.raises(measure.MeasurementError):
        ramp.steps_a_guess([0, 31], [5.0])
