"""Realignment skew at the detector inputs, with the pump off and VCTRL held."""

import argparse
import os
import pathlib
import re
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import measure, ring, spice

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
RAMP = 5e-9
SETTLE = 150e-9
SETTLE_STEP = 1e-9
WARM = 10e-9
WARM_STEP = 4e-12
CLEAR = 0.5e-9            # reference falls in the warm run and clears the replica flop
MAX_STEP = 2e-12
TARGET_AFTER = 0.7e-9     # first ph0 crossing that a pulse may land on, after a restart
EDGES_AFTER = 6           # ring periods simulated after the pulse
SHIFT_COUNT = 3           # edges, from the third period after the pulse, that give the shift

# NULL SEARCH
LATENCY_GUESS = 265e-12   # reference source edge to pulse centre, typical
SHIFT_TOLERANCE = 0.15e-12
SIDE_STEP = 2e-12
LARGEST_STEP = 30e-12
SEARCH_RUNS = 7

# CLOSED CHECK AND FREQUENCY
LAST_CYCLES = 3
FREQUENCY_TOLERANCE = 0.05

# pll_top's wire loads on the nets that this deck keeps (fF)
WIRES = {"ref_in": 30, "ref_p": 15, "ref_n": 15, "rl_p": 15, "rl_n": 15, "ctr_p": 8, "ctr_n": 8, "clr_p": 8,
         "clr_n": 8, "ctrb_p": 8, "ctrb_n": 8, "retclk_p": 8, "retclk_n": 8, "refq_p": 8, "refq_n": 8,
         "fbq_p": 8, "fbq_n": 8, "ref_pfd": 15, "fb_pfd": 15, "ph0p": 8, "ph0n": 8, "ph1p": 8, "ph1n": 8,
         "ph2p": 8, "ph2n": 8, "ph3p": 8, "ph3n": 8, "pscclk_p": 8, "pscclk_n": 8, "outclk_p": 15,
         "outclk_n": 15, "tc_p": 8, "tc_n": 8, "tc": 4, "up": 8, "dn": 8, "pe_big": 4, "isig": 15, "icc": 15}
BIAS = ["ib_vco", "ib_rlp", "ib_ref", "ib_rb0", "ib_rb1", "ib_rb2", "ib_rb3", "ib_dff1", "ib_dff2", "ib_c2c1",
        "ib_c2c2", "ib_m2c1"]
BAND_SWITCH = re.compile(r"^\.ic v\(x_ring\.x[0-3][pn][0-4]\) ")
SAVED = ["ph0p", "ph0n", "ref_pfd", "fb_pfd", "rl_p", "rl_n", "ctr_p", "ctr_n"]

# Realignment's stable point (pulse centre after ph0's rising crossing) and beta, from the ring bench at
# typical, used only to start the search
STABLE_GUESS = {2: 12e-12, 8: 25e-12, 15: 25e-12}
BETA_PER_CODE = 0.025


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


# DECK
def deck(corner, case, run):
    """Reference path, ring and both detector paths of pll_top, VCTRL held, no pump, the PFD as load.

    Every run of a case uses the same devices in the same order, so that a mismatch sample draws the
    same values in each. run: stage (settle, warm or measure), stop, reference and tc sources, start."""
    vdd, vcc, _ = spice.supplies(corner)
    controls = bits(case["band"], 5) + bits(case["strength"], 4) + [0]
    settling = run["stage"] == "settle"
    if settling:
        supplies = [f"vvcc VCC 0 PWL(0 0 {RAMP:.3e} {vcc})", f"vvdd VDD 0 PWL(0 0 {RAMP:.3e} {vdd})"]
    else:
        supplies = [f"vvcc VCC 0 {vcc}", f"vvdd VDD 0 {vdd}"]
    kick = f"PULSE(0 {KICK_AMPS} 0.1n 20p 20p 60p 1)" if run["stage"] == "warm" else "0"
    lines = [
        "Apprel realignment skew",
        spice.header(corner),
        spice.cells(CELLS, case.get("cells")),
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
        "x_pulse ref_p ref_n ib_rlp rl_p rl_n ctr_p ctr_n clr_p clr_n VCC 0 rl_pulsegen",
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
        # stops with a time step too small in cml2cmos at the fast corner.
        lines += [".option method=gear", f".tran 10p {SETTLE:.3e} 0 {SETTLE_STEP:.3e} uic"]
    else:
        lines += [".option method=trap", run["start"],
                  f".tran 1p {run['stop']:.6e} 0 {run.get('max_step', MAX_STEP):.3e}"]
    lines += [".control", "set num_threads=1", "run"]
    if run["stage"] == "measure":
        lines.append("wrdata skew.dat " + " ".join(f"v({name})" for name in SAVED))
    else:
        lines += ["wrdata skew.dat v(ph0p) v(ph0n)", "wrnodev state.ic"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    spice.run(deck(corner, case, run), folder)
    if run["stage"] == "measure":
        return spice.waveforms(pathlib.Path(folder) / "skew.dat", SAVED)
    return spice.waveforms(pathlib.Path(folder) / "skew.dat", ["ph0p", "ph0n"])


def ring_edges(waves):
    return measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])


