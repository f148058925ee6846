import contextlib
import math
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import measure, ring, spice

ALL_BLOCKS = ["ring_vco", "vco_vi", "rl_pulsegen", "ref_buf", "ring_buf", "presc45", "swallow_cnt", "cml_dff",
              "cml2cmos", "cmos2cml", "level_up", "pfd", "cp", "lpf", "vctrl_mon", "bias", "out_buf"]
TEMPERATURES = (-40, 27, 125)
SETTLE = 1.5e-9
LEAD_PERIODS = 8       # free periods before the first pulse, for the ring's own period
FREE_PERIODS = 6
WHOLE_SPACING = 6      # ring periods from one pulse to the next
FINE_SPACING = 5
WHOLE_POINTS = 12
FINE_SPAN = 7e-12
FINE_STEP = 2e-12
AFTER = 2.5            # ring periods after a pulse before its edges count
WIGGLE_SPAN = 2.5e-12
WIGGLE_LEVEL = 0.1e-12
STEP = 3e-12
TUNING_STEPS = 30
DETECTOR_MAX_STEP = "8p"
IDLE_MIN_V = 0.1       # the realignment pair must idle at least this far off
IDLE_MATCH_V = 0.02
PULSE_RECORD = 2.5e-9  # of the rl_pulsegen deck after its first reference period
KICK_STEPS = 120       # time steps a ring period for the sensitivity runs
KICK_SPACING = 5


def retried(text, folder):
    """Run a deck; after a time step too small, run it once more with a step 20 % shorter."""
    try:
        return spice.run(text, folder)
    except spice.SimulationError as error:
        if "too small" not in str(error):
            raise
    shorter = re.sub(r"(?m)^tran ([0-9.eE+-]+) ", lambda match: f"tran {0.8 * float(match.group(1)):.4g} ", text)
    return spice.run(shorter, folder)


# TUNING CURVES
GROUP_POINTS = 10      # tuning points that share one ngspice run
READ_EDGES = 8         # edges of either sense read at each tuning point, at the slowest plausible rate


def read_stop(band):
    """End (s) of the stretch over which a tuning point is read."""
    return min(ring.READ_TO, ring.READ_FROM + max(1.2e-9, READ_EDGES / (1.4e9 * ring.guess_ghz(band))))


def tuning_group(corner, points, folder, temp=None):
    """Frequencies (GHz) of (band, VCTRL) points, one transient each in one ngspice run.

    Each point has its own operating point and is read from ring.READ_FROM over READ_EDGES edges at 0.7 of
    its guessed frequency, at least 1.2 ns and at most to ring.READ_TO, with TUNING_STEPS time steps a
    guessed cycle. The points share a run because loading the kit costs more than a point's operating
    point. The band bits and VCTRL are changed with alter between the transients.
    """
    vdd = spice.supplies(corner)[0]
    text = ring.tuning_deck(corner, *points[0], temp)
    commands, stops = [], []
    for index, (band, vctrl) in enumerate(points):
        step = 1e-9 / ring.guess_ghz(band) / TUNING_STEPS
        stops.append(read_stop(band))
        commands += [f"alter Vb{bit} dc={level * vdd:g}" for bit, level in enumerate(ring.bits(band))]
        commands += [f"alter Vctrl dc={vctrl:.6f}", f"tran {step:.4g} {stops[-1] + 0.1e-9:.4g}",
                     f"wrdata ring{index}.dat v(ph0p) v(ph0n)", "destroy all"]
    text, replaced = re.subn(r"(?s)set num_threads=1\n.*?\n\.endc", lambda _: "set num_threads=1\n" + "\n".join(commands) + "\n.endc", text)
    if replaced != 1:
        raise spice.SimulationError("tuning deck has no control block")
    log = spice.run(text, folder)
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
            checks = list(ring.CHECKS[:1]) + list(ring.CHECKS[2:3])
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
    text = ring.PULSEGEN_DECK.read_text()
    stop = ring.PULSE_SKIP + PULSE_RECORD
    text = re.sub(r"(?m)^tran (\S+) (\S+)\s*$",
                  lambda match: f"tran {match.group(1)} {min(stop, spice_seconds(match.group(2))):.4g}", text)

    # the deck's own measurements reach past the shortened run and would fail it
    text = re.sub(r"(?im)^(meas|let|echo|print)\b.*\n", "", text)
    title, _, body = text.partition("\n")
    spice.run(f"{title}\n{spice.header(corner)}\n{ring.ring_cells(ring.PULSEGEN_CELLS)}\n{body}", folder)
    data = np.loadtxt(pathlib.Path(folder) / "pulse.txt", ndmin=2)
    time, rl_p, rl_n = data[:, 0], data[:, 1], data[:, 3]
    centre = ring.pulse_centre(time, rl_p, rl_n, after=ring.PULSE_SKIP)
    keep = (time >= centre - ring.PULSE_BEFORE) & (time <= centre + ring.PULSE_AFTER)
    if time[-1] < centre + ring.PULSE_AFTER:
        raise measure.MeasurementError(f"rl_pulsegen record in {folder} ends before the pulse has")
    return checked_shape({"time": time[keep] - centre, "rl_p": rl_p[keep], "rl_n": rl_n[keep]})


