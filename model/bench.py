import argparse
import json
import math
import os
import pathlib
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor, as_completed

import numpy as np

from bench import measure, spice
from model import blocks, logic, loop, noise, parameters
from model import detector as model_detector
from model.parameters import Parameters
from model.store import Store, StoreError, corner_inputs, cpu_seconds

N_VALUES = list(range(24, 33))
JTF_N = (24, 28, 32)
RAMP_N = (24, 32)
TARGET_HZ = 5e6
JTF_LIMITS = (4e6, 6e6)
PEAK_LIMIT_DB = 1.0
JITTER_TARGET = 4e-12
KICK_NODES = ["ph0p", "xring.es0", "xring.ec0"]
KICK_PHASES = 12
KICK_CHARGE = 2e-15
TRIM_FILE = spice.ROOT / "model" / "fitted" / "trim.json"
FULL_CODES = (5, 10, 15)


def log(text):
    print(f"# {text}", flush=True)


# BLOCK SIMULATIONS
class Steps:
    """Wall and CPU time of each step. The CPU is this process's and that of the ngspice runs that ended
    during the step, so it is exact with one worker and shared among overlapping steps with more. With a
    store, shared steps are simulated once for all benches of a corner, and a step read from it costs
    this bench nothing."""

    def __init__(self, store=None):
        self.rows = []
        self.store = store
        self.origins = {}

    def run(self, name, function, *arguments, **keywords):
        began, cpu_began = time.time(), cpu_seconds()
        result = function(*arguments, **keywords)
        row = (name, time.time() - began, cpu_seconds() - cpu_began)
        self.rows.append(row)
        log(f"step {name}: {row[1]:.0f} s wall, {row[2]:.0f} s CPU")
        return result

    def shared(self, name, function, *arguments, **keywords):
        """run through the store. Futures among the arguments are waited for first, since the key holds
        their values."""
        arguments = [value.result() if isinstance(value, Future) else value for value in arguments]
        keywords = {key: value.result() if isinstance(value, Future) else value for key, value in keywords.items()}
        if self.store is None:
            return self.run(name, function, *arguments, **keywords)
        began, cpu_began = time.time(), cpu_seconds()
        result, origin = self.store.run(function, arguments, keywords,
                                        waiting=lambda: log(f"step {name}: waiting for the bench that simulates it"))
        row = (name, time.time() - began, cpu_seconds() - cpu_began)
        self.rows.append(row)
        self.origins[name] = origin
        if origin.here:
            log(f"step {name}: simulated here, {row[1]:.0f} s wall, {row[2]:.0f} s CPU")
        else:
            log(f"step {name}: read from the store after {row[1]:.0f} s wall; simulated in {origin.folder} with "
                f"{origin.cpu_s:.0f} s CPU")
        return result

    def table(self, width=32):
        """A line a step. A read step shows no CPU of its own, since what ended while it waited was other steps'."""
        lines = []
        for name, wall, cpu in self.rows:
            origin = self.origins.get(name)
            if origin is None:
                lines.append(f"{name:<{width}} {wall:7.0f} s wall {cpu:7.0f} s CPU")
            elif origin.here:
                lines.append(f"{name:<{width}} {wall:7.0f} s wall {cpu:7.0f} s CPU, simulated here")
            else:
                lines.append(f"{name:<{width}} {wall:7.0f} s wall, read from the store ({origin.cpu_s:.0f} s CPU "
                             "where simulated)")
        return lines


def step_store(corner):
    """The store of the block steps at a corner, for the netlists in hand."""
    return Store(corner_inputs(corner, spice.cells(blocks.ALL_BLOCKS)))


