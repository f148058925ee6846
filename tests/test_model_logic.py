import json

import numpy as np
import pytest

from bench import measure
from model import blocks, logic, loop
from model.bench import pe_big_window
from model.parameters import Parameters, phase_step

VCTRL = [0.7, 0.92, 1.14, 1.36, 1.58, 1.8]


def synthetic_table(scale=1.0):
    """Bands 4 % apart, 0.6 GHz/V, band 0 at 4.5 GHz on the centre."""
    rows = []
    for band in range(32):
        centre = scale * 4.5 / 1.04 ** band
        rows.append([round(centre + 0.6 * (vctrl - 1.25), 6) for vctrl in VCTRL])
    return rows


def synthetic_tuning():
    return logic.Tuning(VCTRL, {"-40": synthetic_table(1.05), "27": synthetic_table(), "125": synthetic_table(0.95)})


# BAND SEARCH
def test_search_picks_the_band_nearest_the_centre():
    tuning = synthetic_tuning()
    for n in (24, 28, 32):
        band, read, accepted = logic.band_search(tuning, n, 27.0, 0.14)
        distances = [abs(tuning.settled_vctrl(candidate, n * 1e8, 27.0) - 1.25) for candidate in range(32)]
        assert band in np.argsort(distances)[:2]
        assert accepted
    # 2.8 GHz: 4.5 / 1.04^band = 2.8 at band 12.1
    assert logic.band_search(tuning, 28, 27.0, 0.14)[0] == 12


def test_search_sets_cal_fail_out_of_range_and_follows_temperature():
    tuning = synthetic_tuning()
    assert not logic.band_search(tuning, 50, 27.0, 0.14)[2]
    assert not logic.band_search(tuning, 28, 27.0, 0.0)[2]
    assert logic.band_search(tuning, 28, -40.0, 0.14)[0] > logic.band_search(tuning, 28, 125.0, 0.14)[0]


def test_sar_read_steps_through_the_ladder():
    # the comparator decides high only with VCTRL above the tap
    assert logic.sar_code(0.60) == 0
    assert logic.sar_code(1.25) == 14
    assert logic.sar_code(1.2501) == 15
    assert logic.sar_code(1.2899) == 15
    assert logic.sar_code(1.2901) == 16
    assert logic.sar_code(2.0) == 31
    assert logic.sar_read(1.2899) == 1.25
    assert logic.sar_read(0.60) == 0.65


def test_ladder_window_and_limits():
    assert logic.CENTRE == 1.25
    assert logic.TAPS[0] == 0.65 and logic.TAPS[31] == 1.89
    assert logic.window_codes(0.2) == (10, 19)
    assert logic.window_codes(0.14) == (12, 18)
    assert logic.VCTRL_LIMITS == (0.69, 1.81)
    assert logic.centre_distance(14) == logic.centre_distance(15) == 1
    assert logic.centre_distance(12) == 5 and logic.centre_distance(18) == 7
    with pytest.raises(loop.ModelError):
        logic.tap_v(32)


def search_on(codes, window_v=0.2):
    """The search on SAR codes given per band, and the bands it read in order."""
    reads = []

    def read(band):
        reads.append(band)
        return codes[band]

    return logic.band_search(None, 28, 27.0, window_v, read=read), reads


def test_search_follows_the_sequencer_step_by_step():
    # band 12 reads 14 (too fast), band 13 reads 17: the binary search keeps 12, then 13 is further
    codes = [max(0, min(31, 14 + 3 * (band - 12))) for band in range(32)]
    (band, read, accepted), reads = search_on(codes)
    assert reads == [16, 8, 12, 14, 13, 12]
    assert (band, read, accepted) == (12, logic.TAPS[14], True)

    # a neighbour that reads as near as the last band does not replace it
    codes[12] = 13
    codes[13] = 16
    (band, _, _), _ = search_on(codes)
    assert band == 13
    codes[12] = 14
    codes[13] = 15
    (band, _, _), _ = search_on(codes)
    assert band == 13
    codes[13] = 16
    codes[12] = 13
    (band, _, _), reads = search_on(codes)
    assert band == 13 and reads[-1] == 12


