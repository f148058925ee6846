import argparse
import json
import os
import pathlib
import sys
import time

import numpy as np

from bench import measure, ring, spice
from model import blocks, logic, loop
from model.bench import Jobs, Steps, cpu_seconds, log, pe_big_window, reset_trim, step_store
from model.parameters import Parameters
from model.store import StoreError

N_VALUES = tuple(range(24, 33))
# the tables reach the loss limits, so no ramp extrapolates while the loop holds lock
RAMP_VCTRL = (logic.VCTRL_LIMITS[0], 0.85, 1.05, 1.25, 1.45, 1.65, logic.VCTRL_LIMITS[1])
POWER_VCTRL = (RAMP_VCTRL[0], ring.CENTRE, RAMP_VCTRL[-1])
STEPS_PER_CYCLE = 50
CURVE_N = 28
EDGE_GRID = 0.001


# TUNING TABLES
def table_jobs(own, temperatures, points=RAMP_VCTRL):
    """(band, vctrl, temp, fitted) of every tuning point. The weights come from the corner's own
    temperature, bands 0 and 31 and band 12 fix each table, and one or two bands stay out as checks."""
    jobs = []
    for temp in temperatures:
        fit = [(band, point) for band in (0, 31) for point in points]
        fit += [(ring.POWER_BAND, point) for point in POWER_VCTRL]
        checks = list(ring.TEMPERATURE_CHECKS[:1])
        if temp == own:
            fit += [(band, ring.CENTRE) for band in ring.FIT_BANDS]
            checks = list(ring.TEMPERATURE_CHECKS)
        jobs += [(band, point, temp, True) for band, point in fit]
        jobs += [(band, point, temp, False) for band, point in checks]
    return jobs


def fit_tables(measured, own, points=RAMP_VCTRL):
    """Band tables (GHz, [band, point]) by temperature and the worst check error (%) at each, from
    measured (band, vctrl, temp, fitted, ghz) rows."""
    def at(temp, fitted_only):
        return [(band, point, ghz) for band, point, when, fitted, ghz in measured
                if when == temp and (fitted or not fitted_only)]

    temperatures = sorted({row[2] for row in measured})
    if own not in temperatures:
        raise measure.MeasurementError(f"no tuning point at the corner's own {own} C")
    weights, _ = ring.fit_weights(at(own, True))
    tables, errors = {}, {}
    for temp in temperatures:
        band, vctrl, ghz = ring.checked_samples(at(temp, True))
        known = ring.ends(band, vctrl, ghz)
        missing = [point for point in points if round(point, 6) not in known]
        if missing:
            raise measure.MeasurementError(f"bands 0 and 31 are missing at {missing} V, {temp} C")
        period = [known[round(point, 6)][0] for point in points]
        span = [known[round(point, 6)][1] for point in points]
        powers = ring.fit_powers(at(temp, True), weights, points)
        tables[temp] = ring.band_curves(weights, period, span, powers)
        band, vctrl, ghz = ring.checked_samples(at(temp, False))
        index = [list(points).index(point) for point in vctrl]
        errors[temp] = float(np.max(np.abs(tables[temp][band, index] / ghz - 1)) * 100)
    return tables, errors


def steps_for(corner, folder, temperatures=logic.TEMPERATURES):
    """Steps a guessed cycle that give STEPS_PER_CYCLE a measured cycle at the table's fastest corner, from
    bands 0, 12 and 31 at the highest VCTRL and the lowest temperature, where the ring runs fastest."""
    points = [(band, RAMP_VCTRL[-1]) for band in (0, ring.POWER_BAND, 31)]
    coldest = min(temperatures)
    temp = None if abs(coldest - spice.supplies(corner)[2]) < 0.5 else coldest
    return steps_a_guess([band for band, _ in points], blocks.tuning_group(corner, points, pathlib.Path(folder), temp))


def steps_a_guess(bands, ghz):
    if len(bands) != len(ghz) or not bands or not all(np.isfinite(value) and value > 0 for value in ghz):
        raise measure.MeasurementError(f"step probe gave {list(ghz)} GHz for bands {list(bands)}")
    ratio = max(value / ring.guess_ghz(band) for band, value in zip(bands, ghz))
    return int(np.ceil(STEPS_PER_CYCLE * ratio)), float(ratio)