class Jobs:
    """A pool whose queued jobs are cancelled, and whose running ngspice jobs are stopped, at the first
    failure. A job may wait only on jobs submitted before it, so the pool cannot deadlock."""

    def __init__(self, workers, steps):
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.steps = steps
        self.futures = []
        self.failure = None

    def submit(self, name, function, *arguments, **keywords):
        return self.queued(self.steps.run, name, function, *arguments, **keywords)

    def share(self, name, function, *arguments, **keywords):
        """submit a step of the store; futures among its arguments are waited for in the job."""
        return self.queued(self.steps.shared, name, function, *arguments, **keywords)

    def queued(self, runner, *arguments, **keywords):
        future = self.pool.submit(runner, *arguments, **keywords)
        self.futures.append(future)
        future.add_done_callback(self.check)
        return future

    def check(self, future):
        """Stop everything as soon as a job fails, not when its result is next asked for."""
        if not future.cancelled() and future.exception() is not None:
            if self.failure is None:
                self.failure = future.exception()
            self.stop()

    def wait(self):
        for future in as_completed(list(self.futures)):
            future.result()

    def stop(self):
        for future in self.futures:
            future.cancel()
        spice.stop_all()
        self.pool.shutdown(wait=False, cancel_futures=True)


def simulate(corner, folder, workers, coefficients, steps=None, full=False):
    """The block simulations that the jitter-transfer rows need at this corner, as a fit.

    With full, the fit also holds what the trim fit, the logic bench and the loop bench read: tuning
    tables at -40, 27 and 125 C, beta at FULL_CODES at N = 28, the detector's whole table and a
    whole-period realignment curve.
    """
    folder = pathlib.Path(folder)
    steps = steps or Steps()
    temperature = spice.supplies(corner)[2]
    jobs = Jobs(workers, steps)
    try:
        return simulated(corner, folder, temperature, coefficients, jobs, full)
    except BaseException as error:
        jobs.stop()
        if jobs.failure is not None and jobs.failure is not error:
            raise jobs.failure from None
        raise
    finally:
        jobs.pool.shutdown(wait=True, cancel_futures=True)