def test_search_ends_and_window():
    (band, _, accepted), reads = search_on([3] * 32)
    assert band == 31 and reads == [16, 24, 28, 30, 31] and not accepted
    # band 0 reads no nearer than band 1, so band 1 stays
    (band, _, accepted), reads = search_on([29] * 32)
    assert band == 1 and reads == [16, 8, 4, 2, 1, 0] and not accepted
    (band, _, accepted), reads = search_on([29] + [30] * 31)
    assert band == 0 and not accepted
    codes = [9 if band < 20 else 19 for band in range(32)]
    (band, read, accepted), reads = search_on(codes)
    assert reads == [16, 24, 20, 18, 19, 20]
    assert band == 20 and read == logic.TAPS[19] and accepted
    codes = [9 if band < 20 else 20 for band in range(32)]
    (band, read, accepted), _ = search_on(codes)
    assert band == 19 and read == logic.TAPS[9] and not accepted


def test_tuning_table_of_the_wrong_shape_fails():
    with pytest.raises(loop.ModelError):
        logic.Tuning(VCTRL, {"27": synthetic_table()[:31]})
    with pytest.raises(loop.ModelError):
        logic.Tuning(VCTRL[::-1], {"27": synthetic_table()})


# TRIM
def test_trim_fit_recovers_a_known_law():
    targets = []
    for n in range(24, 33):
        for band in (20 - n // 2, 23 - n // 2):
            wanted = 8 + 0.25 * band - 0.5 * (n - 28)
            targets.append((band, n, [abs(code - wanted) for code in range(16)]))
    a, b, c = logic.fit_trim(targets)
    for band, n, costs in targets:
        assert costs[logic.trim_code((a, b, c), band, n)] <= 0.5
    assert b > 0 and c < 0
    assert (8 * a) % 1 == 0 and (32 * b) % 1 == 0 and (32 * c) % 1 == 0
    assert logic.trim_code((20, 0, 0), 3, 28) == 15
    assert logic.trim_code((-3, 0, 0), 3, 28) == 5


# LOCK DETECTION
def test_lock_after_256_clear_cycles_and_loss_on_four_in_64():
    detector = logic.LockDetector()
    states = [detector.update(False, 1.25) for _ in range(256)]
    assert not states[254] and states[255]
    for index in range(3):
        assert detector.update(True, 1.25)
        for _ in range(10):
            detector.update(False, 1.25)
    assert not detector.update(True, 1.25)


def test_lock_lost_after_64_cycles_outside_the_limits():
    detector = logic.LockDetector()
    for _ in range(256):
        detector.update(False, 1.25)
    assert all(detector.update(False, 1.81) for _ in range(100))
    states = [detector.update(False, 1.82) for _ in range(64)]
    assert states[62] and not states[63]
    assert detector.excursions == 1
    low = logic.LockDetector(locked=True)
    assert all(low.update(False, 0.70) for _ in range(100))
    states = [low.update(False, 0.69) for _ in range(64)]
    assert states[62] and not states[63]


# DETECTOR WINDOW
def test_pe_big_window_midway_on_each_side():
    offsets = [-200, -150, -100, -50, 0, 50, 100, 150, 200]
    flags = [1, 1, 0, 0, 0, 0, 0, 1, 1]
    assert pe_big_window(offsets, flags) == [125.0, 125.0]
    assert pe_big_window(offsets, [1, 0, 0, 0, 0, 0, 1, 1, 1]) == [175.0, 75.0]
    with pytest.raises(measure.MeasurementError):
        pe_big_window(offsets, [0] * 9)
    assert pe_big_window(offsets, [0] * 9, beyond_sweep=True) == [200, 200]
    assert pe_big_window(offsets, [0, 0, 0, 0, 0, 0, 0, 1, 1], beyond_sweep=True) == [200, 125.0]
    with pytest.raises(measure.MeasurementError):
        pe_big_window(offsets, [None] * 9, beyond_sweep=True)


# EDGE SHIFTS
def test_train_shifts_recover_steps_on_a_creeping_ring():
    period = 357e-12
    count = np.arange(200)
    edges = 1.5e-9 + count * period * (1 + 3e-4 * (1 - np.exp(-count / 80)))
    events = [1.5e-9 + (8 + 6 * index) * period + 20e-12 for index in range(5)]
    steps = [2e-12, -1e-12, 3e-12, -4e-12, 0.5e-12]
    moved = edges.copy()
    for event, step in zip(events, steps):
        moved[edges > event + 1e-12] += step
    positions, shifts = blocks.train_shifts(moved, events, period)
    assert shifts == pytest.approx(steps, abs=0.05e-12)
    assert positions[0] == pytest.approx(20e-12, abs=1e-12)


# FITTED PARAMETERS
def fitted():
    curve = {"beta": 0.2, "stable_ps": 24.5, "hold_early_ps": 16.6, "hold_late_ps": 17.1, "period_ps": 357.0,
             "position_ps": list(np.linspace(0, 357, 16, endpoint=False)),
             "shift_ps": list(17 * np.sin(2 * np.pi * (np.linspace(0, 357, 16, endpoint=False) - 24.5) / 357))}
    return {
        "corner": "tt", "temperature_c": 27.0, "vctrl_v": VCTRL,
        "band_ghz_by_temp": {"-40": synthetic_table(1.05), "27": synthetic_table(), "125": synthetic_table(0.95)},
        "beta_by_code": [0.0] + [0.03 * code for code in range(1, 16)],
        "beta_ratio_by_n": {"24": 0.85, "28": 1.0, "32": 1.05},
        "realignment_curves": {"8": curve}, "window_v": [1.11, 1.39],
        "detector": {"offset_ps": [-200, -100, -50, 0, 50, 100, 200], "charge_fc": [-8, -4, -2, 0, 2, 4, 8],
                     "gain_c_per_s": 40e-6, "pe_big_window_ps": [125, 125]},
    }


def test_parameters_interpolate_beta_in_n():
    parameters = Parameters(fitted())
    assert parameters.beta(8, 28) == pytest.approx(0.24)
    assert parameters.beta(8, 24) == pytest.approx(0.24 * 0.85)
    assert parameters.beta(8, 26) == pytest.approx(0.24 * 0.925)
    assert parameters.detector(75e-12) == pytest.approx(3e-15)
    assert parameters.detector(-300e-12) == pytest.approx(-12e-15)


def test_phase_step_with_and_without_realignment():
    data = fitted()
    band = 12
    vctrl = Parameters(data).lock_point(band, 28)[0]
    realigned = phase_step(data, 28, band, 8, vctrl, 5.0, 20)
    pumped = phase_step(data, 28, band, 8, vctrl, 5.0, 20, realign=False)
    assert realigned[1] == pytest.approx(5 * (1 - 0.24), abs=0.5)
    assert abs(realigned[-1]) < 0.2
    assert 4.0 < pumped[1] < 5.0
    assert phase_step(data, 28, band, 8, vctrl, 40.0, 2)[1] < 30


def test_missing_or_garbled_parameters_fail(tmp_path):
    data = fitted()
    del data["beta_by_code"]
    with pytest.raises(loop.ModelError):
        Parameters(data)
    data = fitted()
    data["beta_by_code"] = data["beta_by_code"][:15]
    with pytest.raises(loop.ModelError):
        Parameters(data)
    data = fitted()
    data["detector"]["gain_c_per_s"] = -40e-6
    with pytest.raises(loop.ModelError):
        Parameters(data)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(fitted())[:-40])
    with pytest.raises(loop.ModelError):
        Parameters.load(path)
    with pytest.raises(loop.ModelError):
        Parameters.load(tmp_path / "missing.json")


