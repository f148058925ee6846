"""Closed loop on transistors: preset, phase step, lock, spur and power at one corner."""

import argparse
import os
import pathlib
import re
import resource
import sys

import numpy as np

from bench import measure, spice

ROOT = spice.ROOT
TOP = pathlib.Path(os.environ.get("APPREL_TOP", ROOT / "design" / "pll_top.spice"))
BLOCKS = ["ring_vco", "vco_vi", "rl_pulsegen", "ref_buf", "ring_buf", "presc45", "swallow_cnt", "cml_dff",
          "cml2cmos", "cmos2cml", "level_up", "pfd", "cp", "lpf", "vctrl_mon", "bias", "out_buf"]

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 100e-12
SOURCE_OHMS = 50
SUPPLY_OHMS = 0.2
LOAD_FARADS = 150e-15
SETTLE_WINDOW = 10
SPUR_CYCLES = 16
STEPS_PER_CYCLE = 50
C1 = 60e-12
C2 = 1.5e-12
PUMP_AMPS = 20e-6
PUMP_CYCLES = 5
RAMP = 5e-9
BIAS_SETTLE = 5e-6
POWER_UP = 15e-9
RING_START = 3e-9
RING_NODES = ["ph0p", "ph0n", "ph1p", "ph1n", "ph2p", "ph2n", "ph3p", "ph3n", "isig", "icc"]
# After a restart VCTRL creeps 0.13 mV above C1 with about 6 ns, with the pump disabled (about 10 nA
# through R1 that the operating point does not see), so the windows start after it
OPEN_START = 14e-9
OPEN_REFERENCE = 31e-9
OPEN_STOP = 32e-9
OPEN_WINDOWS = 3
FLAT_PPM = 20
PRESET_PPM = 20
PUMP_TOLERANCE = 5e-3
BIAS_LINES = ["ib_vco", "ib_rlp", "ib_ref", "ib_rb0", "ib_rb1", "ib_rb2", "ib_rb3", "ib_psc", "ib_dff0",
              "ib_dff1", "ib_dff2", "ib_c2c0", "ib_c2c1", "ib_c2c2", "ib_m2c0", "ib_m2c1", "ib_out", "iref_cp"]
SAVED = ["ref_pfd", "fb_pfd", "vctrl", "c1", "ph0p", "ph0n", "up", "dn"]
PUMP_NODES = ["x_cp.vdump", "x_cp.vrep"]   # the transistor pump only

# Nodes that the operating point of every restart solves, so that the pump, the bias block and the
# bias-fed gate lines start settled at the preset C1 and the loop's own VCC. The bias block is solved
# too because node voltages held from a snapshot sit a few mV off its loaded state, and it then drifts
# for tens of ns. Entries ending in a dot match every node below them.
SOLVED = ["x_top.x_cp.", "x_top.x_bias.", "x_top.vbg", "x_top.x_vi.", "x_top.isig", "x_top.icc", "x_top.x_lpf.xr1."]
SOLVED += [f"x_top.{line}" for line in BIAS_LINES]


def divider_code(ratio):
    prescaler, swallow = divmod(ratio, 4)
    if not 6 <= prescaler <= 8 or not 24 <= ratio <= 32:
        raise ValueError(f"N = {ratio} is outside 24 to 32")
    return prescaler - 6, swallow


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def solved(name):
    return any(name == prefix or (prefix.endswith(".") and name.startswith(prefix)) for prefix in SOLVED)


