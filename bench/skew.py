"""Realignment skew at the detector inputs, with the pump off and VCTRL held."""

import argparse
import json
import os
import pathlib
import re
import resource
import sys
import time as clock

import numpy as np

from bench import measure, ring, spice
from model import logic

ROOT = spice.ROOT
CELLS = ["ring_vco", "vco_vi", "level_up", "ring_buf", "ref_buf", "rl_pulsegen", "cml_dff", "cml2cmos", "cmos2cml",
         "pfd"]

REFERENCE_HZ = 100e6
EDGE = 100e-12
TC_EDGE = 50e-12
SOURCE_OHMS = 50
BIAS_AMPS = 50e-6
KICK_AMPS = 0.3e-3

# RUN LENGTHS AND STEPS
RAMPS = (5e-9, 20e-9, 40e-9)  # supply ramps of the settling run, tried in turn
SETTLE = 150e-9
SETTLE_STEP = 1e-9
WARM = 4.5e-9
WARM_STEP = 6e-12
WARM_READ = 2.5e-9        # the warm run's frequency is read over its last 2.5 ns
CLEAR = 0.3e-9            # reference falls in the warm run and clears the replica flop
MAX_STEP = 3e-12
TARGET_AFTER = 0.7e-9     # first ph0 crossing that a pulse may land on, after a restart
EDGES_AFTER = 5.4         # ring periods simulated after the crossing
START_EDGES_AFTER = 3.4   # the same for a quarter-period start, which reads one edge
SHIFT_COUNT = 3           # edges, from the third period after the pulse, that give the shift
DATA_LEAD = 0.75          # ring periods from the CMOS source of the retimer's D to the sampled crossing
SOLVER = ".option noopiter klu gminsteps=20"

# NULL SEARCH
MISSED = 5e-12            # a pulse that lands further from where it was asked is placed again
SHIFT_TOLERANCE = 0.15e-12
SIDE_STEP = 1.5e-12
PAST_NULL = 1e-12         # each secant step aims this far past the predicted null, so two runs bracket it
BRACKET_WIDTH = 4e-12     # a wider bracket gets one more run, because the curve bends at the null
LARGEST_STEP = 30e-12
SEARCH_RUNS = 6

# CLOSED CHECK AND FREQUENCY
LAST_CYCLES = 3
TUNE_TOLERANCE = 0.005     # ring against N x 100 MHz on this deck before the null search
TUNE_RUNS = 4
RELATIVE_GAIN = 0.21       # 1/V, gain over frequency of the ring near 1.25 V, for first steps only

# SECOND CODE FROM THE FIRST CODE'S STATE
CODE_CHANGED = 1e-3        # V, a node whose settled value moves more than this with the strength code
HELD = 0.25                # share of that move within which the warm state must still hold the settled value
CODE_NODES = re.compile(r"^(bit\d+|rs\dh|x_lvl\..+|x_ring\..+)$")  # the code's sources, level_up and the DAC

# pll_top's wire loads on the nets that this deck keeps (fF)
WIRES = {"ref_in": 30, "ref_p": 15, "ref_n": 15, "rl_p": 15, "rl_n": 15, "ctr_p": 8, "ctr_n": 8, "clr_p": 8,
         "clr_n": 8, "ctrb_p": 8, "ctrb_n": 8, "retclk_p": 8, "retclk_n": 8, "refq_p": 8, "refq_n": 8,
         "fbq_p": 8, "fbq_n": 8, "ref_pfd": 15, "fb_pfd": 15, "ph0p": 8, "ph0n": 8, "ph1p": 8, "ph1n": 8,
         "ph2p": 8, "ph2n": 8, "ph3p": 8, "ph3n": 8, "pscclk_p": 8, "pscclk_n": 8, "outclk_p": 15,
         "outclk_n": 15, "tc_p": 8, "tc_n": 8, "tc": 4, "up": 8, "dn": 8, "pe_big": 4, "isig": 15, "icc": 15}
PULSE_NETS = {"ref_p": "ref_p", "ref_n": "ref_n", "ibias": "ib_rlp", "isig": "isig", "icc": "icc",
              **{f"b{bit}": f"b{bit}h" for bit in range(5)}, "rl_p": "rl_p", "rl_n": "rl_n", "ctr_p": "ctr_p",
              "ctr_n": "ctr_n", "clr_p": "clr_p", "clr_n": "clr_n", "VCC": "VCC", "GND": "0"}
BIAS = ["ib_vco", "ib_rlp", "ib_ref", "ib_rb0", "ib_rb1", "ib_rb2", "ib_rb3", "ib_dff1", "ib_dff2", "ib_c2c1",
        "ib_c2c2", "ib_m2c1"]
BAND_SWITCH = re.compile(r"^\.ic v\(x_ring\.x[0-3][pn][0-4]\) ")
SAVED = ["ph0p", "ph0n", "ref_pfd", "fb_pfd", "rl_p", "rl_n", "ctr_p", "ctr_n", "ctrb_p", "ctrb_n", "refq_p", "refq_n",
         "retclk_p", "retclk_n", "fbq_p", "fbq_n"]

# TRIMMED CODES
RATIOS = range(24, 33)
TRIM_FILE = ROOT / "model" / "fitted" / "trim.json"  # the register block's reset values

# Stable point (pulse centre after ph0's rising crossing), beta and the latency from the reference source
# edge to the pulse centre at N = 24 and code 5, and the log of the deck's frequency over the ring
# testbench's estimate, from this bench at each corner. They only start the first case of a corner, and a
# corner not listed starts from typical.
CORNER_STARTS = {
    "tt": {"stable": 25.6e-12, "beta": 0.11, "latency": 310e-12, "offset": 0.001},
    "slow": {"stable": 32.9e-12, "beta": 0.17, "latency": 379e-12, "offset": -0.016},
    "fast": {"stable": 17.8e-12, "beta": 0.07, "latency": 260e-12, "offset": 0.036},
}
STABLE_PER_CODE = 0.3e-12