# TEMPERATURE RAMP
def ramp_case(data, n=28, rate=2e5):
    parameters = Parameters(data)
    return logic.ramp(parameters.tuning, n, -40.0, 125.0, parameters.window_v, (8, 0, 0),
                      lambda code: parameters.realignment(code, n), parameters.detector, parameters.pe_big_ps,
                      rate=rate)


def test_ramp_holds_lock_when_the_band_covers_the_drift():
    found = ramp_case(fitted())
    assert found["cycles"] == 82500
    assert not found["cal_fail"] and found["unlocked"] == 0 and found["band_changes"] == 0


def test_ramp_loses_lock_when_the_drift_leaves_the_limits():
    data = fitted()
    data["band_ghz_by_temp"]["125"] = synthetic_table(0.80)
    found = ramp_case(data)
    assert found["unlocked"] > 0 and found["band_changes"] >= 1


def test_ramp_counts_every_cycle_after_cal_fail():
    found = ramp_case(fitted(), n=50)
    assert found["cal_fail"] and found["unlocked"] == found["cycles"]



# REALIGNMENT SWEEPS
def kinked(position, stable=20e-12, before=0.18, after=0.22):
    position = np.asarray(position)
    return np.where(position < stable, before, after) * (position - stable)


def test_sweep_with_one_stable_point_gives_both_slopes():
    position = np.arange(8, 33, 2.0) * 1e-12
    found = blocks.sweep_slopes(position[::-1], kinked(position)[::-1])
    assert found["before"] == pytest.approx(0.18, rel=1e-6)
    assert found["after"] == pytest.approx(0.22, rel=1e-6)
    assert found["beta"] == pytest.approx(0.20, rel=1e-6)
    assert found["stable"] == pytest.approx(20e-12, abs=0.01e-12)


