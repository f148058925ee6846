import contextlib
import math
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import measure, ring, spice
from model import detector

ALL_BLOCKS = ["ring_vco", "vco_vi", "rl_pulsegen", "ref_buf", "ring_buf", "presc45", "swallow_cnt", "cml_dff",
              "cml2cmos", "cmos2cml", "level_up", "pfd", "cp", "lpf", "vctrl_mon", "bias", "out_buf"]
TEMPERATURES = (-40, 27, 125)
SETTLE = 1.5e-9
LEAD_PERIODS = 8       # free periods before the first pulse, for the ring's own period
FREE_PERIODS = 6
SPACING = 8            # ring periods from one pulse to the next
WHOLE_POINTS = 12
CLEAR = 1 / 16         # share of a period that a pulse keeps from the crossing it is timed from
SEARCH_GUESS = 20e-12  # expected stable point after ph0's crossing; 7 to 33 ps were measured
SEARCH_OFFSETS = (-8e-12, 8e-12)
FINE_OFFSETS = (-7e-12, -3.5e-12, 0.0, 3.5e-12, 7e-12)
FINE_TRIES = 3
BETA_GUESS = 0.2
FINE_SPAN = 7e-12
FINE_STEP = 3.5e-12
AFTER = 2.5            # ring periods after a pulse before its edges count
WIGGLE_SPAN = 2.5e-12
WIGGLE_LEVEL = 0.1e-12
STEP = 3e-12
RING_PROBES = ["ph0p", "ph0n", "rl_p", "rl_n"]
TUNING_STEPS = 30
IDLE_MIN_V = 0.1       # the realignment pair must idle at least this far off
IDLE_MATCH_V = 0.02
PULSE_RECORD = 2.5e-9  # of the rl_pulsegen deck after its first reference period
KICK_STEPS = 120       # time steps a ring period for the sensitivity runs
KICK_SPACING = 5


def retried(make, folder):
    """Run the deck that make(1.0) builds; after a time step too small, run make(0.8), whose step is
    20 % shorter."""
    try:
        return spice.run(make(1.0), folder)
    except spice.SimulationError as error:
        if "too small" not in str(error):
            raise
    return spice.run(make(0.8), folder)


# TUNING CURVES
GROUP_POINTS = 10      # tuning points that share one ngspice run
READ_EDGES = 8         # edges of either sense read at each tuning point, at the slowest plausible rate


def read_stop(band):
    """End (s) of the stretch over which a tuning point is read."""
    return min(ring.READ_TO, ring.READ_FROM + max(1.2e-9, READ_EDGES / (1.4e9 * ring.guess_ghz(band))))


def tuning_group(corner, points, folder, temp=None, steps=TUNING_STEPS):
    """Frequencies (GHz) of (band, VCTRL) points, one transient each in one ngspice run.

    Each point has its own operating point and is read from ring.READ_FROM over READ_EDGES edges at 0.7 of
    its guessed frequency, at least 1.2 ns and at most to ring.READ_TO, with steps time steps a
    guessed cycle. The points share a run because loading the kit costs more than a point's operating
    point. The band bits and VCTRL are changed with alter between the transients.
    """
    vdd = spice.supplies(corner)[0]
    commands, stops = [], []
    for index, (band, vctrl) in enumerate(points):
        step = 1e-9 / ring.guess_ghz(band) / steps
        stops.append(read_stop(band))
        commands += [f"alter Vb{bit} dc={level * vdd:g}" for bit, level in enumerate(ring.bits(band))]
        commands += [f"alter Vctrl dc={vctrl:.6f}", f"tran {step:.4g} {stops[-1] + 0.1e-9:.4g}",
                     f"wrdata ring{index}.dat v(ph0p) v(ph0n)", "destroy all"]
    log = spice.run(ring.tuning_deck(corner, *points[0], temp, commands=commands), folder)
    simulated = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    wanted = spice.supplies(corner)[2] if temp is None else temp
    if len(simulated) != len(points) or any(abs(float(value) - wanted) > 0.01 for value in simulated):
        raise spice.SimulationError(f"{folder} ran {len(simulated)} of {len(points)} points at {wanted} C")
    found = []
    for index, (band, vctrl) in enumerate(points):
        waves = spice.waveforms(pathlib.Path(folder) / f"ring{index}.dat", ["ph0p", "ph0n"])
        difference = waves["ph0p"] - waves["ph0n"]
        edges = np.sort(np.concatenate([measure.crossings(waves["time"], difference, edge=edge)
                                        for edge in ("rise", "fall")]))
        edges = edges[(edges >= ring.READ_FROM) & (edges <= stops[index])]
        if edges.size < 5:
            raise spice.SimulationError(f"band {band} at {vctrl:.3f} V gives {edges.size} edges in {folder}")
        found.append(measure.frequency(edges) / 2e9)
    return found


