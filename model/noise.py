import math

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
LOW_HZ = 10e3
HIGH_HZ = 50e6

# Reference phase noise assumed at 100 MHz (dBc/Hz): a crystal oscillator with a flicker slope and a floor
REFERENCE_PROFILE = [(1e3, -120.0), (10e3, -140.0), (100e3, -150.0), (1e6, -155.0), (50e6, -155.0)]


def reference_dbc(frequencies):
    points = np.array(REFERENCE_PROFILE)
    return np.interp(np.log10(frequencies), np.log10(points[:, 0]), points[:, 1])


def sensitivity_moments(phase, seconds_per_coulomb):
    """mean(h) and mean(h^2) over a period from kicks at phases (share of a period) in any order."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(seconds_per_coulomb, dtype=float)
    if phase.shape != values.shape or phase.size < 8 or not np.all(np.isfinite(values)):
        raise loop.ModelError("sensitivity needs eight or more finite kicks")
    order = np.argsort(np.mod(phase, 1))
    phase, values = np.mod(phase, 1)[order], values[order]
    if np.diff(np.append(phase, phase[0] + 1)).max() > 0.25:
        raise loop.ModelError("kicks leave a gap of more than a quarter period")

    # trapezoids over the wrapped period
    closed_phase = np.append(phase, phase[0] + 1)
    closed = np.append(values, values[0])
    widths = np.diff(closed_phase)
    mean = float(np.sum(widths * (closed[:-1] + closed[1:]) / 2))
    square = float(np.sum(widths * (closed[:-1] ** 2 + closed[1:] ** 2) / 2))
    return mean, square


def split_density(frequency, density, corner_hz=1e6):
    """White level (mean above corner_hz) and flicker coefficient K of density = white + K / f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    high = (frequency >= corner_hz) & (frequency <= 100 * corner_hz)
    if not np.any(high) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise loop.ModelError("noise spectrum is empty, negative or not a number")
    white = float(np.median(density[high]))
    low = frequency <= 1e4
    flicker = float(np.median(np.clip(density[low] - white, 0, None) * frequency[low])) if np.any(low) else 0.0
    return white, flicker


def jitter(system, ring_hz, sources, period=loop.PERIOD, points=600):
    """Output timing noise by source, integrated from 10 kHz to 50 MHz.

    system is (A, b_reference, b_ring, b_charge) of the linear loop. sources holds any of:
    ring_white (diffusion, s^2/s), ring_flicker and vctrl (functions of f giving the free ring's timing
    density, s^2/Hz), pump (function of f giving the sampled charge density, C^2 s) and reference
    (dBc/Hz at the reference). Returns rms (s) by source, the total and the spectra in dBc/Hz at the ring.
    """
    a_matrix, b_reference, b_ring, b_charge = system
    frequency = np.geomspace(LOW_HZ, HIGH_HZ, points)
    omega = 2 * np.pi * frequency * period
    through_ring = np.abs(loop.transfer(a_matrix, b_ring, frequency, period)) ** 2
    through_reference = np.abs(loop.transfer(a_matrix, b_reference, frequency, period)) ** 2
    through_charge = np.abs(loop.transfer(a_matrix, b_charge, frequency, period)) ** 2
    difference = np.abs(1 - np.exp(-1j * omega)) ** 2

    spectra = {}
    extra = {}
    if "ring_white" in sources:
        diffusion = sources["ring_white"]
        spectra["ring_white"] = 2 * period * through_ring * diffusion * period
        # edges between realignment events carry what the ring gathered since the last one
        extra["ring_white"] = diffusion * period / 2
    for name in ("ring_flicker", "tail_and_bias", "filter"):
        if name in sources:
            spectra[name] = through_ring * difference * sources[name](frequency)
    if "pump" in sources:
        spectra["pump"] = through_charge * sources["pump"](frequency)
    if "reference" in sources:
        timing = 2 * 10 ** (reference_dbc(frequency) / 10) / (2 * np.pi * loop.REFERENCE_HZ) ** 2
        spectra["reference"] = through_reference * timing

    rms = {}
    for name, density in spectra.items():
        variance = float(np.trapezoid(density, frequency)) + extra.get(name, 0.0)
        rms[name] = math.sqrt(variance)
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    dbc = {name: 10 * np.log10(np.maximum((2 * np.pi * ring_hz) ** 2 * density / 2, 1e-30))
           for name, density in spectra.items()}
    return rms, total, frequency, dbc


def filter_noise(frequency, r1=loop.R1, c1=loop.C1, c2=loop.C2, temperature=27.0):
    """VCTRL noise (V^2/Hz) of R1's thermal noise, seen across C2 with the pump open."""
    frequency = np.asarray(frequency, dtype=float)
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * r1
    divider = c1 / np.abs(c1 + c2 + 2j * np.pi * frequency * r1 * c1 * c2)
    return thermal * divider ** 2


def vctrl_to_timing(kvco_hz_per_v, ring_hz, density):
    """Free ring timing density (s^2/Hz) from a VCTRL noise density function of f."""
    return lambda frequency: (kvco_hz_per_v / ring_hz) ** 2 * density(frequency) / (2 * np.pi * frequency) ** 2


def current_to_timing(mean_sensitivity, density):
    """Free ring timing density from a slow current noise density through the mean sensitivity (s/C)."""
    return lambda frequency: mean_sensitivity ** 2 * density(frequency) / (2 * np.pi * frequency) ** 2