def test_sweep_with_two_stable_points_or_none_fails_with_its_data():
    position = np.arange(8, 33, 2.0) * 1e-12
    shift = kinked(position)
    twice = shift.copy()
    twice[9] = -0.1e-12
    with pytest.raises(measure.MeasurementError, match=r"2 stable and 1 unstable.*26.00 ps: -0.100 ps"):
        blocks.sweep_slopes(position, twice)
    with pytest.raises(measure.MeasurementError, match="0 stable and 0 unstable"):
        blocks.sweep_slopes(position, shift + 10e-12)
    with pytest.raises(measure.MeasurementError, match="0 stable and 1 unstable"):
        blocks.sweep_slopes(position, -shift)



def test_a_wiggle_next_to_the_null_is_set_aside():
    position = np.array([3.2, 4.6, 7.9, 11.2, 11.7, 12.5, 13.5, 14.4, 17.5, 21.2, 23.7, 27.7]) * 1e-12
    shift = np.array([-1.76, -1.31, -0.58, -0.02, 0.05, -0.05, 0.17, 0.33, 0.53, 0.52, 0.75, 0.70]) * 1e-12
    found = blocks.sweep_slopes(position, shift)
    assert 11.19e-12 <= found["stable"] <= 13.5e-12
    assert found["before"] == pytest.approx(0.21, abs=0.02)
    assert found["after"] == pytest.approx(0.056, abs=0.01)

    # a second crossing more than 2.5 ps away, or one that reaches past 0.1 ps, is no wiggle
    far = shift.copy()
    far[[5, 7]] = (0.05e-12, -0.05e-12)
    with pytest.raises(measure.MeasurementError, match="2 stable and 1 unstable"):
        blocks.sweep_slopes(position, far)
    deep = shift.copy()
    deep[5] = -0.3e-12
    with pytest.raises(measure.MeasurementError, match="2 stable and 1 unstable"):
        blocks.sweep_slopes(position, deep)