def spice_seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def idle_deck(corner, band, vctrl, code, stop, shape, step=STEP):
    """Ring deck with the realignment inputs held at the recorded pulse's idle levels."""
    text = ring.deck(corner, band, vctrl, code, stop, step)
    text = text.replace("wrdata ring.dat v(ph0p) v(ph0n) v(isig) v(icc)",
                        "wrdata ring.dat v(ph0p) v(ph0n) v(rl_p) v(rl_n)")
    for source, node, values in (("Vrp", "rp", shape["rl_p"]), ("Vrn", "rn", shape["rl_n"])):
        text, replaced = re.subn(rf"(?m)^{source} {node} 0 .*$", f"{source} {node} 0 DC {values[0]:.6f}", text)
        if replaced != 1:
            raise spice.SimulationError(f"ring deck has no idle source {source}")
    return text


def free_run(corner, band, vctrl, shape, folder, periods=FREE_PERIODS):
    """Last rising ph0 crossing and period of a short free run, which place the pulses of later runs."""
    guess = 1e-9 / ring.guess_ghz(band)
    text = idle_deck(corner, band, vctrl, 0, SETTLE + (LEAD_PERIODS + periods) * guess, shape)
    retried(text, folder)
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "rl_p", "rl_n"])
    edges = measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])
    late = edges[edges > SETTLE][-6:]
    if late.size < 4:
        raise spice.SimulationError(f"free ring in {folder} gives {late.size} edges after {SETTLE * 1e9:g} ns")
    period = float(np.polyfit(np.arange(late.size), late, 1)[0])
    return {"last": float(late[-1]), "period": period}


def predicted_crossings(clock, until):
    """Rising ph0 crossings of the free ring up to a time, from its last measured crossing and period.
    Where the clock has the ring's period against time from a longer run, the period follows its creep
    from the clock's last crossing on."""
    period = clock["period"]
    before = clock["last"] - period * np.arange(int((clock["last"] - SETTLE) / period) + 2, 0, -1)
    times = [clock["last"]]
    if clock.get("creep_time"):
        reference = np.interp(clock["last"], clock["creep_time"], clock["creep_period"])
    while times[-1] < until + period:
        ratio = np.interp(times[-1], clock["creep_time"], clock["creep_period"]) / reference if clock.get("creep_time") else 1.0
        times.append(times[-1] + period * ratio)
    return np.concatenate([before, times])


def placed(clock, spacing, offsets, moves=None):
    """Pulse times: each pulse lands at its offset after a predicted crossing, in the ring period that
    ends at its slot, so that two pulses lie at least spacing - 1 periods apart.

    moves, when given, is the expected shift of the ring's edges after each pulse, which moves every
    later crossing.
    """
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