def restart_state(state, vctrl):
    """The power-up snapshot with the loop filter moved to the preset VCTRL.

    Held nodes become .ic lines. The pump's own nodes and the bias-fed gate lines become .nodeset lines
    only, so the operating point solves them at the preset with the pump disabled."""
    nodes = {}
    for name, value in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", state):
        nodes[name] = float(value)
    if "x_top.vctrl" not in nodes or "x_top.c1" not in nodes:
        raise spice.SimulationError("the power-up snapshot has no loop filter nodes")
    if not any(name.startswith("x_top.x_cp.") for name in nodes):
        raise spice.SimulationError("the power-up snapshot has no pump nodes")
    for name in [name for name in nodes if name.startswith("x_top.x_lpf.")] + ["x_top.vctrl", "x_top.c1"]:
        nodes[name] = vctrl
    lines = []
    for name, value in nodes.items():
        kind = ".nodeset" if solved(name) else ".ic"
        lines.append(f"{kind} v({name})={value:.9g}")
    return "\n".join(lines)


def deck(corner, settings):
    """The whole transistor loop, with the bench's sources, presets and saved nodes."""
    vdd, vcc, _ = spice.supplies(corner)
    prescaler, swallow = divider_code(settings["ratio"])
    level = {0: "0", 1: "VDD"}
    static = {
        **{f"band{i}": level[b] for i, b in enumerate(bits(settings["band"], 5))},
        **{f"rs{i}": level[b] for i, b in enumerate(bits(settings["strength"], 4))},
        **{f"p{i}": level[b] for i, b in enumerate(bits(prescaler, 2))},
        **{f"s{i}": level[b] for i, b in enumerate(bits(swallow, 2))},
        **{f"code{i}": "0" for i in range(5)},
        "preset": "0", "bias_en": "VDD", "mon_en": "0",
    }
    ports = ["ref_in", "clk_out_p", "clk_out_n"] + [f"band{i}" for i in range(5)] + [f"rs{i}" for i in range(4)]
    ports += ["preset", "cp_en", "bias_en", "p0", "p1", "s0", "s1"] + [f"code{i}" for i in range(5)]
    ports += ["mon_en", "cmp", "pe_big", "VCC", "VDD", "0"]
    nodes = [static.get(port, port) for port in ports]

    high = PERIOD / 2 - EDGE
    state = settings.get("state")
    reference = f"vref ref_src 0 PULSE(0 {vdd} {settings.get('delay', 0):.6e} {EDGE} {EDGE} {high:.6e} {PERIOD})"
    supplies = [f"vvcc vcc_pin 0 {vcc}", f"vvdd vdd_pin 0 {vdd}"]
    uic = ""
    if settings.get("powering"):
        reference = f"vref ref_src 0 PWL(0 0 3n 0 {3e-9 + EDGE:.4e} {vdd} 8n {vdd} {8e-9 + EDGE:.4e} 0)"
    if state is None:
        # The whole loop has no operating point that ngspice can find, so the supplies ramp from zero
        supplies = [f"vvcc vcc_pin 0 PWL(0 0 1n {vcc})", f"vvdd vdd_pin 0 PWL(0 0 1n {vdd})"]
        uic = " uic"
        start = ".ic " + " ".join(f"v(x_top.{node})={settings['vctrl']:.6f}" for node in ("vctrl", "c1"))
    else:
        # A restart holds every node at the snapshot while the operating point finds the devices' own nodes
        start = restart_state(state, settings["vctrl"])
    if settings.get("pump_on") is None:
        pump = "vcpen cp_en 0 0"
    else:
        pump = f"vcpen cp_en 0 PWL(0 0 {settings['pump_on']:.6e} 0 {settings['pump_on'] + 50e-12:.6e} {vdd})"
    saved = " ".join(f"v(x_top.{node})" for node in saved_nodes(settings))
    lines = [
        "Apprel closed loop",
        spice.header(corner),
        spice.cells(BLOCKS, settings.get("cells")),
        TOP.read_text(),
        "* SUPPLIES THROUGH PACKAGE RESISTANCE",
        supplies[0],
        f"rvcc vcc_pin VCC {SUPPLY_OHMS}",
        supplies[1],
        f"rvdd vdd_pin VDD {SUPPLY_OHMS}",
        "* REFERENCE",
        reference,
        f"rref ref_src ref_in {SOURCE_OHMS}",
        pump,
        "x_top " + " ".join(nodes) + " pll_top",
        "* SERIALIZER CLOCK INPUT",
        f"cload_p clk_out_p 0 {LOAD_FARADS}",
        f"cload_n clk_out_n 0 {LOAD_FARADS}",
        start,
        # KLU is faster on the transistor loop, and runs out of memory on the behavioural delay lines
        ".option klu" if settings.get("cells") is None else "",
        ".option noopiter" if settings.get("cells") is None else "",
        f".tran 2p {settings['stop']:.6e} 0 {settings['max_step']:.3e}{uic}",
        ".control",
        "set num_threads=1",
        f"save {saved} v(clk_out_p) v(clk_out_n) i(vvcc) i(vvdd) v(ref_in)",
        "run",
        f"wrdata loop.dat {saved} v(clk_out_p) v(clk_out_n) i(vvcc) i(vvdd) v(ref_in)",
        "wrnodev state.ic",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def simulate(corner, settings, folder):
    """Run one loop deck and return its waveforms and the CPU seconds that ngspice took."""
    before = cpu_seconds()
    spice.run(deck(corner, settings), folder, timeout=settings.get("timeout", 5400))
    seconds = cpu_seconds() - before
    names = saved_nodes(settings) + ["clk_out_p", "clk_out_n", "ivcc", "ivdd", "ref_in"]
    return spice.waveforms(pathlib.Path(folder) / "loop.dat", names), seconds


def pump_offsets(waves, instant):
    """vdump and vrep against VCTRL at one instant (V)."""
    vctrl, vdump, vrep = (measure.cycle_samples(waves["time"], waves[name], [instant])[0]
                          for name in ("vctrl", "x_cp.vdump", "x_cp.vrep"))
    return vdump - vctrl, vrep - vctrl


def saved_nodes(settings):
    return SAVED + (PUMP_NODES if settings.get("cells") is None else [])


def check_pump(waves, instant, log, where):
    if "x_cp.vdump" not in waves:
        log(f"# {where}: pump check not run, the behavioural pump has no dump or replica node")
        return
    dump, replica = pump_offsets(waves, instant)
    log(f"# {where}: vdump - vctrl {dump * 1e3:+.2f} mV, vrep - vctrl {replica * 1e3:+.2f} mV "
        f"at {instant * 1e9:.3f} ns")
    if max(abs(dump), abs(replica)) > PUMP_TOLERANCE:
        raise spice.SimulationError(f"{where}: the pump's dump or replica node is more than "
                                    f"{PUMP_TOLERANCE * 1e3:.0f} mV from VCTRL")


def window_frequencies(edges, start, stop, count):
    """Frequency of an edge train in count equal windows between start and stop."""
    bounds = np.linspace(start, stop, count + 1)
    return np.array([measure.frequency(edges[(edges >= low) & (edges < high)])
                     for low, high in zip(bounds[:-1], bounds[1:])])


def flat(frequencies, ppm):
    """True when every window's frequency lies within ppm of every other."""
    frequencies = np.asarray(frequencies, dtype=float)
    return bool((frequencies.max() - frequencies.min()) / frequencies.mean() <= ppm * 1e-6)


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], level=vdd / 2)


