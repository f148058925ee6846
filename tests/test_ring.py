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