def rising(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], level=vdd / 2)


def warm_state(corner, case, folder, log):
    """Settle from the supply ramp, then start the ring and let it run; the state at the end of the run."""
    vdd, _, _ = spice.supplies(corner)
    folder = pathlib.Path(folder)
    simulate(corner, case, {"stage": "settle", "reference": f"PWL(0 0 {RAMP:.3e} {vdd})", "tc": "0"},
             folder / "settle")
    start = released((folder / "settle" / "state.ic").read_text())
    falling = f"PWL(0 {vdd} {CLEAR:.6e} {vdd} {CLEAR + EDGE:.6e} 0)"
    waves = simulate(corner, case, {"stage": "warm", "reference": falling, "tc": "0", "start": start,
                                    "stop": WARM, "max_step": WARM_STEP}, folder / "warm")
    edges = ring_edges(waves)
    tail = edges[edges > WARM - 3e-9]
    frequency = measure.frequency(tail)
    error = frequency / (case["ratio"] * REFERENCE_HZ) - 1
    log(f"# {folder.name}: ring at {frequency / 1e9:.5f} GHz over the last 3 ns of the warm run "
        f"({error:+.2%} from N x 100 MHz)")
    if abs(error) > FREQUENCY_TOLERANCE:
        raise spice.SimulationError(f"the ring runs {error:+.2%} from N x 100 MHz in {folder}")
    return (folder / "warm" / "state.ic").read_text()


def free_run(corner, case, state, folder):
    """ph0's rising crossings from the warm state with no reference edge."""
    period = 1 / (case["ratio"] * REFERENCE_HZ)
    stop = TARGET_AFTER + (EDGES_AFTER + 2) * period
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
    data_rise = target - period / 2 - TC_EDGE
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
    return centre - target, shift, skew, centre - rise, paths


# MEASUREMENT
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
    """Where the next pulse should land: a secant step on the two points nearest the zero, or a step
    across the zero when the latest point is close but nothing brackets it yet."""
    position, shift, _ = points[-1]
    slope = beta_guess
    nearest = sorted(points, key=lambda point: abs(point[1]))[:2]
    if len(nearest) == 2:
        (first, first_shift, _), (second, second_shift, _) = nearest
        if second != first and 0.02 < (second_shift - first_shift) / (second - first) < 1.5:
            slope = (second_shift - first_shift) / (second - first)
    if abs(shift) < SHIFT_TOLERANCE:
        return position - np.sign(shift or 1) * SIDE_STEP
    step = float(np.clip(-shift / slope, -LARGEST_STEP, LARGEST_STEP))
    return position + step


def converged(points):
    try:
        null(points)
    except measure.MeasurementError:
        return False
    return min(abs(shift) for _, shift, _ in points) < SHIFT_TOLERANCE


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
def measure_case(corner, case, folder, log, polarity=True, closed=0, threads=1):
    """Skew of one N, code, band and VCTRL: the null search, the capture check and an optional closed run."""
    folder = pathlib.Path(folder)
    before, started = cpu_seconds(), clock.time()
    state = warm_state(corner, case, folder, log)
    free = free_run(corner, case, state, folder / "free")
    period = float(np.median(np.diff(free[free > TARGET_AFTER / 2])))
    target = float(free[free > TARGET_AFTER][0])

    # NULL SEARCH
    points = []
    latency = LATENCY_GUESS
    position = STABLE_GUESS.get(case["strength"], 20e-12)
    beta_guess = max(BETA_PER_CODE * case["strength"], 0.03)
    for index in range(SEARCH_RUNS):
        landed, shift, skew, latency, paths = pulse_run(corner, case, state, free, target, position, latency,
                                                        folder / f"null{index}")
        points.append((landed, shift, skew))
        log(f"# {folder.name}: pulse {landed * 1e12:6.2f} ps after the crossing, shift {shift * 1e12:+6.2f} ps, "
            f"detector {skew * 1e12:+7.2f} ps")
        if converged(points):
            break
        # the first run measures the latency, so a pulse that missed is placed again where it was asked
        if abs(landed - position) < SIDE_STEP:
            position = next_position(points, beta_guess)
    else:
        raise measure.MeasurementError(f"no null within {SEARCH_RUNS} runs in {folder}")
    found = null(points)
    log(f"# {folder.name}: ctr {paths['ctr_after_centre'] * 1e12:+.2f} ps after the pulse centre, ctr to ref_pfd "
        f"{paths['replica'] * 1e12:.2f} ps, sampled crossing to fb_pfd {paths['retimer'] * 1e12:.2f} ps")
    log(f"# {folder.name}: stable point {found['stable'] * 1e12:.2f} ps after the crossing, beta {found['beta']:.3f}, "
        f"skew {found['skew'] * 1e12:+.2f} ps")

    # CAPTURE FROM EITHER POLARITY
    if polarity:
        for side, name in ((-1, "early"), (1, "late")):
            landed, shift, _, _, _ = pulse_run(corner, case, state, free, target, found["stable"] + side * period / 4,
                                            latency, folder / f"start_{name}")
            log(f"# {folder.name}: start a quarter period {name} ({landed * 1e12:.1f} ps), shift {shift * 1e12:+.2f} ps")
            if np.sign(shift) != side:
                raise measure.MeasurementError(f"realignment moves a {name} start away from the stable point")

    result = dict(found, period=period, ratio=case["ratio"], strength=case["strength"])
    if closed:
        result["closed"] = closed_run(corner, case, state, free, target, found, latency, closed, folder / "closed",
                                      log)
    # with parallel jobs the CPU time of this process's children belongs to every case at once
    spent = f"{cpu_seconds() - before:.0f} s of CPU, " if threads == 1 else ""
    log(f"# {folder.name}: {spent}{clock.time() - started:.0f} s wall")
    return result