def ring_edges(waves):
    return measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])


def bias_state(corner, folder):
    """Node voltages of the bias block settled on its own testbench, renamed into the loop."""
    body = (ROOT / "bench" / "blocks" / "bias.sp").read_text().split(".control")[0]
    _, _, circuit = body.partition("\n")
    deck = (f"bias settling\n{spice.header(corner)}\n{spice.cells(['bias'])}\n{circuit}\n"
            f".tran 5n {BIAS_SETTLE:.3e} 0 5n\n.control\nrun\nwrnodev state.ic\n.endc\n.end\n")
    spice.run(deck, folder)
    renamed = {}
    for name, value in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", (pathlib.Path(folder) / "state.ic").read_text()):
        if name.startswith("xbias."):
            renamed["x_top.x_bias." + name[len("xbias."):]] = value
        elif name in BIAS_LINES or name == "vbg":
            renamed["x_top." + name] = value
    return renamed


def ring_state(corner, settings, folder):
    """Node voltages of the free-running ring on its own testbench, renamed into the loop.

    A loop that starts with its ring balanced waits on numerical noise to start it, so the ring is
    handed over already running."""
    import bench.ring as ring

    text = ring.deck(corner, settings["band"], settings["vctrl"], settings["strength"], RING_START, 3e-12)
    text = re.sub(r"(?m)^(tran .*)$", "\\1\nwrnodev state.ic", text, count=1)
    spice.run(text, folder)
    renamed = {}
    for name, value in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", (pathlib.Path(folder) / "state.ic").read_text()):
        for prefix, into in (("xring.", "x_top.x_ring."), ("xvi.", "x_top.x_vi.")):
            if name.startswith(prefix):
                renamed[into + name[len(prefix):]] = value
        if name in RING_NODES:
            renamed["x_top." + name] = value
    return renamed