def tuning_table(corner, folder, workers=4, temperatures=TEMPERATURES, pool=None):
    """Tuning curves of all 32 bands at -40, 27 and 125 C, fitted as ring.band_table fits them.

    Bands 0 and 31 are measured at every point and band 12 at both ends of the table for the power law.
    At the corner's own temperature the bands that fix the weights are measured at the centre only and two
    of the ring bench's checks stay out of the fit. The other two temperatures serve only the ramps, so
    they add band 12 at the centre and one check.
    """
    folder = pathlib.Path(folder)
    own = int(round(spice.supplies(corner)[2]))
    temps = sorted({int(round(value)) for value in temperatures} | {own})
    ends_jobs = [(band, point) for band in (0, 31) for point in ring.TABLE_VCTRL]
    jobs = []
    for temp in temps:
        if temp == own:
            fit = ends_jobs + [(band, ring.CENTRE) for band in ring.FIT_BANDS] + \
                [(ring.POWER_BAND, ring.TABLE_VCTRL[0]), (ring.POWER_BAND, ring.TABLE_VCTRL[-1])]
            checks = list(ring.CHECKS[:1])
        else:
            fit = ends_jobs + [(ring.POWER_BAND, point) for point in (ring.TABLE_VCTRL[0], ring.CENTRE, ring.TABLE_VCTRL[-1])]
            checks = list(ring.TEMPERATURE_CHECKS[:1])
        jobs += [(band, point, temp, True) for band, point in fit] + [(band, point, temp, False) for band, point in checks]

    groups = []
    for temp in temps:
        points = [(band, point) for band, point, when, _ in jobs if when == temp]
        for first in range(0, len(points), GROUP_POINTS):
            groups.append((temp, points[first:first + GROUP_POINTS]))

    def one(group):
        temp, points = group
        return tuning_group(corner, points, folder / f"t{temp}_{points[0][0]}_{points[0][1]:.3f}",
                            None if temp == own else temp)

    found = {}
    with (contextlib.nullcontext(pool) if pool else ThreadPoolExecutor(max_workers=workers)) as runner:
        for (temp, points), values in zip(groups, runner.map(one, groups)):
            found.update({(temp, band, point): value for (band, point), value in zip(points, values)})
    measured = [(band, point, temp, fitted, found[(temp, band, point)]) for band, point, temp, fitted in jobs]


    def at(temp, fitted_only):
        return [(band, point, ghz) for band, point, when, fitted, ghz in measured
                if when == temp and (fitted or not fitted_only)]

    weights, _ = ring.fit_weights(at(own, True))
    by_temp, errors = {}, {}
    for temp in temps:
        band, vctrl, ghz = ring.checked_samples(at(temp, True))
        known = ring.ends(band, vctrl, ghz)
        missing = [point for point in ring.TABLE_VCTRL if round(point, 6) not in known]
        if missing:
            raise measure.MeasurementError(f"bands 0 and 31 are missing at {missing} V, {temp} C")
        period = [known[round(point, 6)][0] for point in ring.TABLE_VCTRL]
        span = [known[round(point, 6)][1] for point in ring.TABLE_VCTRL]
        powers = ring.fit_powers(at(temp, True), weights, ring.TABLE_VCTRL)
        by_temp[temp] = ring.band_curves(weights, period, span, powers)
        band, vctrl, ghz = ring.checked_samples(at(temp, False))
        index = [ring.TABLE_VCTRL.index(point) for point in vctrl]
        errors[temp] = float(np.max(np.abs(by_temp[temp][band, index] / ghz - 1)) * 100)

    table = by_temp[own]
    window = ring.accepted_window(ring.TABLE_VCTRL, table)
    return {"vctrl_v": list(ring.TABLE_VCTRL), "band_ghz_by_temp": {str(temp): curves.tolist() for temp, curves in by_temp.items()},
            "accepted_window_v": [window[0], window[1]], "band_step_v": window[2],
            "kvco_ghz_per_v": [ring.local_quadratic(ring.TABLE_VCTRL, curve, ring.CENTRE)[1] for curve in table],
            "fit_error_pct": errors[own],
            "temp_fit_error_pct": max([errors[temp] for temp in temps if temp != own], default=0.0),
            "source": f"ring bench's band table fit, {TUNING_STEPS} steps a cycle"}


