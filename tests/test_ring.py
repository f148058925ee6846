import numpy as np
import pytest

from bench import measure, ring

PERIOD = 357.0
STABLE = 95.0
HOLD = 13.0


def curve(count=16, stable=STABLE, hold=HOLD, start=3.0):
    position = start + np.arange(count) * PERIOD / count
    shift = hold * np.sin(2 * np.pi * (position - stable) / PERIOD)
    return position, shift


# STABLE POINT AND BETA

def test_stable_point_and_beta_of_a_known_curve():
    found = ring.realignment(*curve(), PERIOD)
    assert found["stable"] == pytest.approx(STABLE, abs=0.5)
    assert found["beta"] == pytest.approx(2 * np.pi * HOLD / PERIOD, rel=0.02)
    assert found["hold_late"] == pytest.approx(HOLD, rel=0.03)
    assert found["hold_early"] == pytest.approx(HOLD, rel=0.03)
    assert found["unstable"] == [pytest.approx(STABLE + PERIOD / 2, abs=0.5)]


def test_order_of_the_samples_does_not_matter():
    position, shift = curve()
    reverse = ring.realignment(position[::-1], shift[::-1], PERIOD)
    shuffled = np.random.default_rng(7).permutation(position.size)
    mixed = ring.realignment(position[shuffled], shift[shuffled], PERIOD)
    assert reverse["stable"] == pytest.approx(STABLE, abs=0.5)
    assert mixed["beta"] == pytest.approx(reverse["beta"])


def test_positions_beyond_a_period_wrap():
    position, shift = curve()
    found = ring.realignment(position - PERIOD, shift, PERIOD)
    assert found["stable"] == pytest.approx(STABLE, abs=0.5)


def test_inverted_injection_moves_the_stable_point_half_a_period():
    position, shift = curve()
    found = ring.realignment(position, -shift, PERIOD)
    assert found["stable"] == pytest.approx(STABLE + PERIOD / 2, abs=0.5)
    assert found["beta"] == pytest.approx(2 * np.pi * HOLD / PERIOD, rel=0.02)


def test_two_stable_points_a_period_fail():
    position = np.arange(16) * PERIOD / 16
    shift = HOLD * np.sin(4 * np.pi * position / PERIOD)
    with pytest.raises(measure.MeasurementError, match="2 stable points"):
        ring.realignment(position, shift, PERIOD)


def test_a_curve_without_a_sign_change_fails():
    position, shift = curve()
    with pytest.raises(measure.MeasurementError, match="0 stable points"):
        ring.realignment(position, np.abs(shift) + 1, PERIOD)


def test_garbled_curves_fail():
    position, shift = curve()
    broken = shift.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        ring.realignment(position, broken, PERIOD)
    with pytest.raises(measure.MeasurementError):
        ring.realignment(position, shift[:-1], PERIOD)
    with pytest.raises(measure.MeasurementError):
        ring.realignment(position[:5], shift[:5], PERIOD)
    with pytest.raises(measure.MeasurementError, match="gap"):
        ring.realignment(position[:10], shift[:10], PERIOD)
    with pytest.raises(measure.MeasurementError):
        ring.realignment(position, shift, 0.0)


# PULSE CENTRE AND EDGE SHIFT

def test_pulse_centre_is_the_midpoint_of_the_differential_crossings():
    time = np.arange(0, 2e-9, 1e-12)
    high = (time > 0.9e-9) & (time < 1.0e-9)
    rl_p = np.where(high, 1.7, 1.4) + 0.001 * np.sin(time / 1e-10)
    rl_n = np.where(high, 1.5, 1.7)
    assert ring.pulse_centre(time, rl_p, rl_n) == pytest.approx(0.95e-9, abs=1.5e-12)
    with pytest.raises(measure.MeasurementError):
        ring.pulse_centre(time, rl_n, rl_n + 0.1)
    with pytest.raises(measure.MeasurementError):
        ring.pulse_centre(time, rl_p, rl_n, after=1.5e-9)


def test_edge_shift_sign_and_size():
    free = np.arange(20) * 357e-12
    later = free + np.where(free > 1e-9, 4e-12, 0.0)
    assert ring.edge_shift(free, later, 2e-9) == pytest.approx(4e-12)
    assert ring.edge_shift(free, free - 3e-12, 2e-9) == pytest.approx(-3e-12)
    with pytest.raises(measure.MeasurementError):
        ring.edge_shift(free, later, 6.5e-9)


