import bisect
import math

import numpy as np

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
R1 = 12e3
C1 = 60e-12
C2 = 1.5e-12


class ModelError(ValueError):
    pass


# FILTER
def filter_step(period=PERIOD, r1=R1, c1=C1, c2=C2):
    """Exact discretisation of R1 + C1 in parallel with C2, driven by charge into the VCTRL node.

    The state is (VCTRL, C1). Returns Phi, the state after one period, Gamma, the integral of the state
    over the period, and b, the state jump per coulomb.
    """
    if min(period, r1, c1, c2) <= 0:
        raise ModelError("filter values and period must be positive")
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    decay = math.exp(-period / tau)
    area = tau * (1 - decay)

    # the sum of charge holds, and the difference between the two nodes decays with tau
    mean = np.array([[c2, c1], [c2, c1]]) / total
    difference = np.array([[c1, -c1], [-c2, c2]]) / total
    phi = mean + decay * difference
    gamma = period * mean + area * difference
    b = np.array([1 / c2, 0.0])
    return phi, gamma, b


def filter_response(charge, times, r1=R1, c1=C1, c2=C2):
    """Analytic VCTRL and C1 after a charge lands on VCTRL at time zero, both starting at zero."""
    times = np.asarray(times, dtype=float)
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    vctrl = charge / total + charge / c2 * (c1 / total) * np.exp(-times / tau)
    cap = charge / total * (1 - np.exp(-times / tau))
    return vctrl, cap


# LINEAR LOOP
def linear_system(beta, detector_gain, kvco_hz_per_v, ring_hz, period=PERIOD, filter_values=None):
    """State update z[k+1] = A z[k] + B r[k+1] + W w[k] + Q q[k+1] of the linearised loop.

    z = (ring edge time after realignment, VCTRL, C1), r the reference edge time, w the ring's own timing
    error gathered over one period, q extra charge on VCTRL at the edge. detector_gain is pump charge per second of feedback delay (C/s);
    a late ring edge charges VCTRL, which speeds the ring up.
    """
    phi, gamma, b = filter_step(period, *(filter_values or (R1, C1, C2)))
    drift = -kvco_hz_per_v / ring_hz * gamma[0]   # ring edge time per unit of state, over one period

    # ring edge just before the reference edge, as a row over (z, w)
    before = np.concatenate([[1.0], drift])
    a_matrix = np.zeros((3, 3))
    a_matrix[0] = (1 - beta) * before
    a_matrix[1:, 0] = b * detector_gain
    a_matrix[1:, 1:] = phi + np.outer(b * detector_gain, drift)
    b_reference = np.array([beta, *(-b * detector_gain)])
    b_ring = np.array([1 - beta, *(b * detector_gain)])
    b_charge = np.array([0.0, *b])
    return a_matrix, b_reference, b_ring, b_charge


def transfer(a_matrix, b_input, frequencies, period=PERIOD, output=0):
    """Frequency response from one input to one state, sampled at the reference edges."""
    frequencies = np.asarray(frequencies, dtype=float)
    identity = np.eye(a_matrix.shape[0])
    response = np.empty(frequencies.size, dtype=complex)
    for index, frequency in enumerate(frequencies):
        z = np.exp(2j * np.pi * frequency * period)
        state = np.linalg.solve(z * identity - a_matrix, z * b_input)
        response[index] = state[output]
    return response


def bandwidth_and_peaking(a_matrix, b_reference, period=PERIOD, points=4000):
    """-3 dB frequency (Hz) and peaking (dB) of the jitter transfer up to half the reference rate."""
    # realignment alone leaves C1's charge as a pole at exactly 1 that the reference cannot reach
    if np.max(np.abs(np.linalg.eigvals(a_matrix))) > 1 + 1e-9:
        raise ModelError("loop is unstable")
    frequencies = np.geomspace(1e3, 0.5 / period, points)
    gain = np.abs(transfer(a_matrix, b_reference, frequencies, period))
    peak_db = float(20 * np.log10(gain.max()))
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ModelError("jitter transfer stays above -3 dB up to half the reference rate")
    index = below[0]
    if index == 0:
        raise ModelError("jitter transfer is below -3 dB at the lowest frequency")
    low, high = frequencies[index - 1], frequencies[index]
    gain_low, gain_high = gain[index - 1], gain[index]
    share = (gain_low - 1 / math.sqrt(2)) / (gain_low - gain_high)
    return float(low * (high / low) ** share), max(peak_db, 0.0)