# REALIGNMENT
def checked_shape(shape):
    """The recorded pulse must be one excursion of rl_p - rl_n that starts and ends on the idle level."""
    time = np.asarray(shape["time"], dtype=float)
    difference = np.asarray(shape["rl_p"], dtype=float) - np.asarray(shape["rl_n"], dtype=float)
    if time.size < 10 or time.shape != difference.shape or not np.all(np.isfinite(difference)):
        raise measure.MeasurementError("realignment pulse record is empty or holds a value that is not a number")
    rises = measure.crossings(time, difference, edge="rise")
    falls = measure.crossings(time, difference, edge="fall")
    idle = (difference[0], difference[-1])
    summary = (f"{rises.size} rises, {falls.size} falls, idle {idle[0] * 1e3:.0f} mV before and "
               f"{idle[1] * 1e3:.0f} mV after, rl_p from {shape['rl_p'][0]:.3f} V")
    if rises.size != 1 or falls.size != 1 or max(idle) > -IDLE_MIN_V or abs(idle[0] - idle[1]) > IDLE_MATCH_V:
        raise measure.MeasurementError(f"recorded realignment pulse is not one clean pulse: {summary}")
    return shape


def pulse_shape(corner, folder):
    """ring.pulse_shape with the rl_pulsegen deck cut short after the pulse that it records."""
    shape = ring.pulse_shape(corner, folder, stop=ring.PULSE_SKIP + PULSE_RECORD)
    return checked_shape(shape)


def realignment_sources(shape, centres=()):
    """Values of the Vrp and Vrn sources: the recorded pulse's idle levels, and the pulse at each centre."""
    if not len(centres):
        return [f"DC {shape['rl_p'][0]:.6f}", f"DC {shape['rl_n'][0]:.6f}"]
    values = []
    for levels in (shape["rl_p"], shape["rl_n"]):
        points = [(0.0, levels[0])]
        for centre in centres:
            points += [(centre + when, level) for when, level in zip(shape["time"], levels)]
        values.append("PWL(\n" + "\n".join(f"+ {when:.6e} {level:.6f}" for when, level in points) + " )")
    return values


def idle_deck(corner, band, vctrl, code, stop, shape, step=STEP, centres=(), sources=()):
    """Ring deck with the realignment inputs at the recorded pulse's idle levels, or pulsed at centres."""
    return ring.deck(corner, band, vctrl, code, stop, step, probes=RING_PROBES,
                     realignment=realignment_sources(shape, centres), sources=sources)


