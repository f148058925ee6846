"""Closed loop at one corner: settling on a ring and divider stand-in, then ten cycles on transistors."""

import argparse
import json
import os
import pathlib
import re
import resource
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from time import monotonic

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
SPUR_CYCLES = 8
SPUR_TOLERANCE = 2e-12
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
# A restart's first feedback edge comes about 6 ns in. Its reference edge, the pilot, is compared with the
# pump still disabled, so both flops are reset and the ring realigned before the first pumped cycle; a pilot
# earlier than this leaves the restart too little time.
PILOT_START = 2e-9
FLAT_PPM = 20
PUMP_TOLERANCE = 5e-3
BIAS_LINES = ["ib_vco", "ib_rlp", "ib_ref", "ib_rb0", "ib_rb1", "ib_rb2", "ib_rb3", "ib_psc", "ib_dff0",
              "ib_dff1", "ib_dff2", "ib_c2c0", "ib_c2c1", "ib_c2c2", "ib_m2c0", "ib_m2c1", "ib_out", "iref_cp"]
MONITOR_FARADS = 5e-15   # logic's reference monitor input and its wire
OUTER = {"fb_pfd"}   # pll_top ports probed outside x_top
SAVED = ["ref_pfd", "fb_pfd", "vctrl", "c1", "ph0p", "ph0n", "up", "dn", "fbq_p", "fbq_n", "rl_p", "rl_n"]
PUMP_NODES = ["x_cp.vdump", "x_cp.vrep"]   # the transistor pump only
OVERLAP = False   # set when steps run alongside each other

# SPLIT RUN
STAND_IN = ROOT / "bench" / "behavioural" / "ring_divider.spice"
RING_INPUT = ROOT / "bench" / "behavioural" / "ring_input.spice"
SPLIT_BLOCKS = ["x_bias", "x_lvl", "x_lvl_cp", "x_ref_buf", "x_pulse", "x_rb_rep", "x_dff_rep", "x_c2c_ref", "x_vi",
                "x_c2c_fb", "x_pfd", "x_cp", "x_lpf", "x_mon"]
SPLIT_CELLS = ["bias", "level_up", "ref_buf", "rl_pulsegen", "ring_buf", "cml_dff", "cml2cmos", "vco_vi",
               "pfd", "cp", "lpf", "vctrl_mon"]
STAND_IN_DRIVEN = {"isig", "icc", "fbq_p", "fbq_n"}
SPLIT_SAVED = ["ref_pfd", "fb_pfd", "vctrl", "c1", "up", "dn", "rl_p", "rl_n", "fbq_p", "fbq_n", "x_cp.vdump",
               "x_cp.vrep", "x_ring.theta", "x_ring.position"]
# Steps of 17 and 23 ps stop the split deck with a time step too small in the bias block's xq1 or the
# pulse generator's xq19, 191 ps after a falling reference edge, so every run takes 11 ps
SPLIT_STEP = 11e-12
BIAS_LOAD_AMPS = 50e-6
STEP_CYCLES = 7   # pumped cycles 1 to PUMP_CYCLES and the comparison that ends the last
# The early step run starts this far before the expected settled error. Much further and its pulse nears the
# correction curve's unstable point, half a ring period from the stable one
EARLY_STEP = 60e-12
SETTLING_CYCLES = 11
SETTLING_RUNS = 2  # each run costs 200 to 900 s, and the whole bench must fit CI
SETTLE_TAIL = 10
SETTLED_CHARGE = 1e-12   # on-time
# Correction curve samples in sixteenths of the ring period after the crossing: every half sixteenth over
# the stretch that the settling runs and the transistor cycles reach (the stable point to about 110 ps late
# at every corner), and at most two sixteenths apart elsewhere, which only the step runs cross
CURVE_SAMPLES = [-1, 0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 5, 6.5, 8, 9.5, 11.5, 13.5]
CURVE_SPACING = 6   # ring periods from one pulse to the next
CURVE_GUIDE_POINTS = 8
EDGE_LOW, EDGE_HIGH = 0.2, 0.8
RESPONSE_STEP = 10e-12
RESPONSE_CYCLES = 5
FITTED = ROOT / "model" / "fitted"
REFIT_PPM = 3000
# Band that the ring bench's band choice gave, the stand-in's settled VCTRL and its settled detector error,
# for N = 28. They save the band choice, the second open run and settling runs. The open run is made at
# the settled VCTRL, so that the stand-in's frequency there does not lean on the ring bench's gain. A
# preset more than REFIT_PPM off is corrected by the bench, and the settling runs search from the error.
BANDS = {("tt", 28): 13, ("fast", 28): 20, ("slow", 28): 5}
VCTRL = {("tt", 28): 1.2943, ("fast", 28): 1.2936, ("slow", 28): 1.2525}
SETTLED_ERRORS = {("tt", 28): -12.7e-12, ("fast", 28): 7e-12, ("slow", 28): -38e-12}

# Nodes that the operating point of every restart solves, so that the pump, the bias block and the
# bias-fed gate lines start settled at the preset C1 and the loop's own VCC. The bias block is solved
# too because node voltages held from a snapshot sit a few mV off its loaded state, and it then drifts
# for tens of ns. vctrl_mon and vmid are solved because the pump's open preset switches leak into vmid,
# which the disabled monitor holds only weakly. Entries ending in a dot match every node below them.
SOLVED = ["x_top.x_cp.", "x_top.x_bias.", "x_top.vbg", "x_top.x_vi.", "x_top.isig", "x_top.icc", "x_top.x_lpf.xr1.",
          "x_top.x_mon.", "x_top.vmid"]
SOLVED += [f"x_top.{line}" for line in BIAS_LINES]


def divider_code(ratio):
    prescaler, swallow = divmod(ratio, 4)
    if not 6 <= prescaler <= 8 or not 24 <= ratio <= 32:
        raise ValueError(f"N = {ratio} is outside 24 to 32")
    return prescaler - 6, swallow


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def top_ports():
    """pll_top's ports in order, with the testbench's ground."""
    ports = ["ref_in", "clk_out_p", "clk_out_n"] + [f"band{i}" for i in range(5)] + [f"rs{i}" for i in range(4)]
    ports += ["preset", "cp_en", "bias_en", "p0", "p1", "s0", "s1"] + [f"code{i}" for i in range(5)]
    ports += ["mon_en", "cmp", "pe_big", "fb_pfd", "VCC", "VDD", "0"]
    return ports


# A running loop meets each comparison with both detector flops reset. The power-up run sees one reference
# pulse and then feedback edges alone, so its snapshot holds dn set until a reference edge that never comes;
# a restart clears it (fractions of VCC), and leaves the flops' stack nodes to the operating point.
DETECTOR_RESET = {"x_top.x_pfd.u_y": 1, "x_top.x_pfd.d_y": 1, "x_top.up": 0, "x_top.dn": 0,
                  "x_top.x_pfd.upr": 0, "x_top.x_pfd.dnr": 0, "x_top.x_pfd.rst_a": 1, "x_top.x_pfd.rst": 0}
DETECTOR_STACKS = ["x_top.x_pfd.uy_x", "x_top.x_pfd.dy_x", "x_top.x_pfd.rs_a", "x_top.x_pfd.rs_b"]


def probe(node):
    return f"v({node})" if node in OUTER else f"v(x_top.{node})"


def solved(name):
    return any(name == prefix or (prefix.endswith(".") and name.startswith(prefix)) for prefix in SOLVED)


