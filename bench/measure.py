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


def settled(values, window, tolerance):
    """True when the last window values all stay within tolerance of their mean."""
    values = np.asarray(values, dtype=float)
    if values.size < window:
        raise MeasurementError(f"need {window} values, have {values.size}")
    tail = values[-window:]
    return bool(np.max(np.abs(tail - tail.mean())) <= tolerance)


def counts_per_reference(ring, reference):
    """Ring cycles in each reference cycle, counted between successive reference edges.

    Every reference edge is moved by one common amount to half a ring period from the ring's mean phase
    at the reference edges, so that a ring crossing that sits on a reference edge does not count its own
    jitter as a slip. A ring that gains or loses a cycle on the reference still counts N + 1 or N - 1."""
    ring = _increasing(ring, "ring edges")
    reference = _increasing(reference, "reference edges")
    if reference.size < 2 or ring.size < 3:
        raise MeasurementError("counting needs two or more reference edges and three or more ring edges")
    period = float(np.median(np.diff(ring)))
    before = np.searchsorted(ring, reference) - 1
    if before.min() < 0:
        raise MeasurementError("the ring edges do not cover the reference edges")
    angle = 2 * np.pi * (reference - ring[before]) / period
    mean = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
    shift = (np.mod(0.5 - mean + 0.5, 1.0) - 0.5) * period
    markers = reference + shift
    if markers[0] <= ring[0] or markers[-1] >= ring[-1]:
        raise MeasurementError("the ring edges do not cover the reference edges")
    return np.diff(np.searchsorted(ring, markers))


def net_charge_time(charge, pump_amps, window):
    """Mean net charge into the filter over the last window reference cycles, as pump on-time (s)."""
    charge = np.asarray(charge, dtype=float)
    if charge.ndim != 1 or charge.size < window or not np.all(np.isfinite(charge[-window:])):
        raise MeasurementError(f"net charge needs {window} finite values, has {charge.size}")
    return float(np.mean(charge[-window:]) / pump_amps)


def lock_checks(errors, charge_time, counts, ratio, control, window=10, error_tolerance=2e-12,
                offset_tolerance=25e-12, charge_tolerance=2e-12, control_tolerance=1e-3):
    """Each part of the lock test over the last window reference cycles, as (value, passed).

    errors: phase error at the detector for each reference cycle (s)
    charge_time: net filter charge of each reference cycle as pump on-time (s)
    counts: ring cycles between successive reference edges
    control: VCTRL sampled once per reference cycle (V)

    A steady error is not enough, because a loop parked far from its null or with a dead pump is steady
    too, and a loop still drawing charge is still moving, however slowly VCTRL follows on C1."""
    errors, charge_time, control = (np.asarray(values, dtype=float) for values in (errors, charge_time, control))
    counts = np.asarray(counts)
    for name, values in (("errors", errors), ("charges", charge_time), ("counts", counts), ("VCTRL samples", control)):
        if values.ndim != 1 or values.size < window:
            raise MeasurementError(f"lock test needs {window} {name}, has {values.size}")
        if not np.all(np.isfinite(values[-window:])):
            raise MeasurementError(f"lock test: {name} hold a value that is not a number")
    tail = errors[-window:]
    span = float(np.max(np.abs(tail - tail.mean())))
    drift = float(np.ptp(control[-window:]))
    charge = float(np.mean(charge_time[-window:]))
    wrong = int(np.count_nonzero(counts[-window:] != ratio))
    return {
        "steady": (span, span <= error_tolerance),
        "offset": (float(tail.mean()), abs(tail.mean()) <= offset_tolerance),
        "charge": (charge, abs(charge) <= charge_tolerance),
        "control": (drift, drift < control_tolerance),
        "count": (wrong, wrong == 0),
    }


def pump_gain(runs, null, pump_amps):
    """Filter charge against phase error less the settled error, as a ratio to the nominal pump.

    runs: (errors, charges) pairs in s and C, one pair per cycle, from runs on both sides of the null.
    The line passes through the settled point, where the net charge is zero by definition, so a pump
    residue does not read as gain."""
    errors, charges = [], []
    for error, charge in runs:
        error, charge = np.asarray(error, dtype=float), np.asarray(charge, dtype=float)
        if error.ndim != 1 or error.shape != charge.shape or error.size == 0:
            raise MeasurementError("every step run needs one charge for each phase error")
        errors.append(error)
        charges.append(charge)
    if not errors:
        raise MeasurementError("pump gain needs step runs")
    offset = np.concatenate(errors) - null
    on_time = np.concatenate(charges) / pump_amps
    if not (np.all(np.isfinite(offset)) and np.all(np.isfinite(on_time)) and np.isfinite(null)):
        raise MeasurementError("a step run holds a value that is not a number")
    if not (offset > 0).any() or not (offset < 0).any():
        raise MeasurementError("pump gain needs phase errors on both sides of the settled error")
    return float(np.sum(offset * on_time) / np.sum(offset * offset))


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
    edges = _increasing(edges, "output edges")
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
