"""Ring oscillator bench: frequency and supply current of ring_vco with vco_vi and level_up."""

import argparse
import csv
import json
import os
import pathlib
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import measure, spice

DECK = pathlib.Path(__file__).resolve().parent / "blocks" / "ring_vco.sp"
CELLS = ["ring_vco", "vco_vi", "level_up", "ring_buf", "bias", "lpf"]
BANDS = list(range(0, 32, 4)) + [31]
VCTRL = np.linspace(0.8, 1.7, 7)
CENTRE = 1.25
SKIPPED_EDGES = 4
COUNTED_EDGES = 15


def guess_ghz(band):
    """Rough frequency of a band at the window centre, only to size the run."""
    return 5.0 / (1 + 0.055 * band)


def deck(corner, band, vctrl, strength, stop, step, probes=None, realignment=None, sources=(), commands=None,
         temp=None):
    """The ring deck at one band, VCTRL and strength code.

    probes (node names) replace the deck's measurements by one transient that writes them to ring.dat,
    and commands replace the whole control block. realignment gives the values of the Vrp and Vrn
    sources (for example a PWL of a recorded pulse), sources are extra element lines, and temp sets
    the temperature in place of the corner's.
    """
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"(?m)^\.param band=.*$", f".param band={band} vctrl={vctrl:.6f} strength={strength}", body)
    body = re.sub(r"(?m)^tran .*$", f"tran {step:.4g} {stop:.4g}", body)
    body = body.replace("from=4n to=12n", f"from={stop / 3:.4g} to={stop:.4g}")

    # the deck's own count of edges fails on a short run, and the frequency is taken from ring.dat here
    body = "\n".join(line for line in body.splitlines() if not re.search(r"t_first|t_last|frequency_ghz", line))

    # REALIGNMENT SOURCES AND EXTRA ELEMENTS
    if realignment is not None:
        for (name, node), value in zip((("Vrp", "rp"), ("Vrn", "rn")), realignment):
            body, count = re.subn(rf"(?m)^{name} {node} 0 .*$", lambda _: f"{name} {node} 0 {value}", body)
            if count != 1:
                raise spice.SimulationError(f"ring deck has no source {name}")
    if sources:
        if "* START-UP KICK" not in body:
            raise spice.SimulationError("ring deck has no start-up kick to place sources before")
        body = body.replace("* START-UP KICK", "\n".join(sources) + "\n* START-UP KICK", 1)

    # CONTROL BLOCK
    if probes is not None or commands is not None:
        lines = list(commands) if commands is not None else [
            f"tran {step:.4g} {stop:.4g}", "wrdata ring.dat " + " ".join(f"v({node})" for node in probes)]
        body, count = re.subn(r"(?s)\n\.control\n.*?\n\.endc",
                              lambda _: "\n.control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc", body)
        if count != 1:
            raise spice.SimulationError("ring deck has no control block")

    # a later .temp line overrides the header's, while .option temp does not
    if temp is not None:
        body = body.replace("\n.control", f"\n.temp {temp:g}\n.control", 1)
    return f"{title}\n{spice.header(corner)}\n{ring_cells()}\n{body}"


def ring_cells(names=None):
    """Subcircuits that a ring deck needs. Under signoff every one must come from the bench's own netlist,
    so a cell list that lacks one fails rather than mixing in a netlist from build/."""
    names = names or CELLS
    text = spice.cells(names)
    missing = [name for name in names if not re.search(rf"(?im)^\.subckt {name}\s", text)]
    if missing:
        raise spice.SimulationError(f"the netlist has no subcircuit {', '.join(missing)}; add it to the bench's cells")
    return text


def run(corner, band, vctrl, strength=0, folder="runs/ring"):
    """Frequency (GHz) and supply currents (mA) of one band, VCTRL and strength code."""
    guess = guess_ghz(band)
    for attempt in range(3):
        period = 1e-9 / guess
        stop = 1.5e-9 + (SKIPPED_EDGES + COUNTED_EDGES + 2) * period
        step = min(period / 60, 4e-12)
        log = spice.run(deck(corner, band, vctrl, strength, stop, step), folder)
        waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "isig", "icc"])
        edges = measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])
        edges = edges[edges > 1.0e-9][SKIPPED_EDGES:]
        if edges.size >= COUNTED_EDGES:
            figures = spice.figures(log)
            return {
                "frequency_ghz": measure.frequency(edges[:COUNTED_EDGES]) / 1e9,
                "ivcc_ma": figures["ivcc_ma"],
                "ivdd_ma": figures["ivdd_ma"],
                "swing_mv": figures["swing_mv"],
            }
        if edges.size < 3:
            guess /= 2
        else:
            guess = 0.8 / 1e9 * measure.frequency(edges) if attempt else guess * 0.6
    raise spice.SimulationError(f"ring does not oscillate at band {band}, vctrl {vctrl:.3f} V in {folder}")


def frequency(corner, band, vctrl, strength, folder):
    return run(corner, band, vctrl, strength, folder)["frequency_ghz"]


def find_vctrl(corner, band, frequency_ghz, rs=0, folder="runs/ring/vctrl", tolerance=5e-4):
    """VCTRL at which a band runs at frequency_ghz, to a relative tolerance, by secant steps."""
    folder = pathlib.Path(folder)
    points = []
    vctrl = CENTRE
    for step in range(12):
        measured = frequency(corner, band, vctrl, rs, folder / f"step{step}")
        points.append((vctrl, measured))
        if abs(measured / frequency_ghz - 1) < tolerance:
            return vctrl
        if len(points) == 1:
            slope = 0.6
        else:
            (v1, f1), (v2, f2) = points[-2], points[-1]
            slope = (f2 - f1) / (v2 - v1) if v2 != v1 else 0.6
            if slope <= 0.05:
                slope = 0.6
        vctrl = float(np.clip(vctrl + (frequency_ghz - measured) / slope, 0.3, 2.2))
    raise spice.SimulationError(f"band {band} does not reach {frequency_ghz} GHz within 12 steps")


