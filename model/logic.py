import bisect
import collections
import math

import numpy as np

from model import loop

BANDS = 32
CODES = 16
LOWEST_CODE = 5   # realignment's stable point leaves ctr below this code
CENTRE = 1.25
TAP_BASE = 0.65        # vctrl_mon's lowest tap, code 0
TAP_STEP = 0.04
LOCK_CYCLES = 256
LOSS_WINDOW = 64
LOSS_COUNT = 4
VCTRL_LIMITS = (0.70, 1.80)
VCTRL_CYCLES = 64
RAMP_C_PER_S = 10e3
TEMPERATURES = (-40.0, 27.0, 125.0)


# TUNING CURVES
class Tuning:
    """Ring frequency (Hz) against band, VCTRL and temperature, from tables at -40, 27 and 125 C."""

    def __init__(self, vctrl_v, by_temperature):
        self.vctrl = np.asarray(vctrl_v, dtype=float)
        if self.vctrl.ndim != 1 or self.vctrl.size < 3 or np.any(np.diff(self.vctrl) <= 0):
            raise loop.ModelError("tuning table needs three or more increasing VCTRL points")
        self.temperatures = sorted(float(key) for key in by_temperature)
        self.tables = {}
        for key, rows in by_temperature.items():
            table = np.asarray(rows, dtype=float) * 1e9
            if table.shape != (BANDS, self.vctrl.size) or not np.all(np.isfinite(table)) or np.any(table <= 0):
                raise loop.ModelError(f"tuning table at {key} C is not {BANDS} bands of {self.vctrl.size} positive values")
            self.tables[float(key)] = table

    def curve(self, band, temperature):
        """One band's frequencies at the VCTRL points, quadratic in temperature through the tables."""
        if not 0 <= band < BANDS:
            raise loop.ModelError(f"band {band} out of range")
        points = self.temperatures
        if len(points) == 1:
            return self.tables[points[0]][band]
        result = np.zeros(self.vctrl.size)
        for index, point in enumerate(points):
            weight = 1.0
            for other in points[:index] + points[index + 1:]:
                weight *= (temperature - other) / (point - other)
            result += weight * self.tables[point][band]
        return result

    def frequency(self, band, vctrl, temperature):
        return float(np.interp(vctrl, self.vctrl, self.curve(band, temperature)))

    def settled_vctrl(self, band, target_hz, temperature):
        """VCTRL at which the band runs at target_hz, or the end of the table that the pump runs to."""
        curve = self.curve(band, temperature)
        if np.any(np.diff(curve) <= 0):
            raise loop.ModelError(f"band {band} does not rise with VCTRL at {temperature} C")
        return float(np.interp(target_hz, curve, self.vctrl))

    def gain(self, band, vctrl, temperature):
        curve = self.curve(band, temperature)
        slopes = np.diff(curve) / np.diff(self.vctrl)
        index = int(np.clip(np.searchsorted(self.vctrl, vctrl) - 1, 0, slopes.size - 1))
        return float(slopes[index])


# CALIBRATION
def sar_read(vctrl):
    """The 5-bit SAR read through vctrl_mon: the highest ladder tap at or below VCTRL."""
    code = int(np.clip(math.floor((vctrl - TAP_BASE) / TAP_STEP + 1e-9), 0, BANDS - 1))
    return TAP_BASE + code * TAP_STEP


def band_search(tuning, n, temperature, window_v):
    """Binary search over the bands, then the last band or its neighbour, whichever reads nearer the centre.

    Returns (band, vctrl read, accepted). The result is accepted only with VCTRL inside window_v of the centre.
    """
    target = n * loop.REFERENCE_HZ

    def read(band):
        return sar_read(tuning.settled_vctrl(band, target, temperature))

    # bands slow down as the code rises, so a low VCTRL asks for a higher code
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if read(trial) <= CENTRE:
            band = trial
    last = read(band)
    neighbour = band + 1 if last <= CENTRE else band - 1
    choices = [band]
    if 0 <= neighbour < BANDS:
        choices.append(neighbour)
    best = min(choices, key=lambda choice: (abs(read(choice) - CENTRE), choice))
    value = read(best)
    return best, value, abs(value - CENTRE) <= window_v


# STRENGTH TRIM
def trim_code(coefficients, band, n):
    a, b, c = coefficients
    return int(np.clip(math.floor(a + b * band + c * (n - 28) + 0.5), LOWEST_CODE, CODES - 1))


def fit_trim(targets, step=1 / 16, a_step=1 / 8):
    """Coefficients (a, b, c) that bring each band and N nearest its wanted code, a in multiples of a_step
    and b and c of step, as the register block holds them (1/8 and 1/32 of a code).

    targets is a list of (band, n, costs) with 16 costs, one for each code; the fit minimises the worst.
    """
    keys = list(targets)
    if not keys:
        raise loop.ModelError("trim fit needs at least one band and N")
    bands = np.array([band for band, _, _ in keys], dtype=float)
    offsets = np.array([n - 28 for _, n, _ in keys], dtype=float)
    costs = np.array([row[2] for row in keys], dtype=float)
    if costs.shape[1] != CODES:
        raise loop.ModelError("each trim target needs a cost for every code")

    a_values = np.arange(0, CODES, a_step)
    b_values = np.arange(-1, 1 + step / 2, step)
    c_values = np.arange(-2, 2 + step / 2, step)
    best = None
    for c_value in c_values:
        grid = a_values[:, None, None] + b_values[None, :, None] * bands[None, None, :] + c_value * offsets[None, None, :]
        codes = np.clip(np.floor(grid + 0.5), LOWEST_CODE, CODES - 1).astype(int)
        worst = costs[np.arange(len(keys))[None, None, :], codes].max(axis=2)
        # prefer small coefficients among equal costs
        worst = worst + 1e-6 * (np.abs(b_values)[None, :] + abs(c_value))
        index = np.unravel_index(np.argmin(worst), worst.shape)
        if best is None or worst[index] < best[0]:
            best = (worst[index], float(a_values[index[0]]), float(b_values[index[1]]), float(c_value))
    return best[1:]


