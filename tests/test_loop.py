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
"""


def test_restart_moves_only_the_filter_to_the_preset():
    lines = loop.restart_state(SNAPSHOT, 1.25).splitlines()
    assert ".ic v(x_top.vctrl)=1.25" in lines
    assert ".ic v(x_top.c1)=1.25" in lines
    assert ".ic v(x_top.x_lpf.xc1.1)=1.25" in lines
    assert ".ic v(x_top.ph0p)=2.45" in lines


def test_restart_lets_the_operating_point_solve_pump_and_bias():
    lines = loop.restart_state(SNAPSHOT, 1.25).splitlines()
    for node, value in (("x_top.x_cp.vdump", "0.142"), ("x_top.x_vi.pbias", "1.9"), ("x_top.ib_vco", "0.9"),
                        ("x_top.isig", "0.7"), ("x_top.x_bias.vbp", "1.6")):
        assert f".nodeset v({node})={value}" in lines
        assert not any(line.startswith(f".ic v({node})") for line in lines)
    assert ".ic v(x_top.ib_vco_extra)=0.8" in lines


def test_restart_without_the_filter_or_the_pump_fails():
    with pytest.raises(loop.spice.SimulationError):
        loop.restart_state(".ic v(x_top.ph0p) = 2.45\n", 1.25)
    without_pump = "\n".join(line for line in SNAPSHOT.splitlines() if "x_cp" not in line)
    with pytest.raises(loop.spice.SimulationError):
        loop.restart_state(without_pump, 1.25)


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


def test_deck_takes_the_top_level_given_and_skips_the_first_iteration(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    top.write_text("* stand-in top level\n")
    monkeypatch.setattr(loop, "TOP", top)
    monkeypatch.setattr(loop.spice, "header", lambda corner: "* header\n")
    monkeypatch.setattr(loop.spice, "cells", lambda names, folder=None: "* cells\n")
    monkeypatch.setattr(loop.spice, "supplies", lambda corner: (1.2, 2.5, 27.0))
    settings = {"ratio": 28, "band": 13, "strength": 8, "vctrl": 1.23, "state": SNAPSHOT, "stop": 10e-9,
                "max_step": 7e-12}
    text = loop.deck("tt", settings)
    assert "* stand-in top level" in text
    assert ".option noopiter" in text
    assert "v(x_top.x_cp.vdump)" in text and "v(x_top.x_cp.vrep)" in text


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
    assert instances == set(loop.SPLIT_BLOCKS) | {"x_ring"}
    assert "xd_ib_psc ib_psc ib_psc GND GND sg13_hv_nmos" in text
    assert "xd_ib_vco" not in text
    assert "xw_ph0p" not in text and "xw_fb_pfd fb_pfd" in text
    assert "ring_divider {params}" in text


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