def bracket_bands(at_centre, frequency_ghz):
    """The two adjacent bands whose frequencies at the window centre bracket frequency_ghz, by bisection,
    since bands slow down as the code rises."""
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if at_centre(middle) > frequency_ghz:
            low = middle
        else:
            high = middle
    return low, high


def choose_band(corner, frequency_ghz, folder="runs/ring/band"):
    """Band whose VCTRL for frequency_ghz lies nearest the window centre."""
    folder = pathlib.Path(folder)
    centre = {}

    def at_centre(band):
        if band not in centre:
            centre[band] = frequency(corner, band, CENTRE, 0, folder / f"band{band}")
        return centre[band]

    low, high = bracket_bands(at_centre, frequency_ghz)
    candidates = [band for band in (low, high) if 0 <= band <= 31]
    best, best_distance = None, None
    for band in candidates:
        if not 0.75 < at_centre(band) / frequency_ghz < 1.25:
            continue
        vctrl = find_vctrl(corner, band, frequency_ghz, 0, folder / f"vctrl{band}", tolerance=2e-3)
        distance = abs(vctrl - CENTRE)
        if best is None or distance < best_distance:
            best, best_distance = band, distance
    if best is None:
        raise spice.SimulationError(f"no band reaches {frequency_ghz} GHz")
    return best


# REALIGNMENT
PULSEGEN_DECK = DECK.parent / "rl_pulsegen.sp"
PULSEGEN_CELLS = ["ref_buf", "rl_pulsegen", "ring_buf", "cml_dff", "cml2cmos", "bias", "ring_vco", "vco_vi",
                  "level_up", "lpf"]
PULSE_BEFORE = 150e-12   # recorded window around the pulse centre
PULSE_AFTER = 400e-12
PULSE_SKIP = 10e-9       # the first reference period holds the supplies' ramp and the operating point's pulse
POSITIONS = 16


def pulse_centre(time, rl_p, rl_n, after=0.0):
    """Midpoint of the first positive excursion of rl_p - rl_n after a time."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(rl_p, dtype=float) - np.asarray(rl_n, dtype=float)
    rises = measure.crossings(time, difference, edge="rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise measure.MeasurementError("no realignment pulse")
    falls = measure.crossings(time, difference, edge="fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasurementError("realignment pulse does not end")
    return (rises[0] + falls[0]) / 2


def pulse_shape(corner, folder="runs/ring/pulse", stop=None):
    """rl_p and rl_n of one pulse of rl_pulsegen fed by ref_buf, with time from the pulse centre.
    With stop, the run ends there and the deck's own measurements, which need the whole run, are left out."""
    text = PULSEGEN_DECK.read_text()
    title, _, body = text.partition("\n")
    if stop is not None:
        step = re.search(r"(?m)^tran (\S+) ", body)
        written = re.search(r"(?m)^wrdata pulse\.txt .*$", body)
        if step is None or written is None:
            raise spice.SimulationError("rl_pulsegen deck has no transient or no pulse record")
        lines = ["set num_threads=1", f"tran {step.group(1)} {stop:.4g}", written.group(0)]
        body = re.sub(r"(?s)\n\.control\n.*?\n\.endc", lambda _: "\n.control\n" + "\n".join(lines) + "\n.endc", body)
    spice.run(f"{title}\n{spice.header(corner)}\n{ring_cells(PULSEGEN_CELLS)}\n{body}", folder)
    data = np.loadtxt(pathlib.Path(folder) / "pulse.txt", ndmin=2)
    time, rl_p, rl_n = data[:, 0], data[:, 1], data[:, 3]
    try:
        centre = pulse_centre(time, rl_p, rl_n, after=PULSE_SKIP)
    except measure.MeasurementError as error:
        raise spice.SimulationError(f"rl_pulsegen in {folder}: {error}") from None
    keep = (time >= centre - PULSE_BEFORE) & (time <= centre + PULSE_AFTER)
    return {"time": time[keep] - centre, "rl_p": rl_p[keep], "rl_n": rl_n[keep]}


def pulsed(text, centre, shape):
    """Replace the idle realignment sources by the recorded pulse, centred at centre."""
    for source, node, values in (("Vrp", "rp", shape["rl_p"]), ("Vrn", "rn", shape["rl_n"])):
        points = [(0.0, values[0])] + [(centre + offset, value) for offset, value in zip(shape["time"], values)]
        pairs = "\n".join(f"+ {when:.6e} {value:.6f}" for when, value in points)
        text = re.sub(rf"(?m)^{source} {node} 0 .*$", f"{source} {node} 0 PWL(\n{pairs} )", text)
    return text


def edge_times(corner, band, vctrl, strength, folder, stop, centre=None, shape=None, waves=False):
    """Rising crossings of ph0; with a centre, the recorded pulse (or rl_pulsegen's at this corner) is replayed there."""
    text = deck(corner, band, vctrl, strength, stop, 1e-12)
    text = text.replace("wrdata ring.dat v(ph0p) v(ph0n) v(isig) v(icc)",
                        "wrdata ring.dat v(ph0p) v(ph0n) v(isig) v(icc) v(ph2p) v(ph2n) v(rl_p) v(rl_n)")
    if centre is not None:
        text = pulsed(text, centre, shape if shape is not None else pulse_shape(corner, pathlib.Path(folder) / "pulse"))
    spice.run(text, folder)
    data = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "isig", "icc", "ph2p", "ph2n", "rl_p", "rl_n"])
    edges = measure.crossings(data["time"], data["ph0p"] - data["ph0n"])
    return (edges, data) if waves else edges


