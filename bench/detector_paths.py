"""Mismatch of the two detector paths alone, from one clock edge and one data edge."""

import argparse
import pathlib
import re
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import measure, skew, spice

ROOT = spice.ROOT
CELLS = ["ring_buf", "cml_dff", "cml2cmos", "pfd"]
PATHS = ("ref", "fb")
STAGES = ("buffer", "flop", "converter")
BIAS_AMPS = 50e-6
MISMATCH = ("mos", "res", "cap", "hbt")  # kinds whose sections have a mismatch twin in the kit

# EDGES
# Ring phase levels near 3.2 GHz at typical (top 16 mV below VCC, 265 mV swing), as on the cml_dff testbench
RING_TOP = 0.016
RING_SWING = 0.265
PERIOD = 312.5e-12
RING_EDGE = 80e-12
RAMP = 0.5e-9
FIRST_CLOCK = 3e-9        # clocks D low into both flops, so that the measured edge is a rising one
MEASURED_CLOCK = FIRST_CLOCK + PERIOD
DATA_LEAD = PERIOD / 2    # D rises half a period ahead of the measured clock edge, as the retimer's does
STOP = MEASURED_CLOCK + 0.7e-9
MAX_STEP = 1e-12

# pll_top's wire loads on the nets that this deck keeps (fF)
WIRES = {"ck_ref_p": 8, "ck_ref_n": 8, "ck_fb_p": 8, "ck_fb_n": 8, "q_ref_p": 8, "q_ref_n": 8, "q_fb_p": 8,
         "q_fb_n": 8, "ref_pfd": 15, "fb_pfd": 15, "up": 8, "dn": 8, "pe_big": 4}
SAVED = ["clk_p", "clk_n", *[f"{net}_{path}_{side}" for path in PATHS for net in ("ck", "q") for side in "pn"],
         "ref_pfd", "fb_pfd"]


def mismatch_header(corner, seed):
    """The corner's model sections with the kit's mismatch sections and a seed, as signoff draws a sample.
    Seed 0 is the corner without mismatch."""
    entry = spice.corner(corner)
    text = spice.corner_header(entry, corner)
    if seed == 0:
        return text
    lines = []
    for line in text.splitlines():
        match = re.match(r"^(\.lib \S+ )(\w+)_(\w+)$", line)
        if match and match.group(2) in MISMATCH:
            line += "_mismatch"
        lines.append(line)
    found = sum(line.endswith("_mismatch") for line in lines)
    if found != 5:
        raise spice.SimulationError(f"expected five mismatch sections in the {corner} header, found {found}")
    return "\n".join(lines + [f".option seed={seed}"]) + "\n"


def ring_edges(vcc):
    """Differential ring phase with a rising edge at FIRST_CLOCK and MEASURED_CLOCK (centre crossings)."""
    high, low = vcc - RING_TOP, vcc - RING_TOP - RING_SWING
    half = RING_EDGE / 2
    rise_first, fall, rise = FIRST_CLOCK, FIRST_CLOCK + PERIOD / 2, MEASURED_CLOCK
    points = [(0, low), (rise_first - half, low), (rise_first + half, high), (fall - half, high), (fall + half, low),
              (rise - half, low), (rise + half, high)]
    positive = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    negative = " ".join(f"{time:.6e} {high + low - level:.4f}" for time, level in points)
    return f"PWL({positive})", f"PWL({negative})"


