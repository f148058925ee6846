import json
import math

import numpy as np
import pytest

from bench import measure, spice
from model import bench, blocks, loop, noise, parameters
from model import detector as model_detector


# FILTER
def test_filter_step_matches_the_analytic_charge_response():
    charge = 20e-15
    phi, gamma, b = loop.filter_step()
    state = phi @ (b * charge)
    vctrl, cap = loop.filter_response(charge, loop.PERIOD)
    assert state[0] == pytest.approx(vctrl, rel=1e-9)
    assert state[1] == pytest.approx(cap, rel=1e-9)

    # first VCTRL jump is Q / C2, the end value Q / (C1 + C2)
    assert b[0] * charge == pytest.approx(charge / 1.5e-12)
    end = np.linalg.matrix_power(phi, 50) @ (b * charge)
    assert end == pytest.approx([charge / 61.5e-12] * 2, rel=1e-6)

    times = np.linspace(0, loop.PERIOD, 20001)
    vctrl_t, cap_t = loop.filter_response(charge, times)
    integral = gamma @ (b * charge)
    assert integral[0] == pytest.approx(np.trapezoid(vctrl_t, times), rel=1e-6)
    assert integral[1] == pytest.approx(np.trapezoid(cap_t, times), rel=1e-6)


def test_filter_rejects_a_missing_value():
    with pytest.raises(loop.ModelError):
        loop.filter_step(r1=0)


# JITTER TRANSFER
@pytest.mark.parametrize("beta", [0.064, 0.23, 0.308])
def test_pure_realignment_is_beta_over_one_minus_keep_z(beta):
    a_matrix, b_reference, _, _ = loop.linear_system(beta, 0.0, 0.6e9, 2.8e9)
    frequencies = np.array([1e5, 1e6, 5e6, 2e7, 4.9e7])
    z = np.exp(2j * np.pi * frequencies * loop.PERIOD)
    expected = beta / (1 - (1 - beta) / z)
    assert loop.transfer(a_matrix, b_reference, frequencies) == pytest.approx(expected, rel=1e-9)
    bandwidth, peak = loop.bandwidth_and_peaking(a_matrix, b_reference)
    assert bandwidth == pytest.approx(loop.realignment_bandwidth(beta), rel=2e-3)
    assert peak == pytest.approx(0.0, abs=1e-6)


def test_realignment_bandwidth_known_answer():
    # acos((1 + 0.77^2 - 2 x 0.23^2) / 1.54) / (2 pi x 10 ns)
    assert loop.realignment_bandwidth(0.23) == pytest.approx(4.181e6, rel=1e-3)


def test_pump_widens_the_bandwidth_and_a_reversed_pump_is_unstable():
    realign_only = loop.bandwidth_and_peaking(*loop.linear_system(0.2, 0.0, 0.6e9, 2.8e9)[:2])[0]
    both = loop.bandwidth_and_peaking(*loop.linear_system(0.2, 20e-6, 0.6e9, 2.8e9)[:2])[0]
    # 20 uA/ns of pump gain at 0.6 GHz/V and N = 28 widens 3.566 MHz to 4.607 MHz; twice the gain gives
    # 2.07 MHz more and half of it 0.52 MHz
    assert realign_only == pytest.approx(3.566e6, rel=1e-3)
    assert both - realign_only == pytest.approx(1.041e6, rel=0.01)
    with pytest.raises(loop.ModelError):
        loop.bandwidth_and_peaking(*loop.linear_system(0.0, -20e-6, 0.6e9, 2.8e9)[:2])