def simulated(corner, folder, temperature, coefficients, jobs, full):
    text = spice.cells(blocks.ALL_BLOCKS)
    netlist = parameters.netlist_hash(text)
    shape_job = jobs.share("realignment pulse", blocks.pulse_shape, corner, folder / "pulse")
    filter_job = jobs.share("filter operating point", blocks.filter_values, corner, folder / "filter")
    if full:
        detector_job = jobs.share("detector and pump", blocks.detector_table, corner, folder / "detector")
    else:
        detector_job = jobs.share("detector and pump", blocks.detector_table, corner, folder / "detector",
                                  blocks.DETECTOR_OFFSETS_PS, blocks.DETECTOR_STEP)

    temperatures = logic.TEMPERATURES if full else ()
    log("tuning table of ring_vco with vco_vi and level_up at "
        + (", ".join(f"{value:g}" for value in sorted(set(temperatures) | {temperature})) + " C"))
    table = jobs.steps.shared("tuning table", blocks.tuning_table, corner, folder / "tuning", pool=jobs.pool,
                              temperatures=temperatures)
    tuning = logic.Tuning(table["vctrl_v"], table["band_ghz_by_temp"])
    window = (table["accepted_window_v"][1] - table["accepted_window_v"][0]) / 2
    log(f"tuning table: fit error {table['fit_error_pct']:.2f} % at {temperature:g} C; centre window "
        f"+-{window * 1e3:.0f} mV")

    search = {n: logic.band_search(tuning, n, temperature, window) for n in N_VALUES}
    points = {}
    for n, (band, read, accepted) in search.items():
        vctrl = tuning.settled_vctrl(band, n * loop.REFERENCE_HZ, temperature)
        points[n] = {"band": band, "vctrl": vctrl, "read": read, "accepted": accepted,
                     "kvco_hz_per_v": tuning.gain(band, vctrl, temperature),
                     "code": logic.trim_code(coefficients, band, n)}
        log(f"N = {n}: band {band}, VCTRL {vctrl:.3f} V (read {read:.3f} V, "
            f"{'accepted' if accepted else 'cal_fail'}), trim code {points[n]['code']}")

    # BETA AT THE TRIMMED CODES
    measured = [(n, points[n]["code"]) for n in JTF_N]
    if full:
        measured += [(28, code) for code in FULL_CODES if (28, code) not in measured]
    clocks = {}
    for n in sorted({n for n, _ in measured}):
        clocks[n] = jobs.share(f"free ring N = {n}", blocks.free_run, corner, points[n]["band"], points[n]["vctrl"],
                               shape_job, folder / f"free_n{n}")
    betas = {}
    for n, code in measured:
        betas[(n, code)] = jobs.share(f"beta N = {n} code {code}", blocks.fine_beta, corner, points[n]["band"],
                                      points[n]["vctrl"], code, shape_job, folder / f"beta_n{n}_c{code}", clocks[n])
    whole_job = None
    if full:
        code28 = points[28]["code"]

        def whole():
            found = betas[(28, code28)].result()
            guide = {"position": [found["stable"] + offset for offset in (-60e-12, 60e-12)],
                     "shift": [-60e-12 * found["beta"], 60e-12 * found["beta"]]}
            return blocks.whole_curve(corner, points[28]["band"], points[28]["vctrl"], code28, shape_job.result(),
                                      folder / f"whole_c{code28}", clocks[28].result(), guide=guide)
        whole_job = jobs.submit(f"whole-period curve code {code28}", whole)
    jobs.wait()

    # RESULTS
    detector = detector_job.result()
    detector["gain_c_per_s"] = model_detector.gain(detector["offset_ps"], detector["charge_fc"])
    if full:
        offsets_ps, flags = np.array(detector["offset_ps"]), detector["pe_big"]
        try:
            detector["pe_big_window_ps"] = pe_big_window(offsets_ps, flags)
            detector["pe_big_window_bound"] = False
        except measure.MeasurementError as error:
            if "never set" not in str(error):
                raise
            detector["pe_big_window_ps"] = pe_big_window(offsets_ps, flags, beyond_sweep=True)
            detector["pe_big_window_bound"] = True
    log(f"detector and pump: {detector['gain_c_per_s'] * 1e6:.2f} fC/ns from "
        + ", ".join(f"{charge:+.2f} fC at {offset:+.0f} ps" for offset, charge in
                    zip(detector["offset_ps"], detector["charge_fc"])))
    filters = filter_job.result()
    log(f"lpf: R1 {filters['r1_ohm'] / 1e3:.3f} kOhm, C1 {filters['c1_f'] * 1e12:.3f} pF, "
        f"C2 {filters['c2_f'] * 1e12:.4f} pF")
    found = {job: future.result() for job, future in betas.items()}
    for (n, code), beta in found.items():
        log(f"beta at N = {n}, code {code}: {beta['beta']:.4f} ({beta['before']:.4f} before and {beta['after']:.4f} "
            f"after the stable point at {beta['stable'] * 1e12:.2f} ps, {beta['tries']} fine sweep(s))")

    fitted = {
        "corner": corner,
        "temperature_c": temperature,
        "netlist_hash": netlist,
        "filter": filters,
        "vctrl_v": table["vctrl_v"],
        "band_ghz_by_temp": table["band_ghz_by_temp"],
        "band_ghz": table["band_ghz_by_temp"][str(int(round(temperature)))],
        "tuning_source": table["source"],
        "tuning_checks": {key: table[key] for key in ("band_step_v", "fit_error_pct", "temp_fit_error_pct")},
        "window_v": [logic.CENTRE - window, logic.CENTRE + window],
        "kvco_ghz_per_v": table["kvco_ghz_per_v"],
        "lock_points": {str(n): point for n, point in points.items()},
        "beta_measured": {f"n{n}_c{code}": {"n": n, "code": code, "beta": beta["beta"],
                                             "stable_ps": beta["stable"] * 1e12, "before": beta["before"],
                                             "after": beta["after"]}
                          for (n, code), beta in found.items()},
        "detector": detector,
    }
    fitted.update(beta_model(found))
    if whole_job is not None:
        curve = whole_job.result()
        fitted["realignment_curves"] = {str(points[28]["code"]): {
            "beta": curve["beta"], "stable_ps": curve["stable"] * 1e12,
            "hold_early_ps": curve["hold_early"] * 1e12, "hold_late_ps": curve["hold_late"] * 1e12,
            "period_ps": curve["period"] * 1e12,
            "position_ps": (np.array(curve["position"]) * 1e12).round(3).tolist(),
            "shift_ps": (np.array(curve["shift"]) * 1e12).round(4).tolist()}}
    return fitted