def restart_state(state, vctrl, vcc):
    """The power-up snapshot with the loop filter moved to the preset VCTRL and the detector reset.

    Held nodes become .ic lines. The pump's own nodes and the bias-fed gate lines become .nodeset lines
    only, so the operating point solves them at the preset with the pump disabled."""
    nodes = {}
    for name, value in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", state):
        nodes[name] = float(value)
    if "x_top.vctrl" not in nodes or "x_top.c1" not in nodes:
        raise spice.SimulationError("the power-up snapshot has no loop filter nodes")
    if not any(name.startswith("x_top.x_cp.") for name in nodes):
        raise spice.SimulationError("the power-up snapshot has no pump nodes")
    missing = [name for name in DETECTOR_RESET if name not in nodes]
    if missing:
        raise spice.SimulationError(f"the power-up snapshot has no detector node {', '.join(missing)}")
    for name in [name for name in nodes if name.startswith("x_top.x_lpf.")] + ["x_top.vctrl", "x_top.c1"]:
        nodes[name] = vctrl
    for name, level in DETECTOR_RESET.items():
        nodes[name] = level * vcc
    for name in DETECTOR_STACKS:
        nodes.pop(name, None)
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
    nodes = [static.get(port, port) for port in top_ports()]

    high = PERIOD / 2 - EDGE
    state = settings.get("state")
    reference = f"vref ref_src 0 PULSE(0 {vdd} {settings.get('delay', 0):.6e} {EDGE} {EDGE} {high:.6e} {PERIOD})"
    if settings.get("pilot") is not None:
        pilot = settings["pilot"]
        reference = "\n".join([
            f"vpilot ref_src ref_main PWL(0 0 {pilot:.6e} 0 {pilot + EDGE:.6e} {vdd} {pilot + EDGE + high:.6e} {vdd} "
            f"{pilot + 2 * EDGE + high:.6e} 0)",
            f"vref ref_main 0 PULSE(0 {vdd} {settings['delay']:.6e} {EDGE} {EDGE} {high:.6e} {PERIOD})"])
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
        start = restart_state(state, settings["vctrl"], vcc)
    if settings.get("pump_on") is None:
        pump = "vcpen cp_en 0 0"
    else:
        pump = f"vcpen cp_en 0 PWL(0 0 {settings['pump_on']:.6e} 0 {settings['pump_on'] + 50e-12:.6e} {vdd})"
    saved = " ".join(probe(node) for node in saved_nodes(settings))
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
        "* REFERENCE MONITOR INPUT",
        f"cmonitor fb_pfd 0 {MONITOR_FARADS}",
        "* SERIALIZER CLOCK INPUT",
        f"cload_p clk_out_p 0 {LOAD_FARADS}",
        f"cload_n clk_out_n 0 {LOAD_FARADS}",
        start,
        # KLU is faster on the transistor loop, and runs out of memory on the behavioural delay lines
        ".option klu" if settings.get("cells") is None else "",
        ".option noopiter" if settings.get("cells") is None else "",
        f".tran 2p {settings['stop']:.6e} 0 {settings['max_step']:.7e}{uic}",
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


def cpu(seconds):
    """CPU seconds for the log. With runs alongside, a step's count includes theirs."""
    return f"{seconds:.0f} s of CPU" + (", runs alongside included" if OVERLAP else "")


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
    log(f"# supply ramp: {cpu(seconds)}")
    before = cpu_seconds()
    bias = bias_state(corner, folder / "bias")
    log(f"# bias settling deck: {cpu(cpu_seconds() - before)}")
    before = cpu_seconds()
    ring = ring_state(corner, settings, folder / "ring")
    log(f"# running ring deck: {cpu(cpu_seconds() - before)}")
    state = merge(merge((folder / "ramp" / "state.ic").read_text(), bias), ring)
    run = dict(settings, state=state, powering=True, pump_on=None, stop=POWER_UP)
    waves, seconds = simulate(corner, run, folder / "settle")
    log(f"# power-up run: {cpu(seconds)}")
    ring = ring_edges(waves)
    frequency = measure.frequency(ring[ring > POWER_UP / 2])
    return (folder / "settle" / "state.ic").read_text(), frequency


def open_run(corner, settings, folder, log):
    """Pump off and no reference edge until OPEN_REFERENCE: the ring's own frequency, checked flat, and the
    waveforms from which the stand-in's delays are taken."""
    run = dict(settings, pump_on=None, stop=OPEN_STOP, delay=OPEN_REFERENCE)
    waves, seconds = simulate(corner, run, folder)
    log(f"# {pathlib.Path(folder).name}: {cpu(seconds)}")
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
    return measure.frequency(ring), waves


# STAND-IN FIT

def loop_delays(waves, vdd, reference):
    """Delays of the loop's own transistor paths around one reference edge (ref_in's mid-point) that
    follows a free-running stretch: ref_in to ref_pfd, ref_in to the realignment pulse's centre, ph0's
    rising crossing to the retimed feedback (fbq), fbq to fb_pfd, and the pulse's weight for the stand-in."""
    import bench.ring as ring

    time = waves["time"]
    detected = edges(waves, "ref_pfd", vdd)
    detected = detected[detected > reference]
    if detected.size == 0:
        raise measure.MeasurementError("no reference edge at the detector")
    centre = ring.pulse_centre(time, waves["rl_p"], waves["rl_n"], after=reference)

    feedback = edges(waves, "fb_pfd", vdd)
    feedback = feedback[feedback < reference]
    if feedback.size == 0:
        raise measure.MeasurementError("no feedback edge before the reference edge")
    retimed = waves["fbq_p"] - waves["fbq_n"]
    last = {}
    for edge in ("rise", "fall"):
        found = measure.crossings(time, retimed, edge=edge)
        found = found[found < feedback[-1]]
        if found.size:
            last[edge] = found[-1]
    if not last:
        raise measure.MeasurementError("no retimed feedback edge before fb_pfd")
    edge = max(last, key=last.get)
    driving = last[edge]
    rise = rise_time(time, retimed if edge == "rise" else -retimed, driving)
    crossings = ring_edges(waves)
    crossings = crossings[crossings < driving]
    if crossings.size == 0:
        raise measure.MeasurementError("no ring crossing before the retimed feedback edge")

    difference = waves["rl_p"] - waves["rl_n"]
    before = (time > centre - 1.5e-9) & (time < centre - 0.5e-9)
    near = (time > centre - 0.3e-9) & (time < centre + 0.3e-9)
    if not before.any() or not near.any():
        raise measure.MeasurementError("the realignment pulse is too near the ends of the run")
    idle = float(np.median(difference[before]))
    peak = float(difference[near].max())
    if peak - idle < 0.05:
        raise measure.MeasurementError(f"realignment pulse of {(peak - idle) * 1e3:.0f} mV")
    around = (time > centre - 0.5e-9) & (time < centre + 0.5e-9)
    gate = np.clip((difference[around] - idle) / (peak - idle), 0, 1)
    window = np.clip((gate - 0.05) / 0.9, 0, 1)
    return {
        "path": float(detected[0] - reference),
        "pulse": float(centre - reference),
        "delay": float(driving - crossings[-1]),
        "c2c": float(feedback[-1] - driving),
        "polarity": 1 if edge == "rise" else -1,
        "edge": rise,
        "idle": idle,
        "peak": peak,
        "weight": float(np.trapezoid(window, time[around])),
    }


def rise_time(time, signal, at, span=200e-12):
    """EDGE_LOW to EDGE_HIGH time of the rising edge through at, between the levels settled on either side."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    before = (time > at - span) & (time < at - span / 2)
    after = (time > at + span / 2) & (time < at + span)
    if not before.any() or not after.any():
        raise measure.MeasurementError("the edge is too near the ends of the run")
    low, high = float(np.median(signal[before])), float(np.median(signal[after]))
    if high - low < 0.05:
        raise measure.MeasurementError(f"edge of {(high - low) * 1e3:.0f} mV")
    near = (time > at - span) & (time < at + span)
    starts = measure.crossings(time[near], signal[near], level=low + EDGE_LOW * (high - low))
    stops = measure.crossings(time[near], signal[near], level=low + EDGE_HIGH * (high - low))
    starts, stops = starts[starts <= at], stops[stops >= at]
    if starts.size == 0 or stops.size == 0:
        raise measure.MeasurementError("no whole edge around the crossing")
    return float(stops[0] - starts[-1])


def steepness(fit):
    """The stand-in's tanh factor that gives its fbq edge the flop's rise time."""
    fraction = fit["edge"] * 1e9 * fit["centre"] / fit["ratio"]
    return float(np.arctanh(2 * EDGE_HIGH - 1) / np.sin(np.pi * fraction))


def correction_table(position, shift, period):
    """A periodic piecewise-linear .func of the correction (cycles) against position (cycles after the
    rising crossing), from one period of samples in seconds."""
    x = np.mod(np.asarray(position, dtype=float), period) / period
    y = np.asarray(shift, dtype=float) / period
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x.size < 4 or np.any(np.diff(x) <= 0):
        raise measure.MeasurementError("the correction curve needs four or more distinct positions")
    x = np.concatenate(([x[-1] - 1], x, [x[0] + 1]))
    y = np.concatenate(([y[-1]], y, [y[0]]))
    slopes = np.diff(y) / np.diff(x)
    terms = [f"{y[0]:.6e}"] + [f"{slope:+.6e}*min(max(x-({low:.6e}),0),{width:.6e})"
                               for slope, low, width in zip(slopes, x[:-1], np.diff(x))]
    return ".func correction(x) {" + "".join(terms) + "}", (x, y)


def table_value(table, position):
    """The table's correction (cycles) at a position in cycles, as the stand-in evaluates it."""
    x, y = table
    return float(np.interp(np.mod(position, 1.0), x, y))


def table_slope(table, position):
    x, y = table
    index = int(np.clip(np.searchsorted(x, np.mod(position, 1.0)) - 1, 0, x.size - 2))
    return float((y[index + 1] - y[index]) / (x[index + 1] - x[index]))


