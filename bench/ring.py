"""Ring oscillator bench: frequency and supply current of ring_vco with vco_vi and level_up."""

import argparse
import csv
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import measure, spice

DECK = pathlib.Path(__file__).resolve().parent / "blocks" / "ring_vco.sp"
CELLS = ["ring_vco", "vco_vi", "level_up", "ring_buf"]
BANDS = list(range(0, 32, 4)) + [31]
VCTRL = np.linspace(0.8, 1.7, 7)
CENTRE = 1.25
SKIPPED_EDGES = 4
COUNTED_EDGES = 15


def guess_ghz(band):
    """Rough frequency of a band at the window centre, only to size the run."""
    return 5.0 / (1 + 0.055 * band)


def deck(corner, band, vctrl, strength, stop, step):
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"(?m)^\.param band=.*$", f".param band={band} vctrl={vctrl:.6f} strength={strength}", body)
    body = re.sub(r"(?m)^tran .*$", f"tran {step:.4g} {stop:.4g}", body)
    body = body.replace("from=4n to=12n", f"from={stop / 3:.4g} to={stop:.4g}")

    # the deck's own count of edges fails on a short run, and the frequency is taken from ring.dat here
    body = "\n".join(line for line in body.splitlines() if not re.search(r"t_first|t_last|frequency_ghz", line))
    return f"{title}\n{spice.header(corner)}\n{spice.cells(CELLS)}\n{body}"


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


def choose_band(corner, frequency_ghz, folder="runs/ring/band"):
    """Band whose VCTRL for frequency_ghz lies nearest the window centre."""
    folder = pathlib.Path(folder)
    centre = {}

    def at_centre(band):
        if band not in centre:
            centre[band] = frequency(corner, band, CENTRE, 0, folder / f"band{band}")
        return centre[band]

    # bands slow down as the code rises, so bisect on the centre frequency
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if at_centre(middle) > frequency_ghz:
            low = middle
        else:
            high = middle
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
PULSEGEN_CELLS = ["ref_buf", "rl_pulsegen", "ring_buf", "cml_dff"]
PULSE_BEFORE = 150e-12   # recorded window around the pulse centre
PULSE_AFTER = 400e-12
PULSE_NUMBER = 2         # the first pulse comes out of the operating point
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


def pulse_shape(corner, folder="runs/ring/pulse"):
    """rl_p and rl_n of one pulse of rl_pulsegen fed by ref_buf, with time from the pulse centre."""
    text = PULSEGEN_DECK.read_text()
    title, _, body = text.partition("\n")
    spice.run(f"{title}\n{spice.header(corner)}\n{spice.cells(PULSEGEN_CELLS)}\n{body}", folder)
    data = np.loadtxt(pathlib.Path(folder) / "pulse.txt", ndmin=2)
    time, rl_p, rl_n = data[:, 0], data[:, 1], data[:, 3]
    rises = measure.crossings(time, rl_p - rl_n, edge="rise")
    if rises.size < PULSE_NUMBER:
        raise spice.SimulationError(f"rl_pulsegen gave {rises.size} pulses in {folder}")
    centre = pulse_centre(time, rl_p, rl_n, after=rises[PULSE_NUMBER - 1] - 1e-12)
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


def local_slopes(position, shift):
    """Stable point and the slopes of a finely sampled correction curve on either side of it.

    position and shift as for realignment, in any order, covering the stable point only (one rising
    zero). The slopes are straight-line fits to the samples before and after the zero; beta is their mean.
    """
    position = np.asarray(position, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if position.ndim != 1 or position.shape != shift.shape or position.size < 5:
        raise measure.MeasurementError("need five or more (position, shift) pairs of equal length")
    if not (np.all(np.isfinite(position)) and np.all(np.isfinite(shift))):
        raise measure.MeasurementError("correction curve holds a value that is not a number")
    order = np.argsort(position)
    position, shift = position[order], shift[order]
    if np.any(np.diff(position) <= 0):
        raise measure.MeasurementError("positions repeat")

    rising = [index for index in range(position.size - 1) if shift[index] < 0 <= shift[index + 1]]
    falling = [index for index in range(position.size - 1) if shift[index] >= 0 > shift[index + 1]]
    if len(rising) != 1 or falling:
        raise measure.MeasurementError(f"{len(rising)} stable and {len(falling)} unstable points in the sweep, not one stable")
    index, = rising
    if index < 1 or index > position.size - 3:
        raise measure.MeasurementError("need two samples on each side of the stable point")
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


def main():
    parser = argparse.ArgumentParser(description="tuning curves of ring_vco")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default="runs/ring")
    parser.add_argument("--plot", help="PNG of the tuning curves")
    parser.add_argument("--csv", help="CSV of the tuning curves")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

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
