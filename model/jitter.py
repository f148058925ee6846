import argparse
import json
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

from bench import measure, ring, spice
from model import blocks, logic, loop, noise, parameters
from model import detector as model_detector
from model.bench import Jobs, Steps, cpu_seconds, jitter_estimate, log, reset_trim, step_store
from model.parameters import Parameters
from model.store import StoreError

SWEEP_N = (24, 28, 32)
CI_N = (24,)   # the largest estimate at tt and fast in the former model bench
KICK_NODES = ("ph0p", "xring.es0", "xring.ec0")
KICK_PHASES = 20
KICK_RUNS = 4          # each run spans the period, so the ring's slow creep walks each kick less
KICK_CHARGE = 2e-15
OP_PERIODS = 6
OP_STEPS = 50


# OPERATING POINT
def operating_point(corner, band, vctrl, code, shape, folder):
    """Mean emitter level of stage 0's signal and cross-coupled pairs and mean drop across its loads,
    over whole ring periods of a short free run at the loop's band and VCTRL."""
    guess = 1e-9 / ring.guess_ghz(band)
    stop = blocks.SETTLE + OP_PERIODS * guess
    probes = ["ph0p", "ph0n", "xring.es0", "xring.ec0"]
    spice.run(ring.deck(corner, band, vctrl, code, stop, guess / OP_STEPS, probes=probes,
                        realignment=blocks.realignment_sources(shape)), folder)
    waves = spice.waveforms(pathlib.Path(folder) / "ring.dat", ["ph0p", "ph0n", "es0", "ec0"])
    return whole_period_means(waves, spice.supplies(corner)[1], blocks.SETTLE)


def whole_period_means(waves, vcc, after):
    time = waves["time"]
    edges = measure.crossings(time, waves["ph0p"] - waves["ph0n"], edge="rise")
    edges = edges[edges > after]
    if edges.size < 3:
        raise measure.MeasurementError(f"{edges.size} rising ph0 crossings after {after * 1e9:g} ns, need 3")
    keep = (time >= edges[0]) & (time <= edges[-1])

    def mean(values):
        return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))

    return {"signal_drain_v": mean(waves["es0"]), "cross_drain_v": mean(waves["ec0"]),
            "load_drop_v": vcc - (mean(waves["ph0p"]) + mean(waves["ph0n"])) / 2}


# DEVICE NOISE
NOISE_OUTPUTS = {"signal_copy": "outa", "cross_copy": "outx", "sum": "outsum", "difference": "outdiff",
                 "signal_tail": "outs", "cross_tail": "outc", "pump": "outp"}