def edge_shift(free, pulsed_edges, after, count=4):
    """Mean shift (s, positive: later) of the first count edges that follow a time by more than a period."""
    free = np.asarray(free, dtype=float)
    pulsed_edges = np.asarray(pulsed_edges, dtype=float)
    later = free[free > after][:count]
    if later.size < count or pulsed_edges.size == 0:
        raise measure.MeasurementError("too few edges after the pulse")
    moved = [pulsed_edges[np.argmin(abs(pulsed_edges - edge))] - edge for edge in later]
    return float(np.mean(moved))


def correction_curve(corner, band, vctrl, strength, folder="runs/ring/curve", positions=POSITIONS, shape=None, workers=3,
                     offsets=None):
    """Edge shift against pulse position, over one ring period or at given offsets (s) after the crossing.

    Positions are the pulse centre after ph0's rising crossing; shifts are positive when the ring's
    edges come later. ph2 is the rising crossing of ph2p - ph2n after the same ph0 crossing.
    """
    folder = pathlib.Path(folder)
    shape = shape if shape is not None else pulse_shape(corner, folder / "pulse")
    period = 1e-9 / guess_ghz(band)
    stop = 1.5e-9 + 16 * period
    free, waves = edge_times(corner, band, vctrl, strength, folder / "free", stop, waves=True)
    period = 1 / measure.frequency(free[free > 1.5e-9])
    crossing = free[free > 1.5e-9 + 6 * period][0]
    ph2 = measure.crossings(waves["time"], waves["ph2p"] - waves["ph2n"])
    ph2 = ph2[ph2 > crossing][0] - crossing
    settled = crossing + 3 * period

    if offsets is None:
        offsets = [index * period / positions for index in range(positions)]

    def one(index):
        offset = offsets[index]
        edges, data = edge_times(corner, band, vctrl, strength, folder / f"p{index:02d}", stop,
                                 centre=crossing + offset, shape=shape, waves=True)
        centre = pulse_centre(data["time"], data["rl_p"], data["rl_n"], after=crossing - PULSE_BEFORE)
        return centre - crossing, edge_shift(free, edges, settled)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        samples = list(pool.map(one, range(len(offsets))))
    return {
        "period": period,
        "ph2": ph2,
        "position": np.array([position for position, _ in samples]),
        "shift": np.array([shift for _, shift in samples]),
    }


