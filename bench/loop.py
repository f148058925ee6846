"""Closed loop on transistors: preset, phase step, lock, spur and power at one corner."""

import argparse
import os
import pathlib
import resource
import sys

import numpy as np

from bench import measure, spice

ROOT = spice.ROOT
TOP = ROOT / "design" / "pll_top.spice"
BLOCKS = ["ring_vco", "vco_vi", "rl_pulsegen", "ref_buf", "ring_buf", "presc45", "swallow_cnt", "cml_dff",
          "cml2cmos", "cmos2cml", "level_up", "pfd", "cp", "lpf", "vctrl_mon", "bias", "out_buf"]

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 100e-12
SOURCE_OHMS = 50
SUPPLY_OHMS = 0.2
LOAD_FARADS = 150e-15
STEP_ERROR = 100e-12
SETTLE_WINDOW = 10
SPUR_CYCLES = 16
OPEN_STOP = 34e-9
SAVED = ["ref_pfd", "fb_pfd", "vctrl", "c1", "ph0p", "ph0n", "up", "dn"]


def divider_code(ratio):
    prescaler, swallow = divmod(ratio, 4)
    if not 6 <= prescaler <= 8 or not 24 <= ratio <= 32:
        raise ValueError(f"N = {ratio} is outside 24 to 32")
    return prescaler - 6, swallow


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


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

    delay = settings["delay"]
    high = PERIOD / 2 - EDGE
    if settings["pump_on"] is None:
        pump = "vcpen cp_en 0 0"
    else:
        pump = f"vcpen cp_en 0 PWL(0 0 {settings['pump_on']:.6e} 0 {settings['pump_on'] + 50e-12:.6e} {vdd})"
    saved = " ".join(f"v(x_top.{node})" for node in SAVED)
    lines = [
        "Apprel closed loop",
        spice.header(corner),
        spice.cells(BLOCKS),
        TOP.read_text(),
        "* SUPPLIES THROUGH PACKAGE RESISTANCE",
        f"vvcc vcc_pin 0 {vcc}",
        f"rvcc vcc_pin VCC {SUPPLY_OHMS}",
        f"vvdd vdd_pin 0 {vdd}",
        f"rvdd vdd_pin VDD {SUPPLY_OHMS}",
        "* REFERENCE",
        f"vref ref_src 0 PULSE(0 {vdd} {delay:.6e} {EDGE} {EDGE} {high:.6e} {PERIOD})",
        f"rref ref_src ref_in {SOURCE_OHMS}",
        pump,
        "x_top " + " ".join(nodes) + " pll_top",
        "* SERIALIZER CLOCK INPUT",
        f"cload_p clk_out_p 0 {LOAD_FARADS}",
        f"cload_n clk_out_n 0 {LOAD_FARADS}",
        f".ic v(x_top.vctrl)={settings['vctrl']:.6f} v(x_top.c1)={settings['vctrl']:.6f}",
        f".tran 2p {settings['stop']:.6e} 0 {settings['max_step']:.3e}",
        ".control",
        "set num_threads=1",
        f"save {saved} v(clk_out_p) v(clk_out_n) i(vvcc) i(vvdd) v(ref_in)",
        "run",
        f"wrdata loop.dat {saved} v(clk_out_p) v(clk_out_n) i(vvcc) i(vvdd) v(ref_in)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, settings, folder):
    """Run one loop deck and return its waveforms and the CPU seconds that ngspice took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck(corner, settings), folder, timeout=settings.get("timeout", 5400))
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    names = SAVED + ["clk_out_p", "clk_out_n", "ivcc", "ivdd", "ref_in"]
    return spice.waveforms(pathlib.Path(folder) / "loop.dat", names), seconds


def edges(waves, name, vdd):
    return measure.crossings(waves["time"], waves[name], level=vdd / 2)


def ring_edges(waves):
    return measure.crossings(waves["time"], waves["ph0p"] - waves["ph0n"])


def open_run(corner, settings, folder):
    """Pump off and realignment off: the ring's own frequency and the two detector paths' timing."""
    vdd, _, _ = spice.supplies(corner)
    run = dict(settings, strength=0, pump_on=None, stop=OPEN_STOP, delay=2e-9)
    waves, _ = simulate(corner, run, folder)
    ring = ring_edges(waves)
    ring = ring[ring > 8e-9]
    reference = edges(waves, "ref_pfd", vdd)
    feedback = edges(waves, "fb_pfd", vdd)
    inputs = run["delay"] + EDGE / 2 + PERIOD * np.arange(4)
    later = reference[reference > inputs[1]]
    if later.size == 0 or feedback.size < 2:
        raise spice.SimulationError("no detector edges in the open-loop run")
    path = later[0] - inputs[1]
    return measure.frequency(ring), path, feedback


def close(corner, settings, folder, log):
    """Tune VCTRL on the whole loop with the pump off, then run the phase step with the loop closed."""
    import bench.ring as ring

    target = settings["ratio"] * REFERENCE_HZ
    scratch = pathlib.Path(folder)
    if settings.get("band") is None:
        settings["band"] = ring.choose_band(corner, target / 1e9, scratch / "band")
    if settings.get("vctrl") is None:
        settings["vctrl"] = ring.find_vctrl(corner, settings["band"], target / 1e9, settings["strength"], scratch / "vctrl")
    log(f"# band {settings['band']}, ring-bench vctrl {settings['vctrl']:.4f} V")

    # PRESET FROM THE LOOP'S OWN RING
    slope = None
    for attempt in range(4):
        measured, path, feedback = open_run(corner, settings, scratch / f"open{attempt}")
        error = measured - target
        log(f"# open loop {attempt}: vctrl {settings['vctrl']:.5f} V, ring {measured / 1e9:.5f} GHz")
        if abs(error) / target < 2e-5:
            break
        if slope is None:
            slope = 0.6e9
        else:
            slope = max((measured - last_measured) / (settings["vctrl"] - last_vctrl), 0.05e9)
        last_measured, last_vctrl = measured, settings["vctrl"]
        settings["vctrl"] = last_vctrl - error / slope
    else:
        log("# preset did not reach 20 ppm of the target in four runs")

    # PHASE STEP
    anchor = feedback[feedback > 12e-9][0]
    delay = anchor - STEP_ERROR - path - EDGE / 2 - PERIOD
    while delay < 2e-9:
        delay += PERIOD
    first_detect = delay + EDGE / 2 + path
    closed = dict(settings, delay=delay, pump_on=first_detect + 1e-9,
                  stop=delay + (settings["cycles"] + 1) * PERIOD)
    waves, seconds = simulate(corner, closed, scratch / "closed")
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

    output = measure.crossings(waves["time"], waves["clk_out_p"] - waves["clk_out_n"])
    spur = measure.spur_dbc(output, REFERENCE_HZ, SPUR_CYCLES)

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
        "ring_cycles_min": int(counts.min()),
        "ring_cycles_max": int(counts.max()),
        "cycles": int(errors.size),
    }, errors, control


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
    parser.add_argument("--plot")
    arguments = parser.parse_args()

    folder = pathlib.Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"ratio": arguments.ratio, "strength": arguments.strength, "band": arguments.band,
                "vctrl": arguments.vctrl, "cycles": arguments.cycles, "max_step": 6e-12}

    def log(text):
        print(text, flush=True)

    try:
        waves, seconds, closed = close(arguments.corner, settings, folder, log)
        figures, errors, control = judge(arguments.corner, waves, closed)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    log(f"# closed transistor run: {seconds:.0f} s of CPU for {closed['cycles']} reference cycles")
    log(f"# band {closed['band']}, preset vctrl {closed['vctrl']:.5f} V, strength {closed['strength']}, N {closed['ratio']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot(errors, control, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