# LOCAL SLOPES

def kinked(start=11.0, stop=31.0, step=2.0, stable=20.0, before=0.3, after=0.1):
    position = np.arange(start, stop + step / 2, step)
    shift = np.where(position < stable, before, after) * (position - stable)
    return position, shift


def test_slopes_either_side_of_a_kink():
    found = ring.local_slopes(*kinked())
    assert found["stable"] == pytest.approx(20.0, abs=0.01)
    assert found["before"] == pytest.approx(0.3, rel=0.01)
    assert found["after"] == pytest.approx(0.1, rel=0.01)
    assert found["beta"] == pytest.approx(0.2, rel=0.01)


def test_slopes_do_not_depend_on_the_order_of_the_samples():
    position, shift = kinked()
    reverse = ring.local_slopes(position[::-1], shift[::-1])
    shuffled = np.random.default_rng(3).permutation(position.size)
    mixed = ring.local_slopes(position[shuffled], shift[shuffled])
    assert reverse["before"] == pytest.approx(0.3, rel=0.01)
    assert mixed["after"] == pytest.approx(0.1, rel=0.01)
    assert mixed["stable"] == pytest.approx(reverse["stable"])


def test_an_unstable_zero_fails():
    position, shift = kinked()
    with pytest.raises(measure.MeasurementError, match="0 stable"):
        ring.local_slopes(position, -shift)


def test_garbled_sweeps_fail():
    position, shift = kinked()
    broken = shift.copy()
    broken[2] = np.inf
    with pytest.raises(measure.MeasurementError):
        ring.local_slopes(position, broken)
    with pytest.raises(measure.MeasurementError):
        ring.local_slopes(position, shift[1:])
    with pytest.raises(measure.MeasurementError):
        ring.local_slopes(position[:4], shift[:4])
    with pytest.raises(measure.MeasurementError, match="repeat"):
        ring.local_slopes(np.append(position, position[0]), np.append(shift, shift[0]))
    with pytest.raises(measure.MeasurementError, match="each side"):
        ring.local_slopes(position[4:], shift[4:])


# BAND WEIGHTS

WEIGHTS = np.array([1, 2, 4, 8, 16]) / 31
POWER = 1.14
POINTS = (0.8, 0.95, 1.1, 1.25, 1.4, 1.55, 1.7)


def fastest_period(vctrl):
    return 1 / (4.4 + 1.6 * (vctrl - 1.25))


def added_period(vctrl):
    return 1 / (1.7 + 0.6 * (vctrl - 1.25)) - fastest_period(vctrl)


def synthetic(weights=WEIGHTS, power=POWER, bands=(0, 31) + ring.FIT_BANDS, points=(1.1, 1.25, 1.4)):
    samples = []
    for band in bands:
        for vctrl in points:
            share = (ring.bits(band) @ weights) ** power
            samples.append((band, vctrl, 1 / (fastest_period(vctrl) + added_period(vctrl) * share)))
    return samples


def test_weights_and_power_of_a_binary_bank():
    weights, power = ring.fit_weights(synthetic())
    assert weights == pytest.approx(WEIGHTS, abs=1e-3)
    assert power == pytest.approx(POWER, abs=0.003)
    _, power = ring.fit_weights(synthetic(power=1.0))
    assert power == pytest.approx(1.0, abs=0.003)


def test_weights_follow_a_swapped_pair():
    weights, _ = ring.fit_weights(synthetic(WEIGHTS[[0, 1, 2, 4, 3]]))
    assert weights[3] == pytest.approx(16 / 31, abs=1e-3)
    assert weights[4] == pytest.approx(8 / 31, abs=1e-3)


def test_power_at_each_point_and_between():
    samples = synthetic(bands=(0, 31, 12), points=(0.8, 1.25, 1.7))
    powers = ring.fit_powers(samples, WEIGHTS, POINTS)
    assert powers == pytest.approx([POWER] * len(POINTS), abs=0.003)
    with pytest.raises(measure.MeasurementError, match="fixed only"):
        ring.fit_powers(synthetic(bands=(0, 31, 12)), WEIGHTS, POINTS)


