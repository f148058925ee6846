import math

import numpy as np
import pytest

from bench import measure
from model import jitter, loop


# WORST N
def test_worst_n_takes_the_largest_estimate_in_either_order():
    assert jitter.worst_n({24: 7.5e-12, 28: 7.1e-12, 32: 6.4e-12}) == 24
    assert jitter.worst_n({24: 6.4e-12, 28: 7.1e-12, 32: 7.5e-12}) == 32
    assert jitter.worst_n({32: 6.4e-12, 28: 7.5e-12}) == 28


def test_worst_n_takes_the_higher_n_among_equals():
    assert jitter.worst_n({24: 7e-12, 32: 7e-12}) == 32
    assert jitter.worst_n({32: 7e-12, 24: 7e-12}) == 32


@pytest.mark.parametrize("totals", [{}, {24: float("nan")}, {24: None}, {24: 7e-12, 28: -1e-12}, {28: "7"}])
def test_worst_n_refuses_a_missing_or_garbled_estimate(totals):
    with pytest.raises(loop.ModelError):
        jitter.worst_n(totals)


# SHARED TAIL NOISE
def densities(signal, cross, own_signal=0.3, own_cross=0.2, sign=1.0):
    """Two fully correlated copies: currents signal and sign x cross, each with its own noise added."""
    size = 5
    return {
        "signal_copy_a2": np.full(size, signal ** 2 + own_signal),
        "cross_copy_a2": np.full(size, cross ** 2 + own_cross),
        "sum_a2": np.full(size, (signal + sign * cross) ** 2 + own_signal + own_cross),
        "difference_a2": np.full(size, (signal - sign * cross) ** 2 + own_signal + own_cross),
        "signal_tail_a2": np.full(size, own_signal),
        "cross_tail_a2": np.full(size, own_cross),
    }


def test_shared_noise_weights_both_kinds_of_tail_by_their_sensitivity():
    # (2 - 1.5 x 1)^2 with the cross tail's mean sensitivity -1.5 times the signal tail's
    found = jitter.shared_on_signal_tails(densities(2.0, 1.0), 250.0, -375.0)
    assert found == pytest.approx(np.full(5, 0.25), rel=1e-9)

    # opposite correlation adds: (2 + 1.5)^2
    found = jitter.shared_on_signal_tails(densities(2.0, 1.0, sign=-1.0), 250.0, -375.0)
    assert found == pytest.approx(np.full(5, 12.25), rel=1e-9)


def test_shared_noise_without_a_cross_tail_is_the_signal_copy_less_its_own():
    found = jitter.shared_on_signal_tails(densities(2.0, 0.0), 250.0, -375.0)
    assert found == pytest.approx(np.full(5, 4.0), rel=1e-9)


def test_shared_noise_refuses_a_zero_sensitivity_and_a_negative_density():
    with pytest.raises(loop.ModelError):
        jitter.shared_on_signal_tails(densities(2.0, 1.0), 0.0, -375.0)
    broken = densities(2.0, 1.0)
    broken["sum_a2"] = broken["sum_a2"] * 0 + 100.0
    with pytest.raises(loop.ModelError):
        jitter.shared_on_signal_tails(broken, 250.0, -375.0)
    with pytest.raises(KeyError):
        jitter.shared_on_signal_tails({k: v for k, v in densities(2.0, 1.0).items() if k != "sum_a2"}, 250.0, -375.0)


# OPERATING POINT
def waves(periods=6.0, period=350e-12, points=4000):
    time = np.linspace(0, periods * period, points)
    phase = 2 * np.pi * time / period
    return {"time": time, "ph0p": 2.3 + 0.1 * np.sin(phase), "ph0n": 2.3 - 0.1 * np.sin(phase),
            "es0": 1.57 + 0.05 * np.cos(phase), "ec0": 1.60 + 0.02 * np.sin(2 * phase)}


def test_whole_period_means_known_answer():
    found = jitter.whole_period_means(waves(), 2.5, 0.0)
    assert found["signal_drain_v"] == pytest.approx(1.57, abs=1e-4)
    assert found["cross_drain_v"] == pytest.approx(1.60, abs=1e-4)
    assert found["load_drop_v"] == pytest.approx(0.2, abs=1e-4)


def test_whole_period_means_needs_three_crossings():
    with pytest.raises(measure.MeasurementError):
        jitter.whole_period_means(waves(periods=1.5), 2.5, 0.0)


def test_noise_deck_carries_the_measured_operating_point():
    point = {"signal_drain_v": 1.5735, "cross_drain_v": 1.5967, "load_drop_v": 0.165}
    text = jitter.noise_deck(1.29, point, "outsum")
    assert "Vtail vtail 0 1.5735" in text
    assert "Vtailc vtailc 0 1.5967" in text
    assert "VsC vtailc tc 0" in text
    assert "poly(2) VsA VsX 0 1 -1" in text
    assert "Ib vcc ibias" not in text and "Xbias vdd ibias sp" in text
    assert "noise v(outsum) Vctrl" in text
    assert not math.isnan(float(text.split("VRL rl 0 {")[1].split("-")[1].split("}")[0]))


# LOOP POINT
def fit(**changes):
    vctrl = [0.8, 1.1, 1.25, 1.4, 1.55, 1.7]
    rows = [[2.8 * (1 + 0.2 * (v - 1.25)) / (1 + 0.03 * (band - 13)) for v in vctrl] for band in range(32)]
    found = {"temperature_c": 27.0, "vctrl_v": vctrl, "band_ghz_by_temp": {"27": rows},
             "detector": {"gain_c_per_s": 22e-6, "on_time_ps": 300.0},
             "filter": {"r1_ohm": 11.3e3, "c1_f": 60e-12, "c2_f": 1.51e-12}, "beta_at": [[28, 7, 0.2]]}
    found.update(changes)
    return found


def test_loop_point_uses_the_measured_beta_gain_and_filter():
    point = jitter.LoopPoint(fit())
    vctrl, kvco = point.lock_point(13, 28)
    assert vctrl == pytest.approx(1.25, abs=1e-9)
    assert kvco == pytest.approx(0.56e9, rel=1e-6)
    expected = loop.linear_system(0.2, 22e-6, kvco, 2.8e9, filter_values=(11.3e3, 60e-12, 1.51e-12))
    for found, wanted in zip(point.system(13, 7, 28), expected):
        assert found == pytest.approx(wanted, rel=1e-12)


def test_loop_point_refuses_what_was_not_measured():
    with pytest.raises(loop.ModelError):
        jitter.LoopPoint(fit()).beta(8, 28)
    with pytest.raises(loop.ModelError):
        jitter.LoopPoint(fit(filter=None))
    with pytest.raises(loop.ModelError):
        jitter.LoopPoint(fit(detector={"gain_c_per_s": -22e-6, "on_time_ps": 300.0}))
    with pytest.raises(loop.ModelError):
        jitter.LoopPoint(fit(detector={"gain_c_per_s": 22e-6, "on_time_ps": None}))



def test_kicks_of_several_runs_are_joined_node_by_node():
    runs = [{node: {"phase": [0.1 + part / 2], "seconds_per_coulomb": [100.0 * (part + 1)]} for node in jitter.KICK_NODES}
            for part in range(2)]
    found = jitter.joined(runs)
    assert found["xring.es0"] == {"phase": [0.1, 0.6], "seconds_per_coulomb": [100.0, 200.0]}
    runs[1]["ph0p"]["phase"].append(0.9)
    with pytest.raises(measure.MeasurementError):
        jitter.joined(runs)
