import subprocess

import numpy as np
import pytest

from bench import loop


def test_divider_code_of_every_ratio():
    assert loop.divider_code(24) == (0, 0)
    assert loop.divider_code(28) == (1, 0)
    assert loop.divider_code(31) == (1, 3)
    assert loop.divider_code(32) == (2, 0)
    for ratio in (23, 33, 35):
        with pytest.raises(ValueError):
            loop.divider_code(ratio)


def test_bits_are_least_significant_first():
    assert loop.bits(1, 5) == [1, 0, 0, 0, 0]
    assert loop.bits(16, 5) == [0, 0, 0, 0, 1]
    assert loop.bits(6, 4) == [0, 1, 1, 0]


SNAPSHOT = """* Intermediate Transient Solution
.ic v(x_top.vctrl) = 1.1
.ic v(x_top.c1) = 1.2
.ic v(x_top.x_lpf.xc1.1) = 1.2
.ic v(x_top.ph0p) = 2.45
.ic v(x_top.x_cp.vdump) = 0.142
.ic v(x_top.x_vi.pbias) = 1.9
.ic v(x_top.ib_vco) = 0.9
.ic v(x_top.ib_vco_extra) = 0.8
.ic v(x_top.isig) = 0.7
.ic v(x_top.x_bias.vbp) = 1.6
.ic v(x_top.x_pfd.u_y) = 2.49
.ic v(x_top.x_pfd.d_y) = 0.0001
.ic v(x_top.up) = 0.0
.ic v(x_top.dn) = 2.49
.ic v(x_top.x_pfd.upr) = 0.0
.ic v(x_top.x_pfd.dnr) = 2.49
.ic v(x_top.x_pfd.rst_a) = 2.49
.ic v(x_top.x_pfd.rst) = 0.0
.ic v(x_top.x_pfd.dy_x) = 0.0001
.ic v(x_top.x_pfd.u_x) = 2.49
"""


def test_restart_moves_only_the_filter_to_the_preset():
    lines = loop.restart_state(SNAPSHOT, 1.25, 2.5).splitlines()
    assert ".ic v(x_top.vctrl)=1.25" in lines
    assert ".ic v(x_top.c1)=1.25" in lines
    assert ".ic v(x_top.x_lpf.xc1.1)=1.25" in lines
    assert ".ic v(x_top.ph0p)=2.45" in lines


def test_restart_lets_the_operating_point_solve_pump_and_bias():
    lines = loop.restart_state(SNAPSHOT, 1.25, 2.5).splitlines()
    for node, value in (("x_top.x_cp.vdump", "0.142"), ("x_top.x_vi.pbias", "1.9"), ("x_top.ib_vco", "0.9"),
                        ("x_top.isig", "0.7"), ("x_top.x_bias.vbp", "1.6")):
        assert f".nodeset v({node})={value}" in lines
        assert not any(line.startswith(f".ic v({node})") for line in lines)
    assert ".ic v(x_top.ib_vco_extra)=0.8" in lines


def test_restart_without_the_filter_or_the_pump_fails():
    with pytest.raises(loop.spice.SimulationError):
        loop.restart_state(".ic v(x_top.ph0p) = 2.45\n", 1.25, 2.5)
    without_pump = "\n".join(line for line in SNAPSHOT.splitlines() if "x_cp" not in line)
    with pytest.raises(loop.spice.SimulationError):
        loop.restart_state(without_pump, 1.25, 2.5)


def test_restart_clears_a_detector_left_set():
    lines = loop.restart_state(SNAPSHOT, 1.25, 2.5).splitlines()
    for node, value in (("x_pfd.u_y", "2.5"), ("x_pfd.d_y", "2.5"), ("up", "0"), ("dn", "0"), ("x_pfd.upr", "0"),
                        ("x_pfd.dnr", "0"), ("x_pfd.rst_a", "2.5"), ("x_pfd.rst", "0")):
        assert f".ic v(x_top.{node})={value}" in lines
    assert ".ic v(x_top.x_pfd.u_x)=2.49" in lines
    assert not any("x_pfd.dy_x" in line for line in lines)
    assert loop.restart_state(SNAPSHOT, 1.25, 2.2).count("=2.2\n") >= 3


def test_restart_without_the_detector_state_fails():
    without_dn = "\n".join(line for line in SNAPSHOT.splitlines() if "x_top.dn)" not in line)
    with pytest.raises(loop.spice.SimulationError):
        loop.restart_state(without_dn, 1.25, 2.5)


def test_merge_replaces_and_adds_nodes():
    merged = loop.merge(SNAPSHOT, {"x_top.ph0p": "2.2", "x_top.vbg": "1.05"})
    assert ".ic v(x_top.ph0p) = 2.45" not in merged
    assert ".ic v(x_top.ph0p) = 2.2" in merged
    assert ".ic v(x_top.vbg) = 1.05" in merged
    assert ".ic v(x_top.vctrl) = 1.1" in merged


# START-UP CHECKS

def pump_waves(dump, replica):
    time = np.linspace(0, 2e-9, 5)
    return {"time": time, "vctrl": np.full(5, 1.231), "x_cp.vdump": np.full(5, 1.231 + dump),
            "x_cp.vrep": np.full(5, 1.231 + replica)}


def test_pump_offsets_against_vctrl():
    dump, replica = loop.pump_offsets(pump_waves(2e-3, -1e-3), 1e-9)
    assert dump == pytest.approx(2e-3)
    assert replica == pytest.approx(-1e-3)


def test_unsettled_pump_fails_the_check():
    loop.check_pump(pump_waves(4e-3, -4e-3), 1e-9, lambda text: None, "test")
    with pytest.raises(loop.spice.SimulationError):
        loop.check_pump(pump_waves(-1.089, 0), 1e-9, lambda text: None, "test")
    with pytest.raises(loop.spice.SimulationError):
        loop.check_pump(pump_waves(0, 6e-3), 1e-9, lambda text: None, "test")