def test_fitted_curves_reproduce_a_band_kept_out_of_the_fit():
    weights, power = ring.fit_weights(synthetic())
    points = np.array(POINTS)
    table = ring.band_curves(weights, fastest_period(points), added_period(points), [power] * len(POINTS))
    assert table.shape == (32, len(POINTS))
    expected = 1 / (fastest_period(1.25) + added_period(1.25) * (21 / 31) ** POWER)
    assert table[21, 3] == pytest.approx(expected, rel=1e-3)
    assert table[0, 0] == pytest.approx(4.4 - 0.72)
    assert table[31, 6] == pytest.approx(1.7 + 0.27)
    assert np.all(np.diff(table[:, 3]) < 0)


def test_band_table_from_the_window_ends_reproduces_every_band(monkeypatch, tmp_path):
    runs = []

    def tuning_point(corner, band, vctrl, folder, temp=None):
        runs.append((band, vctrl, temp))
        scale = 1 - 0.002 * ((temp if temp is not None else 27) - 27)
        share = (ring.bits(band) @ WEIGHTS) ** POWER
        return scale / (fastest_period(vctrl) + added_period(vctrl) * share)

    monkeypatch.setattr(ring, "tuning_point", tuning_point)
    table = ring.band_table("tt", tmp_path, workers=1)
    assert len(runs) == len(set(runs)) == 64
    assert {vctrl for band, vctrl, temp in runs if band in ring.FIT_BANDS and temp is None} == set(ring.WINDOW_POINTS)
    points = np.array(ring.TABLE_VCTRL)
    for temp in (-40, 27, 125):
        shares = np.array([ring.bits(band) @ WEIGHTS for band in range(32)])[:, None] ** POWER
        expected = (1 - 0.002 * (temp - 27)) / (fastest_period(points)[None, :] + added_period(points)[None, :] * shares)
        assert np.array(table["band_ghz_by_temp"][str(temp)]) == pytest.approx(expected, rel=1e-3)
    assert table["fit_error_pct"] < 0.1 and table["temp_fit_error_pct"] < 0.1


def test_missing_or_garbled_bands_fail():
    samples = synthetic()
    with pytest.raises(measure.MeasurementError, match="single-bit"):
        ring.fit_weights([sample for sample in samples if sample[0] != 8])
    with pytest.raises(measure.MeasurementError, match="band 0 and band 31"):
        ring.fit_weights([sample for sample in samples if sample[0] != 31])
    broken = list(samples)
    broken[4] = (broken[4][0], broken[4][1], float("nan"))
    with pytest.raises(measure.MeasurementError, match="not a number"):
        ring.fit_weights(broken)
    with pytest.raises(measure.MeasurementError, match="outside"):
        ring.fit_weights(samples + [(32, 1.25, 2.0)])
    with pytest.raises(measure.MeasurementError, match="triples"):
        ring.fit_weights([sample[:2] for sample in samples])
    reversed_ends = [(31 - band if band in (0, 31) else band, vctrl, ghz) for band, vctrl, ghz in samples]
    with pytest.raises(measure.MeasurementError, match="not slower"):
        ring.fit_weights(reversed_ends)
    with pytest.raises(measure.MeasurementError, match="between bands 0 and 31"):
        ring.fit_weights(samples + [(5, 1.25, 10.0)])
    with pytest.raises(measure.MeasurementError):
        ring.band_curves(WEIGHTS[:4], [0.2], [0.3], [1.0])


# WINDOW AND OVERLAP

def linear_table(step_ghz=0.06, gain=0.6):
    """Band c runs at 4.0 - step c GHz at 1.25 V and gains gain GHz/V, so each band step is step / gain V."""
    points = np.array(POINTS)
    return points, np.array([4.0 - step_ghz * band + gain * (points - 1.25) for band in range(32)])


def test_parabola_through_the_nearest_points():
    points = np.array(POINTS)
    value, slope = ring.local_quadratic(points, 2 * points ** 2 - points, 1.3)
    assert value == pytest.approx(2 * 1.69 - 1.3)
    assert slope == pytest.approx(4 * 1.3 - 1)
    with pytest.raises(measure.MeasurementError, match="outside"):
        ring.local_quadratic(points, points, 2.0)
    with pytest.raises(measure.MeasurementError):
        ring.local_quadratic(points[::-1], points, 1.2)


