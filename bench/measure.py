"""Edge times, frequency, lock and spur from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal one-dimensional arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, signal


def crossings(time, signal, level=0.0, edge="rise"):
    """Times at which the signal crosses level, linearly interpolated, for rising or falling edges."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge}")
    time, signal = _checked(time, signal)
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(edges):
    """Mean frequency of a train of edge times, from a straight-line fit of time against edge count."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError("frequency needs three or more edges")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    if period <= 0:
        raise MeasurementError("edges are not in time order")
    return 1.0 / period


def _increasing(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{what} must be a one-dimensional array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{what} are not in increasing time order")
    return edges


def phase_errors(reference, feedback, period=None):
    """For each reference edge, the nearest feedback edge's time minus its own (positive: feedback late).

    period defaults to the median spacing of the reference edges. A reference edge with no feedback edge
    within half a period has lost its partner, and fails rather than pairing with a neighbour's."""
    reference = _increasing(reference, "reference edges")
    feedback = _increasing(feedback, "feedback edges")
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("phase error needs reference and feedback edges")
    if period is None:
        if reference.size < 2:
            raise MeasurementError("one reference edge needs the period given")
        period = float(np.median(np.diff(reference)))
    nearest = np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)
    errors = feedback[nearest] - reference
    lost = np.nonzero(np.abs(errors) >= period / 2)[0]
    if lost.size:
        raise MeasurementError(f"reference edge at {reference[lost[0]]:.6e} s has no feedback edge within half a period")
    return errors


def counts_between(edges, markers):
    """Number of edges in each interval between successive markers (half-open, [m_k, m_k+1))."""
    edges = np.sort(np.asarray(edges, dtype=float))
    markers = _increasing(markers, "markers")
    if markers.size < 2:
        raise MeasurementError("counting needs two or more markers")
    positions = np.searchsorted(edges, markers)
    return np.diff(positions)


def settled(values, window, tolerance):
    """True when the last window values all stay within tolerance of their mean."""
    values = np.asarray(values, dtype=float)
    if values.size < window:
        raise MeasurementError(f"need {window} values, have {values.size}")
    tail = values[-window:]
    return bool(np.max(np.abs(tail - tail.mean())) <= tolerance)


def locked(errors, control, counts, ratio, window=10, error_tolerance=2e-12, control_tolerance=1e-3,
           offset_tolerance=25e-12):
    """Lock test over the last window reference cycles.

    errors: phase error at the detector for each reference cycle (s)
    control: VCTRL sampled once per reference cycle (V)
    counts: ring cycles in each reference cycle

    A steady error is not enough, because a loop parked far from its null or with a dead pump is steady
    too. The mean error must lie within the static-offset budget.
    """
    errors = np.asarray(errors, dtype=float)
    control = np.asarray(control, dtype=float)
    counts = np.asarray(counts)
    if control.size < window or counts.size < window:
        raise MeasurementError("lock test needs a full window of VCTRL samples and counts")
    phase_ok = settled(errors, window, error_tolerance)
    offset_ok = bool(abs(errors[-window:].mean()) <= offset_tolerance)
    tail = control[-window:]
    control_ok = bool(tail.max() - tail.min() < control_tolerance)
    count_ok = bool(np.all(counts[-window:] == ratio))
    return phase_ok and offset_ok and control_ok and count_ok


def edge_deviation(edges):
    """Each edge's time against a straight-line fit (s)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError("deviation needs three or more edges")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index)


def spur_dbc(edges, reference_hz, cycles):
    """Reference spur (dBc) of a clock from its edge times over the last whole reference cycles.

    The edge-time deviation's Fourier component at the reference frequency gives a phase modulation
    of peak 2 pi f_out A, whose first sideband lies 20 log10(phase / 2) below the carrier.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError("spur needs edges")
    span = cycles / reference_hz
    chosen = edges[edges >= edges[-1] - span]
    output_hz = frequency(chosen)
    per_cycle = output_hz / reference_hz
    wanted = int(round(per_cycle * cycles))
    if chosen.size < wanted:
        raise MeasurementError(f"spur needs {wanted} edges over {cycles} reference cycles, has {chosen.size}")
    chosen = chosen[-wanted:]
    deviation = edge_deviation(chosen)
    component = 2.0 / chosen.size * np.sum(deviation * np.exp(-2j * np.pi * reference_hz * chosen))
    phase = 2 * np.pi * frequency(chosen) * np.abs(component)
    if phase == 0:
        return -np.inf
    return 20 * np.log10(phase / 2)


def cycle_samples(time, signal, instants):
    """Signal interpolated at the given instants."""
    time, signal = _checked(time, signal)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sample instant outside the waveform")
    return np.interp(instants, time, signal)


def average(time, signal, start, stop):
    """Time average of a signal between start and stop (trapezoidal)."""
    time, signal = _checked(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("averaging window outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)