def free_run(corner, band, vctrl, shape, folder, periods=FREE_PERIODS):
    """Rising ph0 crossings of a free run of the pulse-train deck, and its period from the last of them.

    The pulse trains run the same deck with the same step, so their crossings up to the first pulse are
    these, and each slot is counted in crossings from here.
    """
    guess = 1e-9 / ring.guess_ghz(band)
    stop = SETTLE + (LEAD_PERIODS + periods) * guess
    retried(lambda scale: idle_deck(corner, band, vctrl, 0, stop, shape, STEP * scale), folder)
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", RING_PROBES)
    edges = measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])
    late = edges[edges > SETTLE]
    if late.size < LEAD_PERIODS:
        raise spice.SimulationError(f"free ring in {folder} gives {late.size} edges after {SETTLE * 1e9:g} ns")
    period = float(np.polyfit(np.arange(6), late[-6:], 1)[0])
    return {"last": float(late[-1]), "period": period, "crossings": late.tolist()}


def predicted_crossings(clock, until):
    """Rising ph0 crossings of the free ring up to a time: the measured ones where the clock has them
    (else whole periods back from its last one), then whole periods on from the last one. Where the
    clock has the ring's period against time from a longer run, the period follows that creep."""
    period = clock["period"]
    if "crossings" in clock:
        before = np.asarray(clock["crossings"], dtype=float)[:-1]
    else:
        before = clock["last"] - period * np.arange(int((clock["last"] - SETTLE) / period) + 2, 0, -1)
    times = [clock["last"]]
    if clock.get("creep_time"):
        reference = np.interp(clock["last"], clock["creep_time"], clock["creep_period"])
    while times[-1] < until + period:
        ratio = np.interp(times[-1], clock["creep_time"], clock["creep_period"]) / reference if clock.get("creep_time") else 1.0
        times.append(times[-1] + period * ratio)
    return np.concatenate([before, times])


def placed(clock, spacing, offsets, moves=None):
    """Pulse times of the earlier sweeps: each pulse lands at its offset after a predicted crossing, in
    the ring period that ends at its slot. slot_times replaces it."""
    period = clock["period"]
    crossings = predicted_crossings(clock, SETTLE + (LEAD_PERIODS + spacing * len(offsets)) * period)
    times, moved = [], 0.0
    for index, offset in enumerate(offsets):
        slot = SETTLE + (LEAD_PERIODS + spacing * index) * period
        anchor = crossings[crossings + moved <= slot - offset][-1] + moved
        times.append(float(anchor + offset))
        if moves is not None:
            moved += moves[index]
    return times


def slot_times(clock, offsets, spacing=SPACING, moves=None):
    """Pulse centres: pulse k lands at its offset from crossing LEAD_PERIODS + k x spacing of the free ring,
    counted in measured or predicted crossings, and moved by the shifts expected from the pulses before it."""
    first = np.searchsorted(predicted_crossings(clock, SETTLE), SETTLE, side="right")
    last_index = first + LEAD_PERIODS + spacing * len(offsets)
    crossings = predicted_crossings(clock, clock["last"] + (last_index + 2) * clock["period"])
    if crossings.size <= last_index:
        raise measure.MeasurementError("too few ring crossings to place the pulses")
    moved, times = 0.0, []
    for index, offset in enumerate(offsets):
        times.append(float(crossings[first + LEAD_PERIODS + spacing * index] + moved + offset))
        if moves is not None:
            moved += moves[index]
    return times


def train_windows(edges, events, period):
    """Ring edges before the first event, between each two events and after the last, each clear of
    the disturbance that an event leaves for AFTER periods."""
    edges = np.asarray(edges, dtype=float)
    lows = [events[0] - LEAD_PERIODS / 2 * period] + [event + AFTER * period for event in events]
    highs = [event - 0.3 * period for event in events] + [events[-1] + (AFTER + 3) * period]
    trains = []
    for index, (low, high) in enumerate(zip(lows, highs)):
        window = edges[(edges > low) & (edges < high)]
        if window.size < 2:
            raise measure.MeasurementError(
                f"fewer than two ring edges from {low * 1e9:.4f} to {high * 1e9:.4f} ns (window {index}); events at "
                + " ".join(f"{event * 1e9:.4f}" for event in events) + " ns")
        trains.append(window)
    return trains


def creep(edges, events, period):
    """The ring's period before, between and after events, as (mid times, periods)."""
    trains = [train for train in train_windows(edges, events, period) if train.size >= 3]
    times = [float(train.mean()) for train in trains]
    periods = [float(np.polyfit(np.arange(train.size), train, 1)[0]) for train in trains]
    return times, periods


