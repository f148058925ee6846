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
SPACING = 6            # ring periods from one pulse to the next
AFTER = 2.5            # ring periods after a pulse before its edges count
STEP = 1e-12
KICK_STEPS = 200       # time steps a ring period for the sensitivity runs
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
def tuning_table(corner, folder, workers=4, temperatures=TEMPERATURES):
    """Tuning curves of all 32 bands at -40, 27 and 125 C from the ring bench's band table."""
    table = ring.band_table(corner, folder, list(temperatures), workers)
    return {"vctrl_v": list(table["vctrl_v"]), "band_ghz_by_temp": table["band_ghz_by_temp"],
            "accepted_window_v": table["window_v"], "band_step_v": table["band_step_v"],
            "kvco_ghz_per_v": table["kvco_ghz_per_v"], "fit_error_pct": table["fit_error_pct"],
            "temp_fit_error_pct": table["temp_fit_error_pct"], "source": "bench.ring.band_table"}


# REALIGNMENT
def free_run(corner, band, vctrl, folder, stop, step=STEP, code=0):
    """Rising ph0 crossings of the free ring, which place the pulses and kicks of later runs."""
    text = ring.deck(corner, band, vctrl, code, stop, step)
    retried(text, folder)
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "isig", "icc"])
    return measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])


def placed(free_edges, period, index, offset):
    """Time offset after the free ring's first crossing past the index-th slot."""
    slot = SETTLE + (LEAD_PERIODS + SPACING * index) * period
    later = free_edges[free_edges >= slot]
    if later.size == 0:
        raise spice.SimulationError("free run is shorter than the pulse train")
    return float(later[0] + offset)


def train_shifts(edges, events, period):
    """Shift (s, positive: later) of the ring's edges across each event, and the event's position after
    the crossing before it.

    The edges on either side of an event are fitted with their own period, because the free ring's
    period still creeps by a few hundred ppm over tens of ns, and the gap is bridged with the mean of
    the two periods.
    """
    edges = np.asarray(edges, dtype=float)
    lows = [events[0] - LEAD_PERIODS / 2 * period] + [event + AFTER * period for event in events]
    highs = [event - 0.3 * period for event in events] + [events[-1] + (AFTER + 4) * period]
    trains = []
    for low, high in zip(lows, highs):
        window = edges[(edges > low) & (edges < high)]
        if window.size < 2:
            raise measure.MeasurementError("fewer than two ring edges between two events")
        trains.append(window)
    shifts, positions = [], []
    for index, event in enumerate(events):
        before, after = trains[index], trains[index + 1]
        slope_before, start_before = np.polyfit(np.arange(before.size), before, 1)
        slope_after, start_after = np.polyfit(np.arange(after.size), after, 1)
        last_before = start_before + slope_before * (before.size - 1)
        count = round((start_after - last_before) / slope_before)
        predicted = last_before + count * (slope_before + slope_after) / 2
        shifts.append(float(start_after - predicted))
        positions.append(float(event - edges[edges < event][-1]))
    return np.array(positions), np.array(shifts)


def pulse_train(corner, band, vctrl, code, offsets, shape, folder, free_edges, period_guess):
    """Pulses at offsets (s) after successive ph0 rising crossings of one transient, SPACING periods apart.

    Returns the measured position of each pulse after the crossing before it, the shift of the ring's
    edges that it caused (positive: later), and the ring's period.
    """
    count = len(offsets)
    stop = SETTLE + (LEAD_PERIODS + SPACING * count + 1) * period_guess
    text = ring.deck(corner, band, vctrl, code, stop, STEP)
    text = text.replace("wrdata ring.dat v(ph0p) v(ph0n) v(isig) v(icc)",
                        "wrdata ring.dat v(ph0p) v(ph0n) v(rl_p) v(rl_n)")
    centres = [placed(free_edges, period_guess, index, offset) for index, offset in enumerate(offsets)]
    for source, node, values in (("Vrp", "rp", shape["rl_p"]), ("Vrn", "rn", shape["rl_n"])):
        points = [(0.0, values[0])]
        for centre in centres:
            points += [(centre + when, value) for when, value in zip(shape["time"], values)]
        pairs = "\n".join(f"+ {when:.6e} {value:.6f}" for when, value in points)
        text, replaced = re.subn(rf"(?m)^{source} {node} 0 .*$", f"{source} {node} 0 PWL(\n{pairs} )", text)
        if replaced != 1:
            raise spice.SimulationError(f"ring deck has no idle source {source}")
    retried(text, folder)
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "rl_p", "rl_n"])
    edges = measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])
    pulse_rises = measure.crossings(waves["time"], waves["rl_p"] - waves["rl_n"], edge="rise")
    pulse_falls = measure.crossings(waves["time"], waves["rl_p"] - waves["rl_n"], edge="fall")
    if pulse_rises.size != count or pulse_falls.size != count:
        raise spice.SimulationError(f"{pulse_rises.size} pulses in {folder}, not {count}")
    measured = (pulse_rises + pulse_falls) / 2
    lead = edges[(edges > SETTLE) & (edges < measured[0])]
    period = 1 / measure.frequency(lead[-5:])
    positions, shifts = train_shifts(edges, list(measured), period)
    return positions, shifts, period


