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


# PHASE ERROR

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


# RING CYCLES PER REFERENCE CYCLE

def ring_and_reference(ratio=28, cycles=12, excess=0.0, phase=0.3):
    """Ring edges running excess cycles a reference period ahead of ratio, and reference edges placed phase
    of a ring period after a ring edge."""
    reference = 5e-9 + np.arange(cycles + 1) * 10e-9
    period = 10e-9 / (ratio + excess)
    ring = reference[0] - phase * period + np.arange(-3, int((cycles + 1) * (ratio + excess)) + 3) * period
    return ring, reference


def test_counts_of_a_ring_on_the_reference():
    ring, reference = ring_and_reference()
    assert list(measure.counts_per_reference(ring, reference)) == [28] * 12
    assert list(measure.counts_per_reference(*ring_and_reference(ratio=31))) == [31] * 12


def test_ring_edge_on_the_reference_edge_does_not_count_jitter():
    ring, reference = ring_and_reference(phase=0.0)
    jitter = 0.3e-12 * (-1) ** np.arange(ring.size)
    assert list(measure.counts_per_reference(ring + jitter, reference)) == [28] * 12


def test_a_ring_that_gains_on_the_reference_counts_more():
    # a tenth of a cycle a reference period slips one cycle in ten, whatever the feedback divider counts
    counts = measure.counts_per_reference(*ring_and_reference(excess=0.1))
    assert counts.max() == 29 and counts.min() == 28 and counts.sum() == 28 * 12 + 1
    counts = measure.counts_per_reference(*ring_and_reference(excess=-0.1))
    assert counts.min() == 27 and counts.sum() == 28 * 12 - 1


def test_swapped_ring_and_reference_edges_fail():
    ring, reference = ring_and_reference()
    with pytest.raises(measure.MeasurementError):
        measure.counts_per_reference(reference, ring)


def test_counts_refuse_edges_that_do_not_cover_the_reference():
    ring, reference = ring_and_reference()
    with pytest.raises(measure.MeasurementError):
        measure.counts_per_reference(ring[ring > reference[1]], reference)
    with pytest.raises(measure.MeasurementError):
        measure.counts_per_reference(ring, reference[:1])
    with pytest.raises(measure.MeasurementError, match="order"):
        measure.counts_per_reference(ring[::-1], reference)
    broken = ring.copy()
    broken[7] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.counts_per_reference(broken, reference)


# LOCK TEST

def lock_case(errors=None, charge=None, counts=None, control=None):
    cycles = 11
    errors = np.full(cycles, 5e-12) if errors is None else errors
    charge = np.zeros(cycles - 1) if charge is None else charge
    counts = np.full(cycles - 1, 28) if counts is None else counts
    control = np.full(cycles, 1.25) if control is None else control
    return all(passed for _, passed in measure.lock_checks(errors, charge, counts, 28, control).values())


def test_settled_loop_is_locked():
    errors = -12e-12 + 1.5e-12 * 0.7 ** np.arange(11)
    assert lock_case(errors=errors, charge=0.3e-12 * (-1) ** np.arange(10))


def test_ringing_phase_is_not_locked():
    assert not lock_case(errors=5e-12 + 3e-12 * (-1) ** np.arange(11))
    assert lock_case(errors=5e-12 + 1.5e-12 * (-1) ** np.arange(11))


def test_steady_error_away_from_the_null_is_not_locked():
    for error, expected in ((500e-12, False), (-500e-12, False), (26e-12, False), (-26e-12, False),
                            (24e-12, True), (-24e-12, True)):
        assert lock_case(errors=np.full(11, error)) == expected


def test_net_charge_beyond_two_ps_of_on_time_is_not_locked():
    for charge, expected in ((2.5e-12, False), (-2.5e-12, False), (1.5e-12, True), (-1.5e-12, True)):
        assert lock_case(charge=np.full(10, charge)) == expected


def test_drifting_run_that_the_feedback_count_passed_is_not_locked():
    # 0.24 fC a cycle (12 ps of on-time at 20 uA) moves VCTRL by only 0.04 mV over ten cycles on 60 pF,
    # the error stays within 2 ps, and feedback edges are N ring cycles apart by the divider's construction
    cycles = 11
    errors = -10e-12 - 0.15e-12 * np.arange(cycles)
    control = 1.294 + 0.24e-15 / 61.5e-12 * np.arange(cycles)
    charge_time = np.full(cycles - 1, 0.24e-15 / 20e-6)
    ring, reference = ring_and_reference(cycles=cycles - 1)
    feedback = ring[np.searchsorted(ring, reference[0]):][::28][:cycles]
    assert list(np.diff(np.searchsorted(ring, feedback))) == [28] * (cycles - 1)
    checks = measure.lock_checks(errors, charge_time, measure.counts_per_reference(ring, reference), 28, control)
    assert [name for name, (_, passed) in checks.items() if not passed] == ["charge"]
    assert checks["charge"][0] == pytest.approx(12e-12)
    assert checks["control"][0] < 1e-3
    assert not lock_case(errors=errors, charge=charge_time, control=control)