def test_pump_alone_settles_a_late_ring_and_keeps_the_sign():
    start = {"n": 28, "vctrl": 1.25, "step_ps": 50.0, "beta": 0.2, "kvco_hz_per_v": 0.6e9, "detector_gain": 20e-6}
    pumped = loop.step_response(start, 3000, realign=False)
    assert pumped[0] == 50.0

    # 1 fC lands on VCTRL, whose mean over the next period (0.512 mV) speeds the 2.8 GHz ring up by 307 kHz
    times = np.linspace(0, loop.PERIOD, 200001)
    mean = np.trapezoid(loop.filter_response(50e-12 * 20e-6, times)[0], times) / loop.PERIOD
    expected = 50.0 + (28 / (2.8e9 + 0.6e9 * mean) - loop.PERIOD) * 1e12
    assert pumped[1] == pytest.approx(expected, abs=1e-4)
    assert 50.0 - pumped[1] == pytest.approx(1.097, rel=0.01)
    assert abs(pumped[-1]) < 1.0
    realigned = loop.step_response(start, 3, realign=True)
    assert realigned[1] == pytest.approx(50.0 * 0.8, rel=0.05)
    with pytest.raises(loop.ModelError):
        loop.step_response({"n": 28, "vctrl": 1.25}, 3)


def test_realignment_curve_holds_its_range():
    period = 357e-12
    position = np.linspace(0, period, 16, endpoint=False)
    shift = 17e-12 * np.sin(2 * np.pi * (position - 25e-12) / period)
    curve = loop.Realignment(0.2, period, position, shift, stable=25e-12)
    assert curve(4e-12) == pytest.approx(-0.8e-12)
    assert curve(150e-12) < 0 and abs(curve(150e-12)) <= 17e-12 + 1e-15
    assert curve(-90e-12) == pytest.approx(17e-12, rel=0.05)



def test_realignment_lookup_is_linear_and_wraps_the_period():
    period = 360e-12
    position = np.array([0, 40, 90, 130, 180, 220, 270, 310]) * 1e-12
    shift = np.array([2, -3, -6, -9, 7, 5, 4, 3]) * 1e-12
    curve = loop.Realignment(0.2, period, position, shift, stable=20e-12)

    # error = stable - position, so the pulse at 90 ps sees -70 ps and the one at 40 ps sees -20 ps
    assert curve(-70e-12) * 1e12 == pytest.approx(-6)
    assert curve(-45e-12) * 1e12 == pytest.approx(-4.5)
    assert curve(-45e-12 + 2 * period) * 1e12 == pytest.approx(-4.5)
    assert curve(50e-12) * 1e12 == pytest.approx(2.6)

    # from the last sample (160 ps) to the first one a period on (200 ps)
    assert curve(180e-12) * 1e12 == pytest.approx(6)
    assert curve(-180e-12) * 1e12 == pytest.approx(6)
    for error in np.linspace(-400e-12, 400e-12, 97):
        if abs(error) > curve.linear_span:
            wrapped = (error + period / 2) % period - period / 2
            expected = np.interp(wrapped, curve.errors, curve.shifts, period=period)
            assert curve(error) * 1e12 == pytest.approx(expected * 1e12, abs=1e-9)

# NOISE
def test_sensitivity_moments_of_a_known_curve():
    phase = (np.arange(40) + 0.5) / 40
    values = 2e9 + 3e9 * np.sin(2 * np.pi * phase)
    mean, square = noise.sensitivity_moments(phase[::-1], values[::-1])
    assert mean == pytest.approx(2e9, rel=1e-3)
    assert square == pytest.approx(4e18 + 4.5e18, rel=1e-2)
    with pytest.raises(loop.ModelError):
        noise.sensitivity_moments(phase[:5], values[:5])


def test_ring_white_noise_under_realignment_alone():
    beta, diffusion = 0.25, 1e-14
    system = loop.linear_system(beta, 0.0, 0.6e9, 2.8e9)
    rms, total, _, _ = noise.jitter(system, 2.8e9, {"ring_white": diffusion}, points=4000)
    keep = (1 - beta) ** 2
    sampled = keep * diffusion * loop.PERIOD / (1 - keep)
    expected = math.sqrt(sampled + diffusion * loop.PERIOD / 2)
    assert total == pytest.approx(expected, rel=0.02)


def test_reference_noise_passes_inside_the_bandwidth():
    system = loop.linear_system(0.2, 0.0, 0.6e9, 2.8e9)
    rms, _, frequency, dbc = noise.jitter(system, 2.8e9, {"reference": True})
    # at 10 kHz the ring carries the reference's phase noise times N squared
    expected = noise.reference_dbc(1e4) + 20 * math.log10(28)
    assert dbc["reference"][0] == pytest.approx(expected, abs=0.1)