def beta_model(found):
    """beta_by_code at N = 28, linear between the measured codes and through zero at code 0, and the
    ratio of each other N's measured beta to it at the same code."""
    at28 = sorted((code, beta["beta"]) for (n, code), beta in found.items() if n == 28)
    if not at28:
        raise measure.MeasurementError("no beta measured at N = 28")
    codes = [0] + [code for code, _ in at28]
    values = [0.0] + [value for _, value in at28]
    if len(codes) > 2:
        by_code = np.interp(range(logic.CODES), codes, values)
    else:
        by_code = np.arange(logic.CODES) * values[1] / codes[1]
    by_code = np.clip(by_code, 0.0, 0.99)
    ratios = {"28": 1.0}
    for (n, code), beta in found.items():
        if n != 28:
            ratios[str(n)] = beta["beta"] / float(by_code[code])
    return {"beta_by_code": by_code.tolist(), "beta_ratio_by_n": ratios}


def jtf_rows(fitted):
    """Bandwidth (Hz) and peaking (dB) at each N of JTF_N from its measured beta at its trimmed code."""
    filters = parameters.filter_of(fitted)
    gain = fitted["detector"]["gain_c_per_s"]
    if not gain > 0:
        raise loop.ModelError("detector gain must be positive: a late ring edge charges VCTRL")
    rows = {}
    for n in JTF_N:
        point = fitted["lock_points"][str(n)]
        key = f"n{n}_c{point['code']}"
        if key not in fitted["beta_measured"]:
            raise loop.ModelError(f"no beta measured at N = {n}, code {point['code']}")
        beta = fitted["beta_measured"][key]["beta"]
        system = loop.linear_system(beta, gain, point["kvco_hz_per_v"], n * loop.REFERENCE_HZ, filter_values=filters)
        bandwidth, peak = loop.bandwidth_and_peaking(system[0], system[1])
        rows[n] = {"band": point["band"], "code": point["code"], "beta": beta, "bw_mhz": bandwidth / 1e6,
                   "peak_db": peak}
    return rows


def worst_rows(rows):
    worst_bw = max(rows.values(), key=lambda row: abs(math.log(row["bw_mhz"] * 1e6 / TARGET_HZ)))
    return worst_bw["bw_mhz"], max(row["peak_db"] for row in rows.values())


def pe_big_window(offsets, flags, beyond_sweep=False):
    """Offsets (ps) beyond which pe_big is set, early and late, midway between the last clear and first set.
    With beyond_sweep, a side on which pe_big is never set gets the sweep's last offset there."""
    early, late = None, None
    pairs = [(offset, flag) for offset, flag in zip(offsets, flags) if flag is not None]
    if len(pairs) < 3:
        raise measure.MeasurementError("detector deck printed no pe_big flags")
    for sign in (-1, 1):
        side = sorted(((abs(offset), flag) for offset, flag in pairs if offset * sign >= 0))
        clear = [offset for offset, flag in side if flag < 0.5]
        set_ = [offset for offset, flag in side if flag >= 0.5 and offset > max(clear, default=0)]
        if not set_ and not beyond_sweep:
            raise measure.MeasurementError(f"pe_big never set on the {'late' if sign > 0 else 'early'} side")
        edge = (max(clear, default=0) + min(set_)) / 2 if set_ else max(clear)
        if sign < 0:
            early = edge
        else:
            late = edge
    return [early, late]


# FIT AND FIGURES
def jtf_cost(bandwidth, peak_db):
    cost = abs(math.log(bandwidth / TARGET_HZ))
    if not JTF_LIMITS[0] <= bandwidth <= JTF_LIMITS[1]:
        cost += 1
    if peak_db > PEAK_LIMIT_DB:
        cost += 1 + peak_db
    return cost


def trim_targets(parameters):
    """Cost of every code at each band and N that the search returns at this corner."""
    targets = []
    for n in N_VALUES:
        band = parameters.search(n)[0]
        costs = []
        for code in range(logic.CODES):
            try:
                costs.append(jtf_cost(*parameters.jtf(band, code, n)))
            except loop.ModelError:
                costs.append(100.0)
        targets.append((band, n, costs))
    return targets