def unwrapped(position, expected, period):
    """A position moved by whole periods to within half a period of the expected one. One that lands
    within CLEAR of a period of that window's ends could belong to either crossing, and fails."""
    position = expected + (position - expected + period / 2) % period - period / 2
    if abs(position - expected) > period / 2 - CLEAR * period:
        raise measure.MeasurementError(
            f"pulse at {position * 1e12:.2f} ps lies within a sixteenth of a period of the crossing it is "
            f"timed from, half a period from the expected {expected * 1e12:.2f} ps")
    return position


def train_shifts(edges, events, period, offsets=None):
    """Shift (s, positive: later) of the ring's edges across each event, and the event's position after
    the ring's crossing before it.

    The edges on either side of an event are fitted with their own period, because the free ring's
    period still creeps by a few hundred ppm over tens of ns, and the gap is bridged with the mean of
    the two periods. The position is taken from the crossings that the edges before the event predict,
    since the crossing next to a pulse is already moved by it. With offsets, each position is unwrapped
    about its offset, so a sweep across ph0's crossing does not wrap.
    """
    edges = np.asarray(edges, dtype=float)
    trains = train_windows(edges, events, period)
    shifts, positions = [], []
    for index, event in enumerate(events):
        before, after = trains[index], trains[index + 1]
        slope_before, start_before = np.polyfit(np.arange(before.size), before, 1)
        slope_after, start_after = np.polyfit(np.arange(after.size), after, 1)
        last_before = start_before + slope_before * (before.size - 1)
        count = round((start_after - last_before) / slope_before)
        predicted = last_before + count * (slope_before + slope_after) / 2
        shifts.append(float(start_after - predicted))
        position = float(event - last_before) % slope_before
        expected = offsets[index] if offsets is not None else position
        positions.append(unwrapped(position, expected, slope_before))
    return np.array(positions), np.array(shifts)


def pulse_train(corner, band, vctrl, code, offsets, shape, folder, clock, spacing=SPACING, moves=None):
    """Pulses at offsets (s) from the free ring's crossings, spacing periods apart, in one transient.

    Returns each pulse's measured position after the crossing before it (unwrapped about its offset),
    the shift of the ring's edges that it caused (positive: later), the ring's period and the creep of
    its period.
    """
    count = len(offsets)
    centres = slot_times(clock, offsets, spacing, moves)
    stop = centres[-1] + (AFTER + 4) * clock["period"]
    retried(lambda scale: idle_deck(corner, band, vctrl, code, stop, shape, STEP * scale, centres=centres), folder)
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", RING_PROBES)
    edges = measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])
    pulse_rises = measure.crossings(waves["time"], waves["rl_p"] - waves["rl_n"], edge="rise")
    pulse_falls = measure.crossings(waves["time"], waves["rl_p"] - waves["rl_n"], edge="fall")
    if pulse_rises.size != count or pulse_falls.size != count:
        raise spice.SimulationError(f"{pulse_rises.size} pulses in {folder}, not {count}")
    measured = (pulse_rises + pulse_falls) / 2
    lead = edges[(edges > SETTLE) & (edges < measured[0] - 0.3 * clock["period"])]
    if lead.size < 5:
        raise measure.MeasurementError(f"{lead.size} ring edges before the first pulse in {folder}")
    period = 1 / measure.frequency(lead[-5:])
    positions, shifts = train_shifts(edges, list(measured), period, offsets)
    return positions, shifts, period, creep(edges, list(measured), period)