def realignment_bandwidth(beta, period=PERIOD):
    """-3 dB frequency of realignment alone, from |beta / (1 - (1 - beta) z^-1)|^2 = 1/2."""
    keep = 1 - beta
    cosine = (1 + keep ** 2 - 2 * beta ** 2) / (2 * keep)
    if not -1 <= cosine <= 1:
        raise ModelError(f"beta {beta} has no -3 dB point below half the reference rate")
    return math.acos(cosine) / (2 * math.pi * period)


# REALIGNMENT CURVE
class Realignment:
    """Edge shift per reference edge against the ring's timing error, from the ring bench.

    Near the stable point the shift is -beta x error. Further out it follows the correction measured
    over a whole ring period, whose extremes are the hold range.
    """

    def __init__(self, beta, period, position=None, shift=None, stable=0.0, linear_span=8e-12):
        if not 0 <= beta < 1 or period <= 0:
            raise ModelError(f"beta {beta} or ring period {period} out of range")
        self.beta = beta
        self.period = period
        self.linear_span = linear_span
        if position is None:
            self.errors = None
            return
        position = np.asarray(position, dtype=float)
        shift = np.asarray(shift, dtype=float)
        if position.shape != shift.shape or position.size < 8:
            raise ModelError("correction curve needs eight or more samples")

        # error is the ring's edge time after the null, so a pulse at position p sees error stable - p
        errors = np.mod(stable - position + period / 2, period) - period / 2
        order = np.argsort(errors)
        self.errors = errors[order]
        self.shifts = shift[order]
        self.hold_early = float(-self.shifts.min())
        self.hold_late = float(self.shifts.max())

        # the curve over one period, closed at both ends, as plain lists for a fast lookup in the ramps
        wrapped = np.mod(self.errors, period)
        order = np.argsort(wrapped, kind="stable")
        ends = wrapped[order], self.shifts[order]
        self.lookup_errors = [float(ends[0][-1] - period)] + ends[0].tolist() + [float(ends[0][0] + period)]
        self.lookup_shifts = [float(ends[1][-1])] + ends[1].tolist() + [float(ends[1][0])]

    def __call__(self, error):
        if self.errors is None or abs(error) <= self.linear_span:
            return -self.beta * error
        wrapped = error % self.period
        errors, shifts = self.lookup_errors, self.lookup_shifts
        index = min(max(bisect.bisect_right(errors, wrapped) - 1, 0), len(errors) - 2)
        share = (wrapped - errors[index]) / (errors[index + 1] - errors[index])
        return shifts[index] + share * (shifts[index + 1] - shifts[index])


# PHASE STEP
def step_response(start, cycles, realign=True, step_ps=None, tuning=None, detector=None):
    """Ring timing error (ps, positive: late) at each reference edge after a phase step.

    start holds n, band, code, vctrl and step_ps (the ring's error before the first edge), and the
    parameters beta, period_s (ring period), kvco_hz_per_v and detector_gain (C/s). With realign False
    the pump alone corrects. tuning(vctrl) and detector(error) may give the nonlinear ring and detector.
    """
    for key in ("n", "vctrl", "beta", "kvco_hz_per_v", "detector_gain"):
        if key not in start:
            raise ModelError(f"phase step needs {key}")
    n = int(start["n"])
    ring_hz = n * REFERENCE_HZ
    beta = start["beta"] if realign else 0.0
    error = (start["step_ps"] if step_ps is None else step_ps) * 1e-12
    phi, gamma, b = filter_step(PERIOD, *(start.get("filter") or (R1, C1, C2)))
    state = np.array([start["vctrl"], start.get("c1", start["vctrl"])], dtype=float)
    locked = state[0]
    correct = start.get("realignment") if realign else None
    kvco = start["kvco_hz_per_v"]

    errors = []
    for _ in range(cycles):
        errors.append(error * 1e12)
        charge = detector(error) if detector else start["detector_gain"] * error
        if correct is not None:
            error += correct(error)
        else:
            error *= 1 - beta
        state = state + b * charge
        mean_vctrl = gamma[0] @ state / PERIOD
        if tuning is not None:
            frequency = tuning(mean_vctrl)
        else:
            frequency = ring_hz + kvco * (mean_vctrl - locked)
        error += n / frequency - PERIOD
        state = phi @ state
    return np.array(errors)