def stand_in(fit):
    text = STAND_IN.read_text()
    text, count = re.subn(r"(?m)^\.func correction\(x\).*$", lambda match: fit["function"], text)
    if count != 1:
        raise spice.SimulationError(f"{STAND_IN.name} has no correction function to replace")
    return text


def operating_point(fit, error):
    """The stand-in's settled point for a given detector error (s): the pulse position after the ring's
    crossing that the fixed delays give, and the VCTRL at which realignment there makes up the ring's
    frequency error each reference cycle."""
    period = 1 / (fit["centre"] * 1e9)
    position = np.mod(fit["pulse"] - fit["path"] + fit["delay"] + fit["c2c"] - error, period) / period
    correction = table_value(fit["table"], position)
    frequency = (fit["ratio"] + correction) / (PERIOD * 1e9)
    vctrl = fit["vnominal"] + (frequency - fit["centre"]) / fit["gain"]
    return position, correction, vctrl


def ring_gain(corner, settings, folder, log):
    """Ring bench gain (GHz/V) at the band, VCTRL and strength code in use, from 10 mV either side."""
    import bench.ring as ring

    before = cpu_seconds()
    faster, slower = (ring.frequency(corner, settings["band"], settings["vctrl"] + side, settings["strength"],
                                     pathlib.Path(folder) / f"gain{index}") for index, side in enumerate((0.01, -0.01)))
    gain = (faster - slower) / 0.02
    log(f"# ring-bench gain {gain:.4f} GHz/V: {cpu(cpu_seconds() - before)}")
    return gain


def ring_bench_fit(corner, settings, folder, log):
    """Ring bench gain and correction curve at the band, preset VCTRL and strength code in use. The curve
    comes from one transient with a pulse at every sample position, with rl_pulsegen's own pulse at this
    corner."""
    import bench.ring as ring
    from model import blocks

    folder = pathlib.Path(folder)
    period = 1 / (settings["ratio"] * REFERENCE_HZ)

    # The ring bench sizes its runs from a rough guess of the band's frequency, which is 40 % high for
    # band 5 at slow and leaves too few edges after the pulse, so it is given the target instead
    guess = ring.guess_ghz
    ring.guess_ghz = lambda band: 1e-9 / period
    try:
        found = {"gain": settings.get("gain") or ring_gain(corner, settings, folder, log)}
        before = cpu_seconds()
        shape = blocks.pulse_shape(corner, folder / "pulse")
        clock = blocks.free_run(corner, settings["band"], settings["vctrl"], shape, folder / "free")

        # Each pulse moves every later crossing by its own correction, up to a sixth of a period, and pulls
        # the next pulses towards the stable point. A coarse train first gives those moves and the creep
        # of the ring's period, so that the pulses of the second train land where they are aimed.
        guide = blocks.whole_curve(corner, settings["band"], settings["vctrl"], settings["strength"], shape,
                                   folder / "guide", clock, CURVE_GUIDE_POINTS)
        offsets = blocks.interleaved([sample * clock["period"] / 16 for sample in CURVE_SAMPLES])
        moves = np.interp(offsets, guide["position"], guide["shift"], period=guide["period"])
        clock = dict(clock, creep_time=guide["creep"][0], creep_period=guide["creep"][1])
        position, shift, curve_period, _ = blocks.pulse_train(
            corner, settings["band"], settings["vctrl"], settings["strength"], offsets, shape, folder / "curve",
            clock, CURVE_SPACING, moves)
    finally:
        ring.guess_ghz = guess
    curve = {"position": position, "shift": shift, "period": curve_period}
    found["realignment"] = ring.realignment(curve["position"], curve["shift"], curve["period"])
    found["function"], found["table"] = correction_table(curve["position"], curve["shift"], curve["period"])
    found["curve_period"] = curve["period"]
    found["curve"] = {"position": list(curve["position"]), "shift": list(curve["shift"]), "period": curve["period"]}
    log(f"# ring-bench correction at {len(CURVE_SAMPLES)} positions in one pulse train, placed by a free run and "
        f"a guide train of {CURVE_GUIDE_POINTS} pulses: {cpu(cpu_seconds() - before)}")
    log("# correction (ps) at position (ps): " + ", ".join(
        f"{shift * 1e12:+.1f}@{np.mod(position, curve['period']) * 1e12:.0f}"
        for position, shift in sorted(zip(curve["position"], curve["shift"]),
                                      key=lambda pair: np.mod(pair[0], curve["period"]))))
    realigned = found["realignment"]
    log(f"# realignment: stable point {realigned['stable'] * 1e12:.1f} ps, beta {realigned['beta']:.3f}, hold "
        f"{realigned['hold_early'] * 1e12:.1f} ps early and {realigned['hold_late'] * 1e12:.1f} ps late, unstable at "
        + ", ".join(f"{where * 1e12:.1f}" for where in realigned["unstable"]) + " ps")
    return found


def fit_stand_in(corner, settings, frequency, waves, bench_fit, log):
    """Ring and divider stand-in at this corner: the loop's own ring frequency at the open run's VCTRL,
    the ring bench's gain and whole-period correction, and the loop's own delays."""
    vdd, _, _ = spice.supplies(corner)
    fit = {"centre": frequency / 1e9, "vnominal": settings["vctrl"], "ratio": settings["ratio"],
           "band": settings["band"], "strength": settings["strength"]}
    fit.update(loop_delays(waves, vdd, OPEN_REFERENCE + EDGE / 2))
    fit.update(bench_fit)

    time = waves["time"]
    fit["ivcc"] = -measure.average(time, waves["ivcc"], OPEN_START, OPEN_REFERENCE)
    fit["ivdd"] = -measure.average(time, waves["ivdd"], OPEN_START, OPEN_REFERENCE)
    log(f"# loop delays: ref_in to ref_pfd {fit['path'] * 1e12:.1f} ps, to the pulse centre "
        f"{fit['pulse'] * 1e12:.1f} ps, ph0 to fbq {fit['delay'] * 1e12:.1f} ps, fbq to fb_pfd "
        f"{fit['c2c'] * 1e12:.1f} ps ({'rising' if fit['polarity'] > 0 else 'falling'} fbq, "
        f"{EDGE_LOW * 100:.0f} to {EDGE_HIGH * 100:.0f} % in {fit['edge'] * 1e12:.1f} ps), pulse weight "
        f"{fit['weight'] * 1e12:.1f} ps")
    return fit


# SPLIT RUN: SETTLING ON THE STAND-IN

def statements(text):
    """Netlist lines with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split_top(text, bias_loads):
    """pll_top with the ring and divider replaced by the stand-in (instance x_ring), and the bias lines
    of the blocks taken out loaded by a diode-connected nMOS each. Resistors drawing 50 uA at the
    snapshot voltage stopped the bias block at slow with a time step too small."""
    lines, nets = [], {"isig", "icc", "vctrl", "rl_p", "rl_n", "fbq_p", "fbq_n", "VCC", "VDD", "GND"}
    bias_outputs, supplied = [], set()
    for line in statements(text):
        words = line.split()
        name = words[0].lower() if words else ""
        if name == ".subckt":
            lines.append(line.replace(".subckt pll_top ", ".subckt pll_split ", 1))
        elif name == ".ends":
            lines.append(f"x_ring isig icc vctrl rl_p rl_n fbq_p fbq_n VCC VDD GND ring_divider {{params}}")
            lines.append("x_ring_input rl_p rl_n rs0h rs1h rs2h rs3h isig VCC GND ring_input")
            lines += [f"xd_{net} {net} {net} GND GND sg13_hv_nmos w=4e-6 l=9e-7 ng=1 m=2" for net in bias_loads
                      if net in bias_outputs and net not in nets]
            nets |= supplied
            lines.append(".ends pll_split")
        elif name.startswith("xw_"):
            lines.append(line)
        elif name.startswith("x"):
            if name in SPLIT_BLOCKS:
                lines.append(line)
                if name == "x_bias":
                    bias_outputs = words[2:20]
                    supplied = set(words[1:-1])
                else:
                    nets.update(words[1:-1])
        else:
            lines.append(line)
    kept = [line for line in lines if not line.lower().startswith("xw_") or line.split()[1] in nets]
    return "\n".join(kept) + "\n", nets


def ring_input_names():
    """Internal nets and device names of the ring's realignment input copy, in lower case."""
    body = RING_INPUT.read_text().split(".ends")[0].lower().splitlines()
    header = next(line for line in body if line.startswith(".subckt "))
    ports = set(header.split()[2:]) | {"gnd", "vcc", "0"}
    nets, devices = set(), set()
    for line in body:
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        devices.add(words[0])
        connections = [word for word in words[1:] if "=" not in word][:-1]
        nets |= set(connections) - ports
    return nets, devices