# VCTRL on this deck, stable point and beta of a sample's case without mismatch, from the full sweep at
# typical. They only start the sample's own search, and a case not listed starts from the corner's start.
SAMPLE_STARTS = {
    (24, 10): {"vctrl": 1.27136, "stable": 28.09e-12, "beta": 0.216},
}


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def log(text):
    print(text, flush=True)


# DECK
def deck(corner, case, run):
    """Reference path, ring and both detector paths of pll_top, VCTRL held, no pump, the PFD as load.

    Every run of a case uses the same devices in the same order, so that a mismatch sample draws the
    same values in each. run: stage (settle, warm or measure), stop, reference and tc sources, start."""
    vdd, vcc, _ = spice.supplies(corner)
    controls = bits(case["band"], 5) + bits(case["strength"], 4) + [0]
    settling = run["stage"] == "settle"
    if settling:
        ramp = run.get("ramp", RAMPS[0])
        supplies = [f"vvcc VCC 0 PWL(0 0 {ramp:.3e} {vcc})", f"vvdd VDD 0 PWL(0 0 {ramp:.3e} {vdd})"]
    else:
        supplies = [f"vvcc VCC 0 {vcc}", f"vvdd VDD 0 {vdd}"]
    kick = f"PULSE(0 {KICK_AMPS} 0.1n 20p 20p 60p 1)" if run["stage"] == "warm" else "0"
    cells = spice.cells(CELLS, case.get("cells"))
    lines = [
        "Apprel realignment skew",
        spice.header(corner),
        cells,
        ".option rshunt=1e9",
        *supplies,
        "",
        "* BIAS LINES",
        *[f"i_{name} VCC {name} {BIAS_AMPS}" for name in BIAS],
        "",
        "* CONTROL BITS",
        *[f"vbit{index} bit{index} 0 {level * vdd}" for index, level in enumerate(controls)],
        "x_lvl " + " ".join(f"bit{index}" for index in range(10))
        + " b0h b1h b2h b3h b4h rs0h rs1h rs2h rs3h spareh VCC VDD 0 level_up",
        "",
        "* REFERENCE PATH",
        f"vref ref_src 0 {run['reference']}",
        f"rref ref_src ref_in {SOURCE_OHMS}",
        "x_ref_buf ref_in ib_ref ref_p ref_n VCC VDD 0 ref_buf",
        instance("x_pulse", "rl_pulsegen", cells, PULSE_NETS),
        "x_rb_rep ctr_p ctr_n ib_rb3 ctrb_p ctrb_n VCC 0 ring_buf",
        "x_dff_rep VCC clr_p ctrb_p ctrb_n clr_p clr_n ib_dff2 refq_p refq_n VCC 0 cml_dff",
        "x_c2c_ref refq_p refq_n ib_c2c2 ref_pfd VCC VDD 0 cml2cmos",
        "",
        "* OSCILLATOR",
        f"vctrl vctrl 0 {case['vctrl']:.6f}",
        "x_vi vctrl ib_vco isig icc VCC 0 vco_vi",
        "x_ring isig icc b0h b1h b2h b3h b4h rl_p rl_n rs0h rs1h rs2h rs3h ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n "
        "VCC 0 ring_vco",
        "x_rb_ret ph0p ph0n ib_rb0 retclk_p retclk_n VCC 0 ring_buf",
        "x_rb_psc ph1p ph1n ib_rb1 pscclk_p pscclk_n VCC 0 ring_buf",
        "x_rb_out ph3p ph3n ib_rb2 outclk_p outclk_n VCC 0 ring_buf",
        f"ikick ph0n 0 {kick}",
        "",
        "* RETIMER",
        # The counter's terminal count is a CMOS pulse that moves the retimer's D half a ring period
        # ahead of the sampled crossing, and the prescaler is left out
        f"vtc tc 0 {run['tc']}",
        "x_m2c_tc tc ib_m2c1 tc_p tc_n VCC VDD 0 cmos2cml",
        "x_dff_ret tc_p tc_n retclk_p retclk_n VCC VCC ib_dff1 fbq_p fbq_n VCC 0 cml_dff",
        "x_c2c_fb fbq_p fbq_n ib_c2c1 fb_pfd VCC VDD 0 cml2cmos",
        "x_pfd ref_pfd fb_pfd up dn pe_big VCC VDD 0 pfd",
        "",
        "* LOADS",
        # prescaler clock and output buffer inputs, as on the ring testbench
        "cpsc_p pscclk_p 0 20f",
        "cpsc_n pscclk_n 0 20f",
        "cout_p outclk_p 0 20f",
        "cout_n outclk_n 0 20f",
        *[f"xw_{net} {net} 0 cparasitic C={farads}f" for net, farads in WIRES.items()],
        "",
    ]
    if settling:
        # ngspice finds no operating point for this deck, and vco_vi's mirror gate (about 4 pF on 25 uA)
        # takes about 50 ns, so the deck settles from a supply ramp in large damped steps. A 1 ns ramp
        # stops with a time step too small in cml2cmos at the fast corner. A tight truncation tolerance
        # (trtol=1) gets the feedback cml2cmos past the same stop in the slower ramps.
        lines += [".option method=gear trtol=1", f".tran 10p {SETTLE:.3e} 0 {SETTLE_STEP:.3e} uic"]
    else:
        # The operating point under .ic takes half of a short run with the default solver and dynamic gmin
        # stepping, and KLU with spice3 gmin stepping reaches the same point in a fifth of the time
        lines += [".option method=trap", run.get("solver", SOLVER), run["start"],
                  f".tran 1p {run['stop']:.6e} 0 {run.get('max_step', MAX_STEP):.3e}"]
    lines += [".control", "set num_threads=1", "run"]
    if run["stage"] == "measure":
        lines.append("wrdata skew.dat " + " ".join(f"v({name})" for name in SAVED))
    else:
        lines += ["wrdata skew.dat v(ph0p) v(ph0n)", "wrnodev state.ic"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def instance(name, cell, cells, nets):
    """Instance line of a cell, its ports joined to nets by name, in the order of its .subckt line."""
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", cells)
    if not found:
        raise spice.SimulationError(f"the netlist has no subcircuit {cell}")
    ports = found.group(1).split()
    missing = [port for port in ports if port not in nets]
    if missing:
        raise spice.SimulationError(f"no net for port {', '.join(missing)} of {cell}")
    return " ".join([name] + [nets[port] for port in ports] + [cell])


def step_up(when, level, edge):
    return f"PWL(0 0 {when:.6e} 0 {when + edge:.6e} {level})"


def one_pulse(when, width, level, edge):
    return f"PWL(0 0 {when:.6e} 0 {when + edge:.6e} {level} {when + width:.6e} {level} {when + width + edge:.6e} 0)"


def train(when, width, period, level, edge):
    return f"PULSE(0 {level} {when:.6e} {edge} {edge} {width - edge:.6e} {period:.6e})"


def released(state):
    """Settled node voltages with the drains of the band switches that are off returned to ground.

    The supply ramp charges those drains through their coupling capacitors and nothing discharges them
    within a run, which lightens the ring's load and speeds it up by about 1.6 %. On silicon they leak
    to ground."""
    lines = []
    for line in state.splitlines():
        if BAND_SWITCH.match(line):
            line = line.split("=")[0] + "= 0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# RUNS
def simulate(corner, case, run, folder):
    """One run; a measured or warm run that fails with KLU is repeated once with the default solver, and
    the failure is logged."""
    try:
        spice.run(deck(corner, case, run), folder)
    except spice.SimulationError as error:
        if run["stage"] == "settle" or "solver" in run:
            raise
        log(f"# retried: {error}; repeated once with the default solver")
        spice.run(deck(corner, case, dict(run, solver="")), folder)
    return spice.waveforms(pathlib.Path(folder) / "skew.dat", SAVED if run["stage"] == "measure" else ["ph0p", "ph0n"])


def ring_edges(waves):
    return measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])