def test_split_density_finds_white_and_flicker():
    frequency = np.geomspace(1e3, 1e9, 61)
    white, flicker = noise.split_density(frequency, 1e-22 + 3e-16 / frequency)
    assert white == pytest.approx(1e-22, rel=0.1)
    assert flicker == pytest.approx(3e-16, rel=0.05)
    with pytest.raises(loop.ModelError):
        noise.split_density(frequency, -np.ones(61))


def test_filter_noise_is_four_k_t_r_at_low_offsets():
    low = noise.filter_noise(1e3, temperature=27.0)
    expected = 4 * noise.BOLTZMANN * 300.15 * 12e3 * (60 / 61.5) ** 2
    assert low == pytest.approx(expected, rel=1e-3)
    assert noise.filter_noise(1e9) < low / 100


# NETLIST HASH
NETLIST = """** sch_path: /somewhere/design/lpf.sch
.subckt lpf vctrl c1 GND
*.PININFO vctrl:B c1:B GND:B
XR1 vctrl c1 GND rppd w=2e-6 l=92.6e-6 m=1 b=0

XC1 c1 GND cap_cmim w=70e-6 l=71.3e-6 m=8
.ends
.subckt cp up dn GND
M1 up dn GND GND sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_netlist_hash_ignores_comments_and_order_but_not_devices():
    cells = ["lpf", "cp"]
    first = parameters.netlist_hash(NETLIST, cells)
    moved = NETLIST.replace("/somewhere/design", "/elsewhere/ci/design").replace("\nXC1", "\n* wire load\nXC1")
    assert parameters.netlist_hash(moved, cells) == first
    # signoff's copy joins continuation lines, lowers parameter names and names the cell after .ends
    signoff = NETLIST.replace("XR1 vctrl c1 GND rppd w=2e-6", "XR1 vctrl c1 GND rppd\n+ W=2e-6").replace(".ends\n.subckt cp", ".ends lpf\n.subckt cp")
    assert parameters.netlist_hash(signoff, cells) == first
    halves = NETLIST.split(".ends\n")
    assert parameters.netlist_hash(halves[1] + ".ends\n" + halves[0] + ".ends\n", cells) == first
    assert parameters.netlist_hash(NETLIST.replace("m=8", "m=7"), cells) != first
    with pytest.raises(loop.ModelError):
        parameters.netlist_hash(NETLIST, cells + ["pfd"])


def test_load_fitted_refuses_a_fit_of_other_netlists(tmp_path):
    cells = parameters.CELLS
    text = "\n".join(f".subckt {cell} a b\nR1 a b 1k\n.ends" for cell in cells)
    fit = {"corner": "tt", "netlist_hash": parameters.netlist_hash(text)}
    (tmp_path / "tt.json").write_text(json.dumps(fit))
    assert parameters.load_fitted("tt", tmp_path, text)["corner"] == "tt"
    with pytest.raises(loop.ModelError, match="other netlists"):
        parameters.load_fitted("tt", tmp_path, text.replace("R1 a b 1k\n.ends\n.subckt cp", "R1 a b 2k\n.ends\n.subckt cp"))
    with pytest.raises(loop.ModelError, match="no fitted"):
        parameters.load_fitted("slow", tmp_path, text)
    (tmp_path / "fast.json").write_text(json.dumps(fit)[:-10])
    with pytest.raises(loop.ModelError, match="not JSON"):
        parameters.load_fitted("fast", tmp_path, text)
    (tmp_path / "slow.json").write_text(json.dumps({"corner": "slow"}))
    with pytest.raises(loop.ModelError, match="no netlist hash"):
        parameters.load_fitted("slow", tmp_path, text)


def test_filter_values_reach_the_loop():
    fit = {"filter": {"r1_ohm": 24e3, "c1_f": 60e-12, "c2_f": 1.5e-12}}
    assert parameters.filter_of(fit) == (24e3, 60e-12, 1.5e-12)
    assert parameters.filter_of({}) is None
    with pytest.raises(loop.ModelError):
        parameters.filter_of({"filter": {"r1_ohm": 12e3, "c1_f": 60e-12}})
    nominal = loop.bandwidth_and_peaking(*loop.linear_system(0.2, 20e-6, 0.6e9, 2.8e9)[:2])[0]
    doubled = loop.bandwidth_and_peaking(*loop.linear_system(0.2, 20e-6, 0.6e9, 2.8e9,
                                                             filter_values=(24e3, 60e-12, 1.5e-12))[:2])[0]
    assert doubled > nominal * 1.05


# REALIGNMENT SWEEPS
def test_secant_zero_brackets_or_extrapolates_a_rising_curve():
    positions = np.array([30, 10, 20]) * 1e-12
    shifts = 0.25 * (positions - 12e-12)
    zero, slope = blocks.secant_zero(positions, shifts, 50e-12)
    assert zero == pytest.approx(12e-12, abs=1e-16) and slope == pytest.approx(0.25)

    # no bracket: the secant through the two samples nearest zero, held to the limit
    positions = np.array([20, 30, 40]) * 1e-12
    shifts = 0.2 * (positions - 14e-12)
    assert blocks.secant_zero(positions, shifts, 50e-12)[0] == pytest.approx(14e-12, abs=1e-16)
    assert blocks.secant_zero(positions, shifts, 3e-12)[0] == pytest.approx(17e-12, abs=1e-16)
    assert blocks.secant_zero(positions[::-1], shifts[::-1], 50e-12)[0] == pytest.approx(14e-12, abs=1e-16)

    # a falling curve has no stable point
    with pytest.raises(measure.MeasurementError):
        blocks.secant_zero(positions, -shifts, 50e-12)
    with pytest.raises(measure.MeasurementError):
        blocks.secant_zero(positions[:1], shifts[:1], 50e-12)


def test_sides_count_samples_about_the_zero():
    assert blocks.sides([1, 2, 3, 4, 5], None, 2.5) == (2, 3)
    assert blocks.sides([1, 2, 3, 4, 5], None, 4.5) == (4, 1)


def test_slots_count_measured_crossings_not_nominal_periods():
    # the free ring runs at 357.58 ps against a nominal 357.14 ps, and its measured crossings are uneven
    period = 357.58e-12
    jitter = np.zeros(12)
    jitter[9] = 2e-12
    crossings = 1.4e-9 + period * np.arange(12) + jitter
    clock = {"last": crossings[-1], "period": period, "crossings": crossings.tolist()}
    times = blocks.slot_times(clock, [20e-12, -5e-12, 30e-12], spacing=8, moves=[1e-12, -2e-12, 0.0])

    # crossing 0 lies before SETTLE, so the first slot is crossing 1 + LEAD_PERIODS, a measured one
    assert blocks.LEAD_PERIODS == 8
    assert times[0] == pytest.approx(crossings[9] + 20e-12, abs=1e-16)
    assert times[1] == pytest.approx(crossings[11] + 6 * period + 1e-12 - 5e-12, abs=1e-16)
    assert times[2] == pytest.approx(crossings[11] + 14 * period - 1e-12 + 30e-12, abs=1e-16)


def test_positions_unwrap_about_the_expected_point_and_keep_clear_of_the_crossing():
    period = 360e-12
    assert blocks.unwrapped(355e-12, 3e-12, period) == pytest.approx(-5e-12)
    assert blocks.unwrapped(-2e-12, 300e-12, period) == pytest.approx(358e-12)
    with pytest.raises(measure.MeasurementError):
        blocks.unwrapped(3e-12 + period / 2 - 10e-12, 3e-12, period)


def test_pulse_position_comes_from_the_crossings_before_it():
    # a pulse 2 ps after a crossing that it moves itself: the position must come from the edges before
    period = 357e-12
    edges = list(1e-9 + period * np.arange(40))
    event = edges[20] + 2e-12
    moved = [edge + (0.5e-12 if edge > event - 1e-12 else 0.0) for edge in edges]
    moved[20] = edges[20] - 4e-12  # the crossing next to the pulse is dragged
    positions, shifts = blocks.train_shifts(np.array(moved), [event], period, offsets=[3e-12])
    assert positions[0] == pytest.approx(2e-12, abs=1e-15)
    assert shifts[0] == pytest.approx(0.5e-12, abs=1e-15)


# DETECTOR AND FIGURES
def test_detector_gain_from_offsets_near_zero():
    gain = model_detector.gain([-150, -50, 50, 150], [-2.9, -1.0, 1.2, 3.5])
    assert gain == pytest.approx(2.2e-15 / 100e-12)
    with pytest.raises(spice.SimulationError):
        model_detector.gain([0, 50, 100], [0.1, 1.2, 2.3])


def test_detector_deck_places_each_offset_on_its_second_cycle():
    text = model_detector.deck([-50, 100])
    assert "meas tran q_m50 INTEG i(Vmeter) FROM=68n TO=78n" in text
    assert "meas tran q_p100 INTEG i(Vmeter) FROM=88n TO=98n" in text
    feedback = text[text.index("Vfbq_p"):text.index("Vfbq_n")]
    reference = text[text.index("Vrefq_p"):text.index("Vrefq_n")]
    assert "+ 69950.000p {lo}\n+ 70010.000p {hi}" in feedback and "+ 90100.000p {lo}\n+ 90160.000p {hi}" in feedback
    assert "70100.000p" not in feedback and "89950.000p" not in feedback
    assert "+ 70000.000p {lo}\n+ 70060.000p {hi}" in reference and "+ 90000.000p {lo}" in reference
    assert "tran 8p 100n 0 8p" in text
    with pytest.raises(spice.SimulationError):
        model_detector.deck([50, 50])


def test_worst_bandwidth_is_the_farthest_from_five_megahertz_in_either_order():
    rows = {24: {"bw_mhz": 4.2, "peak_db": 0.1}, 28: {"bw_mhz": 5.1, "peak_db": 0.4}, 32: {"bw_mhz": 6.3, "peak_db": 0.2}}
    assert bench.worst_rows(rows) == (6.3, 0.4)
    rows[32]["bw_mhz"] = 5.6
    assert bench.worst_rows(rows) == (4.2, 0.4)
    reversed_rows = dict(reversed(list(rows.items())))
    assert bench.worst_rows(reversed_rows) == (4.2, 0.4)


def test_beta_model_interpolates_codes_and_ratios():
    found = {(28, 5): {"beta": 0.15}, (28, 15): {"beta": 0.35}, (24, 10): {"beta": 0.2}, (32, 5): {"beta": 0.18}}
    model = bench.beta_model(found)
    assert model["beta_by_code"][0] == 0.0
    assert model["beta_by_code"][5] == pytest.approx(0.15)
    assert model["beta_by_code"][10] == pytest.approx(0.25)
    assert model["beta_by_code"][2] == pytest.approx(0.06)
    assert model["beta_ratio_by_n"] == pytest.approx({"28": 1.0, "24": 0.8, "32": 1.2})
    with pytest.raises(measure.MeasurementError):
        bench.beta_model({(24, 5): {"beta": 0.1}})


def test_a_failed_job_cancels_the_queued_ones_and_stops_ngspice(tmp_path):
    import threading
    ran, release = [], threading.Event()
    jobs = bench.Jobs(1, bench.Steps())

    def fail():
        release.wait(5)
        raise measure.MeasurementError("first job failed")

    try:
        first = jobs.submit("first", fail)
        second = jobs.submit("second", lambda: ran.append(True))
        release.set()
        with pytest.raises(measure.MeasurementError, match="first job failed"):
            jobs.wait()
        jobs.pool.shutdown(wait=True)
        assert second.cancelled() and not ran
        assert jobs.failure is first.exception()
        with pytest.raises(spice.SimulationError, match="stopped"):
            spice.run("* nothing\n.end\n", tmp_path)
    finally:
        spice.STOPPED.clear()