def ring_input_state(state):
    """.nodeset lines for the ring input copy from the ring's own nodes in the snapshot. Without them the
    split deck's operating point failed at slow with KLU (singular at erl, then a time step too small in
    the bias block's xq1) and at tt without KLU (NaN on every node)."""
    nets, devices = ring_input_names()
    lines = []
    for name, value in re.findall(r"(?m)^\.ic v\(x_top\.x_ring\.(\S+)\) = (\S+)$", state):
        if name in nets or name.split(".")[0] in devices:
            lines.append(f".nodeset v(x_top.x_ring_input.{name})={value}")
    return lines


def split_state(state, vctrl, vcc, nets):
    """restart_state() limited to the blocks and nets that the split deck has, leaving out the nets that
    the stand-in drives, with the ring input copy started from the ring's own nodes."""
    kept = ring_input_state(state)
    for line in restart_state(state, vctrl, vcc).splitlines():
        name = re.match(r"\.\w+ v\(([^)]+)\)", line).group(1)
        if not name.startswith("x_top."):
            if name not in ("clk_out_p", "clk_out_n"):
                kept.append(line)
            continue
        name = name[len("x_top."):]
        block = name.split(".")[0]
        if ("." in name and block in SPLIT_BLOCKS) or ("." not in name and name in nets - STAND_IN_DRIVEN):
            kept.append(line)
    return "\n".join(kept)