def rising(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], level=vdd / 2)


def settle(corner, case, folder, ramps=RAMPS):
    """Settling run from a supply ramp, with longer ramps after a failure; returns the ramp that passed.

    The feedback cml2cmos (x_c2c_fb, device xqgn) stops some ramps with a time step too small, at the
    slow and fast corners and in some mismatch samples at typical. A slower ramp gets past it. The ring's
    state at the end of the run does not depend on the ramp, but the detector's latch and the pulse
    generator's delay chain can."""
    vdd, _, _ = spice.supplies(corner)
    for index, ramp in enumerate(ramps):
        try:
            simulate(corner, case, {"stage": "settle", "reference": f"PWL(0 0 {ramp:.3e} {vdd})", "tc": "0",
                                    "ramp": ramp}, folder)
            return ramp
        except spice.SimulationError as error:
            failure = error
            if index + 1 < len(ramps):
                log(f"# retried: settling run on a {ramp * 1e9:.0f} ns ramp failed ({error}); repeated on a "
                    f"{ramps[index + 1] * 1e9:.0f} ns ramp")
    raise failure


def ramps_from(ramp):
    """The ramp that passed for another code, then only the longer ones."""
    return (ramp,) + tuple(longer for longer in RAMPS if longer > ramp)


def warm_run(corner, case, folder):
    """Settle from the supply ramp, start the ring and let it run; the ring's frequency at the end.

    The reference path stays idle after the clear, because ctr to ref_pfd depends on how long ago the
    path last switched (about 1 ps between 4 and 10 ns, through its devices' self-heating)."""
    vdd, _, _ = spice.supplies(corner)
    folder = pathlib.Path(folder)
    case["ramp"] = settle(corner, case, folder / "settle")
    start = released((folder / "settle" / "state.ic").read_text())
    falling = f"PWL(0 {vdd} {CLEAR:.6e} {vdd} {CLEAR + EDGE:.6e} 0)"
    waves = simulate(corner, case, {"stage": "warm", "reference": falling, "tc": "0", "start": start,
                                    "stop": WARM, "max_step": WARM_STEP}, folder / "warm")
    edges = ring_edges(waves)
    return measure.frequency(edges[edges > WARM - WARM_READ])


def next_vctrl(points, target, gain):
    """VCTRL for the next warm run: a secant step on the two latest (vctrl, Hz) points, or a step on the
    guessed gain (Hz/V) while there is one point or the measured gain is not positive."""
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 1 or not np.all(np.isfinite(rows)):
        raise measure.MeasurementError("need one or more finite (vctrl, frequency) points")
    if not target > 0 or not gain > 0:
        raise measure.MeasurementError("target frequency and gain must be positive")
    vctrl, frequency = rows[-1]
    slope = gain
    if rows.shape[0] > 1:
        (first, first_frequency), (second, second_frequency) = rows[-2], rows[-1]
        if second != first and (second_frequency - first_frequency) / (second - first) > 0.1 * gain:
            slope = (second_frequency - first_frequency) / (second - first)
    return float(np.clip(vctrl + (target - frequency) / slope, 0.8, 1.7))