def realignment(position, shift, period):
    """Stable point, beta and hold range of a correction curve sampled over one period.

    position: pulse centre after the ring's crossing, shift: edge shift (positive: later), in any
    order and one unit of time. The error e = position - stable moves to (1 - beta) e each pulse.
    Raises unless the curve has exactly one stable point a period.
    """
    position = np.asarray(position, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if position.ndim != 1 or position.shape != shift.shape or position.size < 8:
        raise measure.MeasurementError("need eight or more (position, shift) pairs of equal length")
    if not (np.all(np.isfinite(position)) and np.all(np.isfinite(shift))) or not period > 0:
        raise measure.MeasurementError("correction curve holds a value that is not a number")
    wrapped = np.mod(position, period)
    order = np.argsort(wrapped)
    wrapped, shift = wrapped[order], shift[order]
    gaps = np.diff(np.append(wrapped, wrapped[0] + period))
    if gaps.min() <= 0 or gaps.max() > period / 4:
        raise measure.MeasurementError("positions repeat or leave a gap of more than a quarter period")

    stable, unstable = [], []
    for index in range(wrapped.size):
        following = (index + 1) % wrapped.size
        left, right = shift[index], shift[following]
        if left == 0 or (left < 0) == (right < 0):
            continue
        gap = gaps[index]
        where = wrapped[index] + gap * left / (left - right)
        slope = (right - left) / gap
        (stable if slope > 0 else unstable).append((float(np.mod(where, period)), float(slope)))
    if len(stable) != 1:
        raise measure.MeasurementError(f"{len(stable)} stable points a period, not one")
    (point, beta), = stable
    return {
        "stable": point,
        "beta": beta,
        "unstable": [where for where, _ in unstable],
        "hold_late": float(shift.max()),
        "hold_early": float(-shift.min()),
    }


def stable_bracket(position, shift, describe=None):
    """position and shift sorted by position, and the index of the one rising zero between index and
    index + 1, with two samples on each side. describe(position, shift) adds the sweep to a message."""
    position = np.asarray(position, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if position.ndim != 1 or position.shape != shift.shape or position.size < 5:
        raise measure.MeasurementError("need five or more (position, shift) pairs of equal length")
    if not (np.all(np.isfinite(position)) and np.all(np.isfinite(shift))):
        raise measure.MeasurementError("correction curve holds a value that is not a number")
    order = np.argsort(position)
    position, shift = position[order], shift[order]
    suffix = f"; sweep {describe(position, shift)}" if describe else ""
    if np.any(np.diff(position) <= 0):
        raise measure.MeasurementError("positions repeat" + suffix)

    rising = [index for index in range(position.size - 1) if shift[index] < 0 <= shift[index + 1]]
    falling = [index for index in range(position.size - 1) if shift[index] >= 0 > shift[index + 1]]
    if len(rising) != 1 or falling:
        raise measure.MeasurementError(
            f"{len(rising)} stable and {len(falling)} unstable points in the sweep, not one stable" + suffix)
    index, = rising
    if index < 1 or index > position.size - 3:
        raise measure.MeasurementError("need two samples on each side of the stable point" + suffix)
    return position, shift, index


def local_slopes(position, shift):
    """Stable point and the slopes of a finely sampled correction curve on either side of it.

    position and shift as for realignment, in any order, covering the stable point only (one rising
    zero). The slopes are straight-line fits to the samples before and after the zero; beta is their mean.
    """
    position, shift, index = stable_bracket(position, shift)
    slope_before, offset_before = np.polyfit(position[:index + 1], shift[:index + 1], 1)
    slope_after, offset_after = np.polyfit(position[index + 1:], shift[index + 1:], 1)
    if not (slope_before > 0 and slope_after > 0):
        raise measure.MeasurementError("correction curve does not rise through the stable point")

    # the curve has a kink at the stable point, so the zero comes from the two fits, not the bracketing pair
    zeros = (-offset_before / slope_before - offset_after / slope_after) / 2
    stable = float(np.clip(zeros, position[index], position[index + 1]))
    slope_before, slope_after = float(slope_before), float(slope_after)
    return {
        "stable": float(stable),
        "before": slope_before,
        "after": slope_after,
        "beta": (slope_before + slope_after) / 2,
    }


def correction(corner, band, vctrl, strength, errors_ps, folder="runs/ring/beta"):
    """Edge shift (ps, positive: later) for pulses at errors_ps (ps, positive: edge after the pulse centre)."""
    folder = pathlib.Path(folder)
    shape = pulse_shape(corner, folder / "pulse")
    period = 1e-9 / guess_ghz(band)
    stop = 1.5e-9 + 16 * period
    free = edge_times(corner, band, vctrl, strength, folder / "free", stop)
    target = free[free > 1.5e-9 + 6 * period][0]
    settled = target + 3 * period
    shifts = []
    for error in errors_ps:
        edges = edge_times(corner, band, vctrl, strength, folder / f"e{error:+.0f}", stop,
                           centre=target - error * 1e-12, shape=shape)
        shifts.append(edge_shift(free, edges, settled) * 1e12)
    return shifts


def beta(corner, band, vctrl, strength, folder="runs/ring/beta", shape=None, span=8e-12, step=2e-12, workers=3):
    """Realignment of one code: the whole-period curve for the stable point and hold range, then a
    fine sweep around the stable point for the slopes. Times in ps, positions after ph0's rising crossing."""
    folder = pathlib.Path(folder)
    shape = shape if shape is not None else pulse_shape(corner, folder / "pulse")
    curve = correction_curve(corner, band, vctrl, strength, folder / "period", shape=shape, workers=workers)
    coarse = realignment(curve["position"], curve["shift"], curve["period"])
    offsets = coarse["stable"] + np.arange(-span, span + step / 2, step)
    fine = correction_curve(corner, band, vctrl, strength, folder / "fine", shape=shape, workers=workers,
                            offsets=list(offsets))
    found = local_slopes(fine["position"], fine["shift"])
    return {
        "stable_ps": found["stable"] * 1e12,
        "beta": found["beta"],
        "before": found["before"],
        "after": found["after"],
        "hold_early_ps": coarse["hold_early"] * 1e12,
        "hold_late_ps": coarse["hold_late"] * 1e12,
        "unstable_ps": [where * 1e12 for where in coarse["unstable"]],
        "period_ps": curve["period"] * 1e12,
    }


# HEADROOM
def transistor_nodes():
    """Collector and emitter of every npn13G2 in ring_vco and vco_vi that is not diode-connected, as top-level nodes."""
    ports = {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("Xring", "Xvi"):
            ports[words[-1]] = (words[0].lower(), words[1:-1])
    nodes = []
    for cell, (instance, connections) in ports.items():
        text = (spice.BUILD / f"{cell}.spice").read_text()
        header = re.search(rf"(?m)^\.subckt {cell} (.*)$", text).group(1).split()
        mapping = dict(zip(header, connections))

        def top(net):
            return mapping.get(net, f"{instance}.{net}")

        for line in text.splitlines():
            words = line.split()
            # diode-connected devices and devices held off (base on emitter) carry no signal
            if len(words) > 5 and words[5] == "npn13G2" and words[1] != words[2] and words[2] != words[3]:
                nodes.append((words[0], top(words[1]), top(words[3])))
    return nodes


def vce_range(corner, band, vctrl, strength=0, folder="runs/ring/vce"):
    """The three least and three greatest collector-emitter voltages over a free-running stretch, with device names."""
    nodes = transistor_nodes()
    period = 1e-9 / guess_ghz(band)
    stop = 1.5e-9 + 8 * period
    text = deck(corner, band, vctrl, strength, stop, min(period / 60, 4e-12))
    lines = [f"let vce{index} = v({collector}) - v({emitter})" for index, (_, collector, emitter) in enumerate(nodes)]
    probe = "\n".join(lines)
    vectors = " ".join(f"vce{index}" for index in range(len(nodes)))
    text = text.replace("wrdata ring.dat", f"{probe}\nwrdata vce.dat {vectors}\nwrdata ring.dat")
    spice.run(text, folder)
    data = np.loadtxt(pathlib.Path(folder) / "vce.dat", ndmin=2)
    time = data[:, 0]
    keep = time > stop / 3
    values = data[keep][:, 1::2]
    least, most = values.min(axis=0), values.max(axis=0)
    names = [name for name, _, _ in nodes]
    return sorted(zip(least.tolist(), names))[:3], sorted(zip(most.tolist(), names))[-3:]


# BAND TABLE
TEMPERATURES = (-40, 27, 125)
TABLE_VCTRL = (0.8, 1.1, 1.25, 1.4, 1.55, 1.7)
WINDOW_POINTS = (1.1, 1.4)  # near the accepted window's ends
TEMPERATURE_POWER_POINTS = (0.8, 1.7)
BITS = 5
SINGLE_BANDS = tuple(1 << bit for bit in range(BITS))
POWER_BAND = 12
FIT_BANDS = SINGLE_BANDS + (7, 24)
CHECKS = ((11, 1.25), (26, 1.25), (21, 0.8), (21, 1.7))  # kept out of the fit
TEMPERATURE_CHECKS = ((11, 1.25), (21, 1.25))
# The control logic accepts a band when the SAR code of VCTRL lies within WINDOW_LOW to WINDOW_HIGH, whose
# reset values are 10 and 19; vctrl_mon's taps are 0.65 V + 40 mV a code, so that is 1.05 to 1.45 V
WINDOW_CODES = (10, 19)
TAP_BASE_V = 0.65
TAP_STEP_V = 0.04
COVER_GHZ = (2.4, 3.2)
FIT_LIMIT_PCT = 1.0
POWERS = np.arange(0.8, 1.6, 0.0025)  # trial powers of the period law
READ_FROM = 1.0e-9
READ_TO = 3.2e-9
STEPS_PER_CYCLE = 60  # on the rough guess, so about 50 at the fast corner


def bits(band):
    if not 0 <= band < 1 << BITS:
        raise measure.MeasurementError(f"band {band} is outside 0 to {(1 << BITS) - 1}")
    return np.array([(band >> bit) & 1 for bit in range(BITS)], dtype=float)


def tuning_deck(corner, band, vctrl, temp=None, commands=None):
    """Short free-running deck read over a fixed stretch of time, so every band sees the same settling."""
    step = 1e-9 / guess_ghz(band) / STEPS_PER_CYCLE
    return deck(corner, band, vctrl, 0, READ_TO + 0.1e-9, step, commands=commands, temp=temp)


def tuning_point(corner, band, vctrl, folder, temp=None):
    """Frequency (GHz) of one band at one VCTRL, at the corner's temperature or at temp (C)."""
    log = spice.run(tuning_deck(corner, band, vctrl, temp), folder)
    simulated = re.search(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if temp is not None and (simulated is None or abs(float(simulated.group(1)) - temp) > 0.01):
        raise spice.SimulationError(f"{folder} did not run at {temp} C")
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "isig", "icc"])
    difference = waves["ph0p"] - waves["ph0n"]

    # both edges count, so that the slowest band still gives two periods in the stretch
    edges = np.sort(np.concatenate([measure.crossings(waves["time"], difference, edge=edge) for edge in ("rise", "fall")]))
    edges = edges[(edges >= READ_FROM) & (edges <= READ_TO)]
    if edges.size < 5:
        raise spice.SimulationError(f"ring gives {edges.size} edges from {READ_FROM * 1e9:g} to {READ_TO * 1e9:g} ns in {folder}")
    return measure.frequency(edges) / 2e9


def checked_samples(samples):
    """(band, vctrl, ghz) triples as arrays, refusing anything that is not a measured frequency."""
    rows = [tuple(sample) for sample in samples]
    if not rows or any(len(row) != 3 for row in rows):
        raise measure.MeasurementError("samples must be (band, vctrl, ghz) triples")
    band = np.array([row[0] for row in rows])
    vctrl, ghz = (np.array([row[index] for row in rows], dtype=float) for index in (1, 2))
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(ghz))) or np.any(ghz <= 0):
        raise measure.MeasurementError("a frequency is missing, not a number or not positive")
    if np.any(band != np.round(band)):
        raise measure.MeasurementError("band codes must be whole numbers")
    band = band.astype(int)
    for code in band:
        bits(code)
    return band, np.round(vctrl, 6), ghz