def test_sweep_with_garbled_input_fails():
    position = np.arange(8, 33, 2.0) * 1e-12
    shift = kinked(position)
    with pytest.raises(measure.MeasurementError):
        blocks.sweep_slopes(position[:-1], shift)
    garbled = shift.copy()
    garbled[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        blocks.sweep_slopes(position, garbled)
    with pytest.raises(measure.MeasurementError, match="two samples on each side"):
        blocks.sweep_slopes(position, kinked(position, stable=9e-12))


def test_whole_period_curve_without_a_stable_point_fails_with_its_data():
    period = 357e-12
    position = np.arange(12) * period / 12
    shift = 17e-12 * np.sin(2 * np.pi * (position - 24e-12) / period)
    assert blocks.whole_period(position, shift, period)["stable"] == pytest.approx(24e-12, abs=2e-12)
    with pytest.raises(measure.MeasurementError, match=r"0 stable points.*29.75 ps"):
        blocks.whole_period(position, shift - 30e-12, period)


def test_positions_across_the_crossing_do_not_wrap():
    period = 357e-12
    edges = 1.5e-9 + np.arange(120) * period
    offsets = [-4e-12, 2e-12, -2e-12, 4e-12]
    events = [edges[8 + 6 * index] + offset for index, offset in enumerate(offsets)]
    positions, shifts = blocks.train_shifts(edges, events, period, offsets)
    assert positions == pytest.approx(offsets, abs=1e-15)
    wrapped, _ = blocks.train_shifts(edges, events, period)
    assert wrapped[0] == pytest.approx(period - 4e-12, abs=1e-15)


def test_pulses_keep_their_spacing_whatever_their_offset():
    clock = {"last": 5e-9, "period": 357e-12}
    offsets = blocks.interleaved([index * 357e-12 / 12 for index in range(12)])
    times = np.array(blocks.placed(clock, 7, offsets))
    assert np.diff(times).min() > 6 * 357e-12
    assert np.diff(times).max() < 8 * 357e-12
    residue = np.mod(times - clock["last"] - offsets + clock["period"] / 2, clock["period"]) - clock["period"] / 2
    assert residue == pytest.approx(0, abs=1e-15)
    moved = np.array(blocks.placed(clock, 7, offsets, moves=[1e-12] * 12))
    assert moved - times == pytest.approx(np.arange(12) * 1e-12, abs=1e-15)


def test_recorded_pulse_must_be_one_clean_pulse():
    time = np.linspace(-150e-12, 400e-12, 111)
    rl_n = np.full(time.size, 1.67)
    rl_p = 1.37 + 0.5 * np.exp(-(time / 20e-12) ** 2)
    assert blocks.checked_shape({"time": time, "rl_p": rl_p, "rl_n": rl_n})
    start_up = rl_p.copy()
    start_up[:40] = np.linspace(0.29, 1.37, 40)
    with pytest.raises(measure.MeasurementError, match="not one clean pulse"):
        blocks.checked_shape({"time": time, "rl_p": start_up, "rl_n": rl_n})
    second = rl_p + 0.5 * np.exp(-((time - 250e-12) / 20e-12) ** 2)
    with pytest.raises(measure.MeasurementError, match="2 rises"):
        blocks.checked_shape({"time": time, "rl_p": second, "rl_n": rl_n})


def test_predicted_crossings_follow_the_creep_of_the_period():
    period = 357e-12
    clock = {"last": 6e-9, "period": period}
    plain = blocks.predicted_crossings(clock, 20e-9)
    assert np.diff(plain) == pytest.approx(period, abs=1e-18)
    assert plain[0] < blocks.SETTLE + period and plain[-1] > 20e-9
    creeping = dict(clock, creep_time=[5e-9, 10e-9, 30e-9], creep_period=[357.0e-12, 357.2e-12, 357.4e-12])
    found = blocks.predicted_crossings(creeping, 20e-9)
    late = found[found > 6e-9]
    assert late[1] - late[0] == pytest.approx(period, rel=1e-9)
    steps = np.diff(found[found > 11e-9])
    assert steps.min() > period * 357.2 / 357.04 and steps.max() < period * 357.32 / 357.04


def test_sweep_with_two_pulses_close_together_still_gives_slopes():
    position = np.array([8.77, 12.47, 13.91, 14.81, 17.18, 22.39, 22.42]) * 1e-12
    shift = kinked(position, stable=17.6e-12, before=0.2, after=0.14)
    shift[-1] += 0.03e-12
    found = blocks.sweep_slopes(position, shift)
    assert found["before"] == pytest.approx(0.2, rel=0.01)
    assert found["after"] == pytest.approx(0.14, rel=0.05)
    assert found["stable"] == pytest.approx(17.6e-12, abs=0.1e-12)


def test_trim_code_held_to_the_used_codes():
    assert logic.trim_code((0, 0, 0), 10, 28) == 5
    assert logic.trim_code((6, 0, 0), 10, 28) == 6
    assert logic.trim_code((20, 0, 0), 10, 28) == 15


def test_tuning_points_are_read_over_eight_edges_at_the_slowest_rate():
    assert blocks.read_stop(0) == pytest.approx(2.2e-9)
    assert blocks.read_stop(12) == pytest.approx(1.0e-9 + 8 / (1.4e9 * 5 / 1.66))
    assert blocks.read_stop(31) == pytest.approx(3.2e-9)


# ANALOG TOP
def controls(**changes):
    values = {"bias_en": 1, "mon_en": 1, "preset": 0, "cp_en": 1, "band": 12, "rs": 0, "code": 15, "p": 1, "s": 0}
    values.update(changes)
    return values


def test_top_preset_needs_the_monitor():
    top = logic.AnalogTop(Parameters(fitted()))
    top.step(controls(preset=1))
    assert top.vctrl == top.c1 == 1.25
    top.step(controls(preset=1, mon_en=0))
    assert top.vctrl == 0.0
    assert top.step(controls(bias_en=0)) == (False, False) and top.feedback_period() is None


def test_top_ring_error_and_pump_sign():
    parameters = Parameters(fitted())
    top = logic.AnalogTop(parameters)
    top.step(controls(preset=1, band=13, cp_en=0))
    slow = parameters.tuning.extended(13, 1.25, 27.0)
    assert top.frequency == pytest.approx(slow)
    assert top.error == pytest.approx(28 / slow - 10e-9)
    assert top.feedback_period() == pytest.approx(28 / slow)
    late = top.error
    top.step(controls(band=13))
    assert top.pe_big
    assert top.vctrl > 1.25
    assert top.c1 > 1.25

    fast = logic.AnalogTop(parameters)
    fast.step(controls(preset=1, band=11, cp_en=0))
    fast.step(controls(band=11))
    assert fast.error < 0 < late and fast.vctrl < 1.25


def test_top_realignment_removes_beta_of_the_error():
    parameters = Parameters(fitted())
    top = logic.AnalogTop(parameters)
    top.step(controls(preset=1, band=12, cp_en=0))
    top.error = 5e-12
    ring = top.error
    top.step(controls(preset=1, band=12, cp_en=0, rs=8))
    drift = 28 / parameters.tuning.extended(12, 1.25, 27.0) - 10e-9
    assert top.error - drift == pytest.approx(ring * (1 - parameters.beta(8, 28)), rel=1e-6)


def test_top_detector_slips_a_cycle():
    top = logic.AnalogTop(Parameters(fitted()))
    top.step(controls(preset=1, band=0, cp_en=0))
    for _ in range(20):
        top.step(controls(preset=1, band=0, cp_en=0))
        assert -10e-9 < top.error < 0


def test_top_without_reference_pumps_down_at_full_current():
    parameters = Parameters(fitted())
    top = logic.AnalogTop(parameters)
    top.step(controls(preset=1))
    top.step(controls(), reference=False)
    assert not top.pe_big
    charge = top.vctrl * loop.C2 + top.c1 * loop.C1
    assert charge == pytest.approx(1.25 * (loop.C1 + loop.C2) - parameters.gain * 10e-9, rel=1e-12)
    assert top.vctrl < top.c1 < 1.25
    for _ in range(400):
        top.step(controls(), reference=False)
    assert top.vctrl == logic.PUMP_RANGE_V[0]


def test_top_monitor_sees_the_old_tap_while_settling():
    top = logic.AnalogTop(Parameters(fitted()))
    for _ in range(30):
        top.step(controls(preset=1, code=0))
    decisions = [top.step(controls(preset=1, code=31))[0] for _ in range(25)]
    settle = logic.MONITOR_SETTLE_CYCLES
    assert decisions == [True] * settle + [False] * (25 - settle)
    assert top.step(controls(preset=1, code=14))[0] is False
    assert not top.step(controls(preset=1, mon_en=0, code=0))[0]


def test_top_follows_run_cycles_in_service():
    parameters = Parameters(fitted())
    band, n, code = 12, 28, 8
    vctrl = parameters.lock_point(band, n)[0] + 0.01
    correct = parameters.realignment(code, n)
    _, _, (error, state_v, state_c, _) = logic.run_cycles(
        parameters.tuning, band, n, correct, parameters.detector, parameters.pe_big_ps, [27.0] * 300, vctrl, 30e-12)
    top = logic.AnalogTop(parameters)
    top.vctrl = top.c1 = vctrl
    top.error = 30e-12
    for _ in range(300):
        top.step(controls(band=band, rs=code))
    assert top.vctrl == pytest.approx(state_v, abs=1e-9)
    assert top.c1 == pytest.approx(state_c, abs=1e-9)
    assert top.error == pytest.approx(error, abs=1e-15)
    assert abs(vctrl - state_v) > 1e-3


def test_top_search_reads_agree_with_the_settled_model():
    """576 cycles of preset and run leave every band's VCTRL on the model's settled value."""
    parameters = Parameters(fitted())
    top = logic.AnalogTop(parameters)
    for n in (24, 28, 32):
        p_code, s_code = divmod(n, 4)

        def read(band):
            for cycle in range(logic.PRESET_CYCLES + logic.RUN_CYCLES):
                top.step(controls(band=band, preset=int(cycle < logic.PRESET_CYCLES), p=p_code - 6, s=s_code))
            return logic.sar_code(top.vctrl)

        assert logic.band_search(None, n, 27.0, parameters.window_v, read=read) == parameters.search(n)