def warm_state(corner, case, folder, log):
    """Warm state of the ring with VCTRL set on this deck for N x 100 MHz.

    VCTRL is tuned here by secant steps on the deck's own warm runs, so a mismatch sample finds its own
    operating point and takes nothing from a deck that draws mismatch in another order. case["vctrl"]
    is the start and is updated in place, and case["frequency"] and case["warm"] (the folder of the
    runs that gave the state) are set."""
    folder = pathlib.Path(folder)
    target = case["ratio"] * REFERENCE_HZ
    points = []
    for index in range(TUNE_RUNS):
        where = folder if index == 0 else folder / f"tune{index}"
        frequency = warm_run(corner, case, where)
        error = frequency / target - 1
        points.append((case["vctrl"], frequency))
        log(f"# {folder.name}: VCTRL {case['vctrl']:.5f} V, ring at {frequency / 1e9:.5f} GHz at the end of the warm "
            f"run ({error:+.2%} from N x 100 MHz)")
        if abs(error) < TUNE_TOLERANCE:
            case["frequency"], case["warm"] = frequency, where
            return (where / "warm" / "state.ic").read_text()
        case["vctrl"] = next_vctrl(points, target, RELATIVE_GAIN * target)
    raise spice.SimulationError(f"the ring stays {error:+.2%} from N x 100 MHz after {len(points)} warm runs "
                                f"in {folder}")