def merge(state, nodes):
    lines = [line for line in state.splitlines()
             if not (line.startswith(".ic v(") and line[6:].split(")")[0] in nodes)]
    return "\n".join(lines + [f".ic v({name}) = {value}" for name, value in nodes.items()]) + "\n"


def power_up(corner, settings, folder, log):
    """Supplies ramp from zero, then the bandgap's settled state from its own testbench replaces its slow
    start-up and the loop runs on with one reference pulse, which clears the replica flop."""
    folder = pathlib.Path(folder)
    ramp = dict(settings, state=None, pump_on=None, stop=RAMP, delay=1.0)
    _, seconds = simulate(corner, ramp, folder / "ramp")
    log(f"# supply ramp: {seconds:.0f} s of CPU")
    before = cpu_seconds()
    bias = bias_state(corner, folder / "bias")
    log(f"# bias settling deck: {cpu_seconds() - before:.0f} s of CPU")
    before = cpu_seconds()
    ring = ring_state(corner, settings, folder / "ring")
    log(f"# running ring deck: {cpu_seconds() - before:.0f} s of CPU")
    state = merge(merge((folder / "ramp" / "state.ic").read_text(), bias), ring)
    run = dict(settings, state=state, powering=True, pump_on=None, stop=POWER_UP)
    _, seconds = simulate(corner, run, folder / "settle")
    log(f"# power-up run: {seconds:.0f} s of CPU")
    return (folder / "settle" / "state.ic").read_text()


def open_run(corner, settings, folder, log):
    """Pump off and no reference edge until OPEN_REFERENCE: the ring's own frequency, its divider edges
    and the reference path's delay from ref_in to the detector."""
    vdd, _, _ = spice.supplies(corner)
    run = dict(settings, pump_on=None, stop=OPEN_STOP, delay=OPEN_REFERENCE)
    waves, seconds = simulate(corner, run, folder)
    log(f"# {pathlib.Path(folder).name}: {seconds:.0f} s of CPU")
    check_pump(waves, OPEN_START, log, pathlib.Path(folder).name)
    ring = ring_edges(waves)
    ring = ring[(ring >= OPEN_START) & (ring < OPEN_REFERENCE)]
    windows = window_frequencies(ring, OPEN_START, OPEN_REFERENCE, OPEN_WINDOWS)
    spread = (windows.max() - windows.min()) / windows.mean() * 1e6
    log(f"# {pathlib.Path(folder).name}: ring in {OPEN_WINDOWS} windows from {OPEN_START * 1e9:.0f} to "
        f"{OPEN_REFERENCE * 1e9:.0f} ns: " + ", ".join(f"{value / 1e9:.6f}" for value in windows)
        + f" GHz, spread {spread:.1f} ppm")
    if not flat(windows, FLAT_PPM):
        raise spice.SimulationError(f"the ring is still settling in {folder}: successive windows differ by "
                                    f"{spread:.0f} ppm, more than {FLAT_PPM}")
    feedback = edges(waves, "fb_pfd", vdd)
    feedback = feedback[feedback < OPEN_REFERENCE]
    reference = edges(waves, "ref_pfd", vdd)
    reference = reference[reference > OPEN_REFERENCE]
    if reference.size == 0 or feedback.size == 0:
        raise spice.SimulationError("no detector edges in the open-loop run")
    return measure.frequency(ring), reference[0] - (OPEN_REFERENCE + EDGE / 2), feedback[-1]