NOISE_DECK = """* device noise of the ring's tails, vco_vi, a load resistor and the pump
.option method=trap
Vcc vcc 0 {{vcc}}
Vctrl vctrl 0 DC {vctrl} AC 1
Vdd vdd 0 {{vdd}}
Xbias vdd ibias sp sp sp sp sp sp sp sp sp sp sp sp sp sp sp sp sp vbg vcc vdd 0 bias
XMsp sp sp 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=14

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
VsC vtailc tc 0
HC outc 0 VsC 1
Vtailc vtailc 0 {tail_cross}
XMTX tx icc 0 0 sg13_hv_nmos w=1e-6 l=0.5e-6 ng=1 m=48
VsX vtailc tx 0
HX outx 0 VsX 1
Hsum outsum 0 poly(2) VsA VsX 0 1 1
Hdiff outdiff 0 poly(2) VsA VsX 0 1 -1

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


def noise_deck(vctrl, point, output):
    """Noise deck at the measured operating point, with vco_vi fed from the bias block as in the loop."""
    return NOISE_DECK.format(vctrl=f"{vctrl:.6f}", tail=f"{point['signal_drain_v']:.4f}",
                             tail_cross=f"{point['cross_drain_v']:.4f}", drop=f"{point['load_drop_v']:.4f}",
                             output=output)


def spectrum(corner, vctrl, point, output, folder):
    text = noise_deck(vctrl, point, output)
    title, _, body = text.partition("\n")
    log_text = spice.run(f"{title}\n{spice.header(corner)}\n{spice.cells(['bias', 'vco_vi', 'cp'])}\n{body}", folder)
    found = dict(re.findall(r"(?m)^i\((\w+)\)\s*=\s*([-+0-9.eE]+)", log_text))
    currents = {name.lower(): abs(float(value)) for name, value in found.items()}
    if len(currents) != 5:
        raise spice.SimulationError(f"noise deck in {folder} printed {len(currents)} of 5 currents")
    data = spice.waveforms(pathlib.Path(folder) / "noise.dat", ["onoise", "inoise"])
    if not np.all(np.isfinite(data["onoise"])) or data["onoise"].size < 20:
        raise spice.SimulationError(f"noise spectrum in {folder} is short or not a number")
    return data["time"], data["onoise"] ** 2, currents


def device_noise(corner, vctrl, point, folder):
    """Densities (A^2/Hz) of every output of the noise deck, and the tail currents and load."""
    folder = pathlib.Path(folder)
    found = {name: spectrum(corner, vctrl, point, output, folder / name) for name, output in NOISE_OUTPUTS.items()}
    frequency = found["signal_tail"][0]
    for name, (other, _, _) in found.items():
        if other.shape != frequency.shape or np.any(np.abs(other / frequency - 1) > 1e-6):
            raise spice.SimulationError(f"noise spectrum {name} has other frequencies")
    currents = found["signal_tail"][2]
    return {"frequency_hz": frequency, **{f"{name}_a2": density for name, (_, density, _) in found.items()},
            "signal_tail_amps": currents["vss"], "cross_tail_amps": currents["vsc"],
            "load_ohms": point["load_drop_v"] / currents["vrl"]}


def tail_noise(corner, band, vctrl, code, shape, folder):
    point = operating_point(corner, band, vctrl, code, shape, pathlib.Path(folder) / "op")
    return point, device_noise(corner, vctrl, point, folder)


def shared_on_signal_tails(densities, signal_mean, cross_mean):
    """Density on the four signal tails alone that moves the ring as the noise that vco_vi and the
    mirror diodes share among all eight tails does.

    Each copy's own noise is taken out, because the ring's white and flicker terms count it once per tail.
    The cross term of the two copies is a quarter of the sum less the difference.
    """
    if not signal_mean:
        raise loop.ModelError("signal tail's mean sensitivity is zero")
    ratio = cross_mean / signal_mean
    signal = densities["signal_copy_a2"] - densities["signal_tail_a2"]
    cross = densities["cross_copy_a2"] - densities["cross_tail_a2"]
    common = (densities["sum_a2"] - densities["difference_a2"]) / 4
    total = signal + ratio ** 2 * cross + 2 * ratio * common
    if np.any(total < -1e-3 * (signal + ratio ** 2 * cross)):
        raise loop.ModelError("shared tail noise comes out negative beyond rounding")
    return np.clip(total, 1e-40, None)


# LOOP
class LoopPoint:
    """What jitter_estimate reads of a fit, with beta measured at each evaluated N and its code."""

    lock_point = Parameters.lock_point
    system = Parameters.system

    def __init__(self, fitted):
        self.fitted = fitted
        self.temperature = float(fitted["temperature_c"])
        self.tuning = logic.Tuning(fitted["vctrl_v"], fitted["band_ghz_by_temp"])
        self.gain = float(fitted["detector"]["gain_c_per_s"])
        if not self.gain > 0:
            raise loop.ModelError("detector gain must be positive: a late ring edge charges VCTRL")
        if fitted["detector"].get("on_time_ps") is None:
            raise loop.ModelError("detector table holds no on-time")
        self.filter_values = parameters.filter_of(fitted)
        if self.filter_values is None:
            raise loop.ModelError("fit holds no filter values")
        self.measured_beta = {(int(n), int(code)): float(value) for n, code, value in fitted["beta_at"]}

    def beta(self, code, n):
        if (n, code) not in self.measured_beta:
            raise loop.ModelError(f"beta was not measured at N = {n}, code {code}")
        return self.measured_beta[(n, code)]


def joined(runs):
    """The kicks of several runs, node by node."""
    found = {node: {"phase": [], "seconds_per_coulomb": []} for node in KICK_NODES}
    for run in runs:
        for node in KICK_NODES:
            if len(run[node]["phase"]) != len(run[node]["seconds_per_coulomb"]):
                raise measure.MeasurementError(f"kicks on {node} hold unequal phases and shifts")
            for key in ("phase", "seconds_per_coulomb"):
                found[node][key] += list(run[node][key])
    return found


# SELECTION
def worst_n(totals):
    """N with the largest estimate, from {N: seconds}; the higher N among equals."""
    if not totals:
        raise loop.ModelError("no jitter estimate to choose from")
    for n, value in totals.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise loop.ModelError(f"jitter estimate at N = {n} is {value!r}")
    return max(totals, key=lambda n: (totals[n], n))


# BENCH
def simulate(corner, folder, workers, n_values, coefficients, steps):
    folder = pathlib.Path(folder)
    jobs = Jobs(workers, steps)
    try:
        return simulated(corner, folder, n_values, coefficients, jobs)
    except BaseException:
        jobs.stop()
        raise
    finally:
        jobs.pool.shutdown(wait=True, cancel_futures=True)


def simulated(corner, folder, n_values, coefficients, jobs):
    temperature = spice.supplies(corner)[2]
    shape_job = jobs.share("realignment pulse", blocks.pulse_shape, corner, folder / "pulse")
    detector_job = jobs.share("detector and pump", blocks.detector_table, corner, folder / "detector")
    filter_job = jobs.share("filter operating point", blocks.filter_values, corner, folder / "filter")
    table = jobs.steps.shared("tuning table", blocks.tuning_table, corner, folder / "tuning", pool=jobs.pool,
                              temperatures=())
    tuning = logic.Tuning(table["vctrl_v"], table["band_ghz_by_temp"])
    window = (table["accepted_window_v"][1] - table["accepted_window_v"][0]) / 2
    log(f"tuning table at {temperature:g} C, {table['source']}: check error {table['fit_error_pct']:.2f} %")

    points = {}
    for n in n_values:
        band, read, accepted = logic.band_search(tuning, n, temperature, window)
        vctrl = tuning.settled_vctrl(band, n * loop.REFERENCE_HZ, temperature)
        points[n] = (band, vctrl, logic.trim_code(coefficients, band, n))
        log(f"N = {n}: band {band}, VCTRL {vctrl:.3f} V (read {read:.2f} V, {'accepted' if accepted else 'cal_fail'}), "
            f"trim code {points[n][2]}")

    # each N gets its own free run, beta, kicks and device noise at its own lock point
    clocks, betas, kicks, noises = {}, {}, {}, {}
    phases = list((np.arange(KICK_PHASES) + 0.5) / KICK_PHASES)
    for n in n_values:
        band, vctrl, code = points[n]
        clocks[n] = jobs.share(f"free ring N = {n}", blocks.free_run, corner, band, vctrl, shape_job, folder / f"free_n{n}")
        noises[n] = jobs.submit(f"operating point and device noise N = {n}", lambda band=band, vctrl=vctrl, code=code, n=n:
                                tail_noise(corner, band, vctrl, code, shape_job.result(), folder / f"noise_n{n}"))
    for n in n_values:
        band, vctrl, code = points[n]
        betas[n] = jobs.share(f"beta N = {n} code {code}", blocks.fine_beta, corner, band, vctrl, code, shape_job,
                              folder / f"beta_n{n}", clocks[n])
        kicks[n] = [jobs.submit(f"charge kicks N = {n}, {part + 1} of {KICK_RUNS}",
                                lambda band=band, vctrl=vctrl, code=code, n=n, part=part: blocks.kicks(
                                    corner, band, vctrl, code, list(KICK_NODES), phases[part::KICK_RUNS], KICK_CHARGE,
                                    folder / f"kicks_n{n}_{part}", clocks[n].result(), shape_job.result()))
                    for part in range(KICK_RUNS)]
    jobs.wait()

    detector = detector_job.result()
    detector["gain_c_per_s"] = model_detector.gain(detector["offset_ps"], detector["charge_fc"])
    return {"table": table, "window": window, "points": points, "detector": detector, "filter": filter_job.result(),
            "betas": {n: job.result() for n, job in betas.items()},
            "kicks": {n: joined([job.result() for job in parts]) for n, parts in kicks.items()},
            "noise": {n: job.result() for n, job in noises.items()}}


def fitted_for(corner, found, n):
    """What LoopPoint and jitter_estimate read to evaluate one N."""
    band, vctrl, code = found["points"][n]
    window = found["window"]
    kicks = found["kicks"][n]
    return {
        "corner": corner, "temperature_c": spice.supplies(corner)[2],
        "vctrl_v": found["table"]["vctrl_v"], "band_ghz_by_temp": found["table"]["band_ghz_by_temp"],
        "window_v": [logic.CENTRE - window, logic.CENTRE + window],
        "beta_at": [[n, code, found["betas"][n]["beta"]]],
        "detector": found["detector"],
        "filter": found["filter"],
        "sensitivity": {"band": band, "vctrl": vctrl, "code": code, "charge_c": KICK_CHARGE,
                        "nodes": {node: kicks[node] for node in KICK_NODES}},
        "device_noise": dict(found["noise"][n][1]),
    }


def estimate(fitted, n):
    """Jitter by source (s) at N with the shared tail noise of both kinds of tail, and the total with
    the signal tails alone, as the noise deck's isig copy gives it."""
    point = LoopPoint(fitted)
    band, code = fitted["sensitivity"]["band"], fitted["sensitivity"]["code"]
    nodes = fitted["sensitivity"]["nodes"]
    means = {node: noise.sensitivity_moments(nodes[node]["phase"], nodes[node]["seconds_per_coulomb"])[0]
             for node in ("xring.es0", "xring.ec0")}
    densities = fitted["device_noise"]
    densities["coherent_tail_a2"] = densities["signal_copy_a2"]
    _, signal_only, _, _ = jitter_estimate(point, band, code, n)
    densities["coherent_tail_a2"] = shared_on_signal_tails(densities, means["xring.es0"], means["xring.ec0"])
    rms, total, _, _ = jitter_estimate(point, band, code, n)
    return rms, total, signal_only, means


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter estimate of the loop model at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--n", type=int, nargs="+", default=list(CI_N), help="N values to estimate")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.dir or spice.ROOT / "runs" / "jitter" / arguments.corner)
    folder.mkdir(parents=True, exist_ok=True)
    began, cpu_began = time.time(), cpu_seconds()
    n_values = sorted(set(arguments.n))
    if any(not 24 <= n <= 32 for n in n_values):
        print(f"jitter bench failed: N must lie from 24 to 32, not {n_values}", file=sys.stderr)
        return 1
    if n_values != list(SWEEP_N):
        log(f"estimate at N = {', '.join(map(str, n_values))} only, not at each of N = 24, 28 and 32, to keep the "
            "bench within its CPU budget")

    try:
        steps = Steps(step_store(arguments.corner))
        coefficients = reset_trim()
        found = simulate(arguments.corner, folder, arguments.workers, n_values, coefficients, steps)
        estimates = {n: estimate(fitted_for(arguments.corner, found, n), n) for n in n_values}
        worst = worst_n({n: value[1] for n, value in estimates.items()})
    except (spice.SimulationError, measure.MeasurementError, loop.ModelError, StoreError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1

    filters, detector = found["filter"], found["detector"]
    log(f"lpf: R1 {filters['r1_ohm'] / 1e3:.3f} kOhm, C1 {filters['c1_f'] * 1e12:.2f} pF, C2 {filters['c2_f'] * 1e12:.3f} pF")
    log(f"detector and pump: {detector['gain_c_per_s'] * 1e6:.2f} fC/ns, on-time {detector['on_time_ps']:.0f} ps")
    record = {"corner": arguments.corner, "filter": filters, "detector": detector, "n": {}}
    for n in n_values:
        band, vctrl, code = found["points"][n]
        rms, total, signal_only, means = estimates[n]
        point = found["noise"][n][0]
        log(f"N = {n}: beta {found['betas'][n]['beta']:.4f} at code {code}; mean sensitivity {means['xring.es0']:.0f} s/C "
            f"on a signal tail, {means['xring.ec0']:.0f} s/C on a cross-coupled tail; emitters {point['signal_drain_v']:.3f} "
            f"and {point['cross_drain_v']:.3f} V, load drop {point['load_drop_v'] * 1e3:.0f} mV")
        log(f"N = {n}: {total * 1e12:.3f} ps rms, {signal_only * 1e12:.3f} ps with the shared tail noise on the "
            "signal tails alone")
        record["n"][str(n)] = {"band": band, "vctrl": vctrl, "code": code, "beta": found["betas"][n]["beta"],
                               "operating_point": point, "mean_sensitivity_s_per_c": means,
                               "kicks": {node: found["kicks"][n][node] for node in KICK_NODES},
                               "total_ps": total * 1e12, "signal_tails_only_ps": signal_only * 1e12,
                               **{name: value * 1e12 for name, value in rms.items()}}
    (folder / "jitter.json").write_text(json.dumps(record, indent=1))

    log(f"estimate from simulated sensitivities and device noise (schematic netlists), worst at N = {worst}, "
        "ps rms from 10 kHz to 50 MHz by source:")
    for name, value in estimates[worst][0].items():
        log(f"  {name:<14} {value * 1e12:7.3f}")
    for line in steps.table(40):
        log(line)
    log(f"whole bench {time.time() - began:.0f} s of wall time, {cpu_seconds() - cpu_began:.0f} s of CPU "
        f"with {arguments.workers} workers")
    print(f"rms_ps = {estimates[worst][1] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
