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