def ends(band, vctrl, ghz):
    """Period of band 0 and the extra period of band 31 (ns) at every VCTRL where both were measured."""
    found = {}
    for point in sorted(set(vctrl.tolist())):
        fastest = ghz[(band == 0) & (vctrl == point)]
        slowest = ghz[(band == 31) & (vctrl == point)]
        if fastest.size and slowest.size:
            span = 1 / slowest.mean() - 1 / fastest.mean()
            if span <= 0:
                raise measure.MeasurementError(f"band 31 is not slower than band 0 at {point:.3f} V")
            found[point] = (1 / fastest.mean(), span)
    if not found:
        raise measure.MeasurementError("no VCTRL point has both band 0 and band 31")
    return found


def shares(band, vctrl, ghz):
    """Added period of every band other than 0 and 31 as a share of band 31's, with its VCTRL point."""
    known = ends(band, vctrl, ghz)
    found = []
    for code, point, frequency in zip(band, vctrl, ghz):
        if code in (0, 31) or point not in known:
            continue
        period, span = known[point]
        share = (1 / frequency - period) / span
        if not 0 < share < 1:
            raise measure.MeasurementError(f"band {code} at {point:.3f} V does not lie between bands 0 and 31")
        found.append((code, point, share))
    return found


def fit_weights(samples):
    """Share of each band bit in the switched load and the power law, from bands measured at points that
    hold bands 0 and 31 and all five single-bit bands.

    The period of band c at VCTRL v is taken as T0(v) + S(v) W(c)^p, where T0 is band 0's period, S is
    band 31's extra period and W(c) sums the weights of the bits set in c, which sum to one. p is near
    1.1 because each switch's resistance hides more of its load at the fast bands. For each trial p the
    weights are a least-squares fit of the shares raised to 1/p, and the p whose frequencies fit best
    is kept. Returns (weights, p).
    """
    band, vctrl, ghz = checked_samples(samples)
    found = shares(band, vctrl, ghz)
    singles = {}
    for code, point, _ in found:
        if code in SINGLE_BANDS:
            singles.setdefault(point, set()).add(code)
    complete = {point for point, codes in singles.items() if len(codes) == BITS}
    if not complete:
        raise measure.MeasurementError("no VCTRL point holds every single-bit band with bands 0 and 31")
    used = [(code, share) for code, point, share in found if point in complete]
    rows = np.array([bits(code) for code, _ in used] + [np.ones(BITS)])
    share = np.array([share for _, share in used] + [1.0])
    known = ends(band, vctrl, ghz)
    period = np.array([known[point][0] for code, point, _ in found if point in complete] + [1.0])
    span = np.array([known[point][1] for code, point, _ in found if point in complete] + [0.0])

    best = None
    for power in POWERS:
        weights, *_ = np.linalg.lstsq(rows, share ** (1 / power), rcond=None)
        if np.any(weights <= 0):
            continue
        weights = weights / weights.sum()
        fitted = period + span * np.clip(rows @ weights, 0, None) ** power
        error = np.sum((fitted / (period + span * share) - 1) ** 2)
        if best is None or error < best[0]:
            best = (error, weights, float(power))
    if best is None:
        raise measure.MeasurementError("no power law gives every bit a positive weight")
    return best[1], best[2]