def train_shifts(edges, events, period, offsets=None):
    """Shift (s, positive: later) of the ring's edges across each event, and the event's position after
    the crossing before it.

    The edges on either side of an event are fitted with their own period, because the free ring's
    period still creeps by a few hundred ppm over tens of ns, and the gap is bridged with the mean of
    the two periods. With offsets, each position is taken within half a period of its intended offset,
    so a sweep across ph0's crossing does not wrap.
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
        position = float(event - edges[edges < event][-1])
        if offsets is not None:
            position = offsets[index] + (position - offsets[index] + period / 2) % period - period / 2
        positions.append(position)
    return np.array(positions), np.array(shifts)


def pulse_train(corner, band, vctrl, code, offsets, shape, folder, clock, spacing, moves=None):
    """Pulses at offsets (s) after predicted ph0 rising crossings of one transient, spacing periods apart.

    Returns the measured position of each pulse after the crossing it was aimed at, the shift of the
    ring's edges that it caused (positive: later), the ring's period and the creep of its period.
    """
    count = len(offsets)
    period_guess = clock["period"]
    stop = SETTLE + (LEAD_PERIODS + spacing * count + 1) * period_guess
    text = idle_deck(corner, band, vctrl, code, stop, shape)
    centres = placed(clock, spacing, offsets, moves)
    for source, node, values in (("Vrp", "rp", shape["rl_p"]), ("Vrn", "rn", shape["rl_n"])):
        points = [(0.0, values[0])]
        for centre in centres:
            points += [(centre + when, value) for when, value in zip(shape["time"], values)]
        pairs = "\n".join(f"+ {when:.6e} {value:.6f}" for when, value in points)
        text = re.sub(rf"(?m)^{source} {node} 0 DC .*$", f"{source} {node} 0 PWL(\n{pairs} )", text)
    retried(text, folder)
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "rl_p", "rl_n"])
    edges = measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])
    pulse_rises = measure.crossings(waves["time"], waves["rl_p"] - waves["rl_n"], edge="rise")
    pulse_falls = measure.crossings(waves["time"], waves["rl_p"] - waves["rl_n"], edge="fall")
    if pulse_rises.size != count or pulse_falls.size != count:
        raise spice.SimulationError(f"{pulse_rises.size} pulses in {folder}, not {count}")
    measured = (pulse_rises + pulse_falls) / 2
    lead = edges[(edges > SETTLE) & (edges < measured[0])]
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
    """Correction over one ring period, with the pulses placed on the free ring's predicted crossings.

    A steady progression of positions would not do, because realignment pulls the ring onto the pulse
    train. The interleaved order keeps the ring's own drift from the free run small. guide, the curve
    of a weaker code, predicts the creep of the ring's period and, times scale, each pulse's shift, which
    at the strongest codes reaches a sixth of a period.
    """
    period = clock["period"]
    offsets = interleaved([index * period / points for index in range(points)])
    moves = None
    if guide:
        moves = scale * np.interp(offsets, guide["position"], guide["shift"], period=period)
        clock = dict(clock, creep_time=guide["creep"][0], creep_period=guide["creep"][1])
    positions, shifts, period, drift = pulse_train(corner, band, vctrl, code, offsets, shape, folder, clock,
                                                   WHOLE_SPACING, moves)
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
    # which is searched between the bracketing pair. Two pulses that land close together then still
    # give a slope.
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


def fine_beta(corner, band, vctrl, code, shape, folder, clock, stable, curve, span=FINE_SPAN, step=FINE_STEP):
    """beta from a fine sweep around the expected stable point.

    curve, the whole-period curve of a near code, predicts each pulse's shift and the creep of the
    ring's period over the transient, so the sweep keeps its spacing. The creep comes from the slow
    settling of vco_vi's bias and adds several ps over a sweep.
    """
    if curve:
        clock = dict(clock, creep_time=curve["creep"][0], creep_period=curve["creep"][1])

    def sweep(centre, where):
        offsets = interleaved(list(centre + np.arange(-span, span + step / 2, step)))
        moves = np.interp(offsets, curve["position"], curve["shift"], period=clock["period"]) if curve else None
        return pulse_train(corner, band, vctrl, code, offsets, shape, where, clock, FINE_SPACING, moves)[:3]

    # The whole-period curve's zero is interpolated across a gap of about 30 ps, and where the curve
    # bends sharply at the null (fast corner) it can miss by more than the sweep's span. A sweep whose
    # shifts all have one sign, or whose zero lies at its end, is then followed by one more around the
    # side that holds the null, and the two are taken together.
    positions, shifts, period = sweep(stable, folder)
    try:
        found = sweep_slopes(positions, shifts)
    except measure.MeasurementError:
        order = np.argsort(positions)
        crossing = np.flatnonzero(np.diff(np.sign(shifts[order])) > 0)
        if np.all(shifts > 0):
            centre = positions.min() - span
        elif np.all(shifts < 0):
            centre = positions.max() + span
        elif crossing.size:
            centre = positions[order][crossing[0]]
        else:
            raise
        more_positions, more_shifts, _ = sweep(centre, pathlib.Path(folder) / "again")
        positions = np.concatenate([positions, more_positions])
        shifts = np.concatenate([shifts, more_shifts])
        found = sweep_slopes(positions, shifts)
    found.update(position=positions.tolist(), shift=shifts.tolist(), period=period)
    return found


# DETECTOR AND PUMP
def detector_table(corner, folder):
    """Charge per comparison (C) against feedback delay (s), and the offsets at which pe_big is set."""
    deck = spice.ROOT / "bench" / "blocks" / "pfd_cp.sp"
    if not deck.exists():
        deck = spice.ROOT / "bench" / "blocks" / "pfd.sp"
    title, _, body = deck.read_text().partition("\n")

    # Twice the deck's 4 ps largest step halves its cost and moves the charge slope near zero by about 5 %.
    body = re.sub(r"(?m)^(tran \S+ \S+ 0) 4p\s*$", rf"\1 {DETECTOR_MAX_STEP}", body)
    log = spice.run(f"{title}\n{spice.header(corner)}\n{spice.cells(ALL_BLOCKS)}\n{body}", folder)
    figures = spice.figures(log)
    rows = []
    for name, value in figures.items():
        match = re.fullmatch(r"charge_fc_(?:([mp])(\d+)|0)", name)
        if not match:
            continue
        offset = 0.0 if match.group(2) is None else (-1 if match.group(1) == "m" else 1) * float(match.group(2))
        flag = figures.get(name.replace("charge_fc", "pe_big"))
        rows.append((offset, value, flag))
    rows.sort()
    if len(rows) != len({offset for offset, _, _ in rows}):
        raise spice.SimulationError(f"detector deck in {folder} printed one offset twice")
    if len(rows) < 5 or 0.0 not in [offset for offset, _, _ in rows]:
        raise spice.SimulationError(f"detector deck in {folder} printed {len(rows)} charges, not a sweep through zero")
    return {"deck": deck.name,
            "on_time_ps": figures.get("on_time_ps"),
            "offset_ps": [offset for offset, _, _ in rows],
            "charge_fc": [value for _, value, _ in rows],
            "pe_big": [flag for _, _, flag in rows],
            "source_log": f"{pathlib.Path(folder).name}/deck.log"}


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
    text = idle_deck(corner, band, vctrl, code, stop, shape, period / KICK_STEPS)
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
    text = text.replace("* START-UP KICK", "\n".join(sources) + "\n* START-UP KICK")
    retried(text, folder)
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


# DEVICE NOISE
TAIL_DRAIN = 1.45      # emitter level of a stage's pairs, where the tails' drains sit
LOAD_DROP = 0.13       # mean drop across a stage's load resistor, about half the swing

NOISE_DECK = """* device noise of the ring's tails, vco_vi, a load resistor and the pump
.option method=trap
Vcc vcc 0 {{vcc}}
Vctrl vctrl 0 DC {vctrl} AC 1
Ib vcc ibias 50u