def tuning_tables(corner, folder, pool, steps, temperatures=logic.TEMPERATURES):
    folder = pathlib.Path(folder)
    own = int(round(spice.supplies(corner)[2]))
    temperatures = sorted({int(round(value)) for value in temperatures} | {own})
    jobs = table_jobs(own, temperatures)
    groups = []
    for temp in temperatures:
        points = [(band, point) for band, point, when, _ in jobs if when == temp]
        for first in range(0, len(points), blocks.GROUP_POINTS):
            groups.append((temp, points[first:first + blocks.GROUP_POINTS]))

    def one(group):
        temp, points = group
        return blocks.tuning_group(corner, points, folder / f"t{temp}_{points[0][0]}_{points[0][1]:.3f}",
                                   None if temp == own else temp, steps=steps)

    found = {}
    for (temp, points), values in zip(groups, pool.map(one, groups)):
        found.update({(temp, band, point): value for (band, point), value in zip(points, values)})
    measured = [(band, point, temp, fitted, found[(temp, band, point)]) for band, point, temp, fitted in jobs]
    fewest = min(steps * ring.guess_ghz(band) / ghz for band, _, _, _, ghz in measured)
    return fit_tables(measured, own), len(jobs), fewest


# WORST CALIBRATION
def accepted_edges(window_v, low=logic.VCTRL_LIMITS[0], high=logic.VCTRL_LIMITS[1], grid=EDGE_GRID):
    """Lowest and highest VCTRL, on a 1 mV grid, whose SAR code the window accepts."""
    codes = logic.window_codes(window_v)
    values = np.round(np.arange(low, high + grid / 2, grid), 6)
    accepted = [value for value in values if codes[0] <= logic.sar_code(value) <= codes[1]]
    if not accepted:
        raise loop.ModelError(f"no VCTRL from {low} to {high} V reads inside +-{window_v} V of the centre")
    return float(min(accepted)), float(max(accepted))


def scaled(tuning, factor):
    """The same tables with every frequency times factor."""
    return logic.Tuning(tuning.vctrl.tolist(), {str(temp): (table * factor / 1e9).tolist()
                                                 for temp, table in tuning.tables.items()})


def settled_beyond(tuning, band, target_hz, temperature):
    """settled_vctrl, continued beyond the table along its end segments, so that a margin past a limit
    comes out negative rather than zero."""
    curve = tuning.curve(band, temperature)
    if curve[0] <= target_hz <= curve[-1]:
        return tuning.settled_vctrl(band, target_hz, temperature)
    index = 0 if target_hz < curve[0] else -2
    slope = (curve[index + 1] - curve[index]) / (tuning.vctrl[index + 1] - tuning.vctrl[index])
    if slope <= 0:
        raise loop.ModelError(f"band {band} does not rise with VCTRL at the end of its table at {temperature} C")
    return float(tuning.vctrl[index] + (target_hz - curve[index]) / slope)


def edge_case(tuning, n, start, stop, window_v, edges):
    """Calibration for N at start, moved to the window edge that the drift to stop pushes against.

    The band is the one the search returns at start. Its tables are scaled so that it settles exactly
    at the edge, which stands for a calibration that landed there. margin_v is the distance from the
    settled VCTRL at stop to the loss limit on that side (negative: beyond it).
    """
    target = n * loop.REFERENCE_HZ
    band, read, accepted = logic.band_search(tuning, n, start, window_v)
    case = {"n": n, "start_c": start, "stop_c": stop, "band": band, "cal_read": read, "accepted": accepted}
    if not accepted:
        case.update(margin_v=-np.inf, factor=1.0)
        return case
    drift = tuning.settled_vctrl(band, target, stop) - tuning.settled_vctrl(band, target, start)
    edge = edges[0] if drift < 0 else edges[1]
    factor = target / tuning.frequency(band, edge, start)
    end = settled_beyond(scaled(tuning, factor), band, target, stop)
    margin = end - logic.VCTRL_LIMITS[0] if drift < 0 else logic.VCTRL_LIMITS[1] - end
    case.update(edge_v=edge, factor=float(factor), drift_v=float(drift), end_v=float(end), margin_v=float(margin))
    return case


def worst_case(cases):
    """The case nearest to losing lock: a failed calibration first, then the least margin, then the
    higher N."""
    if not cases:
        raise loop.ModelError("no ramp case to choose from")
    for case in cases:
        margin = case.get("margin_v")
        if not isinstance(margin, (int, float)) or np.isnan(margin):
            raise loop.ModelError(f"ramp case N = {case.get('n')} has no margin")
    return min(cases, key=lambda case: (case["accepted"], case["margin_v"], -case["n"]))