def fit_powers(samples, weights, points):
    """The power law's p at each of points, fitted to the bands measured there beside 0 and 31, and
    linear in VCTRL between points that have such bands."""
    band, vctrl, ghz = checked_samples(samples)
    weights = np.asarray(weights, dtype=float)
    found = {}
    for code, point, share in shares(band, vctrl, ghz):
        found.setdefault(point, []).append((bits(code) @ weights, share))
    if not found:
        raise measure.MeasurementError("no band beside 0 and 31 fixes the power law")
    known = sorted(found)
    if not known[0] <= min(points) <= max(points) <= known[-1]:
        raise measure.MeasurementError(f"the power law is fixed only from {known[0]} to {known[-1]} V")
    powers = []
    for point in known:
        total, share = np.array(found[point]).T
        error = [np.sum((total ** power - share) ** 2) for power in POWERS]
        powers.append(float(POWERS[int(np.argmin(error))]))
    return np.interp(points, known, powers)


def band_curves(weights, period, span, power):
    """Frequency (GHz) of all 32 bands from weights and per-point T0, S (ns) and p: array [band, point]."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (BITS,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise measure.MeasurementError(f"need {BITS} positive weights")
    total = np.array([bits(code) @ weights for code in range(1 << BITS)]) / weights.sum()
    added = total[:, None] ** np.asarray(power, dtype=float)[None, :]
    return 1 / (np.asarray(period, dtype=float)[None, :] + added * np.asarray(span, dtype=float)[None, :])


def local_quadratic(points, values, vctrl):
    """Value and slope at vctrl of the parabola through the three table points nearest to it."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.size < 3 or points.shape != values.shape or np.any(np.diff(points) <= 0):
        raise measure.MeasurementError("need three or more increasing VCTRL points with one value each")
    if not points[0] - 0.05 <= vctrl <= points[-1] + 0.05:
        raise measure.MeasurementError(f"{vctrl:.3f} V lies outside the table")
    nearest = np.sort(np.argsort(abs(points - vctrl))[:3])
    curve = np.polyfit(points[nearest], values[nearest], 2)
    return float(np.polyval(curve, vctrl)), float(np.polyval(np.polyder(curve), vctrl))


def accepted_window(points, table, centre=CENTRE, codes=WINDOW_CODES, cover=COVER_GHZ):
    """VCTRL window that band search accepts, from the logic's window codes, and the band step.

    The band step (V) is the median over adjacent bands, either of which runs inside cover at the
    centre, of their frequency difference over their mean gain there, so one odd step does not move it.
    The window must hold a band step, or a band could sit between two accepted ones.
    """
    table = np.asarray(table, dtype=float)
    fitted = [local_quadratic(points, curve, centre) for curve in table]
    frequency = np.array([value for value, _ in fitted])
    gain = np.array([slope for _, slope in fitted])
    if np.any(gain <= 0):
        raise measure.MeasurementError("a band's frequency does not rise with VCTRL at the centre")
    steps = []
    for band in range(len(table) - 1):
        if any(cover[0] <= frequency[index] <= cover[1] for index in (band, band + 1)):
            steps.append(abs(frequency[band] - frequency[band + 1]) / ((gain[band] + gain[band + 1]) / 2))
    if not steps:
        raise measure.MeasurementError(f"no band runs from {cover[0]} to {cover[1]} GHz at the centre")
    step = float(np.median(steps))
    low, high = TAP_BASE_V + TAP_STEP_V * codes[0], TAP_BASE_V + TAP_STEP_V * (codes[1] + 1)
    if not low < centre < high or high - low < step:
        raise measure.MeasurementError(f"the window {low:.3f} to {high:.3f} V does not hold a band step of {step:.3f} V")
    return low, high, step


def band_ranges(points, table, window):
    """Frequency (GHz) of every band at the window's two ends, as [band, (low, high)]."""
    return np.array([sorted(local_quadratic(points, curve, end)[0] for end in window) for curve in table])