def reset_trim(path=TRIM_FILE, netlists=None):
    """The trim law's coefficients as the register block resets them.

    They are the register's values whatever the netlists, so a trim fitted to other netlists is still
    judged, with a note in the log; the trim command itself refuses fits of other netlists.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise loop.ModelError(f"no trim coefficients at {path}; make them with python3 -m model.trim")
    try:
        found = json.loads(path.read_text())
        coefficients = float(found["a"]), float(found["b"]), float(found["c"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise loop.ModelError(f"{path} holds no trim coefficients: {error}") from None
    if netlists is not None and found.get("netlist_hash") != netlists:
        log(f"{path.name} was fitted to other netlists than these; its values are judged as the register's reset values")
    return coefficients


def jitter_estimate(parameters, band, code, n, coherent_flicker=1.0):
    """Integrated jitter by source (s) at one band, code and N, with the spectra. coherent_flicker
    scales the flicker part of the noise that vco_vi and the isig mirror put on the signal tails."""
    fitted = parameters.fitted
    ring_hz = n * loop.REFERENCE_HZ
    vctrl, kvco = parameters.lock_point(band, n)
    system = parameters.system(band, code, n)
    densities = fitted["device_noise"]
    frequency = np.asarray(densities["frequency_hz"])
    nodes = fitted["sensitivity"]["nodes"]

    def moments(node):
        return noise.sensitivity_moments(nodes[node]["phase"], nodes[node]["seconds_per_coulomb"])

    temperature_k = parameters.temperature + 273.15
    output_mean, output_square = moments("ph0p")
    node_current = (densities["signal_tail_amps"] + densities["cross_tail_amps"]) / 2
    output_density = 4 * noise.BOLTZMANN * temperature_k / densities["load_ohms"] + 2 * noise.ELECTRON * node_current
    diffusion = 8 * output_density * output_square / 2

    sources = {}
    flicker_parts = []
    for node, key in (("xring.es0", "signal_tail_a2"), ("xring.ec0", "cross_tail_a2")):
        mean, square = moments(node)
        white, flicker = noise.split_density(frequency, densities[key])
        diffusion += 4 * white * square / 2
        flicker_parts.append((mean, flicker))
    sources["ring_white"] = diffusion
    sources["ring_flicker"] = lambda f: sum(4 * mean ** 2 * flicker / f for mean, flicker in flicker_parts) / (2 * np.pi * f) ** 2

    # vco_vi and the isig mirror move all four signal tails together
    signal_mean = moments("xring.es0")[0]
    coherent = np.asarray(densities["coherent_tail_a2"])
    coherent_white, coherent_k = noise.split_density(frequency, coherent)
    coherent = coherent + (coherent_flicker - 1) * coherent_k / frequency
    sources["tail_and_bias"] = noise.current_to_timing(
        4 * signal_mean, lambda f: np.exp(np.interp(np.log(f), np.log(frequency), np.log(coherent))))
    sources["filter"] = noise.vctrl_to_timing(
        kvco, ring_hz, lambda f: noise.filter_noise(f, temperature=parameters.temperature))
    on_time = fitted["detector"]["on_time_ps"] * 1e-12
    pump_white, pump_flicker = noise.split_density(frequency, densities["pump_a2"])
    sources["pump"] = lambda f: pump_white * on_time * loop.PERIOD + pump_flicker / f * on_time ** 2
    sources["reference"] = True
    return noise.jitter(system, ring_hz, sources)


def coherent_needed(parameters, band, code, n, target=JITTER_TARGET):
    """What the noise of vco_vi and the isig mirror must fall to for the estimate to meet target.

    Returns the estimate without that noise (others_ps), the share of its present flicker that meets
    target with its white part kept (flicker_share), and the share of its whole density that meets target
    (whole_share), with the flicker corner. A share is None when no share reaches target.
    """
    densities = parameters.fitted["device_noise"]
    white, flicker = noise.split_density(densities["frequency_hz"], densities["coherent_tail_a2"])

    def total(flicker_scale, white_scale=1.0):
        saved = densities["coherent_tail_a2"]
        densities["coherent_tail_a2"] = (np.asarray(saved) * max(white_scale, 1e-12)).tolist()
        try:
            return jitter_estimate(parameters, band, code, n, coherent_flicker=flicker_scale)[1]
        finally:
            densities["coherent_tail_a2"] = saved

    def share(function):
        if function(0.0) >= target:
            return None
        if function(1.0) <= target:
            return 1.0
        low, high = 0.0, 1.0
        for _ in range(30):
            middle = (low + high) / 2
            low, high = (middle, high) if function(middle) <= target else (low, middle)
        return low

    return {"others_ps": total(0.0, 0.0) * 1e12, "corner_hz": flicker / white,
            "flicker_share": share(lambda scale: total(scale)),
            "whole_share": share(lambda scale: total(1.0, scale))}


def evaluate(parameters, coefficients, folder=None, ramps=True):
    temperature = parameters.temperature
    results = {"trim": {"a": coefficients[0], "b": coefficients[1], "c": coefficients[2]}, "jtf": {}, "jitter": {}}

    for n in N_VALUES:
        band, read, accepted = parameters.search(n)
        code = logic.trim_code(coefficients, band, n)
        bandwidth, peak = parameters.jtf(band, code, n)
        results["jtf"][str(n)] = {"band": band, "code": code, "accepted": accepted, "vctrl_read": read,
                                  "beta": parameters.beta(code, n), "bw_mhz": bandwidth / 1e6, "peak_db": peak}
        log(f"N = {n}: band {band}, code {code}, beta {parameters.beta(code, n):.3f}, "
            f"bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peak:.2f} dB")

    chosen = [results["jtf"][str(n)] for n in JTF_N]
    worst_bw = max(chosen, key=lambda row: abs(math.log(row["bw_mhz"] * 1e6 / TARGET_HZ)))
    results["jtf_bw_mhz"] = worst_bw["bw_mhz"]
    results["jtf_peak_db"] = max(row["peak_db"] for row in chosen)
    results["cal_fail_n"] = [n for n in N_VALUES if not results["jtf"][str(n)]["accepted"]]

    worst = None
    for n in JTF_N:
        row = results["jtf"][str(n)]
        rms, total, frequency, dbc = jitter_estimate(parameters, row["band"], row["code"], n)
        results["jitter"][str(n)] = {"total_ps": total * 1e12, **{name: value * 1e12 for name, value in rms.items()}}
        if worst is None or total > worst[0]:
            worst = (total, n, frequency, dbc)
    results["jitter_rms_ps"] = worst[0] * 1e12
    results["jitter_worst_n"] = worst[1]
    needed = coherent_needed(parameters, results["jtf"][str(worst[1])]["band"], results["jtf"][str(worst[1])]["code"],
                             worst[1])
    results["coherent_needed"] = needed
    shares = {key: "out of reach" if needed[key] is None else f"{needed[key]:.3f}" for key in ("flicker_share", "whole_share")}
    log(f"vco_vi and the isig mirror at N = {worst[1]}: flicker corner {needed['corner_hz'] / 1e6:.2f} MHz; "
        f"{needed['others_ps']:.2f} ps without their noise; for {JITTER_TARGET * 1e12:.0f} ps their flicker must fall "
        f"to {shares['flicker_share']} of the present, or their whole density to {shares['whole_share']}")
    results["spectra"] = {"n": worst[1], "frequency_hz": worst[2].tolist(),
                          "dbc": {name: values.tolist() for name, values in worst[3].items()}}

    if ramps:
        results["ramps"] = []
        pe_window = parameters.pe_big_ps
        for n in RAMP_N:
            for start, stop in ((logic.TEMPERATURES[0], logic.TEMPERATURES[-1]), (logic.TEMPERATURES[-1], logic.TEMPERATURES[0])):
                began = time.time()
                found = logic.ramp(parameters.tuning, n, start, stop, parameters.window_v, coefficients,
                                   lambda code, n=n: parameters.realignment(code, n), parameters.detector, pe_window)
                found["seconds"] = round(time.time() - began, 1)
                results["ramps"].append(found)
                log(f"ramp N = {n} from {start:.0f} to {stop:.0f} C: band {found['band']}, code {found['code']}, "
                    f"{'cal_fail' if found['cal_fail'] else 'calibrated'}, {found['unlocked']} cycles out of lock, "
                    f"{found['band_changes']} band changes needed")
        results["ramp_unlocked_cycles"] = sum(row["unlocked"] for row in results["ramps"])
        results["ramp_band_changes"] = sum(row["band_changes"] for row in results["ramps"])
    return results


def trim_costs(fitted):
    """Cost of every code at each N's band, from a full fit's beta model, for the trim fit."""
    by_code = np.asarray(fitted["beta_by_code"], dtype=float)
    ratios = fitted["beta_ratio_by_n"]
    known = sorted(int(key) for key in ratios)
    filters = parameters.filter_of(fitted)
    gain = fitted["detector"]["gain_c_per_s"]
    targets = []
    for n in N_VALUES:
        point = fitted["lock_points"][str(n)]
        scale = float(np.interp(n, known, [ratios[str(key)] for key in known]))
        costs = []
        for code in range(logic.CODES):
            system = loop.linear_system(by_code[code] * scale, gain, point["kvco_hz_per_v"], n * loop.REFERENCE_HZ,
                                        filter_values=filters)
            try:
                costs.append(round(jtf_cost(*loop.bandwidth_and_peaking(system[0], system[1])), 4))
            except loop.ModelError:
                costs.append(100.0)
        targets.append([point["band"], n, costs])
    return targets


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter transfer of the loop model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=int(os.environ.get("MODEL_WORKERS", "2")))
    parser.add_argument("--trim", default=str(TRIM_FILE), help="trim coefficients (the register reset values)")
    parser.add_argument("--full", action="store_true",
                        help="also simulate what the trim fit, the logic bench and the loop bench read")
    parser.add_argument("--fitted", help="also write the fit here")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.dir or spice.ROOT / "runs" / "model" / arguments.corner)
    folder.mkdir(parents=True, exist_ok=True)
    began, cpu_began = time.time(), cpu_seconds()
    command = " ".join(["python3 -m model jtf"] + list(sys.argv[1:] if argv is None else argv))

    try:
        steps = Steps(step_store(arguments.corner))
        coefficients = reset_trim(arguments.trim, parameters.netlist_hash(spice.cells(blocks.ALL_BLOCKS)))
        log(f"trim rs = {coefficients[0]:g} + {coefficients[1]:g} x band + {coefficients[2]:g} x (N - 28), "
            f"rounded, {logic.LOWEST_CODE} to {logic.CODES - 1}")
        fitted = simulate(arguments.corner, folder, arguments.workers, coefficients, steps, full=arguments.full)
        rows = jtf_rows(fitted)
        if arguments.full:
            fitted["trim_targets"] = trim_costs(fitted)
    except (spice.SimulationError, measure.MeasurementError, loop.ModelError, StoreError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    bandwidth, peak = worst_rows(rows)
    for n, row in rows.items():
        log(f"N = {n}: band {row['band']}, code {row['code']}, beta {row['beta']:.4f}, bandwidth {row['bw_mhz']:.3f} MHz, "
            f"peaking {row['peak_db']:.3f} dB")
    fitted["trim"] = {"a": coefficients[0], "b": coefficients[1], "c": coefficients[2]}
    fitted["results"] = {"jtf": {str(n): row for n, row in rows.items()}, "jtf_bw_mhz": bandwidth,
                         "jtf_peak_db": peak}
    fitted["generator"] = (f"signoff sim signoff/apprel.toml model --corner {arguments.corner} ({command})"
                           if os.environ.get("SIGNOFF_DIR") else command) + ", schematic netlists"
    fitted["cpu_seconds"] = round(cpu_seconds() - cpu_began)
    fitted["wall_seconds"] = round(time.time() - began)
    fitted["steps"] = [{"step": name, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1)} for name, wall, cpu in steps.rows]
    for row in fitted["steps"]:
        origin = steps.origins.get(row["step"])
        if origin is not None and not origin.here:
            del row["cpu_s"]
            row["read_from"] = {"folder": origin.folder, "cpu_s": round(origin.cpu_s, 1)}
    text = json.dumps(fitted, indent=1)
    (folder / "fitted.json").write_text(text)
    if arguments.fitted:
        pathlib.Path(arguments.fitted).write_text(text + "\n")

    for line in steps.table():
        log(line)
    log(f"whole bench {time.time() - began:.0f} s of wall time, {cpu_seconds() - cpu_began:.0f} s of CPU with "
        f"{arguments.workers} workers")
    print(f"jtf_bw_mhz = {bandwidth:.4f}")
    print(f"jtf_peak_db = {peak:.4f}")
    print(f"cpu_s = {cpu_seconds() - cpu_began:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