def ic_values(state):
    """Node voltages of a wrnodev file, by node."""
    found = {}
    for line in state.splitlines():
        match = re.match(r"^\.ic v\((\S+)\)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise spice.SimulationError("state file holds no node voltages")
    return found


def recoded(state, settled, settled_other):
    """A warm state for another strength code: every node whose settled value moves with the code
    (level_up's outputs and the realignment DAC) takes the other code's settled value.

    settled and settled_other are the settling runs' states at the two codes, from the same ramp where
    it passes. Only CODE_NODES are taken, because the replica flop and the detector can power up either
    way in a settling run, and only where the warm state still holds the settled value, which leaves out
    the band switch drains. The ring does not oscillate in the settling run, and a ring phase that moved
    would mean it did."""
    values, other, warm = ic_values(settled), ic_values(settled_other), ic_values(state)
    if values.keys() != other.keys() or values.keys() != warm.keys():
        raise spice.SimulationError("the settled and warm states hold different nodes")
    changed = [node for node in values if abs(other[node] - values[node]) > CODE_CHANGED]
    ring_nodes = [node for node in changed if re.match(r"^(ph\d[pn]|isig|icc|vctrl)$", node)]
    if ring_nodes:
        raise spice.SimulationError(f"the strength code moves ring nodes {', '.join(sorted(ring_nodes)[:4])}")
    moved = {node: other[node] for node in changed if CODE_NODES.match(node)
             and abs(warm[node] - values[node]) < HELD * abs(other[node] - values[node])}
    lines = []
    for line in state.splitlines():
        match = re.match(r"^\.ic v\((\S+)\)", line)
        if match and match.group(1) in moved:
            line = f".ic v({match.group(1)}) = {moved[match.group(1)]:.9g}"
        lines.append(line)
    return "\n".join(lines) + "\n", sorted(moved)


def free_run(corner, case, state, folder):
    """ph0's rising crossings from the warm state with no reference edge."""
    period = 1 / (case["ratio"] * REFERENCE_HZ)
    stop = TARGET_AFTER + (EDGES_AFTER + 1.2) * period
    waves = simulate(corner, case, {"stage": "measure", "reference": "0", "tc": "0", "start": state, "stop": stop},
                     folder)
    return ring_edges(waves)


def pulse_run(corner, case, state, free, target, position, latency, folder):
    """One reference edge placed so that its pulse centre lands position after the crossing target.

    Returns the measured position, the shift of the ring's later edges against the free run (positive:
    later), the skew at the detector inputs, the reference-to-centre latency and the path delays (ctr
    against the pulse centre, ctr to ref_pfd, the sampled crossing to fb_pfd)."""
    vdd, _, _ = spice.supplies(corner)
    period = np.median(np.diff(free))
    rise = target + position - latency
    data_rise = target - DATA_LEAD * period - TC_EDGE
    run = {"stage": "measure", "reference": step_up(rise, vdd, EDGE),
           "tc": one_pulse(data_rise, 2 * period, vdd, TC_EDGE), "start": state,
           "stop": target + EDGES_AFTER * period}
    waves = simulate(corner, case, run, folder)
    centre = ring.pulse_centre(waves["time"], waves["rl_p"], waves["rl_n"], after=rise)
    edges = ring_edges(waves)
    shift = ring.edge_shift(free, edges, target + 2.5 * period, count=SHIFT_COUNT)
    reference = rising(waves, "ref_pfd", vdd)
    feedback = rising(waves, "fb_pfd", vdd)
    skew = detector_skew(reference[reference > rise], feedback[feedback > data_rise])
    ctr = measure.crossings(waves["time"], waves["ctr_p"] - waves["ctr_n"])
    ctr = ctr[ctr > rise]
    paths = {"ctr_after_centre": ctr[0] - centre if ctr.size else float("nan"),
             "replica": reference[reference > rise][0] - ctr[0] if ctr.size else float("nan"),
             "retimer": feedback[feedback > data_rise][0] - target}
    paths.update(stage_delays(waves, vdd, ctr[0] if ctr.size else float("nan"), target))
    return centre - target, shift, skew, centre - rise, paths


def start_run(corner, case, state, free, target, position, latency, folder):
    """A pulse a quarter period off the stable point, without the retimer's data; returns the position
    and the shift of the third edge after the crossing."""
    vdd, _, _ = spice.supplies(corner)
    period = np.median(np.diff(free))
    rise = target + position - latency
    run = {"stage": "measure", "reference": step_up(rise, vdd, EDGE), "tc": "0", "start": state,
           "stop": target + START_EDGES_AFTER * period}
    waves = simulate(corner, case, run, folder)
    centre = ring.pulse_centre(waves["time"], waves["rl_p"], waves["rl_n"], after=rise)
    return centre - target, ring.edge_shift(free, ring_edges(waves), target + 2.5 * period, count=1)


# MEASUREMENT
def chain(times, start):
    """Delays along a chain of stages: each stage's first crossing after the one before it.

    times: crossing times of each stage in order, start: the crossing that enters the chain."""
    delays, last = [], start
    for crossings in times:
        crossings = np.asarray(crossings, dtype=float)
        later = crossings[crossings > last] if np.isfinite(last) else np.array([])
        if later.size == 0:
            delays.append(float("nan"))
            last = float("nan")
            continue
        delays.append(float(later[0] - last))
        last = later[0]
    return delays


def stage_delays(waves, vdd, ctr, target):
    """ring_buf, cml_dff and cml2cmos delays of the replica path (from ctr) and the retimer path (from
    the sampled crossing), for the spread of mismatch samples."""
    def differential(name):
        return measure.crossings(waves["time"], waves[f"{name}_p"] - waves[f"{name}_n"], edge="rise")

    replica = chain([differential("ctrb"), differential("refq"), rising(waves, "ref_pfd", vdd)], ctr)
    retimer = chain([differential("retclk"), differential("fbq"), rising(waves, "fb_pfd", vdd)], target)
    names = ("buffer", "flop", "converter")
    return {**{f"replica_{name}": value for name, value in zip(names, replica)},
            **{f"retimer_{name}": value for name, value in zip(names, retimer)}}


def detector_skew(reference, feedback):
    """Feedback edge minus reference edge at the detector inputs, from exactly one edge of each."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size != 1 or feedback.size != 1:
        raise measure.MeasurementError(f"{reference.size} reference and {feedback.size} feedback edges at the "
                                       "detector, not one of each")
    if not (np.isfinite(reference[0]) and np.isfinite(feedback[0])):
        raise measure.MeasurementError("detector edge time is not a number")
    return float(feedback[0] - reference[0])


def null(points):
    """Stable point and the skew there, interpolated between the two positions that bracket it.

    points: (position, shift, skew) with shift positive when the ring's edges move later. Realignment's
    stable point is where the shift rises through zero as the pulse lands later on the ring."""
    rows = np.asarray(points, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 2:
        raise measure.MeasurementError("need two or more (position, shift, skew) points")
    if not np.all(np.isfinite(rows)):
        raise measure.MeasurementError("a null point holds a value that is not a number")
    rows = rows[np.argsort(rows[:, 0])]
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise measure.MeasurementError("positions repeat")
    brackets = [index for index in range(len(rows) - 1) if rows[index, 1] < 0 <= rows[index + 1, 1]]
    if not brackets:
        raise measure.MeasurementError("no pair of positions brackets the stable point")
    index = min(brackets, key=lambda index: rows[index + 1, 0] - rows[index, 0])
    (left, left_shift, left_skew), (right, right_shift, right_skew) = rows[index], rows[index + 1]
    share = -left_shift / (right_shift - left_shift)
    return {
        "stable": float(left + share * (right - left)),
        "skew": float(left_skew + share * (right_skew - left_skew)),
        "beta": float((right_shift - left_shift) / (right - left)),
    }


def next_position(points, beta_guess):
    """Where the next pulse should land: a secant step on the two points nearest the zero that aims
    PAST_NULL beyond it, or a step across the zero when the latest point is close to it."""
    position, shift, _ = points[-1]
    slope = beta_guess
    nearest = sorted(points, key=lambda point: abs(point[1]))[:2]
    if len(nearest) == 2:
        (first, first_shift, _), (second, second_shift, _) = nearest
        if second != first and 0.02 < (second_shift - first_shift) / (second - first) < 1.5:
            slope = (second_shift - first_shift) / (second - first)
        position, shift = nearest[0][:2]
    if abs(shift) < SHIFT_TOLERANCE:
        return position - np.sign(shift or 1) * SIDE_STEP
    step = -shift / slope
    step = float(np.clip(step + np.sign(step) * PAST_NULL, -LARGEST_STEP, LARGEST_STEP))
    return position + step


def converged(points):
    """A pair of positions brackets the stable point, and they lie no more than BRACKET_WIDTH apart or
    one of them lies within SHIFT_TOLERANCE of it."""
    try:
        null(points)
    except measure.MeasurementError:
        return False
    rows = sorted(points)
    return any(left[1] < 0 <= right[1] and (right[0] - left[0] <= BRACKET_WIDTH
                                            or min(-left[1], right[1]) < SHIFT_TOLERANCE)
               for left, right in zip(rows, rows[1:]))


def trim_codes(coefficients, bands, ratios=RATIOS):
    """Every code that the trim law gives over the ratios and the bands from the lowest to the highest
    given, in order. The law is linear in band and N, so the bands found at the two ends of N bound it."""
    bands = [int(band) for band in bands]
    if not bands or not all(0 <= band < 32 for band in bands):
        raise measure.MeasurementError("the trim's codes need one or more bands from 0 to 31")
    return sorted({logic.trim_code(coefficients, band, ratio) for ratio in ratios
                   for band in range(min(bands), max(bands) + 1)})


def trim_law(path):
    """(a, b, c) of the trim law from the model's fitted coefficients."""
    path = pathlib.Path(path)
    try:
        found = json.loads(path.read_text())
        coefficients = tuple(float(found[key]) for key in "abc")
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise measure.MeasurementError(f"no trim law in {path}: {error}") from None
    if not all(np.isfinite(coefficients)):
        raise measure.MeasurementError(f"trim law in {path} holds a value that is not a number")
    return coefficients


def swept_codes(request, coefficients, bands):
    """Codes to sweep: the two ends of the trim's codes (trim), every one of them (trim-all), or a list."""
    if request in ("trim", "trim-all"):
        codes = trim_codes(coefficients, bands)
        return codes if request == "trim-all" else sorted({codes[0], codes[-1]})
    try:
        codes = [int(value) for value in request.split(",")]
    except ValueError:
        raise measure.MeasurementError(f"codes {request!r} are neither trim, trim-all nor a list") from None
    if not codes or not all(0 <= code < 16 for code in codes):
        raise measure.MeasurementError(f"codes {request!r} lie outside 0 to 15")
    return codes


def worst_case(results):
    """The result whose skew has the largest magnitude."""
    value = worst([result["skew"] for result in results])
    return next(result for result in results if result["skew"] == value)


def figures(results, seeded):
    """(name, value) of every printed figure: the worst skew, and for a sample the parts of its skew.
    Times are in seconds and VCTRL in volts."""
    found = worst_case(results)
    printed = [("skew_ps", found["skew"])]
    if not seeded:
        return printed
    if len(results) != 1:
        raise measure.MeasurementError(f"a sample measures one case, not {len(results)}")
    paths = found["paths"]
    printed += [("stable_ps", found["stable"]), ("ctr_lead_ps", -paths["ctr_after_centre"]),
                ("replica_ps", paths["replica"]), ("retimer_ps", paths["retimer"])]
    printed += [(f"{path}_{stage}_ps", paths[f"{path}_{stage}"]) for path in ("replica", "retimer")
                for stage in ("buffer", "flop", "converter")]
    missing = [name for name, value in printed if not np.isfinite(value)]
    if missing:
        raise measure.MeasurementError(f"the sample gives no {', '.join(missing)}")
    return printed + [("vctrl_v", found["vctrl"])]


def worst(values):
    """The value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("worst case needs one or more finite values")
    return float(values[np.argmax(np.abs(values))])


def settled_skew(errors, cycles=LAST_CYCLES, tolerance=1e-12):
    """Mean detector error over the last cycles of a closed run, which must agree within tolerance."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError(f"need {cycles} finite detector errors")
    tail = errors[-cycles:]
    if tail.max() - tail.min() > tolerance:
        raise measure.MeasurementError(f"detector error still moves {(tail.max() - tail.min()) * 1e12:.2f} ps "
                                       f"over the last {cycles} cycles")
    return float(tail.mean())


# ONE CASE
def guess(results, ratio, strength, period, first):
    """First pulse position and beta of a case, from the cases measured before it at this corner, or for
    the first case from first (N = 24, code 5).

    The stable point scales with the ring period between ratios and moves by STABLE_PER_CODE a code, and
    beta scales with the ring frequency and, for the first case, with the code."""
    nominal = 1 / (24 * REFERENCE_HZ)
    same_ratio = [result for result in results if result["ratio"] == ratio]
    same_code = [result for result in results if result["strength"] == strength]
    if same_ratio:
        known = same_ratio[-1]
        stable = known["stable"] + STABLE_PER_CODE * (strength - known["strength"])
    elif results:
        known = results[-1]
        stable = (known["stable"] + STABLE_PER_CODE * (strength - known["strength"])) * period / known["period"]
    else:
        stable = (first["stable"] + STABLE_PER_CODE * (strength - 5)) * period / nominal
    if same_code:
        beta = same_code[-1]["beta"] * same_code[-1]["period"] / period
    else:
        beta = first["beta"] * max(strength, 1) / 5 * nominal / period
    return stable, beta


def measure_case(corner, case, state, folder, log, start, polarity=True, closed=0):
    """Skew of one N, code, band and VCTRL from a warm state: the free run, the null search, the capture
    check and an optional closed run. start: first position and beta guess."""
    folder = pathlib.Path(folder)
    before, started = cpu_seconds(), clock.time()
    free = free_run(corner, case, state, folder / "free")
    period = float(np.median(np.diff(free[free > TARGET_AFTER / 2])))
    target = float(free[free > TARGET_AFTER][0])

    # NULL SEARCH
    points = []
    latency = case["latency"]
    position, beta_guess = start
    for index in range(SEARCH_RUNS):
        landed, shift, skew, latency, paths = pulse_run(corner, case, state, free, target, position, latency,
                                                        folder / f"null{index}")
        points.append((landed, shift, skew))
        log(f"# {folder.name}: pulse {landed * 1e12:6.2f} ps after the crossing, shift {shift * 1e12:+6.2f} ps, "
            f"detector {skew * 1e12:+7.2f} ps")
        if converged(points):
            break
        # a pulse that missed is placed again where it was asked, with the latency it has just shown
        if abs(landed - position) < MISSED:
            position = next_position(points, beta_guess)
    else:
        raise measure.MeasurementError(f"no null within {SEARCH_RUNS} runs in {folder}")
    found = null(points)
    log(f"# {folder.name}: ctr {paths['ctr_after_centre'] * 1e12:+.2f} ps after the pulse centre, ctr to ref_pfd "
        f"{paths['replica'] * 1e12:.2f} ps, sampled crossing to fb_pfd {paths['retimer'] * 1e12:.2f} ps")
    log(f"# {folder.name}: stable point {found['stable'] * 1e12:.2f} ps after the crossing, beta {found['beta']:.3f}, "
        f"skew {found['skew'] * 1e12:+.2f} ps, reference edge to pulse centre {latency * 1e12:.1f} ps")

    # CAPTURE FROM EITHER POLARITY
    if polarity:
        for side, name in ((-1, "early"), (1, "late")):
            landed, shift = start_run(corner, case, state, free, target, found["stable"] + side * period / 4, latency,
                                      folder / f"start_{name}")
            log(f"# {folder.name}: start a quarter period {name} ({landed * 1e12:.1f} ps), shift {shift * 1e12:+.2f} ps")
            if np.sign(shift) != side:
                raise measure.MeasurementError(f"realignment moves a {name} start away from the stable point")

    result = dict(found, period=period, ratio=case["ratio"], strength=case["strength"], band=case["band"],
                  vctrl=case["vctrl"], paths=paths, runs=len(points), latency=latency)
    if closed:
        result["closed"] = closed_run(corner, case, state, free, target, found, latency, closed, folder / "closed",
                                      log)
    log(f"# {folder.name}: {cpu_seconds() - before:.0f} s of CPU, {clock.time() - started:.0f} s wall")
    return result


def measure_ratio(corner, point, codes, folder, log, results, first_start, polarity=True, closed=0, start=None):
    """Every code at one N from one warm state: the first code's own, and for the others the same state
    with the nodes that the code moves taken from a settling run at that code. first_start is the
    corner's entry of CORNER_STARTS, and start (position, beta) replaces the guess."""
    folder = pathlib.Path(folder)
    before, started = cpu_seconds(), clock.time()
    first = dict(point, strength=codes[0])
    state = warm_state(corner, first, folder / f"n{point['ratio']}_c{codes[0]}", log)
    log(f"# n{point['ratio']}: warm state {cpu_seconds() - before:.0f} s of CPU, {clock.time() - started:.0f} s wall")
    period = 1 / first["frequency"]
    found = []
    for code in codes:
        case = dict(first, strength=code)
        where = folder / f"n{point['ratio']}_c{code}"
        if code != codes[0]:
            ramp = settle(corner, case, where / "settle", ramps_from(first["ramp"]))
            if ramp != first["ramp"]:
                log(f"# {where.name}: settled on a {ramp * 1e9:.0f} ns ramp, code {codes[0]} on "
                    f"{first['ramp'] * 1e9:.0f} ns")
            settled = (first["warm"] / "settle" / "state.ic").read_text()
            state_here, moved = recoded(state, settled, (where / "settle" / "state.ic").read_text())
            log(f"# {where.name}: warm state of code {codes[0]} with {len(moved)} nodes settled at code {code}")
        else:
            state_here = state
        guessed = start or guess(results + found, point["ratio"], code, period, first_start)
        case["latency"] = (results + found)[-1]["latency"] if results + found else first_start["latency"]
        found.append(measure_case(corner, case, state_here, where, log, guessed, polarity, closed))
    return found, first


# BAND AND VCTRL
def start_point(corner, ratio, folder, centre, offset=0.0):
    """Band whose VCTRL for N x 100 MHz lies nearest the window centre on the ring testbench, and a VCTRL
    to start the deck's own search.

    centre caches each band's frequency at 1.25 V. The bands are bisected on it, and the nearer of the
    two that bracket the target is taken on a relative gain of RELATIVE_GAIN. offset is the log of the
    deck's frequency over this estimate, from the corner's start or a ratio already tuned at this corner."""
    target = ratio * REFERENCE_HZ / 1e9
    folder = pathlib.Path(folder)

    def at_centre(band):
        if band not in centre:
            centre[band] = ring.tuning_point(corner, band, ring.CENTRE, folder / f"band{band}")
        return centre[band]

    low, high = ring.bracket_bands(at_centre, target)
    band = min((low, high), key=lambda band: abs(np.log(target / at_centre(band))))
    if not 0.75 < at_centre(band) / target < 1.25:
        raise spice.SimulationError(f"no band reaches {target} GHz")
    vctrl = ring.CENTRE + (np.log(target / at_centre(band)) - offset) / RELATIVE_GAIN
    return band, float(np.clip(vctrl, 0.8, 1.7)), at_centre(band)


def closed_run(corner, case, state, free, target, found, latency, cycles, folder, log):
    """Realignment alone over several reference cycles, the reference period matched to the free ring,
    the first pulse on the stable point. Returns the settled detector error with the residual frequency
    error removed through beta."""
    vdd, _, _ = spice.supplies(corner)
    period = 1 / measure.frequency(free[free > TARGET_AFTER / 2])
    reference_period = case["ratio"] * period
    rise = target + found["stable"] - latency
    data_rise = target - DATA_LEAD * period - TC_EDGE
    run = {"stage": "measure", "reference": train(rise, reference_period / 2, reference_period, vdd, EDGE),
           "tc": train(data_rise, 2 * period, reference_period, vdd, TC_EDGE), "start": state,
           "stop": rise + (cycles + 0.3) * reference_period}
    before = cpu_seconds()
    waves = simulate(corner, case, run, folder)
    reference = rising(waves, "ref_pfd", vdd)
    feedback = rising(waves, "fb_pfd", vdd)
    errors = measure.phase_errors(reference[reference > rise], feedback[feedback > data_rise], reference_period)

    # Ring period between pulses, from 2 ns after each pulse to 0.5 ns before the next
    edges = ring_edges(waves)
    drift = []
    for start in rise + np.arange(cycles) * reference_period:
        between = edges[(edges > start + 2e-9) & (edges < start + reference_period - 0.5e-9)]
        drift.append(case["ratio"] / measure.frequency(between) - reference_period)
    correction = float(np.mean(drift[-LAST_CYCLES:]) / found["beta"])
    log(f"# {folder.name}: detector error by cycle (ps): " + " ".join(f"{value * 1e12:+.2f}" for value in errors))
    log(f"# {folder.name}: ring minus reference per cycle (ps): " + " ".join(f"{value * 1e12:+.3f}" for value in drift))
    settled = settled_skew(errors)
    log(f"# {folder.name}: settled {settled * 1e12:+.2f} ps, less {correction * 1e12:+.2f} ps for the frequency "
        f"error, {cpu_seconds() - before:.0f} s of CPU")
    return settled - correction


def main():
    global MAX_STEP, WARM
    parser = argparse.ArgumentParser(description="realignment skew at the detector inputs")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "skew")))
    parser.add_argument("--ratios", default="24,32")
    parser.add_argument("--codes", default="trim",
                        help="trim (the two ends of the codes that the trim law gives over N = 24 to 32 and the "
                             "bands found), trim-all (every one of them) or a list")
    parser.add_argument("--band", type=int, help="band for every ratio (default: chosen on the ring testbench)")
    parser.add_argument("--sample", default="24,10,18", help="ratio, code and band of a mismatch sample")
    parser.add_argument("--trim", default=str(TRIM_FILE), help="trim law's coefficients")
    parser.add_argument("--seeded", action="store_true", default=bool(os.environ.get("SIGNOFF_SEED")),
                        help="run as a mismatch sample (set when signoff gives a seed)")
    parser.add_argument("--closed", type=int, default=0, help="reference cycles of a closed check run")
    parser.add_argument("--step", type=float, default=MAX_STEP * 1e12, help="largest time step of the measured runs (ps)")
    parser.add_argument("--warm", type=float, default=WARM * 1e9,
                        help="length of the warm run (ns); a closed check needs about 10, where the ring has stopped drifting")
    arguments = parser.parse_args()
    MAX_STEP = arguments.step * 1e-12
    WARM = arguments.warm * 1e-9

    folder = pathlib.Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)

    before, started = cpu_seconds(), clock.time()
    results = []
    try:
        if arguments.seeded:
            ratio, code, band = (int(value) for value in arguments.sample.split(","))
            known = SAMPLE_STARTS.get((ratio, code))
            if known:
                point = {"ratio": ratio, "band": band, "vctrl": known["vctrl"]}
                start = (known["stable"], known["beta"])
            else:
                _, vctrl, _ = start_point(arguments.corner, ratio, folder / f"n{ratio}", {})
                point = {"ratio": ratio, "band": band, "vctrl": vctrl}
                start = guess([], ratio, code, 1 / (ratio * REFERENCE_HZ), CORNER_STARTS["tt"])
            log(f"# sample: N {ratio}, code {code}, band {band}, VCTRL {point['vctrl']:.5f} V to start")
            results, _ = measure_ratio(arguments.corner, point, [code], folder, log, [], CORNER_STARTS["tt"],
                                       polarity=False, closed=arguments.closed, start=start)
        else:
            ratios = [int(value) for value in arguments.ratios.split(",")]
            starts = CORNER_STARTS.get(arguments.corner, CORNER_STARTS["tt"])
            centre, offset = {}, starts["offset"]

            # BANDS AND CODES
            bands = {}
            for ratio in ratios:
                spent = cpu_seconds()
                band, _, ghz = start_point(arguments.corner, ratio, folder / f"n{ratio}", centre)
                bands[ratio] = band if arguments.band is None else arguments.band
                log(f"# N {ratio}: band {bands[ratio]} ({ghz:.4f} GHz at {ring.CENTRE} V on the ring testbench), "
                    f"{cpu_seconds() - spent:.0f} s of CPU")
            coefficients = trim_law(arguments.trim)
            codes = swept_codes(arguments.codes, coefficients, list(bands.values()))
            trimmed = trim_codes(coefficients, list(bands.values()))
            log(f"# trim law a = {coefficients[0]:g}, b = {coefficients[1]:g}, c = {coefficients[2]:g} gives codes "
                f"{trimmed[0]} to {trimmed[-1]} over N = {RATIOS[0]} to {RATIOS[-1]} and bands "
                f"{min(bands.values())} to {max(bands.values())}; sweeping codes {', '.join(map(str, codes))}")

            for ratio in ratios:
                _, vctrl, ghz = start_point(arguments.corner, ratio, folder / f"n{ratio}", centre, offset)
                log(f"# N {ratio}: VCTRL {vctrl:.5f} V to start")
                found, first = measure_ratio(arguments.corner, {"ratio": ratio, "band": bands[ratio], "vctrl": vctrl},
                                             codes, folder, log, results, starts, closed=arguments.closed)
                results += found
                estimate = ghz * 1e9 * np.exp(RELATIVE_GAIN * (first["vctrl"] - ring.CENTRE))
                offset = float(np.log(first["frequency"] / estimate))
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"skew bench failed: {error}", file=sys.stderr)
        return 1

    for result in results:
        line = (f"# N {result['ratio']}, band {result['band']}, code {result['strength']}: "
                f"skew {result['skew'] * 1e12:+.2f} ps, stable point {result['stable'] * 1e12:.2f} ps, "
                f"beta {result['beta']:.3f}, VCTRL {result['vctrl']:.5f} V, {result['runs']} null runs")
        if "closed" in result:
            line += f", closed run {result['closed'] * 1e12:+.2f} ps"
        log(line)
    log(f"# whole bench: {cpu_seconds() - before:.0f} s of CPU, {clock.time() - started:.0f} s wall")
    try:
        printed = figures(results, arguments.seeded)
    except measure.MeasurementError as error:
        print(f"skew bench failed: {error}", file=sys.stderr)
        return 1
    found = worst_case(results)
    log(f"# worst case: N {found['ratio']}, band {found['band']}, code {found['strength']}, "
        f"{found['skew'] * 1e12:+.2f} ps")
    for name, value in printed:
        print(f"{name} = {value:.5f}" if name == "vctrl_v" else f"{name} = {value * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