def overlaps(points, table, window, cover=COVER_GHZ):
    """Overlap (%) of each pair of adjacent codes whose joint range meets cover; negative is a gap."""
    ranges = band_ranges(points, table, window)
    found = {}
    for band in range(len(ranges) - 1):
        (low_a, high_a), (low_b, high_b) = ranges[band], ranges[band + 1]
        if min(low_a, low_b) > cover[1] or max(high_a, high_b) < cover[0]:
            continue
        found[band] = 100 * (min(high_a, high_b) / max(low_a, low_b) - 1)
    if not found:
        raise measure.MeasurementError(f"no adjacent bands reach {cover[0]} to {cover[1]} GHz")
    return found


def band_table(corner, folder, temps=TEMPERATURES, workers=2):
    """Tuning curves of all 32 bands at the corner's process and supplies, for the loop model.

    Measured at the corner's own temperature: bands 0 and 31 at every point of vctrl_v, the FIT_BANDS
    (the five single-bit bands, 7 and 24) at 1.10 and 1.40 V, band 12 at 0.80 and 1.70 V, and the
    CHECKS bands, which stay out of the fit. Every other value of band_ghz is fitted (fit_weights, fit_powers). At the other
    temperatures bands 0 and 31 are measured at every point, band 12 at 0.80 and 1.70 V and the
    TEMPERATURE_CHECKS bands, and the weights of the corner's own temperature are reused. measured lists
    every simulated [band, vctrl, temp, ghz]; fit_error_pct and temp_fit_error_pct are the worst fitted
    frequency against all of them.
    """
    folder = pathlib.Path(folder)
    own = int(round(spice.supplies(corner)[2]))
    temps = sorted({int(round(value)) for value in temps} | {own})
    ends_jobs = [(band, point) for band in (0, 31) for point in TABLE_VCTRL]
    fit_jobs = {own: ends_jobs + [(band, point) for band in FIT_BANDS for point in WINDOW_POINTS]
                + [(POWER_BAND, TABLE_VCTRL[0]), (POWER_BAND, TABLE_VCTRL[-1])]}
    check_jobs = {own: list(CHECKS)}
    for temp in temps:
        if temp != own:
            fit_jobs[temp] = ends_jobs + [(POWER_BAND, point) for point in TEMPERATURE_POWER_POINTS]
            check_jobs[temp] = list(TEMPERATURE_CHECKS)
    jobs = [(band, point, temp, True) for temp in temps for band, point in fit_jobs[temp]]
    jobs += [(band, point, temp, False) for temp in temps for band, point in check_jobs[temp]]

    def one(job):
        band, point, temp, _ = job
        where = folder / f"t{temp}" / f"b{band}_v{point:.3f}"
        return tuning_point(corner, band, point, where, None if temp == own else temp)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    measured = [(band, point, temp, fitted, ghz) for (band, point, temp, fitted), ghz in zip(jobs, results)]

    def at(temp, fitted_only):
        return [(band, point, ghz) for band, point, when, fitted, ghz in measured
                if when == temp and (fitted or not fitted_only)]

    weights, _ = fit_weights(at(own, True))
    by_temp, errors, powers = {}, {}, {}
    for temp in temps:
        band, vctrl, ghz = checked_samples(at(temp, True))
        known = ends(band, vctrl, ghz)
        missing = [point for point in TABLE_VCTRL if round(point, 6) not in known]
        if missing:
            raise measure.MeasurementError(f"bands 0 and 31 are missing at {missing} V, {temp} C")
        period = [known[round(point, 6)][0] for point in TABLE_VCTRL]
        span = [known[round(point, 6)][1] for point in TABLE_VCTRL]
        powers[temp] = fit_powers(at(temp, True), weights, TABLE_VCTRL)
        by_temp[temp] = band_curves(weights, period, span, powers[temp])
        band, vctrl, ghz = checked_samples(at(temp, False))
        index = [TABLE_VCTRL.index(point) for point in vctrl]
        errors[temp] = float(np.max(np.abs(by_temp[temp][band, index] / ghz - 1)) * 100)

    table = by_temp[own]
    window = accepted_window(TABLE_VCTRL, table)
    gains = [local_quadratic(TABLE_VCTRL, curve, CENTRE)[1] for curve in table]
    return {
        "corner": corner,
        "temp": own,
        "vctrl_v": list(TABLE_VCTRL),
        "band_ghz": table.tolist(),
        "band_ghz_by_temp": {str(temp): curves.tolist() for temp, curves in by_temp.items()},
        "window_v": [window[0], window[1]],
        "band_step_v": window[2],
        "kvco_ghz_per_v": gains,
        "weights": weights.tolist(),
        "power": powers[own].tolist(),
        "fit_error_pct": errors[own],
        "temp_fit_error_pct": max([errors[temp] for temp in temps if temp != own], default=0.0),
        "measured": [[band, point, temp, ghz] for band, point, temp, _, ghz in measured],
    }


def coverage(table):
    """fmin, fmax (GHz) inside the accepted window, the least overlap (%) there with its pair of bands,
    and the least overlap over the whole table from 0.8 to 1.7 V."""
    points = table["vctrl_v"]
    window = table["window_v"]
    ranges = band_ranges(points, table["band_ghz"], window)
    found = overlaps(points, table["band_ghz"], window)
    worst = min(found, key=found.get)
    whole = overlaps(points, table["band_ghz"], (points[0], points[-1]))
    return {
        "fmin_ghz": float(ranges[:, 0].min()),
        "fmax_ghz": float(ranges[:, 1].max()),
        "overlap_min_pct": found[worst],
        "overlap_pair": worst,
        "overlap_whole_min_pct": min(whole.values()),
    }