def snapshot_nodes(state):
    return {name: float(value) for name, value in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", state)}


def split_deck(corner, fit, run):
    vdd, vcc, _ = spice.supplies(corner)
    nodes = snapshot_nodes(run["state"])
    loads = {line: nodes[f"x_top.{line}"] / BIAS_LOAD_AMPS for line in BIAS_LINES
             if nodes.get(f"x_top.{line}", 0) > 0}
    top, nets = split_top(TOP.read_text(), loads)
    frequency = fit["centre"] + fit["gain"] * (run["vctrl"] - fit["vnominal"])
    retiming = fit.get("split_delay", fit["delay"]) * 1e9
    retimed = (run["first_detect"] + run["error"] - fit.get("split_c2c", fit["c2c"])) * 1e9
    params = {
        "centre": fit["centre"], "gain": fit["gain"], "vnominal": fit["vnominal"], "ratio": fit["ratio"],
        "delay": retiming, "first": (run["delay"] + EDGE / 2 + fit["pulse"] - fit["path"]
                                     + fit.get("split_path", fit["path"])) * 1e9,
        "reference": PERIOD * 1e9, "offset": float(np.mod(frequency * (retiming - retimed), fit["ratio"])),
        "idle": fit["idle"], "peak": fit["peak"], "weight": fit["weight"] * 1e9, "polarity": fit["polarity"],
        "steepness": steepness(fit), "vsig": nodes["x_top.isig"], "vcc_load": nodes["x_top.icc"],
        "ivcc": run.get("ivcc", 0.0), "ivdd": run.get("ivdd", 0.0),
    }
    if run.get("position") is not None:
        # Start the ring at the given position after its crossing at the first pulse, keeping the ring cycle
        # that the detector error picked, so that a run continues where the last one ended
        first = frequency * params["first"] + params["offset"]
        params["offset"] += float(np.mod(run["position"] - first + 0.5, 1.0) - 0.5)
    top = top.replace("{params}", " ".join(f"{key}={value:.9g}" for key, value in params.items()))

    prescaler, swallow = divider_code(fit["ratio"])
    level = {0: "0", 1: "VDD"}
    static = {
        **{f"band{i}": level[b] for i, b in enumerate(bits(fit["band"], 5))},
        **{f"rs{i}": level[b] for i, b in enumerate(bits(fit["strength"], 4))},
        **{f"p{i}": level[b] for i, b in enumerate(bits(prescaler, 2))},
        **{f"s{i}": level[b] for i, b in enumerate(bits(swallow, 2))},
        **{f"code{i}": "0" for i in range(5)},
        "preset": "0", "bias_en": "VDD", "mon_en": "0", "clk_out_p": "0", "clk_out_n": "0",
    }
    high = PERIOD / 2 - EDGE
    pump_on = run["pump_on"]
    saved = " ".join(probe(node) for node in SPLIT_SAVED)
    lines = [
        "Apprel split run, settling on the ring and divider stand-in",
        spice.header(corner),
        spice.cells(SPLIT_CELLS),
        stand_in(fit),
        RING_INPUT.read_text(),
        top,
        "* SUPPLIES THROUGH PACKAGE RESISTANCE",
        f"vvcc vcc_pin 0 {vcc}",
        f"rvcc vcc_pin VCC {SUPPLY_OHMS}",
        f"vvdd vdd_pin 0 {vdd}",
        f"rvdd vdd_pin VDD {SUPPLY_OHMS}",
        "* REFERENCE",
        f"vref ref_src 0 PULSE(0 {vdd} {run['delay']:.6e} {EDGE} {EDGE} {high:.6e} {PERIOD})",
        f"rref ref_src ref_in {SOURCE_OHMS}",
        f"vcpen cp_en 0 PWL(0 0 {pump_on:.6e} 0 {pump_on + 50e-12:.6e} {vdd})",
        "x_top " + " ".join(static.get(port, port) for port in top_ports()) + " pll_split",
        f"cmonitor fb_pfd 0 {MONITOR_FARADS}",
        split_state(run["state"], run["vctrl"], vcc, nets),
        ".option klu",
        ".option noopiter",
        f".tran 2p {run['stop']:.6e} 0 {run.get('max_step', SPLIT_STEP):.3e}",
        ".control",
        "set num_threads=1",
        f"save {saved} i(vvcc) i(vvdd)",
        "run",
        f"wrdata loop.dat {saved} i(vvcc) i(vvdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_charge(waves, instants):
    """Charge into both filter capacitors between successive instants, so that the redistribution
    through R1 drops out."""
    integrator = measure.cycle_samples(waves["time"], waves["c1"], instants)
    control = measure.cycle_samples(waves["time"], waves["vctrl"], instants)
    return np.diff(C1 * integrator + C2 * control)


def comparisons(waves, vdd, after):
    """Phase errors at the detector, and the charge that each comparison but the last put into the filter
    over its whole reference cycle."""
    reference = edges(waves, "ref_pfd", vdd)
    reference = reference[reference > after]
    feedback = edges(waves, "fb_pfd", vdd)
    errors = measure.phase_errors(reference, feedback, PERIOD)
    return errors, filter_charge(waves, reference - 100e-12), reference


def retimed_delay(waves, vdd, polarity):
    """Mean delay from the retimed feedback's driving edge to fb_pfd's rising edge."""
    feedback = edges(waves, "fb_pfd", vdd)
    retimed = measure.crossings(waves["time"], waves["fbq_p"] - waves["fbq_n"],
                                edge="rise" if polarity > 0 else "fall")
    delays = []
    for edge in feedback:
        earlier = retimed[retimed < edge]
        if earlier.size:
            delays.append(edge - earlier[-1])
    if not delays:
        raise measure.MeasurementError("no retimed feedback edge before fb_pfd")
    return float(np.mean(delays))


def settling_run(corner, fit, run, folder):
    """One run of the split deck. Returns the waveforms and the CPU seconds that ngspice took."""
    before = cpu_seconds()
    spice.run(split_deck(corner, fit, run), folder, timeout=3600)
    seconds = cpu_seconds() - before
    names = [node.replace("x_ring.", "") for node in SPLIT_SAVED] + ["ivcc", "ivdd"]
    return spice.waveforms(pathlib.Path(folder) / "loop.dat", names), seconds


def next_error(points, late_slope):
    """Detector error (s) at which the pump's net charge should vanish, from the (error, charge as on-time)
    pairs of the runs so far. Charge rises with error, at about the nominal rate for early feedback and
    late_slope times it for late feedback."""
    if not points:
        raise measure.MeasurementError("no settling run to continue from")
    errors, charges = (np.array(values, dtype=float) for values in zip(*points))
    below, above = charges < 0, charges > 0
    pairs = []
    if below.any() and above.any():
        low = np.flatnonzero(below)[np.argmax(charges[below])]
        high = np.flatnonzero(above)[np.argmin(charges[above])]
        pairs.append((low, high))
    if errors.size >= 2:
        pairs.append((errors.size - 2, errors.size - 1))
    for first, second in pairs:
        if errors[second] != errors[first]:
            slope = (charges[second] - charges[first]) / (errors[second] - errors[first])
            if slope > 0:
                return float(errors[second] - charges[second] / slope)
    slope = 1.0 if charges[-1] > 0 else late_slope
    return float(errors[-1] - charges[-1] / slope)


def next_preset(fit, error, points, presets):
    """VCTRL for a settling run that should sit at a detector error (s).

    The stand-in settles away from the operating point computed for an error, by up to a fifth of the
    error at slow, so once two runs are known VCTRL follows the line through their errors."""
    if len(points) >= 2:
        (first, _), (second, _) = points[-2:]
        if second != first:
            slope = (presets[-1] - presets[-2]) / (second - first)
            if slope < 0:
                return float(presets[-1] + (error - second) * slope)
    return operating_point(fit, error)[2]


def settle(corner, settings, fit, state, folder, log):
    """Step runs of both signs on the stand-in, then settling runs, each started at the stand-in's own
    operating point for a detector error, which moves until the pump's net charge over the last cycles of
    a run is within SETTLED_CHARGE of zero."""
    vdd, _, _ = spice.supplies(corner)
    folder = pathlib.Path(folder)
    position, correction, vctrl = operating_point(fit, 0.0)
    beta = table_slope(fit["table"], position)
    log(f"# stand-in operating point for a zero detector error: position {position * 360:.1f} degrees, "
        f"correction {correction / fit['centre'] * 1e3:+.2f} ps a cycle, slope {beta:.3f}, "
        f"VCTRL {vctrl:.5f} V")
    if beta <= 0:
        log("# the detector's null lies on the falling side of the correction curve")
    delay = 3e-9
    first_detect = delay + EDGE / 2 + fit["path"]
    start = SETTLED_ERRORS.get((corner, settings["ratio"]), 0.0)
    record = {"steps": []}

    def run_at(error, vctrl, name, stepped, position=None, supply=None):
        cycles = STEP_CYCLES if stepped else SETTLING_CYCLES
        run = {"state": state, "vctrl": vctrl, "error": error, "position": position, "delay": delay,
               "first_detect": first_detect,
               "pump_on": first_detect + (1e-9 if stepped else -1e-9),
               "stop": first_detect + (cycles - 1) * PERIOD + 2e-9, **(supply or {})}
        waves, seconds = settling_run(corner, fit, run, folder / name)
        check_pump(waves, run["pump_on"] - 100e-12, log, name)
        return waves, seconds, run

    def summary(name, waves, seconds, run):
        errors, charge, reference = comparisons(waves, vdd, delay)

        # the stand-in's position as the pulse sees it, projected from just after the reference edge
        where = measure.cycle_samples(waves["time"], waves["position"],
                                      reference - fit.get("split_path", fit["path"]) + 50e-12)
        filter_end = measure.cycle_samples(waves["time"], waves["c1"], [reference[-1] - 100e-12])[0]
        late = float(np.mean(charge[-SETTLE_TAIL:]) / PUMP_AMPS)
        log(f"# {name}: {cpu(seconds)} for {errors.size} cycles, preset {run['vctrl']:.5f} V, "
            f"C1 {filter_end:.5f} V at the end, charge of the last {min(SETTLE_TAIL, charge.size)} cycles "
            f"{late * 1e12:+.2f} ps")
        log(f"# {name} phase error (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors))
        log(f"# {name} stand-in position (ps): " + " ".join(f"{value / fit['centre'] * 1e3:.1f}" for value in where))
        return errors, charge, reference, filter_end, late

    # STEP RUNS OF BOTH SIGNS
    # Phase steps from the stand-in's operating point for a zero error, both with the fit of the loop's open
    # run and alongside each other with two jobs. The late run then gives the split deck's own delays, which
    # every later run uses.
    late_error, early_error = settings["step"], start - EARLY_STEP
    (late_waves, late_seconds, late_run), (early_waves, early_seconds, early_run) = alongside(
        settings.get("jobs", 1),
        lambda: run_at(late_error, vctrl, "settle0", True),
        lambda: run_at(early_error, vctrl, "step_early", True))
    for name, waves, seconds, run in (("settle0", late_waves, late_seconds, late_run),
                                      ("step_early", early_waves, early_seconds, early_run)):
        errors, charge, reference, _, _ = summary(name, waves, seconds, run)
        record["steps"].append({"errors": errors, "charge": charge, "folder": name, "start": run["error"]})
        if name == "settle0":
            late_reference, late_step = reference, record["steps"][-1]

    # cml2cmos sees the stand-in's fbq edge, not the flop's, so its delay is matched to the loop's own ph0
    # to fb_pfd delay by moving the stand-in's retiming delay
    fit["split_c2c"] = retimed_delay(late_waves, vdd, fit["polarity"])
    fit["split_delay"] = fit["delay"] + fit["c2c"] - fit["split_c2c"]
    log(f"# settle0: fbq to fb_pfd {fit['split_c2c'] * 1e12:.1f} ps against {fit['c2c'] * 1e12:.1f} ps "
        f"in the loop, stand-in retiming delay now {fit['split_delay'] * 1e12:.1f} ps")

    # ref_pfd comes some ps sooner on the split deck than in the loop's open run, so the stand-in takes its
    # pulse time and the runs their first comparison from the split deck's own path
    sources = delay + EDGE / 2 + PERIOD * np.arange(late_reference.size)
    fit["split_path"] = float(np.mean(late_reference - sources))
    first_detect = delay + EDGE / 2 + fit["split_path"]
    log(f"# settle0: ref_in to ref_pfd {fit['split_path'] * 1e12:.1f} ps against {fit['path'] * 1e12:.1f} ps "
        f"in the loop's open run")

    late_slope = float(np.clip(step_ratio(late_step), 1.0, 3.0))
    current_vcc = -measure.average(late_waves["time"], late_waves["ivcc"], late_run["first_detect"],
                                   late_waves["time"][-1])
    current_vdd = -measure.average(late_waves["time"], late_waves["ivdd"], late_run["first_detect"],
                                   late_waves["time"][-1])
    supply = {"ivcc": max(fit["ivcc"] - current_vcc, 0.0), "ivdd": max(fit["ivdd"] - current_vdd, 0.0)}
    log(f"# stand-in supply current for the blocks replaced: {supply['ivcc'] * 1e3:.2f} mA from VCC, "
        f"{supply['ivdd'] * 1e3:.2f} mA from VDD")

    # SETTLING RUNS
    error, position = start, None
    vctrl = operating_point(fit, error)[2]
    points, presets = [], []
    for attempt in range(1, SETTLING_RUNS + 1):
        name = f"settle{attempt}"
        waves, seconds, run = run_at(error, vctrl, name, False, position, supply)
        errors, charge, _, filter_end, late = summary(name, waves, seconds, run)
        record["settled"] = {"errors": errors, "charge": charge, "folder": name,
                             "vctrl": filter_end, "error": float(errors[-1]), "late": late}
        if abs(late) <= SETTLED_CHARGE:
            break
        points.append((float(np.mean(errors[-SETTLE_TAIL:])), late))
        presets.append(vctrl)
        error = next_error(points, late_slope)
        vctrl = next_preset(fit, error, points, presets)
        log(f"# {name}: next run for {error * 1e12:+.1f} ps, preset {vctrl:.5f} V")
    else:
        log(f"# the stand-in loop did not settle within {SETTLED_CHARGE * 1e12:.1f} ps in {SETTLING_RUNS} runs")
    return record


# SPLIT RUN: TRANSISTOR CYCLES

def pilot_edge(open_feedback, fit, vctrl, error):
    """The pilot reference edge at ref_in, placed for the settled phase error on the restart's first feedback
    edge, as the open run gives it at the settled VCTRL."""
    frequency = fit["centre"] + fit["gain"] * (vctrl - fit["vnominal"])
    feedback = np.asarray(open_feedback) * fit["centre"] / frequency
    feedback = feedback[feedback > 0]
    if feedback.size == 0:
        raise measure.MeasurementError("no feedback edge in the open run to place the reference on")
    pilot = feedback[0] - error - fit["path"] - EDGE / 2
    if pilot < PILOT_START:
        raise measure.MeasurementError(f"the first feedback edge after the restart, at {feedback[0] * 1e9:.2f} ns, "
                                       f"leaves no reference edge before it from {PILOT_START * 1e9:.0f} ns on")
    return pilot


def transistor_cycles(corner, settings, fit, open_feedback, settled, folder, log, step=0.0, cycles=None):
    """The whole transistor loop from the settled state: VCTRL and C1 at the settling run's end, a pilot
    reference edge placed for its last phase error, and a reference period later the pumped cycles, with
    a phase step (positive: feedback late) and the pump enabled before their first comparison."""
    cycles = cycles or settings["cycles"]
    vctrl = settled["vctrl"]
    pilot = pilot_edge(open_feedback, fit, vctrl, settled["error"])
    delay = pilot + PERIOD - step
    first_detect = delay + EDGE / 2 + fit["path"]
    run = dict(settings, vctrl=vctrl, pilot=pilot, delay=delay, pump_on=first_detect - 1e-9,
               stop=first_detect + cycles * PERIOD + 0.5e-9)
    waves, seconds = simulate(corner, run, folder)
    log(f"# {pathlib.Path(folder).name}: {cpu(seconds)} for {cycles} reference cycles from VCTRL "
        f"{vctrl:.5f} V and {settled['error'] * 1e12:+.1f} ps" + (f", stepped {step * 1e12:+.1f} ps" if step else "")
        + f", after a pilot reference edge at {pilot * 1e9:.3f} ns")
    check_pump(waves, run["pump_on"] - 100e-12, log, "before the pump is enabled")
    try:
        found, control = between_pulses(waves, delay)
    except measure.MeasurementError as error:
        log(f"# {pathlib.Path(folder).name}: no ring frequency between pulses: {error}")
    else:
        expected = fit["centre"] * 1e9 + fit["gain"] * 1e9 * (control - fit["vnominal"])
        log(f"# {pathlib.Path(folder).name}: ring between pulses against the stand-in at the same VCTRL (ppm): "
            + " ".join(f"{value:+.1f}" for value in (found / expected - 1) * 1e6))
    return waves, seconds, run


def between_pulses(waves, after, settle=1e-9, margin=0.7e-9):
    """The ring's frequency between successive realignment pulses, leaving out settle after a pulse and
    margin before the next, and VCTRL at the middle of each stretch."""
    import bench.ring as ring

    time = waves["time"]
    crossings = ring_edges(waves)
    centres = []
    while True:
        try:
            centres.append(ring.pulse_centre(time, waves["rl_p"], waves["rl_n"], after=after))
        except measure.MeasurementError:
            break
        after = centres[-1] + PERIOD / 2
    if len(centres) < 2:
        raise measure.MeasurementError("fewer than two realignment pulses")
    frequencies, control = [], []
    for start, stop in zip(centres[:-1], centres[1:]):
        frequencies.append(measure.frequency(crossings[(crossings > start + settle) & (crossings < stop - margin)]))
        control.append(measure.cycle_samples(time, waves["vctrl"], [(start + stop) / 2])[0])
    return np.array(frequencies), np.array(control)


def positions(waves, delay):
    """Each realignment pulse's centre after the ring's last rising crossing (s)."""
    import bench.ring as ring

    time = waves["time"]
    crossings = ring_edges(waves)
    found, after = [], delay
    while True:
        try:
            centre = ring.pulse_centre(time, waves["rl_p"], waves["rl_n"], after=after)
        except measure.MeasurementError:
            break
        earlier = crossings[crossings < centre]
        if earlier.size:
            found.append(centre - earlier[-1])
        after = centre + PERIOD / 2
    return np.array(found)


def excess_per_cycle(where, table, period, count=5):
    """How far (s) the transistor ring runs ahead of N cycles a reference period, from the last count steps
    of its pulse positions: each step is that excess less the correction at the position before it."""
    where = np.asarray(where, dtype=float)
    if where.size < count + 1 or not np.all(np.isfinite(where)):
        raise measure.MeasurementError(f"need {count + 1} or more pulse positions")
    steps = np.diff(where)[-count:]
    before = where[-count - 1:-1]
    return float(np.mean(steps + np.array([table_value(table, value / period) for value in before]) * period))


def vctrl_correction(where, table, period, gain):
    """VCTRL change (V) that makes the transistor ring's excess equal to the correction at its first
    pulse position, so that it rests there. gain in GHz/V."""
    excess = excess_per_cycle(where, table, period)
    wanted = table_value(table, where[0] / period) * period
    frequency = 1 / period
    return float(-(excess - wanted) * frequency / PERIOD / (gain * 1e9))


def stable_branch(table, stable):
    """Ends (cycles, relative to the stable point) of the rising stretch of the correction curve around
    its stable point, where a displacement either way is corrected back towards it."""
    x, y = table
    samples = x[1:-1]
    values = y[1:-1]
    count = samples.size
    relative = np.mod(samples - stable + 0.5, 1.0) - 0.5
    order = np.argsort(relative)
    relative, values = relative[order], values[order]
    above = int(np.searchsorted(relative, 0.0))
    late = above % count
    while values[(late + 1) % count] > values[late % count] and late < above + count - 1:
        late += 1
    early = (above - 1) % count
    while values[(early - 1) % count] < values[early % count] and early > above - count:
        early -= 1
    return float(relative[early % count] - (1.0 if early < 0 else 0.0)), \
        float(relative[late % count] + (1.0 if late >= count else 0.0))


def captured(position, fit):
    """True when every position lies on the rising stretch of the correction curve around the stable
    point, so that realignment corrects with the right sign."""
    period = fit["curve_period"]
    stable = fit["realignment"]["stable"] / period
    early, late = stable_branch(fit["table"], stable)
    relative = np.mod(np.asarray(position) / period - stable + 0.5, 1.0) - 0.5
    return bool(np.all((relative >= early) & (relative <= late)))


def judge(corner, waves, run, fit):
    vdd, vcc, _ = spice.supplies(corner)
    errors, charge, reference = comparisons(waves, vdd, run["delay"])
    control = measure.cycle_samples(waves["time"], waves["vctrl"], reference)
    counts = measure.counts_per_reference(ring_edges(waves), reference)
    found = positions(waves, run["delay"])
    right_sign = captured(found, fit)
    checks = measure.lock_checks(errors, charge / PUMP_AMPS, counts, run["ratio"], control, window=SETTLE_WINDOW)
    locked = all(passed for _, passed in checks.values()) and right_sign

    # The spur is read only from a settled stretch, and is otherwise left out, so the bench fails
    spur = None
    if measure.settled(errors, SPUR_CYCLES, SPUR_TOLERANCE):
        output = measure.crossings(waves["time"], waves["clk_out_p"] - waves["clk_out_n"])
        spur = measure.spur_dbc(output, REFERENCE_HZ, SPUR_CYCLES)

    stop = waves["time"][-1]
    start = stop - SPUR_CYCLES * PERIOD
    power = -(vcc * measure.average(waves["time"], waves["ivcc"], start, stop)
              + vdd * measure.average(waves["time"], waves["ivdd"], start, stop))
    return {
        "locked": int(locked),
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "offset_drift_ps": measure.net_charge_time(charge, PUMP_AMPS, SETTLE_WINDOW) * 1e12,
        "phase_error_ps": float(np.mean(errors[-SETTLE_WINDOW:]) * 1e12),
        "phase_error_span_ps": float(np.ptp(errors[-SETTLE_WINDOW:]) * 1e12),
        "vctrl_drift_mv": float((control[-1] - control[-SETTLE_WINDOW]) * 1e3),
        "ring_cycles_min": int(counts.min()),
        "ring_cycles_max": int(counts.max()),
        "right_sign": int(right_sign),
        "cycles": int(counts.size),
    }, checks, errors, control, charge, found


def lock_summary(checks, right_sign):
    """One log line with every part of the lock test and whether it passed."""
    span, offset, charge, drift, wrong = (checks[name][0] for name in ("steady", "offset", "charge", "control", "count"))
    parts = [f"error within {span * 1e12:.2f} ps of its mean", f"mean error {offset * 1e12:+.1f} ps",
             f"net charge {charge * 1e12:+.2f} ps of on-time a cycle", f"VCTRL span {drift * 1e3:.3f} mV",
             f"{wrong} reference cycles without N ring cycles"]
    verdicts = [checks[name][1] for name in ("steady", "offset", "charge", "control", "count")]
    text = ", ".join(f"{part} ({'pass' if passed else 'FAIL'})" for part, passed in zip(parts, verdicts))
    return f"# lock test: {text}, corrections {'of the right sign (pass)' if right_sign else 'of the wrong sign (FAIL)'}"


# PHASE STEP AGAINST THE MODEL

def step_mismatch(stepped, steady, model, step):
    """Largest difference between the transistors' response to a phase step and the model's, as a
    percentage of the step. The transistors' response is the stepped run less the steady one, cycle by
    cycle, and model is the model's response (s) over the cycles compared."""
    stepped, steady, model = (np.asarray(values, dtype=float) for values in (stepped, steady, model))
    if not step or not np.isfinite(step):
        raise measure.MeasurementError("the phase step must be a nonzero number")
    count = model.size
    if model.ndim != 1 or count < 2 or stepped.size < count or steady.size < count:
        raise measure.MeasurementError(f"need {max(count, 2)} or more cycles of each response")
    response = stepped[:count] - steady[:count]
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(model))):
        raise measure.MeasurementError("a step response holds a value that is not a number")
    return float(np.max(np.abs(response - model)) / abs(step) * 100)


def model_fitted(fitted, fit, vctrl, frequency=None):
    """The corner's fitted model parameters with the ring's tuning and realignment replaced by what this
    bench measured: the ring-bench gain through the given frequency (Hz, N times the reference unless
    given) at the settled VCTRL, and the ring bench's whole-period correction for the code in use."""
    fitted = json.loads(json.dumps(fitted))
    band, code, ratio = fit["band"], fit["strength"], fit["ratio"]
    frequency = ratio * REFERENCE_HZ if frequency is None else frequency
    points = np.asarray(fitted["vctrl_v"], dtype=float)
    row = (frequency / 1e9 + fit["gain"] * (points - vctrl)).tolist()
    for table in fitted["band_ghz_by_temp"].values():
        table[band] = row
    found, curve = fit["realignment"], fit["curve"]
    ratios = fitted["beta_ratio_by_n"]
    scale = float(np.interp(ratio, sorted(int(key) for key in ratios), [ratios[key] for key in
                                                                       sorted(ratios, key=int)]))
    fitted["beta_by_code"][code] = found["beta"] / scale
    fitted["realignment_curves"] = {str(code): {
        "beta": found["beta"], "stable_ps": found["stable"] * 1e12, "hold_early_ps": found["hold_early"] * 1e12,
        "hold_late_ps": found["hold_late"] * 1e12, "period_ps": curve["period"] * 1e12,
        "position_ps": [value * 1e12 for value in curve["position"]],
        "shift_ps": [value * 1e12 for value in curve["shift"]]}}
    return fitted


def model_response(corner, fit, vctrl, step, cycles, position):
    """The model's response (s) to a phase step from the transistor loop's own operating point, the stepped
    run less the unstepped. position is the pulse centre after the ring's crossing in the transistor
    cycles. The model starts there, with the ring's frequency set so that realignment at that point
    holds it, because the detector's offset keeps the loop away from the curve's stable point."""
    from model import loop as model_loop, parameters

    path = FITTED / f"{corner}.json"
    if not path.exists():
        raise measure.MeasurementError(f"no fitted model parameters for {corner} in {FITTED}")
    try:
        raw = parameters.load_fitted(corner, FITTED, spice.cells(BLOCKS))
    except model_loop.ModelError as error:
        raise measure.MeasurementError(f"model: {error}") from None
    period = fit["curve_period"]
    start = float(np.mod(fit["realignment"]["stable"] - position + period / 2, period) - period / 2)
    try:
        correction = parameters.Parameters(model_fitted(raw, fit, vctrl)).realignment(fit["strength"], fit["ratio"])
        frequency = fit["ratio"] / (PERIOD - correction(start))
        fitted = model_fitted(raw, fit, vctrl, frequency)
        runs = [parameters.phase_step(fitted, fit["ratio"], fit["band"], fit["strength"], vctrl, size * 1e12,
                                      cycles) for size in (start + step, start)]
    except model_loop.ModelError as error:
        raise measure.MeasurementError(f"model: {error}") from None
    return (np.asarray(runs[0]) - np.asarray(runs[1])) * 1e-12, path, start


def response_step(fit, settled_error):
    """A step inside half the smaller hold range, towards zero phase error so that it stays in the
    lock test's offset budget."""
    found = fit["realignment"]
    size = min(RESPONSE_STEP, 0.5 * min(found["hold_early"], found["hold_late"]))
    return size if settled_error <= 0 else -size


def pumped(step):
    """Phase errors and filter charges of the pumped cycles 1 to PUMP_CYCLES of a step run."""
    first = slice(1, 1 + PUMP_CYCLES)
    errors, charge = np.asarray(step["errors"], dtype=float)[first], np.asarray(step["charge"], dtype=float)[first]
    if errors.size < PUMP_CYCLES or charge.size < PUMP_CYCLES:
        raise measure.MeasurementError(f"the step run {step['folder']} has fewer than {PUMP_CYCLES} pumped cycles")
    return errors, charge


def step_ratio(step):
    """Charge of one step run per nominal pump charge at its raw errors, only to guess the settling runs'
    slope on the late side."""
    errors, charge = pumped(step)
    expected = PUMP_AMPS * np.sum(errors)
    if expected == 0:
        raise measure.MeasurementError("the step run has no phase error to pump")
    return float(np.sum(charge) / expected)


def pump_gain(steps, null):
    """Filter charge against the phase error less the settled error (null, s) over the pumped cycles of
    the step runs of both signs, per nominal pump charge."""
    return measure.pump_gain([pumped(step) for step in steps], null, PUMP_AMPS)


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


def alongside(jobs, first, second):
    """Results of two calls, made one after the other or, with two jobs, at the same time. When either
    fails, the other's ngspice run is stopped at once rather than left to finish."""
    if jobs < 2:
        return first(), second()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(first), pool.submit(second)]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future in done and future.exception() is not None:
                spice.stop_all()
                raise future.exception()
        return futures[0].result(), futures[1].result()


