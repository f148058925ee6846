import numpy as np
import pytest

from bench import measure

FREF = 100e6
RING = 28 * FREF


def sine(frequency_hz, delay=0.0, stop=20e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency_hz * (time - delay))


# EDGE TIMES

def test_rising_edges_of_a_delayed_sine():
    time, signal = sine(1e9, delay=100e-12, stop=5e-9)
    edges = measure.crossings(time, signal, edge="rise")
    assert edges[0] == pytest.approx(100e-12, abs=0.05e-12)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1e-9), abs=0.05e-12)


def test_falling_edges_lie_half_a_period_after_rising():
    time, signal = sine(1e9, delay=100e-12, stop=5e-9)
    rising = measure.crossings(time, signal, edge="rise")
    falling = measure.crossings(time, signal, edge="fall")
    assert falling[0] == pytest.approx(600e-12, abs=0.05e-12)
    assert falling[0] > rising[0]


def test_level_moves_the_crossing():
    time = np.linspace(0, 1e-9, 1001)
    ramp = time / 1e-9
    assert measure.crossings(time, ramp, level=0.25)[0] == pytest.approx(0.25e-9)
    assert measure.crossings(time, ramp, level=0.75)[0] == pytest.approx(0.75e-9)


def test_garbled_waveforms_fail():
    time, signal = sine(1e9, stop=2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, signal[:-1])
    broken = signal.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, broken)
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time[::-1], signal)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([], [])
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, signal, edge="both")


# FREQUENCY

def test_frequency_of_a_ring_edge_train():
    time, signal = sine(2.8e9, stop=10e-9)
    edges = measure.crossings(time, signal)
    assert measure.frequency(edges) == pytest.approx(2.8e9, rel=1e-5)


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasurementError):
        measure.frequency([1e-9, 2e-9])
    with pytest.raises(measure.MeasurementError):
        measure.frequency([3e-9, 2e-9, 1e-9])


# PHASE ERROR AND COUNT

def test_phase_error_sign_follows_the_late_side():
    reference = np.arange(5) * 10e-9
    assert measure.phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(5, 30e-12))
    assert measure.phase_errors(reference, reference - 30e-12) == pytest.approx(np.full(5, -30e-12))
    assert measure.phase_errors(reference + 30e-12, reference) == pytest.approx(np.full(5, -30e-12))