def settling_edges(relative_error, tau=8e-9, stop=21e-9, frequency=2.8e9):
    """Edges of a ring whose frequency starts high by relative_error and relaxes with tau."""
    time = np.linspace(0, stop, 200001)
    instantaneous = frequency * (1 + relative_error * np.exp(-time / tau))
    phase = np.concatenate(([0.0], np.cumsum(np.diff(time) * instantaneous[1:])))
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def test_window_frequencies_of_a_steady_ring():
    windows = loop.window_frequencies(settling_edges(0.0), 1e-9, 21e-9, 3)
    assert windows == pytest.approx(np.full(3, 2.8e9), rel=1e-6)
    assert loop.flat(windows, 20)


def test_settling_ring_is_not_flat():
    windows = loop.window_frequencies(settling_edges(3e-3), 1e-9, 21e-9, 3)
    assert windows[0] > windows[1] > windows[2]
    assert not loop.flat(windows, 20)


def test_flat_limit_is_twenty_ppm():
    assert loop.flat([2.8e9, 2.8e9 * (1 + 15e-6), 2.8e9], 20)
    assert not loop.flat([2.8e9, 2.8e9 * (1 + 25e-6), 2.8e9], 20)


@pytest.fixture
def stubbed_deck(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    top.write_text("* stand-in top level\n")
    monkeypatch.setattr(loop, "TOP", top)
    monkeypatch.setattr(loop.spice, "header", lambda corner: "* header\n")
    monkeypatch.setattr(loop.spice, "cells", lambda names, folder=None: "* cells\n")
    monkeypatch.setattr(loop.spice, "supplies", lambda corner: (1.2, 2.5, 27.0))


def test_deck_takes_the_top_level_given_and_skips_the_first_iteration(stubbed_deck):
    settings = {"ratio": 28, "band": 13, "strength": 8, "vctrl": 1.23, "state": SNAPSHOT, "stop": 10e-9,
                "max_step": 7e-12}
    text = loop.deck("tt", settings)
    assert "* stand-in top level" in text
    assert ".option noopiter" in text
    assert "v(x_top.x_cp.vdump)" in text and "v(x_top.x_cp.vrep)" in text


def test_deck_adds_one_pilot_reference_pulse_before_the_periodic_reference(stubbed_deck):
    settings = {"ratio": 28, "band": 13, "strength": 8, "vctrl": 1.23, "state": SNAPSHOT, "stop": 40e-9,
                "max_step": 7e-12, "pilot": 5.6e-9, "delay": 15.6e-9}
    lines = loop.deck("tt", settings).splitlines()
    pilot = next(line for line in lines if line.startswith("vpilot "))
    periodic = next(line for line in lines if line.startswith("vref "))
    assert pilot == "vpilot ref_src ref_main PWL(0 0 5.600000e-09 0 5.700000e-09 1.2 1.060000e-08 1.2 1.070000e-08 0)"
    assert periodic.startswith("vref ref_main 0 PULSE(0 1.2 1.560000e-08 ")
    del settings["pilot"]
    lines = loop.deck("tt", settings).splitlines()
    assert not any(line.startswith("vpilot") for line in lines)
    assert any(line.startswith("vref ref_src 0 PULSE(0 1.2 1.560000e-08 ") for line in lines)


PILOT_FIT = {"centre": 2.8e9, "gain": 0.6e9, "vnominal": 1.29, "path": 0.5e-9}


def test_pilot_edge_sits_on_the_first_feedback_edge_for_the_error():
    pilot = loop.pilot_edge([6.1e-9, 16.1e-9], PILOT_FIT, 1.29, -12e-12)
    assert pilot == pytest.approx(6.1e-9 + 12e-12 - 0.5e-9 - 50e-12, abs=1e-15)
    late = loop.pilot_edge([6.1e-9, 16.1e-9], PILOT_FIT, 1.29, 12e-12)
    assert pilot - late == pytest.approx(24e-12, abs=1e-15)


def test_pilot_edge_scales_the_open_run_to_the_settled_ring():
    faster = loop.pilot_edge([6.1e-9], PILOT_FIT, 1.29 + 2.8e-3, 0.0)
    assert faster == pytest.approx(6.1e-9 / (1 + 0.6e-3) - 0.55e-9, abs=1e-15)


def test_pilot_edge_needs_room_before_the_first_feedback_edge():
    with pytest.raises(loop.measure.MeasurementError):
        loop.pilot_edge([2.2e-9, 12.2e-9], PILOT_FIT, 1.29, 0.0)
    with pytest.raises(loop.measure.MeasurementError):
        loop.pilot_edge([], PILOT_FIT, 1.29, 0.0)


# STAND-IN CORRECTION TABLE

def sine_curve(amplitude=0.04, null=0.2, samples=16, period=1 / 2.8e9):
    """Positions and shifts (s) of a correction curve with one stable point at null (cycles)."""
    position = np.arange(samples) / samples * period
    shift = amplitude * period * np.sin(2 * np.pi * (position / period - null))
    return position, shift, period


def test_table_reproduces_the_samples_and_wraps():
    position, shift, period = sine_curve()
    function, table = loop.correction_table(position[::-1], shift[::-1], period)
    assert function.startswith(".func correction(x) {")
    for where, value in zip(position, shift):
        assert loop.table_value(table, where / period) == pytest.approx(value / period, abs=1e-12)
        assert loop.table_value(table, where / period + 1) == pytest.approx(value / period, abs=1e-12)
    between = loop.table_value(table, 0.5 / 16)
    assert between == pytest.approx((shift[0] + shift[1]) / 2 / period, abs=1e-12)
    assert loop.table_slope(table, 0.2) > 0 > loop.table_slope(table, 0.7)


def test_table_needs_distinct_positions():
    with pytest.raises(loop.measure.MeasurementError):
        loop.correction_table([0.0, 1e-12, 1e-12, 2e-12], [0, 0, 0, 0], 3.5e-10)


def stand_in_fit(amplitude=0.04, null=0.2):
    position, shift, period = sine_curve(amplitude, null)
    function, table = loop.correction_table(position, shift, period)
    return {"centre": 2.8, "gain": 0.6, "vnominal": 1.25, "ratio": 28, "delay": 80e-12, "c2c": 60e-12,
            "path": 300e-12, "pulse": 100e-12, "function": function, "table": table}


def test_operating_point_balances_drift_and_correction():
    fit = stand_in_fit()
    period = 1 / 2.8e9
    position, correction, vctrl = loop.operating_point(fit, 0.0)
    expected = np.mod(100e-12 - 300e-12 + 80e-12 + 60e-12, period) / period
    assert position == pytest.approx(expected)
    # a later detector error moves the pulse earlier against the crossing
    assert loop.operating_point(fit, 10e-12)[0] == pytest.approx(expected - 10e-12 / period)
    frequency = 2.8 + 0.6 * (vctrl - 1.25)
    assert frequency * 10 - 28 == pytest.approx(correction)


def test_split_top_keeps_the_detector_and_replaces_the_ring():
    text, nets = loop.split_top(loop.TOP.read_text(), {"ib_psc": 16e3, "ib_vco": 16e3})
    assert ".subckt pll_split " in text and ".ends pll_split" in text
    instances = {line.split()[0] for line in text.splitlines() if line.startswith("x_")}
    assert instances == set(loop.SPLIT_BLOCKS) | {"x_ring", "x_ring_input"}
    assert "xd_ib_psc ib_psc ib_psc GND GND sg13_hv_nmos" in text
    assert "xd_ib_vco" not in text
    assert "xw_ph0p" not in text and "xw_fb_pfd fb_pfd" in text
    assert "ring_divider {params}" in text
    assert "x_ring_input rl_p rl_n rs0h rs1h rs2h rs3h isig VCC GND ring_input" in text


# RIGHT SIGN OF THE CORRECTION

def test_capture_on_the_rising_stretch_only():
    position, shift, period = sine_curve(null=0.2)
    _, table = loop.correction_table(position, shift, period)
    early, late = loop.stable_branch(table, 0.2)
    assert early == pytest.approx(-0.25, abs=1 / 16)
    assert late == pytest.approx(0.25, abs=1 / 16)
    fit = {"curve_period": period, "realignment": {"stable": 0.2 * period}, "table": table}
    assert loop.captured(np.array([0.05, 0.2, 0.35]) * period, fit)
    assert not loop.captured(np.array([0.2, 0.6]) * period, fit)
    assert not loop.captured(np.array([0.2, 0.9]) * period, fit)


# STAND-IN ON ITS OWN

def stand_in_positions(tmp_path, fractional_error, cycles=30):
    """Pulse positions (cycles after the crossing) of the stand-in ring, realigned by an ideal pulse every
    10 ns, whose frequency is off by fractional_error from 28 times the reference."""
    fit = stand_in_fit()
    first = 5.04
    vctrl = 1.25 + fractional_error * 2.8 / 0.6
    deck = "\n".join([
        "stand-in ring against an ideal realignment pulse",
        loop.stand_in(fit),
        f"vctrl vctrl 0 {vctrl}",
        "vvcc vcc 0 2.5",
        "vvdd vdd 0 1.2",
        "vrp rl_p 0 PULSE(-0.15 0.15 5n 20p 20p 40p 10n)",
        "vrn rl_n 0 PULSE(0.15 -0.15 5n 20p 20p 40p 10n)",
        "x1 isig icc vctrl rl_p rl_n fbq_p fbq_n vcc vdd 0 ring_divider centre=2.8 gain=0.6 vnominal=1.25 "
        f"ratio=28 delay=0.08 first={first} reference=10 offset=0.3 idle=-0.3 peak=0.3 weight=0.06",
        f".tran 2p {first + cycles * 10 + 1}n 0 10p",
        ".control", "set num_threads=1", "run", "wrdata out.dat v(x1.position)", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "out.dat")
    instants = (first - 0.02 + 10 * np.arange(cycles)) * 1e-9
    return np.interp(instants, data[:, 0], data[:, 1])


def test_stand_in_holds_a_small_frequency_error_on_the_curve(tmp_path):
    positions = stand_in_positions(tmp_path, 0.5e-3)
    drift = 0.5e-3 * 28
    expected = 0.2 + np.arcsin(drift / 0.04) / (2 * np.pi)
    assert positions[-5:] == pytest.approx(np.full(5, expected), abs=0.01)


def test_stand_in_slips_through_the_null_beyond_its_hold_range(tmp_path):
    # 0.3 % high is 0.084 cycles a reference cycle against a hold of 0.04: a linear beta of 0.3
    # would settle 0.28 cycles from the null, and the measured curve must slip instead
    positions = stand_in_positions(tmp_path, 3e-3)
    steps = np.mod(np.diff(positions) + 0.5, 1.0) - 0.5
    assert np.all(steps > 0)
    assert np.sum(steps) > 1.0


# LOOP DELAYS FROM THE OPEN RUN

def open_waves(polarity=1, retimed_at=30.0e-9, pulse_at=31.2157e-9):
    time = np.arange(27e-9, 33e-9, 1e-12)
    reference = 31.0e-9

    def step(at, width=20e-12):
        return np.clip((time - at) / width + 0.5, 0, 1)

    ring_period = 1 / 2.8e9
    crossing = retimed_at - 42e-12
    phase = (time - crossing) / ring_period
    fbq = 0.3 * (step(retimed_at) - step(retimed_at + 5e-9)) - 0.15
    if polarity < 0:
        fbq = -fbq
    pulse = -0.3 + 0.6 * np.clip(1 - np.abs(time - pulse_at) / 60e-12, 0, 1)
    return {
        "time": time,
        "ref_pfd": 1.2 * step(reference + 463.5e-12),
        "fb_pfd": 1.2 * (step(retimed_at + 205e-12) - step(retimed_at + 5e-9)),
        "ph0p": 2.35 + 0.15 * np.sin(2 * np.pi * phase), "ph0n": 2.35 - 0.15 * np.sin(2 * np.pi * phase),
        "fbq_p": 2.35 + fbq / 2, "fbq_n": 2.35 - fbq / 2,
        "rl_p": 1.5 + pulse / 2, "rl_n": 1.5 - pulse / 2,
    }


@pytest.mark.parametrize("polarity", [1, -1])
def test_loop_delays_of_a_known_open_run(polarity):
    found = loop.loop_delays(open_waves(polarity), 1.2, 31.0e-9)
    assert found["path"] == pytest.approx(463.5e-12, abs=0.5e-12)
    assert found["pulse"] == pytest.approx(215.7e-12, abs=0.5e-12)
    assert found["delay"] == pytest.approx(42e-12, abs=0.5e-12)
    assert found["c2c"] == pytest.approx(205e-12, abs=0.5e-12)
    assert found["polarity"] == polarity
    assert found["idle"] == pytest.approx(-0.3, abs=1e-3)
    assert found["peak"] == pytest.approx(0.3, abs=5e-3)
    # a triangle 120 ps wide at its base, ramped from 5 % to 95 % of its height, has the area of its
    # full-height triangle
    assert found["weight"] == pytest.approx(60e-12, rel=0.02)


def test_loop_delays_without_a_retimed_edge_fail():
    waves = open_waves()
    waves["fbq_p"] = np.full_like(waves["time"], 2.2)
    with pytest.raises(loop.measure.MeasurementError):
        loop.loop_delays(waves, 1.2, 31.0e-9)
    waves = open_waves()
    waves["rl_p"] = waves["rl_n"] - 0.3
    with pytest.raises(loop.measure.MeasurementError):
        loop.loop_delays(waves, 1.2, 31.0e-9)


def test_retimed_delay_follows_the_polarity():
    waves = open_waves(1)
    assert loop.retimed_delay(waves, 1.2, 1) == pytest.approx(205e-12, abs=0.5e-12)
    waves = open_waves(-1)
    assert loop.retimed_delay(waves, 1.2, -1) == pytest.approx(205e-12, abs=0.5e-12)


# PORTS

def test_port_list_matches_pll_top():
    header = next(line for line in loop.statements(loop.TOP.read_text()) if line.startswith(".subckt pll_top "))
    ports = header.split()[2:]
    assert ports == [port if port != "0" else "GND" for port in loop.top_ports()]
    assert "fb_pfd" in ports


def test_feedback_clock_is_probed_at_the_top():
    assert loop.probe("fb_pfd") == "v(fb_pfd)"
    assert loop.probe("ref_pfd") == "v(x_top.ref_pfd)"


# STAND-IN EDGE

def test_rise_time_of_a_known_edge():
    waves = open_waves()
    retimed = waves["fbq_p"] - waves["fbq_n"]
    # a 20 ps linear ramp crosses 20 % to 80 % in 12 ps
    assert loop.rise_time(waves["time"], retimed, 30.0e-9) == pytest.approx(12e-12, abs=0.2e-12)
    assert loop.loop_delays(waves, 1.2, 31.0e-9)["edge"] == pytest.approx(12e-12, abs=0.2e-12)
    falling = loop.loop_delays(open_waves(-1), 1.2, 31.0e-9)
    assert falling["edge"] == pytest.approx(12e-12, abs=0.2e-12)


def test_rise_time_needs_a_whole_edge():
    waves = open_waves()
    retimed = waves["fbq_p"] - waves["fbq_n"]
    with pytest.raises(loop.measure.MeasurementError):
        loop.rise_time(waves["time"], -retimed, 30.0e-9)
    with pytest.raises(loop.measure.MeasurementError):
        loop.rise_time(waves["time"], retimed, 27.05e-9)


def test_steepness_gives_the_flop_rise_time():
    fit = {"edge": 43.5e-12, "centre": 2.8, "ratio": 28}
    steepness = loop.steepness(fit)
    time = np.linspace(-200e-12, 200e-12, 40001)
    divided = fit["centre"] * 1e9 * time / fit["ratio"]
    edge = np.tanh(steepness * np.sin(2 * np.pi * divided))
    assert loop.rise_time(time, edge, 0.0, span=190e-12) == pytest.approx(43.5e-12, rel=0.02)


# SETTLING ITERATION

def test_next_error_from_one_run_uses_the_pump_slope_of_its_side():
    # early side: nominal charge, so a charge of +40 ps at -5 ps asks for -45 ps
    assert loop.next_error([(-5e-12, 40e-12)], 2.0) == pytest.approx(-45e-12)
    # late side: the step run's gain ratio
    assert loop.next_error([(-5e-12, -20e-12)], 2.0) == pytest.approx(5e-12)


def test_next_error_finds_the_null_of_a_straight_charge_curve():
    null = -33e-12

    def charge(error):
        return 1.3 * (error - null)

    points = [(error, charge(error)) for error in (-5e-12, -60e-12)]
    assert loop.next_error(points, 2.0) == pytest.approx(null, abs=1e-15)
    # bracketing pairs win over the last two runs
    points.append((-70e-12, charge(-70e-12)))
    assert loop.next_error(points, 2.0) == pytest.approx(null, abs=1e-15)


def test_next_error_needs_a_run():
    with pytest.raises(loop.measure.MeasurementError):
        loop.next_error([], 2.0)


# PHASE STEP AGAINST THE MODEL

def test_step_mismatch_known_answer():
    steady = np.array([-33.0, -33.1, -33.2, -33.3, -33.4, -33.5]) * 1e-12
    model = 10e-12 * 0.75 ** np.arange(5)
    stepped = steady.copy()
    stepped[:5] += model
    stepped[2] += 1.5e-12
    assert loop.step_mismatch(stepped, steady, model, 10e-12) == pytest.approx(15.0)
    assert loop.step_mismatch(stepped, steady, model, -10e-12) == pytest.approx(15.0)


def test_step_mismatch_of_the_wrong_sign_is_large():
    steady = np.zeros(5)
    model = 10e-12 * 0.75 ** np.arange(5)
    assert loop.step_mismatch(steady - model, steady, model, 10e-12) == pytest.approx(200.0)
    # a run whose own steady drift is left in fails too
    assert loop.step_mismatch(model + 5e-12, np.zeros(5), model, 10e-12) == pytest.approx(50.0)


def test_step_mismatch_without_inputs_fails():
    model = 10e-12 * 0.75 ** np.arange(5)
    with pytest.raises(loop.measure.MeasurementError):
        loop.step_mismatch(np.zeros(3), np.zeros(5), model, 10e-12)
    with pytest.raises(loop.measure.MeasurementError):
        loop.step_mismatch(np.zeros(5), np.zeros(5), model, 0.0)
    with pytest.raises(loop.measure.MeasurementError):
        loop.step_mismatch(np.zeros(5), np.zeros(5), model[:1], 10e-12)
    broken = np.zeros(5)
    broken[1] = np.nan
    with pytest.raises(loop.measure.MeasurementError):
        loop.step_mismatch(broken, np.zeros(5), model, 10e-12)


def test_model_gets_the_bench_tuning_and_curve():
    import bench.ring as ring

    position = np.arange(8) / 8 * 357e-12
    shift = 17e-12 * np.sin(2 * np.pi * (position / 357e-12 - 0.1))
    fit = {"band": 13, "strength": 8, "ratio": 28, "gain": 0.6, "realignment": ring.realignment(position, shift, 357e-12),
           "curve": {"position": list(position), "shift": list(shift), "period": 357e-12}}
    fitted = {"vctrl_v": [1.0, 1.2, 1.4], "band_ghz_by_temp": {"27": [[1.0, 2.0, 3.0]] * 32},
              "beta_by_code": [0.1] * 16, "beta_ratio_by_n": {"24": 0.9, "28": 1.0, "32": 1.2},
              "realignment_curves": {"4": {}}}
    changed = loop.model_fitted(fitted, fit, 1.3)
    assert changed["band_ghz_by_temp"]["27"][13] == pytest.approx([2.62, 2.74, 2.86])
    assert changed["band_ghz_by_temp"]["27"][12] == [1.0, 2.0, 3.0]
    assert changed["beta_by_code"][8] == pytest.approx(fit["realignment"]["beta"])
    assert list(changed["realignment_curves"]) == ["8"]
    assert changed["realignment_curves"]["8"]["shift_ps"] == pytest.approx(shift * 1e12)
    assert fitted["beta_by_code"][8] == 0.1


def test_split_top_keeps_what_a_banded_pulse_generator_needs():
    text = "\n".join(line for line in loop.TOP.read_text().splitlines() if not line.startswith("x_pulse "))
    text = text.replace("* REFERENCE PATH\n", "* REFERENCE PATH\nx_pulse ref_p ref_n ib_rlp isig icc b0h b1h\n"
                        "+ b2h b3h b4h rl_p rl_n ctr_p ctr_n clr_p clr_n VCC GND rl_pulsegen\n")
    split, nets = loop.split_top(text, {})
    lines = split.splitlines()
    assert any(line.startswith("x_lvl band0 ") and " b0h " in line for line in lines)
    assert any(line.startswith("x_pulse ") and " isig icc b0h b1h b2h b3h b4h " in line for line in lines)
    assert {"b0h", "b4h", "isig", "icc"} <= nets
    assert "xw_b0h b0h GND cparasitic C=4f" in lines
    assert any(line.startswith("x_ring isig icc ") for line in lines)


def test_next_preset_follows_the_runs_once_two_are_known():
    fit = stand_in_fit()
    assert loop.next_preset(fit, -20e-12, [(-5e-12, 10e-12)], [1.25]) == pytest.approx(
        loop.operating_point(fit, -20e-12)[2])
    points = [(-10e-12, 30e-12), (-90e-12, 5e-12)]
    presets = [1.245, 1.255]
    assert loop.next_preset(fit, -98e-12, points, presets) == pytest.approx(1.256)
    # a pair of runs with VCTRL rising along with the error is not followed
    assert loop.next_preset(fit, -98e-12, points, presets[::-1]) == pytest.approx(
        loop.operating_point(fit, -98e-12)[2])


def test_model_response_without_fitted_parameters_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "FITTED", tmp_path)
    fit = {"band": 13, "strength": 8, "ratio": 28, "gain": 0.6, "curve_period": 357e-12,
           "realignment": {"stable": 30e-12, "beta": 0.2, "hold_early": 17e-12, "hold_late": 17e-12}}
    with pytest.raises(loop.measure.MeasurementError):
        loop.model_response("slow", fit, 1.25, 10e-12, 5, 40e-12)


def test_model_response_refuses_a_fit_of_other_netlists(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "FITTED", tmp_path)
    (tmp_path / "tt.json").write_text('{"corner": "tt", "netlist_hash": "' + "0" * 64 + '"}')
    fit = {"band": 13, "strength": 8, "ratio": 28, "gain": 0.6, "curve_period": 357e-12,
           "realignment": {"stable": 30e-12, "beta": 0.2, "hold_early": 17e-12, "hold_late": 17e-12}}
    with pytest.raises(loop.measure.MeasurementError, match="other netlists"):
        loop.model_response("tt", fit, 1.25, 10e-12, 5, 40e-12)


def test_response_step_stays_inside_the_hold_range_and_heads_for_zero():
    fit = {"realignment": {"hold_early": 16.4e-12, "hold_late": 17.2e-12}}
    assert loop.response_step(fit, -40e-12) == pytest.approx(8.2e-12)
    assert loop.response_step(fit, 5e-12) == pytest.approx(-8.2e-12)
    fit = {"realignment": {"hold_early": 30e-12, "hold_late": 25e-12}}
    assert loop.response_step(fit, -1e-12) == pytest.approx(10e-12)


# EXIT STATUS

def test_report_prints_what_was_measured_and_exits_zero_without_the_spur(capsys):
    errors = np.array([-10.8, -10.2, -10.7, -11.3, -12.0, -12.6, -13.2, -13.8, -14.3, -14.7, -15.1]) * 1e-12
    figures = {"locked": 0, "spur_dbc": None, "power_mw": 39.8655, "pump_gain_ratio": 1.58623,
               "step_mismatch_pct": 19.2169}
    lines = []
    assert loop.report(figures, errors, {}, lines.append) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["locked = 0", "power_mw = 39.8655", "pump_gain_ratio = 1.58623", "step_mismatch_pct = 19.2169"]
    assert len(lines) == 1 and "spur_dbc not read" in lines[0] and "2.1 ps" in lines[0]


def test_report_of_a_settled_run_says_nothing_more(capsys):
    figures = {"locked": 1, "spur_dbc": -41.5, "step_mismatch_pct": 3.0}
    lines = []
    assert loop.report(figures, np.full(11, -12e-12), {}, lines.append) == 0
    assert "spur_dbc = -41.5" in capsys.readouterr().out
    assert lines == []


def test_report_without_a_fitted_model_leaves_out_only_the_mismatch(capsys):
    figures = {"locked": 1, "spur_dbc": -41.5, "step_mismatch_pct": None}
    lines = []
    response = {"failure": "no fitted model parameters for slow", "missing": True}
    assert loop.report(figures, np.full(11, -12e-12), response, lines.append) == 0
    assert "step_mismatch_pct" not in capsys.readouterr().out
    assert len(lines) == 1 and "no fitted model parameters" in lines[0]


def test_report_fails_when_the_model_comparison_could_not_be_made(capsys):
    figures = {"locked": 1, "spur_dbc": -41.5, "step_mismatch_pct": None}
    response = {"failure": "model: the ring slips", "missing": False}
    assert loop.report(figures, np.full(11, -12e-12), response, lambda text: None) == 1
    assert "loop bench failed" in capsys.readouterr().err


def test_ring_between_pulses_of_a_known_run():
    time = np.arange(0, 32e-9, 2e-12)
    pulse = np.zeros_like(time)
    for centre in (5e-9, 15e-9, 25e-9):
        pulse[np.abs(time - centre) < 40e-12] = 1.0
    frequency = 2.8e9 * (1 + 50e-6 * (time > 15e-9))
    phase = np.cumsum(frequency) * 2e-12
    waves = {"time": time, "ph0p": np.sin(2 * np.pi * phase), "ph0n": -np.sin(2 * np.pi * phase),
             "rl_p": 0.6 * pulse - 0.3, "rl_n": np.zeros_like(time), "vctrl": 1.25 + 1e-3 * time / 32e-9}
    found, control = loop.between_pulses(waves, 1e-9)
    assert found / 2.8e9 - 1 == pytest.approx([0.0, 50e-6], abs=2e-6)
    assert control == pytest.approx([1.25 + 1e-3 * 10 / 32, 1.25 + 1e-3 * 20 / 32], abs=1e-6)


def test_ring_between_pulses_needs_two_pulses():
    time = np.arange(0, 12e-9, 2e-12)
    pulse = (np.abs(time - 5e-9) < 40e-12).astype(float)
    waves = {"time": time, "ph0p": np.sin(2 * np.pi * 2.8e9 * time), "ph0n": -np.sin(2 * np.pi * 2.8e9 * time),
             "rl_p": 0.6 * pulse - 0.3, "rl_n": np.zeros_like(time), "vctrl": np.full_like(time, 1.25)}
    with pytest.raises(loop.measure.MeasurementError):
        loop.between_pulses(waves, 1e-9)


@pytest.mark.parametrize("jobs", [1, 2])
@pytest.mark.parametrize("fitted", [True, False])
@pytest.mark.parametrize("moving", [False, True])
def test_split_run_order_and_the_runs_alongside(tmp_path, monkeypatch, jobs, fitted, moving):
    calls, errors, vctrls = [], {}, {}
    position, shift, period = sine_curve(null=0.1)
    _, table = loop.correction_table(position, shift, period)
    monkeypatch.setattr(loop, "FITTED", tmp_path)
    if fitted:
        (tmp_path / "tt.json").write_text("{}")

    def power_up(corner, settings, folder, log):
        calls.append("power-up")
        return "state", 2.8e9

    def open_run(corner, settings, folder, log):
        calls.append("open")
        return 2.8e9, {"fb_pfd": None}

    def transistor_cycles(corner, settings, fit, feedback, settled, folder, log, step=0.0, cycles=None):
        calls.append(folder.name)
        errors[folder.name] = settled["error"]
        vctrls[folder.name] = settled["vctrl"]
        return {"name": folder.name}, 0.0, {"delay": step, "name": folder.name}

    def comparisons(waves, vdd, after):
        if moving and waves["name"] == "transistors":
            return np.linspace(-10e-12, -20e-12, 11), None, None
        return np.full(11, after), None, None

    def positions(waves, after):
        if moving and waves["name"] == "transistors":
            return 0.1 * period + np.linspace(0, 5e-12, 11)
        return np.full(11, 40e-12)

    def model_response(corner, fit, vctrl, step, cycles, position):
        if not fitted:
            raise loop.measure.MeasurementError("no fitted model parameters")
        return np.zeros(cycles), tmp_path / "tt.json", 0.0

    monkeypatch.setattr(loop, "power_up", power_up)
    monkeypatch.setattr(loop, "open_run", open_run)
    monkeypatch.setattr(loop, "ring_bench_fit", lambda *arguments: calls.append("ring bench") or {"gain": 0.6})
    monkeypatch.setattr(loop, "edges", lambda waves, name, vdd: np.array([3e-9, 13e-9]))
    monkeypatch.setattr(loop, "fit_stand_in", lambda corner, settings, frequency, waves, found, log: dict(
        found, realignment={"hold_early": 16e-12, "hold_late": 18e-12}, table=table, curve_period=period))
    monkeypatch.setattr(loop, "settle", lambda *arguments: {"settled": {"error": -12e-12, "vctrl": 1.294}})
    monkeypatch.setattr(loop, "transistor_cycles", transistor_cycles)
    monkeypatch.setattr(loop, "comparisons", comparisons)
    monkeypatch.setattr(loop, "positions", positions)
    monkeypatch.setattr(loop, "model_response", model_response)
    settings = {"ratio": 28, "strength": 8, "band": 13, "vctrl": 1.294, "jobs": jobs, "max_step": 7e-12,
                "cycles": 10, "step": 100e-12}
    waves, run, fit, record = loop.split_run("tt", settings, tmp_path, lambda text: None)

    final = "transistors1" if moving else "transistors"
    assert waves == {"name": final}
    assert sorted(calls) == sorted(["power-up", "open", "ring bench", "transistors"] + ["transistors1"] * moving
                                   + ["phase_step"] * fitted)
    assert calls.index("power-up") < calls.index("open")
    assert calls.index("transistors") > max(calls.index("open"), calls.index("ring bench"))
    if moving:
        assert calls[-1] == "transistors1"
    assert settings["max_step"] == 7e-12
    assert record["moved"] == moving
    if moving:
        # ahead of the curve, so VCTRL falls and the error stays
        assert vctrls["transistors1"] < 1.294
        assert errors["transistors1"] == -12e-12
    # the phase step starts from the first run's state, which is its baseline
    assert vctrls.get("phase_step", 1.294) == vctrls["transistors"] == 1.294
    response = record["response"]
    if fitted:
        first = np.linspace(-10e-12, -20e-12, 11) if moving else np.zeros(11)
        assert response["step"] == pytest.approx(8e-12)
        assert response["steady"] == pytest.approx(first)
        assert response["stepped"] - response["steady"] == pytest.approx(np.full(11, 8e-12) - first)
    else:
        assert response["missing"] and "no fitted" in response["failure"]


def test_cpu_note_says_when_runs_overlap(monkeypatch):
    assert loop.cpu(12.4) == "12 s of CPU"
    monkeypatch.setattr(loop, "OVERLAP", True)
    assert loop.cpu(12.6) == "13 s of CPU, runs alongside included"


def test_vctrl_correction_of_a_ring_running_ahead():
    position, shift, period = sine_curve(null=0.1)
    _, table = loop.correction_table(position, shift, period)
    start = 0.14 * period
    excess = loop.table_value(table, 0.14) * period + 0.5e-12
    where = [start]
    for _ in range(10):
        where.append(where[-1] + excess - loop.table_value(table, where[-1] / period) * period)
    assert loop.excess_per_cycle(where, table, period) == pytest.approx(excess, abs=1e-16)
    # 0.5 ps a 10 ns period is 50 ppm of the ring, which 0.6 GHz/V takes back with about -233 uV
    change = loop.vctrl_correction(where, table, period, 0.6)
    assert change == pytest.approx(-0.5e-12 / period / 10e-9 / 0.6e9, rel=1e-6)
    assert change == pytest.approx(-233e-6, rel=0.01)
    assert loop.vctrl_correction([start] * 6, table, period, 0.6) == pytest.approx(0.0, abs=1e-9)


def test_vctrl_correction_needs_enough_positions():
    position, shift, period = sine_curve()
    _, table = loop.correction_table(position, shift, period)
    with pytest.raises(loop.measure.MeasurementError):
        loop.vctrl_correction([40e-12, 41e-12, 42e-12], table, period, 0.6)
    with pytest.raises(loop.measure.MeasurementError):
        loop.vctrl_correction([40e-12, np.nan, 42e-12, 43e-12, 44e-12, 45e-12], table, period, 0.6)


# CHARGE AND PHASE ERROR FROM WAVEFORMS

def pumped_waves(late=30e-12, step_volts=4e-6, cycles=6):
    """ref_pfd and fb_pfd with fb_pfd late by a fixed amount, and C1 and VCTRL stepping up by step_volts
    at each feedback edge."""
    time = np.arange(0, 2e-9 + cycles * 10e-9, 1e-12)
    reference = 2e-9 + np.arange(cycles) * 10e-9

    def pulses(at):
        return 1.2 * np.any([(time >= edge) & (time < edge + 5e-9) for edge in at], axis=0).astype(float)

    steps = np.sum([time >= edge + late + 50e-12 for edge in reference], axis=0) * step_volts
    return {"time": time, "ref_pfd": pulses(reference), "fb_pfd": pulses(reference + late),
            "c1": 1.294 + steps, "vctrl": 1.294 + steps}


def test_comparisons_give_the_late_sign_and_the_charge():
    errors, charge, reference = loop.comparisons(pumped_waves(), 1.2, 1e-9)
    assert errors == pytest.approx(np.full(6, 30e-12), abs=1.5e-12)
    assert reference[0] == pytest.approx(2e-9, abs=5e-12)
    # 4 uV on 60 pF and 1.5 pF a cycle
    assert charge == pytest.approx(np.full(5, 4e-6 * 61.5e-12), rel=1e-6)
    errors, charge, _ = loop.comparisons(pumped_waves(late=-30e-12, step_volts=-8e-6), 1.2, 1e-9)
    assert errors == pytest.approx(np.full(6, -30e-12), abs=1.5e-12)
    assert charge == pytest.approx(np.full(5, -8e-6 * 61.5e-12), rel=1e-6)


def test_comparisons_of_a_garbled_run_fail():
    waves = pumped_waves()
    waves["c1"] = waves["c1"].copy()
    waves["c1"][100] = np.nan
    with pytest.raises(loop.measure.MeasurementError):
        loop.comparisons(waves, 1.2, 1e-9)
    waves = pumped_waves()
    waves["fb_pfd"] = np.zeros_like(waves["time"])
    with pytest.raises(loop.measure.MeasurementError):
        loop.comparisons(waves, 1.2, 1e-9)


# PUMP GAIN FROM THE STEP RUNS

def step_record(errors_ps, gain, null_ps, folder):
    errors = np.asarray(errors_ps, dtype=float) * 1e-12
    charge = gain * loop.PUMP_AMPS * (errors[:-1] - null_ps * 1e-12)
    # the first cycle is not pumped, and its charge must not count
    charge[0] = 0.0
    return {"errors": errors, "charge": charge, "folder": folder, "start": errors[0]}


def test_pump_gain_of_the_two_step_runs():
    late = step_record([100, 92, 78, 63, 50, 39, 30], 1.4, -12.7, "settle0")
    early = step_record([-72.7, -66, -57, -48, -40, -33, -27], 1.4, -12.7, "step_early")
    assert loop.pump_gain([late, early], -12.7e-12) == pytest.approx(1.4)
    assert loop.pump_gain([early, late], -12.7e-12) == pytest.approx(1.4)
    # against the raw errors the late run alone reads high, which the regression about the null removes
    assert loop.step_ratio(late) > 1.6
    with pytest.raises(loop.measure.MeasurementError):
        loop.pump_gain([late], -12.7e-12)


def test_pump_gain_needs_five_pumped_cycles():
    short = step_record([100, 92, 78, 63, 50], 1.4, -12.7, "settle0")
    early = step_record([-72.7, -66, -57, -48, -40, -33, -27], 1.4, -12.7, "step_early")
    with pytest.raises(loop.measure.MeasurementError):
        loop.pump_gain([short, early], -12.7e-12)


# FAILURE OF A RUN ALONGSIDE

def test_a_failure_alongside_stops_the_other_run(monkeypatch):
    import threading

    stopped = threading.Event()
    monkeypatch.setattr(loop.spice, "stop_all", stopped.set)

    def failing():
        raise loop.spice.SimulationError("time step too small")

    def waiting():
        if not stopped.wait(10):
            return "finished"
        raise loop.spice.SimulationError("stopped")

    for first, second in ((failing, waiting), (waiting, failing)):
        stopped.clear()
        with pytest.raises(loop.spice.SimulationError, match="too small"):
            loop.alongside(2, first, second)
        assert stopped.is_set()
    assert loop.alongside(2, lambda: 1, lambda: 2) == (1, 2)


# FIGURES OF A WHOLE BENCH

def test_guard_figures_come_from_the_transistor_cycles_and_both_steps(monkeypatch, tmp_path, capsys):
    late = step_record([100, 92, 78, 63, 50, 39, 30], 1.4, -11.5, "settle0")
    early = step_record([-72.7, -66, -57, -48, -40, -33, -27], 1.4, -11.5, "step_early")
    # the stand-in settled with no charge left, which the row must not read
    settled = {"errors": np.full(11, -11.5e-12), "charge": np.zeros(10), "folder": "settle2", "vctrl": 1.2943}
    record = {"steps": [late, early], "settled": settled, "moved": True,
              "response": {"failure": "no fitted model parameters for tt", "missing": True}}
    monkeypatch.setattr(loop, "split_run", lambda *arguments: ({}, {"band": 13, "strength": 8, "ratio": 28}, {}, record))
    errors = np.full(11, -7.7e-12)
    charge = np.full(10, 0.16e-15)
    checks = loop.measure.lock_checks(errors, charge / loop.PUMP_AMPS, np.full(10, 28), 28, np.full(11, 1.2939))
    found = {"locked": 0, "spur_dbc": -46.9, "power_mw": 39.9, "right_sign": 1,
             "offset_drift_ps": loop.measure.net_charge_time(charge, loop.PUMP_AMPS, 10) * 1e12}
    monkeypatch.setattr(loop, "judge", lambda *arguments: (found, checks, errors, np.full(11, 1.2939), charge,
                                                            np.full(11, 38e-12)))
    monkeypatch.setattr("sys.argv", ["loop", "--dir", str(tmp_path)])
    assert loop.main() == 0
    out = capsys.readouterr().out
    figures = loop.spice.figures(out)
    assert figures["offset_drift_ps"] == pytest.approx(8.0)
    assert figures["pump_gain_ratio"] == pytest.approx(1.4)
    assert "net charge +8.00 ps of on-time a cycle (FAIL)" in out


def test_ring_input_copy_starts_from_the_ring_nodes():
    snapshot = SNAPSHOT + ".ic v(x_top.x_ring.erl) = 0.849468\n.ic v(x_top.x_ring.xqia.t) = 0.0036392\n" \
        ".ic v(x_top.x_ring.rlcb) = 1.45684\n.ic v(x_top.x_ring.net4) = 0.835991\n"
    lines = loop.ring_input_state(snapshot)
    assert lines == [".nodeset v(x_top.x_ring_input.erl)=0.849468", ".nodeset v(x_top.x_ring_input.xqia.t)=0.0036392",
                     ".nodeset v(x_top.x_ring_input.net4)=0.835991"]
    nets, devices = loop.ring_input_names()
    assert {"erl", "rlc", "rlx", "vcas"} <= nets and "npn13g2" not in nets and "rl_p" not in nets
    assert {"xqia", "xqib", "xqka"} <= devices
    split = loop.split_state(snapshot, 1.25, 2.5, {"vctrl", "c1"}).splitlines()
    assert ".nodeset v(x_top.x_ring_input.erl)=0.849468" in split
    assert not any("x_top.x_ring.erl" in line for line in split)