def split_run(corner, settings, folder, log):
    import bench.ring as ring

    target = settings["ratio"] * REFERENCE_HZ
    folder = pathlib.Path(folder)
    steps, walls = {}, {}

    before = cpu_seconds()
    if settings.get("band") is None:
        settings["band"] = BANDS.get((corner, settings["ratio"]))
    if settings.get("band") is None:
        settings["band"] = ring.choose_band(corner, target / 1e9, folder / "band")
    if settings.get("vctrl") is None:
        settings["vctrl"] = VCTRL.get((corner, settings["ratio"]))
    if settings.get("vctrl") is None:
        settings["vctrl"] = ring.find_vctrl(corner, settings["band"], target / 1e9, settings["strength"], folder / "vctrl")
    steps["band and VCTRL on the ring bench"] = cpu_seconds() - before
    log(f"# band {settings['band']}, ring-bench vctrl {settings['vctrl']:.4f} V")

    # POWER-UP AND OPEN RUNS ALONGSIDE THE RING BENCH
    def loop_side():
        before = cpu_seconds()
        settings["state"], frequency = power_up(corner, settings, folder / "power_up", log)
        steps["power-up"] = cpu_seconds() - before

        # The open runs take 50 steps of the ring's own period, as a locked run does. With the step of the
        # target period, the time grid slides along an off-target ring and the frequency in short windows
        # swings by up to 100 ppm with the beat. A second open run is made only when the loop's ring is far
        # enough off target that the stand-in's straight-line frequency would have to reach too far.
        before = cpu_seconds()
        for attempt in range(2):
            settings["max_step"] = 1 / frequency / STEPS_PER_CYCLE
            frequency, waves = open_run(corner, settings, folder / f"open{attempt}", log)
            log(f"# open run {attempt}: vctrl {settings['vctrl']:.5f} V, ring {frequency / 1e9:.6f} GHz")
            if abs(frequency / target - 1) < REFIT_PPM * 1e-6 or attempt:
                break
            gain = ring_gain(corner, settings, folder / "refit", log)
            settings["vctrl"] += (target - frequency) / 1e9 / gain
            frequency = target
        steps["open runs"] = cpu_seconds() - before
        return frequency, waves

    preset = dict(settings)

    def bench_side():
        before = cpu_seconds()
        found = ring_bench_fit(corner, preset, folder / "fit", log)
        steps["stand-in fit on the ring bench"] = cpu_seconds() - before
        return found

    closed_step = settings["max_step"]
    before, wall = cpu_seconds(), monotonic()
    (frequency, waves), bench_fit = alongside(settings["jobs"], loop_side, bench_side)
    walls["power-up, open runs and ring bench"] = (cpu_seconds() - before, monotonic() - wall)
    vdd, _, _ = spice.supplies(corner)
    open_feedback = edges(waves, "fb_pfd", vdd)
    open_feedback = open_feedback[open_feedback < OPEN_REFERENCE]
    fit = fit_stand_in(corner, settings, frequency, waves, bench_fit, log)

    # SETTLING ON THE STAND-IN
    before, wall = cpu_seconds(), monotonic()
    record = settle(corner, settings, fit, settings["state"], folder / "settle", log)
    steps["settling runs"] = cpu_seconds() - before
    walls["settling runs"] = (steps["settling runs"], monotonic() - wall)
    if "settled" not in record:
        raise spice.SimulationError("no settling run after the step run")

    # TRANSISTOR CYCLES
    # The transistor ring runs ahead of the stand-in in the closed loop, so it leaves the stand-in's rest
    # point. The phase-step run starts from the same state as the first run, towards zero phase error,
    # alongside it with two jobs, and the first run is its baseline. It is skipped when the corner has no
    # fitted model to compare with. When the first run still moves, it is made again with VCTRL and C1
    # lowered by what the ring's excess a reference period needs, at the same phase error, and that run
    # is judged.
    settings["max_step"] = closed_step
    fitted = (FITTED / f"{corner}.json").exists()
    start_state = dict(record["settled"])
    step = response_step(fit, start_state["error"])

    def first_side():
        before = cpu_seconds()
        found = transistor_cycles(corner, settings, fit, open_feedback, start_state, folder / "transistors", log)
        steps["transistor cycles"] = cpu_seconds() - before
        return found

    def stepped_side():
        if not fitted:
            return None
        before = cpu_seconds()
        found = transistor_cycles(corner, settings, fit, open_feedback, start_state, folder / "phase_step", log,
                                  step, RESPONSE_CYCLES)
        steps["phase-step run"] = cpu_seconds() - before
        return found

    before, wall = cpu_seconds(), monotonic()
    (waves, _, run), stepped_result = alongside(settings["jobs"], first_side, stepped_side)
    walls["transistor cycles and phase-step run"] = (cpu_seconds() - before, monotonic() - wall)
    baseline, baseline_run = waves, run
    steady, _, _ = comparisons(waves, vdd, run["delay"])
    again = not measure.settled(steady, SPUR_CYCLES, SPUR_TOLERANCE)
    if again:
        where = positions(waves, run["delay"])
        change = vctrl_correction(where, fit["table"], fit["curve_period"], fit["gain"])
        moved_state = dict(start_state, vctrl=record["settled"]["vctrl"] + change)
        log(f"# transistors: pulse position {where[0] * 1e12:.1f} to {where[-1] * 1e12:.1f} ps, ring ahead by "
            f"{excess_per_cycle(where, fit['table'], fit['curve_period']) * 1e12:.2f} ps a reference period, so the "
            f"cycles are made again with VCTRL and C1 {change * 1e6:+.0f} uV from the settled C1")
        before, wall = cpu_seconds(), monotonic()
        waves, _, run = transistor_cycles(corner, settings, fit, open_feedback, moved_state,
                                          folder / "transistors1", log)
        steps["transistor cycles again"] = cpu_seconds() - before
        walls["transistor cycles again"] = (steps["transistor cycles again"], monotonic() - wall)
    record["moved"] = again

    first, _, _ = comparisons(baseline, vdd, baseline_run["delay"])
    operating = float(np.mean(positions(baseline, baseline_run["delay"])[:RESPONSE_CYCLES]))
    try:
        model, source, start = model_response(corner, fit, record["settled"]["vctrl"], step, RESPONSE_CYCLES,
                                              operating)
    except measure.MeasurementError as error:
        record["response"] = {"failure": str(error), "missing": not fitted}
    else:
        stepped_waves, _, stepped_run = stepped_result
        stepped, _, _ = comparisons(stepped_waves, vdd, stepped_run["delay"])
        record["response"] = {"step": step, "stepped": stepped, "steady": first, "model": model,
                              "source": source, "position": operating, "start": start}
    if not OVERLAP:
        for name, seconds in steps.items():
            log(f"# CPU of step: {name}: {seconds:.0f} s")
    for name, (seconds, elapsed) in walls.items():
        log(f"# {name}: {seconds:.0f} s of CPU, {elapsed:.0f} s of wall time")
    return waves, run, fit, record