* VCO_VI WITH THE RING'S MIRROR DIODES
Xvi vctrl ibias isig icc vcc 0 vco_vi
XMRS isig isig 0 0 sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 m=7
XMRC icc icc 0 0 sg13_hv_nmos w=1e-6 l=0.5e-6 ng=1 m=7
Vtail vtail 0 {tail}

* Tail copies. The first follows isig with everything that feeds it. The other two are gated by
* sources set to the operating point of isig and icc, so they carry only their own noise.
XMTA ta isig 0 0 sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 m=46
VsA vtail ta 0
HA outa 0 VsA 1
VGS gs 0 0.8
XMTS ts gs 0 0 sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 m=46
VsS vtail ts 0
HS outs 0 VsS 1
VGC gc 0 0.8
XMTC tc gc 0 0 sg13_hv_nmos w=1e-6 l=0.5e-6 ng=1 m=48
VsC vtail tc 0
HC outc 0 VsC 1

* LOAD RESISTOR
XRL vcc rl 0 rppd w=1e-6 l=0.93e-6 m=1 b=0
VRL rl 0 {{vcc-{drop}}}

* PUMP WITH UP AND DN BOTH ON, AS DURING THE RESET PULSE AT LOCK
Iref vcc iref 20u
Vup up 0 {{vcc}}
Vdn dn 0 {{vcc}}
Ven en 0 {{vcc}}
Vpreset preset 0 0
Vpre vpre 0 {vctrl}
Xcp up dn en preset vpre iref pump c1 vcc 0 cp
Vc1 c1 0 {vctrl}
VsP pump vforce 0
Vforce vforce 0 {vctrl}
HP outp 0 VsP 1