def interleaved(values):
    """Order a sweep so that its corrections alternate in sign and the ring's phase wanders least."""
    values = sorted(values)
    order = []
    while values:
        order.append(values.pop(len(values) // 2))
        if values:
            order.append(values.pop(0) if len(order) % 4 == 1 else values.pop())
    return order


def whole_curve(corner, band, vctrl, code, shape, folder, free_edges, period_guess, points=16):
    """Correction over one ring period, with the pulses placed on the free ring's crossings.

    A steady progression of positions would not do, because realignment pulls the ring onto the pulse
    train. The interleaved order keeps the ring's own drift from the free run small.
    """
    offsets = interleaved([index * period_guess / points for index in range(points)])
    positions, shifts, period = pulse_train(corner, band, vctrl, code, offsets, shape, folder, free_edges, period_guess)
    found = ring.realignment(positions, shifts, period)
    found.update(position=positions.tolist(), shift=shifts.tolist(), period=period)
    return found


def fine_beta(corner, band, vctrl, code, shape, folder, free_edges, period_guess, stable, span=6e-12, step=2e-12):
    offsets = interleaved(list(stable + np.arange(-span, span + step / 2, step)))
    positions, shifts, period = pulse_train(corner, band, vctrl, code, offsets, shape, folder, free_edges, period_guess)
    found = ring.local_slopes(positions, shifts)
    found.update(position=positions.tolist(), shift=shifts.tolist(), period=period)
    return found


# DETECTOR AND PUMP
def detector_table(corner, folder):
    """Charge per comparison (C) against feedback delay (s), and the offsets at which pe_big is set."""
    deck = spice.ROOT / "bench" / "blocks" / "pfd_cp.sp"
    if not deck.exists():
        deck = spice.ROOT / "bench" / "blocks" / "pfd.sp"
    title, _, body = deck.read_text().partition("\n")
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
            "source_log": str(pathlib.Path(folder) / "deck.log")}


# SENSITIVITY
def kicks(corner, band, vctrl, code, nodes, phases, charge, folder, period_guess):
    """Edge shift (s) per coulomb for kicks into each node at phases (share of a period after a slot),
    with the phase after ph0's rising crossing measured for each kick.

    Kicks go to each node in turn, KICK_SPACING periods apart, as 1 ps triangles of the given charge,
    and run with KICK_STEPS time steps a period.
    """
    schedule = [(node, phase) for phase in phases for node in nodes]
    stop = SETTLE + (LEAD_PERIODS + KICK_SPACING * len(schedule) + 1) * period_guess
    text = ring.deck(corner, band, vctrl, code, stop, period_guess / KICK_STEPS)
    width = 1e-12
    times = []
    for index, (_, phase) in enumerate(schedule):
        times.append(SETTLE + (LEAD_PERIODS + KICK_SPACING * index + phase) * period_guess)
    sources = []
    for node in nodes:
        points = ["0 0"]
        for (target, _), start in zip(schedule, times):
            if target == node:
                points += [f"{start:.6e} 0", f"{start + width:.6e} {charge / width:.6e}", f"{start + 2 * width:.6e} 0"]
        sources.append(f"Ik_{node.replace('.', '_')} 0 {node} PWL({' '.join(points)})")
    text = text.replace("* START-UP KICK", "\n".join(sources) + "\n* START-UP KICK")
    retried(text, folder)
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "isig", "icc"])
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