def test_phase_error_without_edges_fails():
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([], [1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([1e-9], [1.1e-9])


def test_phase_error_of_a_single_edge_with_its_period():
    assert measure.phase_errors([1e-9], [1.1e-9], period=10e-9)[0] == pytest.approx(100e-12)


def test_reference_edge_without_a_feedback_edge_fails():
    reference = np.arange(5) * 10e-9
    feedback = np.delete(reference + 30e-12, 2)
    with pytest.raises(measure.MeasurementError, match="half a period"):
        measure.phase_errors(reference, feedback)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(reference, reference + 5.2e-9)
    assert measure.phase_errors(reference, reference + 4.8e-9) == pytest.approx(np.full(5, 4.8e-9))


def test_out_of_order_edges_fail():
    reference = np.arange(5) * 10e-9
    with pytest.raises(measure.MeasurementError, match="order"):
        measure.phase_errors(reference[::-1], reference)
    with pytest.raises(measure.MeasurementError, match="order"):
        measure.phase_errors(reference, reference[[0, 2, 1, 3, 4]] + 30e-12)


def test_counts_between_markers():
    ring = np.arange(0, 100) * (1 / RING)
    markers = np.array([0.0, 10e-9, 20e-9]) - 1e-12
    assert list(measure.counts_between(ring, markers)) == [28, 28]
    assert list(measure.counts_between(ring, markers[:2] + [0, 1 / RING])) == [29]


def test_counts_refuse_out_of_order_markers():
    ring = np.arange(0, 100) * (1 / RING)
    with pytest.raises(measure.MeasurementError, match="order"):
        measure.counts_between(ring, np.array([10e-9, 0.0, 20e-9]))
    with pytest.raises(measure.MeasurementError):
        measure.counts_between(ring, np.array([0.0, 10e-9, 10e-9]))
    with pytest.raises(measure.MeasurementError):
        measure.counts_between(ring, [5e-9])


# LOCK TEST

def lock_case(errors=None, control=None, counts=None):
    cycles = 40
    errors = np.full(cycles, 5e-12) if errors is None else errors
    control = np.full(cycles, 1.25) if control is None else control
    counts = np.full(cycles, 28) if counts is None else counts
    return measure.locked(errors, control, counts, 28)


def test_settled_loop_is_locked():
    errors = 100e-12 * 0.77 ** np.arange(40)
    assert lock_case(errors=errors)


def test_ringing_phase_is_not_locked():
    errors = 5e-12 + 3e-12 * (-1) ** np.arange(40)
    assert not lock_case(errors=errors)


def test_moving_control_is_not_locked():
    assert not lock_case(control=1.25 + 0.2e-3 * np.arange(40))
    assert lock_case(control=1.25 + 0.05e-3 * np.arange(40))


def test_steady_error_away_from_the_null_is_not_locked():
    assert not lock_case(errors=np.full(40, 500e-12))
    assert not lock_case(errors=np.full(40, -500e-12))
    assert not lock_case(errors=np.full(40, 850e-12))
    assert not lock_case(errors=np.full(40, 26e-12))
    assert lock_case(errors=np.full(40, 24e-12))
    assert lock_case(errors=np.full(40, -24e-12))


def test_wrong_count_is_not_locked():
    counts = np.full(40, 28)
    counts[-3] = 29
    assert not lock_case(counts=counts)
    assert not lock_case(counts=np.full(40, 30))


def test_lock_needs_a_window():
    with pytest.raises(measure.MeasurementError):
        measure.locked(np.zeros(5), np.zeros(5), np.full(5, 28), 28)


# SPUR

def modulated_edges(amplitude, cycles=20, ratio=28, offset=0.0):
    period = 1 / (ratio * FREF)
    ideal = offset + np.arange(cycles * ratio) * period
    return ideal + amplitude * np.sin(2 * np.pi * FREF * ideal + 0.3)


def test_spur_of_a_known_phase_modulation():
    amplitude = 1e-12
    expected = 20 * np.log10(2 * np.pi * RING * amplitude / 2)
    assert measure.spur_dbc(modulated_edges(amplitude), FREF, 16) == pytest.approx(expected, abs=0.05)


def test_spur_scales_with_amplitude():
    small = measure.spur_dbc(modulated_edges(0.5e-12), FREF, 16)
    large = measure.spur_dbc(modulated_edges(1e-12), FREF, 16)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_spur_ignores_frequency_offset_and_harmonics():
    period = 1 / (RING * 1.0005)
    ideal = np.arange(20 * 28) * period
    edges = ideal + 1e-12 * np.sin(2 * np.pi * FREF * ideal) + 1e-12 * np.sin(4 * np.pi * FREF * ideal)
    expected = 20 * np.log10(2 * np.pi * RING * 1e-12 / 2)
    assert measure.spur_dbc(edges, FREF, 16) == pytest.approx(expected, abs=0.1)


def test_spur_of_a_clean_clock_is_far_down():
    assert measure.spur_dbc(modulated_edges(0.0), FREF, 16) < -150


def test_spur_needs_enough_edges():
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(modulated_edges(1e-12, cycles=4), FREF, 16)


# AVERAGES

def test_average_of_a_square_wave():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time % 2e-9) < 0.5e-9, 4e-3, 0.0)
    assert measure.average(time, current, 0, 10e-9) == pytest.approx(1e-3, rel=1e-2)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, current, 5e-9, 11e-9)


def test_cycle_samples_interpolate():
    time = np.linspace(0, 1e-6, 11)
    assert measure.cycle_samples(time, time * 2, [0.25e-6])[0] == pytest.approx(0.5e-6)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_samples(time, time, [2e-6])
