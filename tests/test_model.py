import math

import numpy as np
import pytest

from model import loop, noise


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
    assert 0.3e6 < both - realign_only < 2.0e6
    with pytest.raises(loop.ModelError):
        loop.bandwidth_and_peaking(*loop.linear_system(0.0, -20e-6, 0.6e9, 2.8e9)[:2])


def test_pump_alone_settles_a_late_ring_and_keeps_the_sign():
    start = {"n": 28, "vctrl": 1.25, "step_ps": 50.0, "beta": 0.2, "kvco_hz_per_v": 0.6e9, "detector_gain": 20e-6}
    pumped = loop.step_response(start, 3000, realign=False)
    assert pumped[0] == 50.0
    assert pumped[1] < 50.0          # a late edge speeds the ring up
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