def closed_run(corner, case, state, free, target, found, latency, cycles, folder, log):
    """Realignment alone over several reference cycles, the reference period matched to the free ring,
    the first pulse on the stable point. Returns the settled detector error with the residual frequency
    error removed through beta."""
    vdd, _, _ = spice.supplies(corner)
    period = 1 / measure.frequency(free[free > TARGET_AFTER / 2])
    reference_period = case["ratio"] * period
    rise = target + found["stable"] - latency
    data_rise = target - period / 2 - TC_EDGE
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


# BAND AND VCTRL
def operating_point(corner, ratio, strength, folder, band=None):
    """Band (nearest the window centre unless given) and VCTRL for N x 100 MHz on the ring testbench."""
    target = ratio * REFERENCE_HZ / 1e9
    folder = pathlib.Path(folder)
    if band is None:
        band = ring.choose_band(corner, target, folder / "band")
    vctrl = ring.find_vctrl(corner, band, target, strength, folder / "vctrl")
    return band, vctrl


def main():
    global MAX_STEP
    parser = argparse.ArgumentParser(description="realignment skew at the detector inputs")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "skew")))
    parser.add_argument("--ratios", default="24,28,32")
    parser.add_argument("--codes", default="2,8,15")
    parser.add_argument("--band", type=int, help="band for every ratio (default: chosen on the ring testbench)")
    parser.add_argument("--sample", default="28,8,13", help="ratio, code and band of a mismatch sample")
    parser.add_argument("--seeded", action="store_true", default=bool(os.environ.get("SIGNOFF_SEED")),
                        help="run as a mismatch sample (set when signoff gives a seed)")
    parser.add_argument("--closed", type=int, default=0, help="reference cycles of a closed check run")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--step", type=float, default=MAX_STEP * 1e12, help="largest time step of the measured runs (ps)")
    arguments = parser.parse_args()
    MAX_STEP = arguments.step * 1e-12

    folder = pathlib.Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.seeded:
        ratio, code, band = (int(value) for value in arguments.sample.split(","))
        ratios, codes, bands = [ratio], [code], {ratio: band}
    else:
        ratios = [int(value) for value in arguments.ratios.split(",")]
        codes = [int(value) for value in arguments.codes.split(",")]
        bands = {ratio: arguments.band for ratio in ratios}

    def log(text):
        print(text, flush=True)

    before, started = cpu_seconds(), clock.time()
    try:
        # The strength code does not move the ring's frequency (2.7826, 2.7825 and 2.7825 GHz at codes 0,
        # 8 and 15 on the ring testbench), so one VCTRL serves every code
        def point(ratio):
            return operating_point(arguments.corner, ratio, 0, folder / f"n{ratio}", bands[ratio])

        def one(case):
            return measure_case(arguments.corner, case, folder / f"n{case['ratio']}_c{case['strength']}", log,
                                polarity=not arguments.seeded, closed=arguments.closed, threads=arguments.jobs)

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            points = list(pool.map(point, ratios))
            cases = []
            for ratio, (band, vctrl) in zip(ratios, points):
                log(f"# N {ratio}: band {band}, VCTRL {vctrl:.5f} V")
                cases += [{"ratio": ratio, "band": band, "vctrl": vctrl, "strength": code} for code in codes]
            log(f"# band and VCTRL: {cpu_seconds() - before:.0f} s of CPU, {clock.time() - started:.0f} s wall")
            results = list(pool.map(one, cases))
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"skew bench failed: {error}", file=sys.stderr)
        return 1

    for result in results:
        line = (f"# N {result['ratio']}, code {result['strength']}: skew {result['skew'] * 1e12:+.2f} ps, "
                f"stable point {result['stable'] * 1e12:.2f} ps, beta {result['beta']:.3f}")
        if "closed" in result:
            line += f", closed run {result['closed'] * 1e12:+.2f} ps"
        log(line)
    log(f"# whole bench: {cpu_seconds() - before:.0f} s of CPU, {clock.time() - started:.0f} s wall")
    print(f"skew_ps = {worst([result['skew'] for result in results]) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