def interleaved(values):
    """Order a sweep so that its corrections alternate in sign and the ring's phase wanders least."""
    values = sorted(values)
    order = []
    while values:
        order.append(values.pop(len(values) // 2))
        if values:
            order.append(values.pop(0) if len(order) % 4 == 1 else values.pop())
    return order


def curve_table(position, shift):
    return "; ".join(f"{p * 1e12:.2f} ps: {s * 1e12:+.3f} ps" for p, s in sorted(zip(position, shift)))


def whole_period(position, shift, period):
    """Stable point, beta and hold range of a correction curve over one period (ring.realignment), with
    the curve in the message when it has no single stable point."""
    try:
        return ring.realignment(position, shift, period)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{error}; curve {curve_table(position, shift)}") from None


def whole_curve(corner, band, vctrl, code, shape, folder, clock, points=WHOLE_POINTS, guide=None, scale=1.0):
    """Correction over one ring period, with every pulse at least CLEAR of a period from the crossing.

    The interleaved order keeps the ring's own drift from the free run small. guide, a curve already
    measured, predicts each pulse's shift (times scale), which at the strongest codes reaches a sixth
    of a period.
    """
    period = clock["period"]
    usable = (1 - 2 * CLEAR) * period
    offsets = interleaved([CLEAR * period + index * usable / (points - 1) for index in range(points)])
    moves = None
    if guide:
        moves = scale * np.interp(offsets, guide["position"], guide["shift"], period=period)
    positions, shifts, period, drift = pulse_train(corner, band, vctrl, code, offsets, shape, folder, clock,
                                                   SPACING, moves)
    found = whole_period(positions, shifts, period)
    found.update(position=positions.tolist(), shift=shifts.tolist(), period=period, creep=drift)
    return found


def without_wiggle(position, shift, span=WIGGLE_SPAN, level=WIGGLE_LEVEL):
    """position and shift sorted, less the samples between the first and the last zero of the shift when
    these zeros lie within span and those samples within level of zero. Where one side of the curve is
    nearly flat (fast corner, 0.06 ps/ps), the simulator's scatter of about 0.05 ps can cross zero
    twice more next to the null."""
    position = np.asarray(position, dtype=float)
    shift = np.asarray(shift, dtype=float)
    order = np.argsort(position)
    position, shift = position[order], shift[order]
    crossings = np.flatnonzero((shift[:-1] < 0) != (shift[1:] < 0))
    if crossings.size < 2:
        return position, shift
    inner = np.arange(crossings[0] + 1, crossings[-1] + 1)
    if position[crossings[-1] + 1] - position[crossings[0]] > span or np.any(np.abs(shift[inner]) > level):
        return position, shift
    keep = np.ones(position.size, dtype=bool)
    keep[inner] = False
    return position[keep], shift[keep]


def sweep_slopes(position, shift):
    """Stable point and the slopes on either side of it of a fine sweep across it.

    The sweep must hold exactly one rising zero and no falling one, with two samples on each side, once
    a wiggle next to the null (without_wiggle) is set aside; otherwise it fails with the sweep in the
    message. beta is the mean of the two slopes.
    """
    try:
        position, shift, index = ring.stable_bracket(position, shift, curve_table)
    except measure.MeasurementError as error:
        if "points in the sweep" not in str(error):
            raise
        position, shift, index = ring.stable_bracket(*without_wiggle(position, shift), curve_table)
    table = curve_table(position, shift)

    # The curve has a kink at the stable point, so each side gets its own slope through a common zero,
    # which is searched between the bracketing pair.
    best = None
    for zero in np.linspace(position[index], position[index + 1], 101):
        slopes, residual = [], 0.0
        for side in (slice(None, index + 1), slice(index + 1, None)):
            distance, value = position[side] - zero, shift[side]
            slope = float(distance @ value / (distance @ distance)) if np.any(distance) else 0.0
            slopes.append(slope)
            residual += float(np.sum((value - slope * distance) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(zero), slopes)
    _, stable, (slope_before, slope_after) = best
    if not (slope_before > 0 and slope_after > 0):
        raise measure.MeasurementError(f"correction does not rise through the stable point; sweep {table}")
    return {"stable": stable, "before": slope_before, "after": slope_after, "beta": (slope_before + slope_after) / 2}


def secant_zero(position, shift, limit):
    """Where a rising correction crosses zero: between the pair that brackets a rising zero, or else by
    the secant through the two samples nearest zero, moved at most limit from the nearer of them.
    Returns the zero and the slope used."""
    position = np.asarray(position, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if position.size < 2 or position.shape != shift.shape or not np.all(np.isfinite(shift)):
        raise measure.MeasurementError("secant search needs two or more finite samples")
    order = np.argsort(position)
    position, shift = position[order], shift[order]
    for index in range(position.size - 1):
        if shift[index] < 0 <= shift[index + 1] and position[index + 1] > position[index]:
            slope = (shift[index + 1] - shift[index]) / (position[index + 1] - position[index])
            return float(position[index] - shift[index] / slope), float(slope)
    nearest = np.argsort(np.abs(shift))[:2]
    (p0, p1), (s0, s1) = position[nearest], shift[nearest]
    if p0 == p1 or not (s1 - s0) / (p1 - p0) > 0:
        raise measure.MeasurementError(f"correction does not rise between its samples; {curve_table(position, shift)}")
    slope = (s1 - s0) / (p1 - p0)
    zero = p0 - s0 / slope
    return float(np.clip(zero, p0 - limit, p0 + limit)), float(slope)


def sides(position, shift, zero):
    """Samples below and above a zero."""
    position = np.asarray(position, dtype=float)
    return int(np.sum(position < zero)), int(np.sum(position > zero))


def fine_beta(corner, band, vctrl, code, shape, folder, clock, stable=SEARCH_GUESS, curve=None, span=FINE_SPAN,
              step=FINE_STEP, beta_guess=BETA_GUESS):
    """beta at one band, code and N from a fine sweep across the stable point, centred by a secant search.

    The search puts SEARCH_OFFSETS about stable (the expected stable point after ph0's crossing) and
    takes the secant zero. The sweep then puts FINE_OFFSETS about that zero and must find two samples
    on each side of its own zero; otherwise it is centred again from all samples so far, at most
    FINE_TRIES times. Each pulse's expected shift, from beta_guess or the search's slope, moves the
    later slots. span and step are kept for callers of the former sweep and are not used.
    """
    folder = pathlib.Path(folder)
    if curve:
        stable = curve.get("stable", stable)
    period = clock["period"]

    def train(centre, offsets, slope, where):
        aimed = interleaved([centre + offset for offset in offsets])
        moves = [slope * (offset - centre) for offset in aimed]
        return pulse_train(corner, band, vctrl, code, aimed, shape, where, clock, SPACING, moves)[:3]

    positions, shifts, period = train(stable, SEARCH_OFFSETS, beta_guess, folder / "search")
    searched = {"position": positions.tolist(), "shift": shifts.tolist()}
    centre, slope = secant_zero(positions, shifts, period / 8)
    all_positions, all_shifts = list(positions), list(shifts)
    for attempt in range(FINE_TRIES):
        positions, shifts, period = train(centre, FINE_OFFSETS, min(max(slope, 0.02), 0.8), folder / f"fine{attempt}")
        all_positions += list(positions)
        all_shifts += list(shifts)
        zero, slope = secant_zero(positions, shifts, period / 8)
        below, above = sides(positions, shifts, zero)
        if below >= 2 and above >= 2:
            found = sweep_slopes(positions, shifts)
            found.update(position=positions.tolist(), shift=shifts.tolist(), period=period, centre=centre,
                         search=searched, tries=attempt + 1)
            return found
        centre, slope = secant_zero(all_positions, all_shifts, period / 8)
    raise measure.MeasurementError(
        f"fine sweep in {folder} left fewer than two samples on a side of the stable point after {FINE_TRIES} "
        f"centrings; samples {curve_table(all_positions, all_shifts)}")


# DETECTOR AND PUMP
DETECTOR_OFFSETS_PS = (-50, 0, 50)
DETECTOR_STEP = 4e-12  # at 8 ps the short deck stops at slow with a time step too small at its first late edge
DETECTOR_TABLE_PS = (-150, -100, -50, 0, 50, 100, 150)


def detector_table(corner, folder, offsets_ps=DETECTOR_TABLE_PS, max_step=detector.MAX_STEP):
    """Charge per comparison (fC) against feedback delay (ps), with pe_big at each offset."""
    return detector.run(corner, offsets_ps, folder, max_step)


# FILTER
FILTER_DECK = """* lpf at its operating point: R1 from 0.1 V across it, C1 and C2 from their current at 1 MHz
Vv vctrl 0 DC {high} AC 1
Vc c1 0 DC {low} AC 1
Xlpf vctrl c1 0 lpf
.control
set num_threads=1
op
let r1_ohm = 0.1 / abs(i(Vv))
echo "r1_ohm = $&r1_ohm"
ac lin 1 1meg 1meg
let c2_f = abs(imag(i(Vv))) / (2 * pi * 1e6)
let c1_f = abs(imag(i(Vc))) / (2 * pi * 1e6)
echo "c1_f = $&c1_f"
echo "c2_f = $&c2_f"
.endc
.end
"""


def filter_values(corner, folder, vctrl=1.25):
    """R1 (Ohm), C1 and C2 (F) of lpf at the corner and temperature, about a VCTRL."""
    text = FILTER_DECK.format(high=f"{vctrl + 0.05:.4f}", low=f"{vctrl - 0.05:.4f}")
    title, _, body = text.partition("\n")
    log = spice.run(f"{title}\n{spice.header(corner)}\n{spice.cells(['lpf'])}\n{body}", folder)
    figures = spice.figures(log)
    missing = [name for name in ("r1_ohm", "c1_f", "c2_f") if name not in figures]
    if missing:
        raise spice.SimulationError(f"filter deck in {folder} printed no {', '.join(missing)}")
    found = {name: figures[name] for name in ("r1_ohm", "c1_f", "c2_f")}
    if not all(value > 0 for value in found.values()):
        raise measure.MeasurementError(f"filter deck in {folder} gave {found}")
    return found


# SENSITIVITY
def kicks(corner, band, vctrl, code, nodes, phases, charge, folder, clock, shape):
    """Edge shift (s) per coulomb for kicks into each node at phases (share of a period after a
    predicted crossing), with the phase after ph0's rising crossing measured for each kick.

    Kicks go to each node in turn, KICK_SPACING periods apart, as 1 ps triangles of the given charge,
    and run with KICK_STEPS time steps a period. They are aimed at the crossings that the clock (a free
    run of the same deck, with the creep of a whole-period curve) predicts, because the ring's period can
    differ from N times the reference by enough to walk the kicks through a whole period.
    """
    schedule = [(node, phase) for phase in phases for node in nodes]
    period = clock["period"]
    stop = SETTLE + (LEAD_PERIODS + KICK_SPACING * len(schedule) + 1) * period
    crossings = predicted_crossings(clock, stop)
    width = 1e-12
    times = []
    for index, (_, phase) in enumerate(schedule):
        slot = SETTLE + (LEAD_PERIODS + KICK_SPACING * index) * period
        times.append(float(crossings[crossings <= slot][-1] + phase * period))
    sources = []
    for node in nodes:
        points = ["0 0"]
        for (target, _), start in zip(schedule, times):
            if target == node:
                points += [f"{start:.6e} 0", f"{start + width:.6e} {charge / width:.6e}", f"{start + 2 * width:.6e} 0"]
        sources.append(f"Ik_{node.replace('.', '_')} 0 {node} PWL({' '.join(points)})")
    retried(lambda scale: idle_deck(corner, band, vctrl, code, stop, shape, scale * period / KICK_STEPS,
                                    sources=sources), folder)
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "rl_p", "rl_n"])
    edges = measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])
    lead = edges[(edges > SETTLE) & (edges < times[0])]
    period = 1 / measure.frequency(lead[-5:])
    positions, shifts = train_shifts(edges, [start + width for start in times], period)
    result = {node: {"phase": [], "seconds_per_coulomb": []} for node in nodes}
    for (node, _), position, shift in zip(schedule, positions, shifts):
        result[node]["phase"].append(float(position / period))
        result[node]["seconds_per_coulomb"].append(float(shift / charge))
    result["period"] = period
    return result