# LOCK DETECTION
class LockDetector:
    """Lock after 256 cycles with pe_big clear; loss on four pe_big cycles in 64 or VCTRL outside its limits for 64."""

    def __init__(self, locked=False):
        self.locked = locked
        self.clear_run = 0
        self.recent = collections.deque(maxlen=LOSS_WINDOW)
        self.outside_run = 0
        self.excursions = 0

    def update(self, pe_big, vctrl):
        outside = not VCTRL_LIMITS[0] <= vctrl <= VCTRL_LIMITS[1]
        self.outside_run = self.outside_run + 1 if outside else 0
        if self.outside_run == VCTRL_CYCLES:
            self.excursions += 1
        if self.locked:
            self.recent.append(pe_big)
            if (pe_big and sum(self.recent) >= LOSS_COUNT) or self.outside_run >= VCTRL_CYCLES:
                self.locked = False
                self.clear_run = 0
                self.recent.clear()
        else:
            self.clear_run = 0 if pe_big else self.clear_run + 1
            if self.clear_run >= LOCK_CYCLES:
                self.locked = True
        return self.locked


# CYCLE-BY-CYCLE RUN
def run_cycles(tuning, band, n, realignment, detector, window_ps, temperatures, vctrl, error=0.0, c1=None,
               filter_values=None, locked=False):
    """Run the loop one reference cycle at a time along a list of temperatures, one per cycle.

    realignment(error) gives the edge shift (s), detector(error) the pump charge (C). Returns the count
    of cycles out of lock, the count of excursions of VCTRL beyond its limits for 64 cycles or more,
    and the last state.
    """
    phi, gamma, b = loop.filter_step(loop.PERIOD, *(filter_values or (loop.R1, loop.C1, loop.C2)))
    phi = phi.tolist()
    gamma_row = (gamma[0] / loop.PERIOD).tolist()
    charge_step = b[0]
    state_v, state_c = vctrl, vctrl if c1 is None else c1
    early, late = window_ps[0] * 1e-12, window_ps[1] * 1e-12
    detector_state = LockDetector(locked)
    unlocked = 0
    grid = tuning.vctrl.tolist()
    curve, curve_temperature = None, None
    ring_cycles = float(n)

    for temperature in temperatures:
        if curve is None or abs(temperature - curve_temperature) > 0.01:
            values = tuning.curve(band, temperature)
            curve_temperature = temperature
            curve = values.tolist()
            slopes = (np.diff(values) / np.diff(tuning.vctrl)).tolist()
            last = len(slopes) - 1

        # detector and pump at this edge
        pe_big = error < -early or error > late
        state_v += charge_step * detector(error)
        error += realignment(error)
        if not detector_state.update(pe_big, state_v):
            unlocked += 1

        # ring over the next period at the mean VCTRL
        mean_vctrl = gamma_row[0] * state_v + gamma_row[1] * state_c
        index = min(max(bisect.bisect_left(grid, mean_vctrl) - 1, 0), last)
        frequency = curve[index] + slopes[index] * (mean_vctrl - grid[index])
        if frequency <= 0:
            frequency = 1.0
        error += ring_cycles / frequency - loop.PERIOD
        error = (error + loop.PERIOD / 2) % loop.PERIOD - loop.PERIOD / 2
        state_v, state_c = (phi[0][0] * state_v + phi[0][1] * state_c, phi[1][0] * state_v + phi[1][1] * state_c)
    return unlocked, detector_state.excursions, (error, state_v, state_c, detector_state.locked)


def ramp(tuning, n, start, stop, window_v, coefficients, realignment_for, detector, window_ps, settle=4096,
         rate=RAMP_C_PER_S):
    """Calibrate at one temperature, lock, then ramp to the other at rate (C/s).

    realignment_for(code) gives the realignment curve of a code. Returns a dict with the band, code,
    cycles out of lock and band changes that the loop would need: each excursion of VCTRL beyond the
    loss-of-lock limits for 64 cycles or more, which only another band could end.
    A failed calibration counts every cycle of the ramp as out of lock.
    """
    cycles = int(round(abs(stop - start) / rate / loop.PERIOD))
    band, vctrl, accepted = band_search(tuning, n, start, window_v)
    result = {"n": n, "start_c": start, "stop_c": stop, "band": band, "cal_vctrl": vctrl, "cycles": cycles}
    if not accepted:
        result.update(code=None, cal_fail=True, unlocked=cycles, band_changes=0)
        return result
    code = trim_code(coefficients, band, n)
    correct = realignment_for(code)
    settled = tuning.settled_vctrl(band, n * loop.REFERENCE_HZ, start)

    # acquisition at the calibration temperature, then the ramp
    _, _, last = run_cycles(tuning, band, n, correct, detector, window_ps, [start] * settle, settled)
    error, state_v, state_c, locked = last
    if not locked:
        result.update(code=code, cal_fail=False, unlocked=cycles, band_changes=0, acquired=False)
        return result
    temperatures = start + (stop - start) * (np.arange(cycles) + 1) / cycles
    unlocked, losses, last = run_cycles(tuning, band, n, correct, detector, window_ps, temperatures.tolist(),
                                        state_v, error, state_c, locked=True)
    result.update(code=code, cal_fail=False, unlocked=unlocked, band_changes=losses, acquired=True,
                  end_vctrl=last[1])
    return result