def close(corner, settings, folder, log):
    """Preset VCTRL from the loop's own ring with the pump off, then run the phase step with the loop closed."""
    import bench.ring as ring

    target = settings["ratio"] * REFERENCE_HZ
    scratch = pathlib.Path(folder)
    before = cpu_seconds()
    if settings.get("band") is None:
        settings["band"] = ring.choose_band(corner, target / 1e9, scratch / "band")
    if settings.get("vctrl") is None:
        settings["vctrl"] = ring.find_vctrl(corner, settings["band"], target / 1e9, settings["strength"], scratch / "vctrl")
    log(f"# band {settings['band']}, ring-bench vctrl {settings['vctrl']:.4f} V: {cpu_seconds() - before:.0f} s of CPU")
    # Delay lines of the behavioural stand-ins keep a history that a restart from node voltages loses,
    # so they power up again in every run
    if settings.get("cells") is None:
        settings["state"] = power_up(corner, settings, scratch / "power_up", log)

    # PRESET FROM THE LOOP'S OWN RING
    points = []
    for attempt in range(4):
        measured, path, feedback = open_run(corner, settings, scratch / f"open{attempt}", log)
        points.append((settings["vctrl"], measured))
        log(f"# open loop {attempt}: vctrl {settings['vctrl']:.5f} V, ring {measured / 1e9:.6f} GHz")
        if abs(measured / target - 1) < PRESET_PPM * 1e-6:
            break
        if len(points) == 1:
            before = cpu_seconds()
            faster, slower = (ring.frequency(corner, settings["band"], settings["vctrl"] + side, settings["strength"],
                                             scratch / f"gain{index}") for index, side in enumerate((0.01, -0.01)))
            slope = (faster - slower) / 0.02 * 1e9
            log(f"# ring-bench gain {slope / 1e12:.4f} GHz/mV: {cpu_seconds() - before:.0f} s of CPU")
        else:
            (v1, f1), (v2, f2) = points[-2], points[-1]
            slope = (f2 - f1) / (v2 - v1)
        settings["vctrl"] += (target - measured) / slope
    else:
        log(f"# preset not within {PRESET_PPM} ppm after four runs")

    # PHASE STEP
    divided_period = settings["ratio"] / measured
    delay = feedback - settings["step"] - path - EDGE / 2
    while delay < 2e-9:
        delay += divided_period
    first_detect = delay + EDGE / 2 + path
    closed = dict(settings, delay=delay, pump_on=first_detect + 1e-9,
                  stop=delay + (settings["cycles"] + 1) * PERIOD)
    waves, seconds = simulate(corner, closed, scratch / "closed")
    log(f"# closed run: {seconds:.0f} s of CPU for {closed['cycles']} reference cycles")
    check_pump(waves, closed["pump_on"] - 100e-12, log, "before the pump is enabled")
    return waves, seconds, closed