def test_window_comes_from_the_logic_codes():
    points, table = linear_table()
    low, high, step = ring.accepted_window(points, table)
    assert step == pytest.approx(0.1)
    assert (low, high) == (pytest.approx(1.05), pytest.approx(1.45))
    assert ring.accepted_window(points, table, codes=(12, 17))[:2] == (pytest.approx(1.13), pytest.approx(1.37))
    with pytest.raises(measure.MeasurementError, match="band step"):
        ring.accepted_window(points, table, codes=(15, 16))
    _, steeper = linear_table(gain=1.2)
    assert ring.accepted_window(points, steeper)[2] == pytest.approx(0.05)


def test_one_odd_step_does_not_move_the_window():
    points, table = linear_table()
    table[[13, 14]] = table[[14, 13]]
    assert ring.accepted_window(points, table)[2] == pytest.approx(0.1)


def test_window_needs_rising_bands_inside_the_cover():
    points, table = linear_table()
    with pytest.raises(measure.MeasurementError, match="rise"):
        ring.accepted_window(points, table[:, ::-1])
    with pytest.raises(measure.MeasurementError, match="no band"):
        ring.accepted_window(points, table + 5)


def test_overlap_and_coverage_of_a_known_table():
    points, table = linear_table()
    window = (1.16, 1.34)
    found = ring.overlaps(points, table, window)
    assert min(found) == 12 and max(found) == 27
    assert min(found.values()) == pytest.approx(100 * (3.274 / 3.226 - 1))
    summary = ring.coverage({"vctrl_v": list(points), "band_ghz": table.tolist(), "window_v": list(window)})
    assert summary["fmin_ghz"] == pytest.approx(4.0 - 0.06 * 31 - 0.054)
    assert summary["fmax_ghz"] == pytest.approx(4.054)
    assert summary["overlap_pair"] == 12
    assert summary["overlap_min_pct"] == pytest.approx(1.488, abs=0.001)
    assert summary["overlap_whole_min_pct"] == pytest.approx(100 * (3.73 / 3.25 - 1))


def test_swapped_weights_leave_a_gap():
    points = np.array(POINTS)
    powers = [POWER] * len(POINTS)
    clean = ring.band_curves(WEIGHTS, fastest_period(points), added_period(points), powers)
    swapped = ring.band_curves(WEIGHTS[[0, 1, 2, 4, 3]], fastest_period(points), added_period(points), powers)
    window = ring.accepted_window(points, clean)[:2]
    assert min(ring.overlaps(points, clean, window).values()) > 0
    assert ring.accepted_window(points, swapped)[:2] == pytest.approx(window, abs=0.005)
    assert min(ring.overlaps(points, swapped, window).values()) < -10


def test_pulse_after_the_start_up_glitches():
    time = np.linspace(0, 22e-9, 22001)
    difference = np.full_like(time, -0.3)
    for start, width in ((0.16e-9, 0.03e-9), (0.38e-9, 0.02e-9), (1.2e-9, 0.04e-9), (11.2e-9, 0.04e-9)):
        difference[(time > start) & (time < start + width)] = 0.2
    centre = ring.pulse_centre(time, difference, np.zeros_like(time), after=ring.PULSE_SKIP)
    assert centre == pytest.approx(11.22e-9, abs=2e-12)
    with pytest.raises(measure.MeasurementError):
        ring.pulse_centre(time[time < 10e-9], difference[time < 10e-9], np.zeros(int((time < 10e-9).sum())),
                          after=ring.PULSE_SKIP)


def test_bracket_bands_finds_the_adjacent_pair():
    asked = []

    def at_centre(band):
        asked.append(band)
        return 4.5 - 0.1 * band

    assert ring.bracket_bands(at_centre, 2.85) == (16, 17)
    assert ring.bracket_bands(at_centre, 2.75) == (17, 18)
    assert ring.bracket_bands(at_centre, 9.0) == (0, 1)
    assert ring.bracket_bands(at_centre, 0.1) == (30, 31)
    assert len(asked) <= 4 * 5