def test_slipping_ring_is_not_locked_though_the_error_is_steady():
    ring, reference = ring_and_reference(excess=0.1, cycles=10)
    counts = measure.counts_per_reference(ring, reference)
    assert not lock_case(counts=counts)


def test_one_wrong_count_fails_wherever_it_lies():
    for index in (0, 4, -1):
        counts = np.full(10, 28)
        counts[index] = 29
        assert not lock_case(counts=counts)
    assert not lock_case(counts=np.full(10, 30))


def test_one_large_deviation_fails_first_or_last_in_the_window():
    for index in (1, -1):
        errors = np.full(11, -10e-12)
        errors[index] = -15e-12
        assert not lock_case(errors=errors)
    # the first comparison lies outside the ten-cycle window
    errors = np.full(11, -10e-12)
    errors[0] = -15e-12
    assert lock_case(errors=errors)


def test_moving_control_is_not_locked():
    assert not lock_case(control=1.25 + 0.2e-3 * np.arange(11))
    assert lock_case(control=1.25 + 0.05e-3 * np.arange(11))


def test_lock_needs_a_full_window_of_numbers():
    with pytest.raises(measure.MeasurementError):
        measure.lock_checks(np.zeros(5), np.zeros(5), np.full(5, 28), 28, np.zeros(5))
    with pytest.raises(measure.MeasurementError):
        lock_case(charge=np.zeros(9))
    broken = np.zeros(10)
    broken[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        lock_case(charge=broken)


# NET CHARGE AND PUMP GAIN

def test_net_charge_as_on_time():
    charge = np.concatenate(([50e-15], np.full(10, 0.24e-15)))
    assert measure.net_charge_time(charge, 20e-6, 10) == pytest.approx(12e-12)
    assert measure.net_charge_time(-charge, 20e-6, 10) == pytest.approx(-12e-12)
    with pytest.raises(measure.MeasurementError):
        measure.net_charge_time(charge[:5], 20e-6, 10)
    charge[4] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.net_charge_time(charge, 20e-6, 10)


def pumped_runs(gain=1.6, null=-12.7e-12, residue=0.0):
    late = np.array([95.0, 80.0, 62.0, 45.0, 31.0]) * 1e-12
    early = np.array([-70.0, -58.0, -45.0, -33.0, -24.0]) * 1e-12
    return [(errors, gain * 20e-6 * (errors - null) + residue) for errors in (late, early)]


def test_pump_gain_of_both_signs_is_the_slope():
    assert measure.pump_gain(pumped_runs(), -12.7e-12, 20e-6) == pytest.approx(1.6, rel=1e-9)
    assert measure.pump_gain(pumped_runs(gain=0.8), -12.7e-12, 20e-6) == pytest.approx(0.8, rel=1e-9)
    assert measure.pump_gain(pumped_runs(gain=-1.6), -12.7e-12, 20e-6) == pytest.approx(-1.6, rel=1e-9)
    # either order of the runs
    assert measure.pump_gain(pumped_runs()[::-1], -12.7e-12, 20e-6) == pytest.approx(1.6, rel=1e-9)


def test_raw_ratio_depends_on_the_sign_and_the_regression_does_not():
    late, early = pumped_runs()
    raw = [np.sum(charge) / 20e-6 / np.sum(errors) for errors, charge in (late, early)]
    assert raw[0] > 1.75 and raw[1] < 1.3
    assert measure.pump_gain([late, early], -12.7e-12, 20e-6) == pytest.approx(1.6)


def test_pump_gain_needs_both_sides_and_numbers():
    late, early = pumped_runs()
    with pytest.raises(measure.MeasurementError, match="both sides"):
        measure.pump_gain([late], -12.7e-12, 20e-6)
    with pytest.raises(measure.MeasurementError):
        measure.pump_gain([], -12.7e-12, 20e-6)
    with pytest.raises(measure.MeasurementError):
        measure.pump_gain([(late[0], late[1][:3]), early], -12.7e-12, 20e-6)
    broken = late[1].copy()
    broken[2] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.pump_gain([(late[0], broken), early], -12.7e-12, 20e-6)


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


def test_spur_of_garbled_edges_fails():
    edges = modulated_edges(1e-12)
    broken = edges.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(broken, FREF, 16)
    with pytest.raises(measure.MeasurementError, match="order"):
        measure.spur_dbc(edges[::-1], FREF, 16)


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