def judge(corner, waves, settings):
    vdd, vcc, _ = spice.supplies(corner)
    reference = edges(waves, "ref_pfd", vdd)
    feedback = edges(waves, "fb_pfd", vdd)
    reference = reference[reference > settings["delay"]]
    errors = measure.phase_errors(reference, feedback)
    control = measure.cycle_samples(waves["time"], waves["vctrl"], reference)
    markers = feedback[feedback > reference[0] - PERIOD / 2]
    counts = measure.counts_between(ring_edges(waves), markers)
    locked = measure.locked(errors, control, counts, settings["ratio"], window=SETTLE_WINDOW)

    # Charge into the filter, from both capacitors just before each comparison, so that the
    # redistribution through R1 drops out
    before = reference - 100e-12
    integrator = measure.cycle_samples(waves["time"], waves["c1"], before)
    control_before = measure.cycle_samples(waves["time"], waves["vctrl"], before)
    charge = np.diff(C1 * integrator + C2 * control_before)
    first = slice(1, 1 + PUMP_CYCLES)
    expected = PUMP_AMPS * np.sum(errors[first])
    gain = float(np.sum(charge[first]) / expected) if expected else float("nan")
    drift = float(np.mean(charge[-SETTLE_WINDOW:]) / PUMP_AMPS * 1e12)

    # A short run has too few cycles for the spur, which is then left out rather than read from the step
    output = measure.crossings(waves["time"], waves["clk_out_p"] - waves["clk_out_n"])
    if errors.size > SPUR_CYCLES:
        spur = measure.spur_dbc(output, REFERENCE_HZ, SPUR_CYCLES)
    else:
        spur = float("nan")

    stop = waves["time"][-1]
    start = stop - SETTLE_WINDOW * PERIOD
    power = -(vcc * measure.average(waves["time"], waves["ivcc"], start, stop)
              + vdd * measure.average(waves["time"], waves["ivdd"], start, stop))
    return {
        "locked": int(locked),
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "phase_error_ps": float(np.mean(errors[-SETTLE_WINDOW:]) * 1e12),
        "phase_error_first_ps": float(errors[0] * 1e12),
        "vctrl_drift_mv": float((control[-1] - control[-SETTLE_WINDOW]) * 1e3),
        "pump_gain_ratio": gain,
        "offset_drift_ps": drift,
        "ring_cycles_min": int(counts.min()),
        "ring_cycles_max": int(counts.max()),
        "cycles": int(errors.size),
    }, errors, control, charge


def plot(errors, control, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    cycles = np.arange(errors.size)
    top.plot(cycles, errors * 1e12, marker=".")
    top.set_ylabel("phase error at PFD (ps)")
    top.grid(True)
    bottom.plot(cycles, control * 1e3, marker=".")
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="closed transistor loop at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "loop")))
    parser.add_argument("--ratio", type=int, default=28)
    parser.add_argument("--strength", type=int, default=8)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--step", type=float, default=100.0, help="phase step in ps (positive: feedback late)")
    parser.add_argument("--plot")
    parser.add_argument("--cells", help="folder of stand-in subcircuits, such as bench/behavioural")
    arguments = parser.parse_args()

    folder = pathlib.Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"ratio": arguments.ratio, "strength": arguments.strength, "band": arguments.band,
                "vctrl": arguments.vctrl, "cycles": arguments.cycles, "step": arguments.step * 1e-12, "max_step": 1 / (arguments.ratio * REFERENCE_HZ) / STEPS_PER_CYCLE,
                "cells": arguments.cells}

    def log(text):
        print(text, flush=True)

    start = cpu_seconds()
    try:
        waves, seconds, closed = close(arguments.corner, settings, folder, log)
        figures, errors, control, charge = judge(arguments.corner, waves, closed)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    log(f"# band {closed['band']}, preset vctrl {closed['vctrl']:.5f} V, strength {closed['strength']}, "
        f"N {closed['ratio']}, step {closed['step'] * 1e12:+.0f} ps")
    log("# phase error (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    log("# charge into the filter per comparison (fC): " + " ".join(f"{value * 1e15:.2f}" for value in charge))
    log(f"# whole bench: {cpu_seconds() - start:.0f} s of CPU")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot(errors, control, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