def run_ramp(tuning, case, coefficients, realignment, detector, window_ps, filter_values=None, settle=4096,
             rate=logic.RAMP_C_PER_S):
    """Acquisition at the start temperature and the ramp to the other end, from the edge case.
    A failed calibration or acquisition counts every cycle of the ramp as out of lock."""
    start, stop, n = case["start_c"], case["stop_c"], case["n"]
    cycles = int(round(abs(stop - start) / rate / loop.PERIOD))
    result = dict(case, cycles=cycles)
    if not case["accepted"]:
        result.update(cal_fail=True, code=None, unlocked=cycles, band_changes=0)
        return result
    band = case["band"]
    code = logic.trim_code(coefficients, band, n)
    moved = scaled(tuning, case["factor"])
    settled = moved.settled_vctrl(band, n * loop.REFERENCE_HZ, start)
    _, _, last = logic.run_cycles(moved, band, n, realignment, detector, window_ps, [start] * settle, settled,
                                  filter_values=filter_values)
    error, state_v, state_c, locked = last
    result.update(cal_fail=False, code=code, acquired=locked)
    if not locked:
        result.update(unlocked=cycles, band_changes=0)
        return result
    temperatures = start + (stop - start) * (np.arange(cycles) + 1) / cycles
    unlocked, losses, last = logic.run_cycles(moved, band, n, realignment, detector, window_ps,
                                              temperatures.tolist(), state_v, error, state_c, filter_values, locked=True)
    result.update(unlocked=unlocked, band_changes=losses, end_vctrl=last[1])
    return result


# DETECTOR AND REALIGNMENT
class Detector:
    """Pump charge (C) against ring edge error (s), from the detector deck's table."""

    __call__ = Parameters.detector

    def __init__(self, table):
        offsets = np.asarray(table["offset_ps"], dtype=float) * 1e-12
        charges = np.asarray(table["charge_fc"], dtype=float) * 1e-15
        if offsets.size < 5 or offsets.shape != charges.shape or np.any(np.diff(offsets) <= 0) or \
                not np.all(np.isfinite(charges)):
            raise measure.MeasurementError("detector table needs five or more increasing offsets with a charge each")
        self.offset_list, self.charge_list = offsets.tolist(), charges.tolist()


class Tracked:
    """A realignment that records the largest error it has seen."""

    def __init__(self, realignment):
        self.realignment = realignment
        self.largest = 0.0

    def __call__(self, error):
        self.largest = max(self.largest, abs(error))
        return self.realignment(error)


def detector_window(table):
    offsets = np.array(table["offset_ps"])
    try:
        return pe_big_window(offsets, table["pe_big"]), False
    except measure.MeasurementError as error:
        if "never set" not in str(error):
            raise
        return pe_big_window(offsets, table["pe_big"], beyond_sweep=True), True


# BENCH
def simulate(corner, folder, workers, coefficients, steps):
    jobs = Jobs(workers, steps)
    try:
        return simulated(corner, pathlib.Path(folder), coefficients, jobs)
    except BaseException:
        jobs.stop()
        raise
    finally:
        jobs.pool.shutdown(wait=True, cancel_futures=True)