def sweep(corner, folder, bands=BANDS, points=VCTRL, workers=2):
    folder = pathlib.Path(folder)
    jobs = [(band, vctrl) for band in bands for vctrl in points]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: run(corner, job[0], job[1], 0, folder / f"b{job[0]}_v{job[1]:.3f}"), jobs))
    return [dict(band=band, vctrl=vctrl, **result) for (band, vctrl), result in zip(jobs, results)]


def plot(rows, path, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({row["band"] for row in rows}):
        curve = [row for row in rows if row["band"] == band]
        axes.plot([row["vctrl"] for row in curve], [row["frequency_ghz"] for row in curve], marker="o", ms=3, label=f"band {band}")
    axes.axhspan(2.4, 3.2, color="0.9")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring_vco tuning curves, {corner}")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_tables(tables, path):
    """Fitted curves of every band at each corner's temperature, measured points and the accepted window."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(tables), figsize=(3.2 * len(tables), 3.4), dpi=72, sharey=True, squeeze=False)
    for axis, table in zip(axes[0], tables):
        points = np.linspace(table["vctrl_v"][0], table["vctrl_v"][-1], 37)
        for band, curve in enumerate(table["band_ghz"]):
            values = [local_quadratic(table["vctrl_v"], curve, point)[0] for point in points]
            axis.plot(points, values, color="tab:red" if band in (0, 31) else "tab:blue", lw=0.6)
        measured = [sample for sample in table["measured"] if sample[2] == table["temp"]]
        axis.plot([sample[1] for sample in measured], [sample[3] for sample in measured], "k.", ms=3)
        axis.axvspan(*table["window_v"], color="tab:green", alpha=0.15)
        axis.axhspan(*COVER_GHZ, color="0.85", zorder=0)
        axis.set_title(f"{table['corner']}, {table['temp']} C", fontsize=9)
        axis.set_xlabel("VCTRL (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")
    figure.tight_layout()
    figure.savefig(path)


def ring_rows(corner, folder, workers):
    """The ring rows of one corner: band table, coverage inside the accepted window, fit errors."""
    folder = pathlib.Path(folder)
    started, cpu = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    # the rows are read at the corner's own temperature, and the model measures its own tables
    table = band_table(corner, folder, temps=(), workers=workers)
    (folder / "band_table.json").write_text(json.dumps(table, indent=1))
    found = coverage(table)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime

    low, high = table["window_v"]
    print(f"# {corner} at {table['temp']} C, band step {table['band_step_v'] * 1e3:.1f} mV at {CENTRE} V")
    print(f"# accepted window {low:.3f} to {high:.3f} V")
    print(f"# weights of b0h to b4h: " + " ".join(f"{weight:.4f}" for weight in table["weights"]))
    print(f"# least overlap between bands {found['overlap_pair']} and {found['overlap_pair'] + 1}")
    print(f"# {len(table['measured'])} runs, {seconds:.0f} s of CPU, {time.time() - started:.0f} s of wall time")
    print(f"fmin_ghz = {found['fmin_ghz']:.4f}")
    print(f"fmax_ghz = {found['fmax_ghz']:.4f}")
    print(f"overlap_min_pct = {found['overlap_min_pct']:.3f}")
    print(f"overlap_whole_min_pct = {found['overlap_whole_min_pct']:.3f}")
    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    print(f"band_step_mv = {table['band_step_v'] * 1e3:.2f}")
    print(f"fit_error_pct = {table['fit_error_pct']:.3f}")
    if len(table["band_ghz_by_temp"]) > 1:
        print(f"temp_fit_error_pct = {table['temp_fit_error_pct']:.3f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    worst = max(table["fit_error_pct"], table["temp_fit_error_pct"])
    if worst > FIT_LIMIT_PCT:
        print(f"fitted bands miss a measured one by {worst:.2f} %, over {FIT_LIMIT_PCT} %", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description="tuning curves of ring_vco")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "runs/ring"))
    parser.add_argument("--plot", help="PNG of the tuning curves")
    parser.add_argument("--csv", help="CSV of the tuning curves")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--rows", action="store_true", help="band table and the ring rows at one corner")
    parser.add_argument("--figure", help="PNG of the band tables named by --tables")
    parser.add_argument("--tables", help="comma-separated band_table.json files")
    arguments = parser.parse_args()

    if arguments.figure:
        tables = [json.loads(pathlib.Path(name).read_text()) for name in arguments.tables.split(",")]
        plot_tables(tables, arguments.figure)
        return 0
    if arguments.rows:
        try:
            return ring_rows(arguments.corner, arguments.dir, arguments.workers)
        except (spice.SimulationError, measure.MeasurementError) as error:
            print(error, file=sys.stderr)
            return 1

    try:
        rows = sweep(arguments.corner, arguments.dir, workers=arguments.workers)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    if arguments.csv:
        with open(arguments.csv, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    if arguments.plot:
        plot(rows, arguments.plot, arguments.corner)
    for row in rows:
        print(f"# band {row['band']:2d} vctrl {row['vctrl']:.3f} V  {row['frequency_ghz']:.4f} GHz  {row['ivcc_ma']:.3f} mA")
    print(f"fmin_ghz = {min(row['frequency_ghz'] for row in rows):.4f}")
    print(f"fmax_ghz = {max(row['frequency_ghz'] for row in rows):.4f}")
    print(f"power_mw = {max(row['ivcc_ma'] * spice.supplies(arguments.corner)[1] + row['ivdd_ma'] * spice.supplies(arguments.corner)[0] for row in rows):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