def deck(corner, seed, cells):
    """ring_buf, cml_dff and cml2cmos of each path from one clock and one data edge, into the pfd."""
    vdd, vcc, _ = spice.supplies(corner)
    clock_p, clock_n = ring_edges(vcc)
    high, low = vcc - RING_TOP, vcc - RING_TOP - RING_SWING
    data = MEASURED_CLOCK - DATA_LEAD
    data_p = f"PWL(0 {low:.4f} {data - RING_EDGE / 2:.6e} {low:.4f} {data + RING_EDGE / 2:.6e} {high:.4f})"
    data_n = f"PWL(0 {high:.4f} {data - RING_EDGE / 2:.6e} {high:.4f} {data + RING_EDGE / 2:.6e} {low:.4f})"
    lines = [
        "Apprel detector paths under mismatch",
        mismatch_header(corner, seed),
        cells,
        ".option rshunt=1e9",
        f"vvcc VCC 0 PWL(0 0 {RAMP:.3e} {vcc})",
        f"vvdd VDD 0 PWL(0 0 {RAMP:.3e} {vdd})",
        "",
        "* ONE CLOCK AND ONE DATA EDGE",
        f"vclk_p clk_p 0 {clock_p}",
        f"vclk_n clk_n 0 {clock_n}",
        f"vd_p d_p 0 {data_p}",
        f"vd_n d_n 0 {data_n}",
        "",
        "* PATHS",
    ]
    for path in PATHS:
        lines += [
            *[f"i_{block}_{path} VCC ib_{block}_{path} PWL(0 0 {RAMP:.3e} {BIAS_AMPS})"
              for block in ("rb", "dff", "c2c")],
            f"x_rb_{path} clk_p clk_n ib_rb_{path} ck_{path}_p ck_{path}_n VCC 0 ring_buf",
            f"x_dff_{path} d_p d_n ck_{path}_p ck_{path}_n VCC VCC ib_dff_{path} q_{path}_p q_{path}_n VCC 0 cml_dff",
            f"x_c2c_{path} q_{path}_p q_{path}_n ib_c2c_{path} {path}_pfd VCC VDD 0 cml2cmos",
        ]
    lines += [
        "x_pfd ref_pfd fb_pfd up dn pe_big VCC VDD 0 pfd",
        "",
        "* LOADS",
        *[f"xw_{net} {net} 0 cparasitic C={farads}f" for net, farads in WIRES.items()],
        "",
        ".option method=trap",
        f".tran 1p {STOP:.6e} 0 {MAX_STEP:.3e} uic",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata paths.dat " + " ".join(f"v({name})" for name in SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delays(waves, vdd):
    """Stage delays of each path from the measured clock crossing: ring_buf, cml_dff, cml2cmos (s)."""
    def differential(name):
        return measure.crossings(waves["time"], waves[f"{name}_p"] - waves[f"{name}_n"], edge="rise")

    start = differential("clk")
    start = start[start > MEASURED_CLOCK - RING_EDGE]
    if start.size != 1:
        raise measure.MeasurementError(f"{start.size} measured clock edges, not one")
    found = {}
    for path in PATHS:
        output = measure.crossings(waves["time"], waves[f"{path}_pfd"], level=vdd / 2, edge="rise")
        stages = skew.chain([differential(f"ck_{path}"), differential(f"q_{path}"), output], start[0])
        for stage, value in zip(STAGES, stages):
            found[f"{path}_{stage}"] = value
    missing = [name for name, value in found.items() if not np.isfinite(value)]
    if missing:
        raise measure.MeasurementError(f"no edge after the measured clock for {', '.join(missing)}")
    return found


def differences(found):
    """Feedback path minus reference path, by stage and in all (s)."""
    result = {stage: found[f"fb_{stage}"] - found[f"ref_{stage}"] for stage in STAGES}
    result["total"] = sum(result[stage] for stage in STAGES)
    return result


def spread(rows):
    """Mean and sample sigma of each difference over the seeds."""
    if len(rows) < 2:
        raise measure.MeasurementError(f"a spread needs two or more seeds, not {len(rows)}")
    names = list(rows[0])
    values = np.array([[row[name] for name in names] for row in rows], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError("a difference is not a number")
    return {name: (float(values[:, index].mean()), float(values[:, index].std(ddof=1)))
            for index, name in enumerate(names)}


def one_seed(corner, seed, cells, folder):
    vdd, _, _ = spice.supplies(corner)
    where = pathlib.Path(folder) / f"seed{seed}"
    spice.run(deck(corner, seed, cells), where)
    waves = spice.waveforms(where / "paths.dat", SAVED)
    return delays(waves, vdd)


def main():
    parser = argparse.ArgumentParser(description="path-only Monte Carlo of the two detector paths")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--first", type=int, default=1, help="first seed (0 runs the corner without mismatch)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--dir", default=str(ROOT / "runs" / "detector_paths"))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir)
    folder.mkdir(parents=True, exist_ok=True)
    cells = spice.cells(CELLS)
    seeds = list(range(arguments.first, arguments.first + arguments.seeds))
    started = clock.time()

    def attempt(seed):
        try:
            return seed, one_seed(arguments.corner, seed, cells, folder), None
        except (spice.SimulationError, measure.MeasurementError) as error:
            return seed, None, error

    rows, failed = [], []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for seed, found, error in pool.map(attempt, seeds):
            if error:
                failed.append(seed)
                print(f"# seed {seed} failed: {error}", flush=True)
                continue
            row = differences(found)
            rows.append(row)
            print(f"# seed {seed}: ref " + " ".join(f"{found['ref_' + stage] * 1e12:.2f}" for stage in STAGES)
                  + " ps, fb " + " ".join(f"{found['fb_' + stage] * 1e12:.2f}" for stage in STAGES)
                  + f" ps, fb minus ref {row['total'] * 1e12:+.2f} ps", flush=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# {len(rows)} of {len(seeds)} seeds at {arguments.corner}, {cpu:.0f} s of CPU, "
          f"{clock.time() - started:.0f} s wall")
    print(f"failed_seeds = {len(failed)}")
    if len(rows) == 1:
        for name, value in rows[0].items():
            print(f"{name}_ps = {value * 1e12:.3f}")
    elif rows:
        for name, (mean, sigma) in spread(rows).items():
            print(f"{name}_mean_ps = {mean * 1e12:.3f}")
            print(f"{name}_sigma_ps = {sigma * 1e12:.3f}")
    return 1 if failed or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