def simulated(corner, folder, coefficients, jobs):
    temperature = spice.supplies(corner)[2]
    own = int(round(temperature))
    steps_job = jobs.submit("time step", steps_for, corner, folder / "steps")
    shape_job = jobs.share("realignment pulse", blocks.pulse_shape, corner, folder / "pulse")
    detector_job = jobs.share("detector and pump", blocks.detector_table, corner, folder / "detector")
    filter_job = jobs.share("filter operating point", blocks.filter_values, corner, folder / "filter")

    steps, ratio = steps_job.result()
    log(f"the ring runs up to {ratio:.2f} times its guessed frequency, so the tables take {steps} "
        "steps a guessed cycle")
    (tables, errors), count, fewest = jobs.steps.run("tuning tables", tuning_tables, corner, folder / "tuning", jobs.pool,
                                                       steps)
    log(f"{count} tuning points at {steps} steps a guessed cycle, at least {fewest:.0f} a measured one, "
        f"{RAMP_VCTRL[0]:g} to {RAMP_VCTRL[-1]:g} V; check error "
        + ", ".join(f"{error:.2f} % at {temp} C" for temp, error in errors.items()))
    tuning = logic.Tuning(list(RAMP_VCTRL), {str(temp): table.tolist() for temp, table in tables.items()})
    window = ring.accepted_window(RAMP_VCTRL, tables[own])
    window_v = (window[1] - window[0]) / 2

    # beta of N = 28's band and trimmed code at the corner's temperature serves every ramp
    band, _, _ = logic.band_search(tuning, CURVE_N, temperature, window_v)
    vctrl = tuning.settled_vctrl(band, CURVE_N * loop.REFERENCE_HZ, temperature)
    code = logic.trim_code(coefficients, band, CURVE_N)
    clock = jobs.share(f"free ring N = {CURVE_N}", blocks.free_run, corner, band, vctrl, shape_job, folder / "free")
    beta = jobs.share(f"beta N = {CURVE_N} code {code}", blocks.fine_beta, corner, band, vctrl, code, shape_job,
                      folder / "beta", clock)
    jobs.wait()
    return {"tuning": tuning, "window_v": window_v, "errors": errors, "points": count,
            "realignment": {"band": band, "vctrl": vctrl, "code": code, **beta.result()},
            "detector": detector_job.result(), "filter": filter_job.result()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="temperature ramps of the loop model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.dir or spice.ROOT / "runs" / "ramp" / arguments.corner)
    folder.mkdir(parents=True, exist_ok=True)
    began, cpu_began = time.time(), cpu_seconds()

    try:
        steps = Steps(step_store(arguments.corner))
        coefficients = reset_trim()
        found = simulate(arguments.corner, folder, arguments.workers, coefficients, steps)
        tuning, window_v, beta = found["tuning"], found["window_v"], found["realignment"]
        filters = found["filter"]
        filter_values = (filters["r1_ohm"], filters["c1_f"], filters["c2_f"])
        log(f"realignment from N = {CURVE_N}, band {beta['band']}, {beta['vctrl']:.3f} V, code {beta['code']}: "
            f"beta {beta['beta']:.4f}, taken as linear in the error")
        realignment = Tracked(loop.Realignment(beta["beta"], beta["period"]))
        detector = Detector(found["detector"])
        window_ps, bound = detector_window(found["detector"])
        log(f"pe_big beyond {window_ps[0]:.0f} ps early and {window_ps[1]:.0f} ps late"
            + (", set beyond the sweep's end on one side" if bound else ""))
        edges = accepted_edges(window_v)
        log(f"accepted window +-{window_v * 1e3:.0f} mV: calibrations placed at {edges[0]:.3f} or {edges[1]:.3f} V; "
            f"lock is lost below {logic.VCTRL_LIMITS[0]:.2f} or above {logic.VCTRL_LIMITS[1]:.2f} V")

        began_ramps = time.time()
        ramps = []
        for start, stop in ((logic.TEMPERATURES[0], logic.TEMPERATURES[-1]), (logic.TEMPERATURES[-1], logic.TEMPERATURES[0])):
            cases = [edge_case(tuning, n, start, stop, window_v, edges) for n in N_VALUES]
            for case in cases:
                if case["accepted"]:
                    log(f"from {start:.0f} C, N = {case['n']}: band {case['band']} reads {case['cal_read']:.2f} V, "
                        f"drift {case['drift_v'] * 1e3:+.0f} mV; from {case['edge_v']:.3f} V it ends at "
                        f"{case['end_v']:.3f} V, margin {case['margin_v'] * 1e3:+.0f} mV to the limit")
                else:
                    log(f"from {start:.0f} C, N = {case['n']}: band {case['band']} reads {case['cal_read']:.2f} V, cal_fail")
            worst = worst_case(cases)
            realignment.largest = 0.0
            result = run_ramp(tuning, worst, coefficients, realignment, detector, window_ps, filter_values)
            result["largest_error_ps"] = realignment.largest * 1e12
            ramps.append(result)
            log(f"ramp N = {result['n']} from {start:.0f} to {stop:.0f} C, band {result['band']}, code {result['code']}: "
                + ("cal_fail" if result["cal_fail"] else f"from {result['edge_v']:.3f} V, "
                   + ("acquired" if result["acquired"] else "not acquired")
                   + f", largest error {result['largest_error_ps']:.1f} ps")
                + f", {result['unlocked']} of {result['cycles']} cycles out of lock, "
                f"{result['band_changes']} band changes needed")
        ramp_seconds = time.time() - began_ramps
    except (spice.SimulationError, measure.MeasurementError, loop.ModelError, StoreError) as error:
        print(f"ramp bench failed: {error}", file=sys.stderr)
        return 1

    record = {"corner": arguments.corner, "vctrl_v": list(RAMP_VCTRL),
              "band_ghz_by_temp": {str(key): (table / 1e9).tolist() for key, table in tuning.tables.items()},
              "check_error_pct": {str(key): value for key, value in found["errors"].items()},
              "window_v": window_v, "edges_v": list(edges), "filter": filters,
              "realignment": {key: beta[key] for key in ("band", "vctrl", "code", "beta", "stable", "period")},
              "detector": found["detector"], "pe_big_window_ps": list(window_ps),
              "ramps": [{key: (None if isinstance(value, float) and not np.isfinite(value) else value)
                         for key, value in ramp.items()} for ramp in ramps]}
    (folder / "ramps.json").write_text(json.dumps(record, indent=1, default=float))
    for line in steps.table():
        log(line)
    log(f"ramps {ramp_seconds:.0f} s; whole bench {time.time() - began:.0f} s of wall time, "
        f"{cpu_seconds() - cpu_began:.0f} s of CPU with {arguments.workers} workers")
    print(f"unlocked_cycles = {sum(ramp['unlocked'] for ramp in ramps)}")
    print(f"band_changes = {sum(ramp['band_changes'] for ramp in ramps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