def main():
    parser = argparse.ArgumentParser(description="split run of the closed loop at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "loop")))
    parser.add_argument("--ratio", type=int, default=28)
    parser.add_argument("--strength", type=int, default=8)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--cycles", type=int, default=10, help="reference cycles on transistors")
    parser.add_argument("--step", type=float, default=100.0,
                        help="start error of the late step run in ps (positive: feedback late)")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2),
                        help="ngspice runs at once: 2 runs the ring bench alongside the power-up and open runs, "
                             "the two step runs alongside each other, and the phase-step run alongside the "
                             "transistor cycles")
    parser.add_argument("--plot")
    arguments = parser.parse_args()

    folder = pathlib.Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"ratio": arguments.ratio, "strength": arguments.strength, "band": arguments.band,
                "vctrl": arguments.vctrl, "cycles": arguments.cycles, "step": arguments.step * 1e-12,
                "jobs": arguments.jobs, "max_step": 1 / (arguments.ratio * REFERENCE_HZ) / STEPS_PER_CYCLE}

    def log(text):
        print(text, flush=True)

    global OVERLAP
    OVERLAP = arguments.jobs > 1
    start, wall = cpu_seconds(), monotonic()
    try:
        waves, run, fit, record = split_run(arguments.corner, settings, folder, log)
        found, checks, errors, control, charge, where = judge(arguments.corner, waves, run, fit)
        null = float(np.mean(record["settled"]["errors"][-SETTLE_TAIL:]))
        figures = {"pump_gain_ratio": pump_gain(record["steps"], null)}
        figures.update(found)
        log(f"# pump_gain_ratio: cycles 1 to {PUMP_CYCLES} of step runs "
            + " and ".join(f"{step['folder']} (from {step['start'] * 1e12:+.1f} ps)" for step in record["steps"])
            + f", charge against the error less the settled {null * 1e12:+.1f} ps of run {record['settled']['folder']} "
            f"(transistor detector, pump and filter, stand-in ring and divider)")
        for step in record["steps"]:
            step_errors, step_charge = pumped(step)
            log(f"# {step['folder']}: pumped errors (ps) " + " ".join(f"{value * 1e12:.1f}" for value in step_errors)
                + ", charge (fC) " + " ".join(f"{value * 1e15:.2f}" for value in step_charge)
                + f", {np.sum(step_charge) / PUMP_AMPS / np.sum(step_errors - null):.3f} of the nominal pump on its own")
        log(f"# offset_drift_ps, locked, spur_dbc, power_mw and phase_error_ps: transistor cycles of run "
            f"{'transistors1' if record.get('moved') else 'transistors'}")
        log(lock_summary(checks, found["right_sign"]))
        response = record["response"]
        figures["step_mismatch_pct"] = None
        if "failure" not in response:
            figures["step_mismatch_pct"] = step_mismatch(response["stepped"], response["steady"], response["model"],
                                                         response["step"])
            count = response["model"].size
            log(f"# step_mismatch_pct: transistor run phase_step ({response['step'] * 1e12:+.1f} ps) less the "
                f"first transistor run, cycle by cycle, against model.parameters.phase_step over {count} cycles")
            log(f"# model inputs: ring gain {fit['gain']:.4f} GHz/V from the ring bench, tuning through "
                f"{run['ratio'] * REFERENCE_HZ / 1e9:.1f} GHz at the settled VCTRL {record['settled']['vctrl']:.5f} V, "
                f"whole-period correction of code {run['strength']} from the ring bench (beta "
                f"{fit['realignment']['beta']:.3f}), detector charge from {response['source'].relative_to(ROOT)}")
            log(f"# model started at the transistor cycles' operating point: pulse {response['position'] * 1e12:.1f} ps "
                f"after the crossing, ring {response['start'] * 1e12:+.1f} ps from the curve's stable point")
            log("# transistor step response (ps): " + " ".join(
                f"{value * 1e12:.2f}" for value in (response["stepped"][:count] - response["steady"][:count])))
            log("# model step response (ps): " + " ".join(f"{value * 1e12:.2f}" for value in response["model"]))
    except (spice.SimulationError, measure.MeasurementError) as error:
        spice.stop_all()
        print(f"loop bench failed: {error}", file=sys.stderr)
        log(f"# whole bench: {cpu_seconds() - start:.0f} s of CPU, {monotonic() - wall:.0f} s of wall time, stopped")
        return 1
    log(f"# band {run['band']}, strength {run['strength']}, N {run['ratio']}")
    log("# transistor phase error (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    log("# transistor charge into the filter per comparison (fC): " + " ".join(f"{value * 1e15:.2f}" for value in charge))
    log("# transistor pulse centre after the ring's crossing (ps): " + " ".join(f"{value * 1e12:.1f}" for value in where))
    log(f"# whole bench: {cpu_seconds() - start:.0f} s of CPU, {monotonic() - wall:.0f} s of wall time "
        f"with {arguments.jobs} job{'s' if arguments.jobs > 1 else ''}")
    if arguments.plot:
        plot(errors, control, arguments.plot)
    return report(figures, errors, record["response"], log)


def report(figures, errors, response, log=print):
    """Print every figure measured and say in one line why any other is missing. The exit status is 1
    only when the phase-step comparison failed for a reason other than a missing fitted model."""
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}", flush=True)
    if figures.get("spur_dbc") is None:
        tail = np.asarray(errors, dtype=float)[-SPUR_CYCLES:]
        log(f"# spur_dbc not read: over the last {SPUR_CYCLES} transistor cycles the phase error strays "
            f"{np.max(np.abs(tail - tail.mean())) * 1e12:.1f} ps from its mean, more than "
            f"{SPUR_TOLERANCE * 1e12:.0f} ps")
    if figures.get("step_mismatch_pct") is None:
        log(f"# step_mismatch_pct not read: {response.get('failure', 'no phase-step run')}")
        if not response.get("missing"):
            print("loop bench failed: no phase-step comparison with the model", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