.control
set num_threads=1
op
let gate_signal = v(isig)
let gate_cross = v(icc)
alter @VGS[dc] = gate_signal
alter @VGC[dc] = gate_cross
op
print i(VsA) i(VsS) i(VsC) i(VRL) i(VsP)
noise v({output}) Vctrl dec 10 1e3 1e9
setplot previous
wrdata noise.dat onoise_spectrum inoise_spectrum
.endc
.end
"""


def noise_spectrum(corner, vctrl, output, folder):
    """Output noise (A/Hz^0.5 through a 1 Ohm sense) of one node of NOISE_DECK, and the operating point."""
    text = NOISE_DECK.format(vctrl=f"{vctrl:.6f}", tail=TAIL_DRAIN, drop=LOAD_DROP, output=output)
    title, _, body = text.partition("\n")
    log = spice.run(f"{title}\n{spice.header(corner)}\n{spice.cells(['vco_vi', 'cp'])}\n{body}", folder)
    found = dict(re.findall(r"(?m)^i\((\w+)\)\s*=\s*([-+0-9.eE]+)", log))
    currents = {name.lower(): abs(float(value)) for name, value in found.items()}
    if len(currents) != 5:
        raise spice.SimulationError(f"noise deck in {folder} printed {len(currents)} of 5 currents")
    data = spice.waveforms(pathlib.Path(folder) / "noise.dat", ["onoise", "inoise"])
    return {"frequency": data["time"].tolist(), "output": data["onoise"].tolist(), "input": data["inoise"].tolist(),
            "currents": currents}


def device_noise(corner, vctrl, folder, workers=4):
    """Noise densities (A^2/Hz or V^2/Hz) of the ring's tails, vco_vi referred to VCTRL, and the pump."""
    folder = pathlib.Path(folder)
    outputs = {"coherent": "outa", "signal_tail": "outs", "cross_tail": "outc", "pump": "outp"}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        spectra = dict(zip(outputs, pool.map(lambda name: noise_spectrum(corner, vctrl, outputs[name], folder / name),
                                             outputs)))
    frequency = np.array(spectra["signal_tail"]["frequency"])
    currents = spectra["signal_tail"]["currents"]
    load_ohms = LOAD_DROP / currents["vrl"]
    return {
        "frequency_hz": frequency.tolist(),
        "signal_tail_a2": (np.array(spectra["signal_tail"]["output"]) ** 2).tolist(),
        "cross_tail_a2": (np.array(spectra["cross_tail"]["output"]) ** 2).tolist(),
        "vctrl_v2": (np.array(spectra["coherent"]["input"]) ** 2).tolist(),
        "coherent_tail_a2": (np.array(spectra["coherent"]["output"]) ** 2).tolist(),
        "pump_a2": (np.array(spectra["pump"]["output"]) ** 2).tolist(),
        "signal_tail_amps": currents["vss"],
        "cross_tail_amps": currents["vsc"],
        "load_ohms": load_ohms,
    }
