import argparse
import json
import math
import os
import pathlib
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import measure, spice
from model import blocks, logic, loop, noise
from model.parameters import Parameters

N_VALUES = list(range(24, 33))
JTF_N = (24, 28, 32)
RAMP_N = (24, 32)
TARGET_HZ = 5e6
JTF_LIMITS = (4e6, 6e6)
PEAK_LIMIT_DB = 1.0
JITTER_TARGET = 4e-12
WHOLE_CODES = (5, 15)
FINE_CODES = (5, 8, 15)
SIDE_CODES = (5,)
FINE_JOBS = [(28, code) for code in FINE_CODES] + [(n, code) for n in (24, 32) for code in SIDE_CODES]
KICK_NODES = ["ph0p", "xring.es0", "xring.ec0"]
KICK_PHASES = 12
KICK_CHARGE = 2e-15
TRIM_FILE = spice.ROOT / "model" / "fitted" / "trim.json"
WIDE_SPAN = 8.75e-12   # the null moves a few ps with N
WIDE_STEP = 2.5e-12


def log(text):
    print(f"# {text}", flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# BLOCK SIMULATIONS
class Steps:
    """Wall and CPU time of each step. The CPU is this process's and that of the ngspice runs that ended
    during the step, so it is exact with one worker and shared among overlapping steps with more."""

    def __init__(self):
        self.rows = []

    def run(self, name, function, *arguments, **keywords):
        began, cpu_began = time.time(), cpu_seconds()
        result = function(*arguments, **keywords)
        row = (name, time.time() - began, cpu_seconds() - cpu_began)
        self.rows.append(row)
        log(f"step {name}: {row[1]:.0f} s wall, {row[2]:.0f} s CPU")
        return result


def simulate(corner, folder, workers, steps=None):
    """Every block simulation that the model needs at this corner, as the fitted-parameter dict."""
    folder = pathlib.Path(folder)
    steps = steps or Steps()
    temperature = spice.supplies(corner)[2]

    pool = ThreadPoolExecutor(max_workers=workers)
    early = {}
    if workers > 1:
        # these need no tuning curve, so they fill the second worker while the table runs
        early["shape"] = pool.submit(steps.run, "realignment pulse", blocks.pulse_shape, corner, folder / "pulse")
        early["detector"] = pool.submit(steps.run, "detector and pump", blocks.detector_table, corner,
                                        folder / "detector")
    log("tuning curves of ring_vco with vco_vi and level_up at -40, 27 and 125 C")
    table = steps.run("tuning table", blocks.tuning_table, corner, folder / "tuning", workers, pool=pool)
    tuning = logic.Tuning(table["vctrl_v"], table["band_ghz_by_temp"])
    window = (table["accepted_window_v"][1] - table["accepted_window_v"][0]) / 2
    log(f"tuning table from {table['source']}: fit error {table['fit_error_pct']:.2f} % at the corner's "
        f"temperature, {table['temp_fit_error_pct']:.2f} % at the others; centre window +-{window * 1e3:.0f} mV")
    search = {n: logic.band_search(tuning, n, temperature, window) for n in N_VALUES}
    for n, (band, read, accepted) in search.items():
        log(f"N = {n}: band {band}, VCTRL read {read:.3f} V, {'accepted' if accepted else 'cal_fail'}")

    def lock_point(n):
        band = search[n][0]
        return band, tuning.settled_vctrl(band, n * loop.REFERENCE_HZ, temperature)

    # One pool for the rest. Jobs wait only on jobs submitted before them, so the pool cannot deadlock.
    band28, vctrl28 = lock_point(28)
    log("realignment pulse, free ring, whole-period curves, detector and pump, device noise, charge kicks, "
        "fine realignment sweeps")
    with pool:
        shape_future = early.get("shape") or pool.submit(steps.run, "realignment pulse", blocks.pulse_shape, corner,
                                                         folder / "pulse")

        def free_job(n):
            return steps.run(f"free ring N = {n}", blocks.free_run, corner, *lock_point(n), shape_future.result(),
                             folder / f"free_n{n}")
        clocks = {n: pool.submit(free_job, n) for n in JTF_N}

        def whole_job(code):
            guide = wholes[WHOLE_CODES[0]].result() if code != WHOLE_CODES[0] else None
            return steps.run(f"whole-period curve code {code}", blocks.whole_curve, corner, band28, vctrl28, code,
                             shape_future.result(), folder / f"whole_c{code}", clocks[28].result(),
                             guide=guide, scale=code / WHOLE_CODES[0])
        wholes = {}
        for code in WHOLE_CODES:
            wholes[code] = pool.submit(whole_job, code)

        def fine_job(n, code):
            band, vctrl = lock_point(n)
            curves = {measured: wholes[measured].result() for measured in WHOLE_CODES}
            points = [(measured, curve["stable"]) for measured, curve in curves.items()]
            stable = float(np.interp(code, *zip(*points)))
            nearest = curves[min(curves, key=lambda measured: abs(measured - code))]
            span, step = (blocks.FINE_SPAN, blocks.FINE_STEP) if n == 28 else (WIDE_SPAN, WIDE_STEP)
            return steps.run(f"fine sweep N = {n} code {code}", blocks.fine_beta, corner, band, vctrl, code,
                             shape_future.result(), folder / f"fine_n{n}_c{code}", clocks[n].result(), stable,
                             nearest, span=span, step=step)

        phases = (np.arange(KICK_PHASES) + 0.5) / KICK_PHASES

        def kick_job(half):
            guide = wholes[WHOLE_CODES[0]].result()
            clock = dict(clocks[28].result(), creep_time=guide["creep"][0], creep_period=guide["creep"][1])
            return steps.run(f"charge kicks {half + 1} of 2", blocks.kicks, corner, band28, vctrl28, 8, KICK_NODES,
                             list(phases[half::2]), KICK_CHARGE, folder / f"kicks{half}", clock, shape_future.result())

        # the kicks need only the code 5 curve, so they are queued ahead of the sweeps, which wait for both
        noise_job = pool.submit(steps.run, "device noise", blocks.device_noise, corner, vctrl28, folder / "noise", 1)
        kick_jobs = [pool.submit(kick_job, half) for half in range(2)]
        fines = {job: pool.submit(fine_job, *job) for job in FINE_JOBS}
        detector_job = early.get("detector") or pool.submit(steps.run, "detector and pump", blocks.detector_table,
                                                            corner, folder / "detector")

        whole = {code: job.result() for code, job in wholes.items()}
        fines = {job: future.result() for job, future in fines.items()}
        results = {"detector": detector_job.result(), "noise": noise_job.result(),
                   **{("kicks", half): job.result() for half, job in enumerate(kick_jobs)}}

    for code, curve in whole.items():
        log(f"whole-period curve, code {code}: stable {curve['stable'] * 1e12:.1f} ps, beta {curve['beta']:.3f}, "
            f"hold {curve['hold_early'] * 1e12:.1f} ps early, {curve['hold_late'] * 1e12:.1f} ps late")

    # codes between the measured ones are interpolated, and code 0 carries no realignment current
    measured = [0] + list(FINE_CODES)
    values = [0.0] + [fines[(28, code)]["beta"] for code in FINE_CODES]
    beta_by_code = [float(np.interp(code, measured, values)) for code in range(logic.CODES)]
    ratios = {"28": 1.0}
    for n in (24, 32):
        ratios[str(n)] = float(np.mean([fines[(n, code)]["beta"] / fines[(28, code)]["beta"] for code in SIDE_CODES]))
    log("beta by code at N = 28: " + " ".join(f"{value:.3f}" for value in beta_by_code))
    log(f"beta at N = 24 and 32 against N = 28: {ratios['24']:.3f}, {ratios['32']:.3f}")

    # detector gain from the offsets within 50 ps, and the pe_big window
    detector = results["detector"]
    offsets = np.array(detector["offset_ps"])
    charges = np.array(detector["charge_fc"])
    near = np.abs(offsets) <= 50
    if near.sum() < 3:
        raise measure.MeasurementError("detector sweep has fewer than three offsets within 50 ps")
    slope_fc_per_ps = float(np.polyfit(offsets[near], charges[near], 1)[0])
    detector["gain_c_per_s"] = slope_fc_per_ps * 1e-15 / 1e-12
    # A window wider than the sweep is taken at the sweep's end, which can only overstate lost lock in the ramps.
    try:
        detector["pe_big_window_ps"] = pe_big_window(offsets, detector["pe_big"])
        detector["pe_big_window_bound"] = False
    except measure.MeasurementError as error:
        if "never set" not in str(error):
            raise
        detector["pe_big_window_ps"] = pe_big_window(offsets, detector["pe_big"], beyond_sweep=True)
        detector["pe_big_window_bound"] = True
        log(f"{error} within the detector's sweep; the ramps take pe_big as set beyond the sweep's end")
    if detector.get("on_time_ps") is None:
        figures = spice.figures((folder / "detector" / "deck.log").read_text())
        widths = [figures[name] for name in ("up_width_ps_0", "dn_width_ps_0") if name in figures]
        if not widths:
            raise measure.MeasurementError("detector deck printed no on-time")
        detector["on_time_ps"] = max(widths)
    log(f"detector and pump: {slope_fc_per_ps * 1e3:.1f} fC/ns near zero, {np.interp(0, offsets, charges):+.2f} fC "
        f"at zero, pe_big beyond {detector['pe_big_window_ps'][0]:.0f} ps early and "
        f"{detector['pe_big_window_ps'][1]:.0f} ps late, on-time {detector['on_time_ps']:.0f} ps")

    kicks = {node: {"phase": [], "seconds_per_coulomb": []} for node in KICK_NODES}
    for half in range(2):
        for node in KICK_NODES:
            for key in ("phase", "seconds_per_coulomb"):
                kicks[node][key] += results[("kicks", half)][node][key]

    return {
        "corner": corner,
        "temperature_c": temperature,
        "vctrl_v": table["vctrl_v"],
        "band_ghz_by_temp": table["band_ghz_by_temp"],
        "band_ghz": table["band_ghz_by_temp"][str(int(temperature))] if str(int(temperature)) in table["band_ghz_by_temp"]
        else table["band_ghz_by_temp"][min(table["band_ghz_by_temp"], key=lambda key: abs(float(key) - temperature))],
        "tuning_source": table["source"],
        "tuning_checks": {key: table[key] for key in ("band_step_v", "fit_error_pct", "temp_fit_error_pct")},
        "window_v": [logic.CENTRE - window, logic.CENTRE + window],
        "kvco_ghz_per_v": table["kvco_ghz_per_v"],
        "beta_by_code": beta_by_code,
        "beta_ratio_by_n": ratios,
        "beta_measured": {f"n{n}_c{code}": {"beta": found["beta"], "stable_ps": found["stable"] * 1e12,
                                              "before": found["before"], "after": found["after"]}
                          for (n, code), found in fines.items()},
        "realignment_curves": {str(code): {"beta": curve["beta"], "stable_ps": curve["stable"] * 1e12,
                                           "hold_early_ps": curve["hold_early"] * 1e12,
                                           "hold_late_ps": curve["hold_late"] * 1e12,
                                           "period_ps": curve["period"] * 1e12,
                                           "position_ps": (np.array(curve["position"]) * 1e12).round(3).tolist(),
                                           "shift_ps": (np.array(curve["shift"]) * 1e12).round(4).tolist()}
                               for code, curve in whole.items()},
        "detector": detector,
        "sensitivity": {"band": band28, "vctrl": vctrl28, "charge_c": KICK_CHARGE, "nodes": kicks},
        "device_noise": results["noise"],
    }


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


def reset_trim(path=TRIM_FILE):
    """The trim law's coefficients as the register block resets them."""
    path = pathlib.Path(path)
    if not path.exists():
        raise loop.ModelError(f"no trim coefficients at {path}; make them with python3 -m model.trim")
    try:
        found = json.loads(path.read_text())
        return float(found["a"]), float(found["b"]), float(found["c"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise loop.ModelError(f"{path} holds no trim coefficients: {error}") from None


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=int(os.environ.get("MODEL_WORKERS", "2")))
    parser.add_argument("--fitted", help="also write the fitted parameters here")
    parser.add_argument("--from-fitted", help="skip the simulations and evaluate these fitted parameters")
    parser.add_argument("--no-ramps", action="store_true")
    parser.add_argument("--own-trim", action="store_true",
                        help="evaluate with this corner's own best trim rather than the register reset values")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.dir or spice.ROOT / "runs" / "model" / arguments.corner)
    folder.mkdir(parents=True, exist_ok=True)
    began, cpu_began = time.time(), cpu_seconds()
    steps = Steps()

    try:
        if arguments.from_fitted:
            fitted = json.loads(pathlib.Path(arguments.from_fitted).read_text())
            fitted.pop("results", None)
        else:
            fitted = simulate(arguments.corner, folder, arguments.workers, steps)
            (folder / "simulated.json").write_text(json.dumps(fitted, indent=1))
        simulated = time.time()
        parameters = Parameters(fitted)
        targets = trim_targets(parameters)
        own = logic.fit_trim(targets)
        log(f"this corner alone would trim with a = {own[0]:g}, b = {own[1]:g}, c = {own[2]:g}")
        coefficients = own if arguments.own_trim else reset_trim()
        results = steps.run("model figures and ramps", evaluate, parameters, coefficients, folder,
                            ramps=not arguments.no_ramps)
    except (spice.SimulationError, measure.MeasurementError, loop.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    fitted["trim"] = results["trim"]
    fitted["trim_source"] = "this corner's own fit" if arguments.own_trim else "register reset values (model/fitted/trim.json)"
    fitted["trim_own"] = {"a": own[0], "b": own[1], "c": own[2]}
    fitted["trim_targets"] = [[band, n, [round(cost, 4) for cost in costs]] for band, n, costs in targets]
    command = " ".join(["python3 -m model"] + list(sys.argv[1:] if argv is None else argv))
    if not arguments.from_fitted:
        fitted["simulations"] = (f"signoff sim signoff/apprel.toml model --corner {arguments.corner} ({command})"
                                 if os.environ.get("SIGNOFF_DIR") else command) + ", schematic netlists"
    fitted["generator"] = command
    fitted["results"] = {key: value for key, value in results.items() if key != "spectra"}
    fitted["spectra"] = results["spectra"]
    if not arguments.from_fitted:
        fitted["cpu_seconds"] = round(cpu_seconds() - cpu_began)
        fitted["wall_seconds"] = round(time.time() - began)
        fitted["steps"] = [{"step": name, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1)} for name, wall, cpu in steps.rows]
    text = json.dumps(fitted, indent=1)
    (folder / "fitted.json").write_text(text)
    if arguments.fitted:
        pathlib.Path(arguments.fitted).write_text(text + "\n")

    log(f"trim rs = {coefficients[0]:g} + {coefficients[1]:g} x band + {coefficients[2]:g} x (N - 28), rounded, 0 to 15")
    log("jitter is an estimate from simulated sensitivities and device noise; by source at N = "
        f"{results['jitter_worst_n']} (ps rms, 10 kHz to 50 MHz): "
        + ", ".join(f"{name} {value:.3f}" for name, value in results["jitter"][str(results['jitter_worst_n'])].items()))
    for name, wall, cpu in steps.rows:
        log(f"{name:<32} {wall:7.0f} s wall {cpu:7.0f} s CPU")
    log(f"simulations {simulated - began:.0f} s, whole bench {time.time() - began:.0f} s of wall time, "
        f"{cpu_seconds() - cpu_began:.0f} s of CPU with {arguments.workers} workers")
    print(f"jtf_bw_mhz = {results['jtf_bw_mhz']:.4f}")
    print(f"jtf_peak_db = {results['jtf_peak_db']:.4f}")
    print(f"jitter_rms_ps = {results['jitter_rms_ps']:.4f}")
    if "ramp_unlocked_cycles" in results:
        print(f"ramp_unlocked_cycles = {results['ramp_unlocked_cycles']}")
        print(f"ramp_band_changes = {results['ramp_band_changes']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
