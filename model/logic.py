import bisect
import collections
import math

import numpy as np

from model import loop

BANDS = 32
CODES = 16
LOWEST_CODE = 5   # realignment's stable point leaves ctr below this code
RAMP_C_PER_S = 10e3
TEMPERATURES = (-40.0, 27.0, 125.0)

# LADDER, WINDOW AND LIMITS
# The RTL holds the same values as localparams and register reset values, and a test compares them.
TAP_BASE = 0.65        # vctrl_mon's lowest tap, code 0
TAP_STEP = 0.04
SAR_CODES = 32
CENTRE_CODE = 15       # also the preset level
WINDOW_CODES = (10, 19)  # accepted SAR codes, VCTRL from 1.05 to 1.45 V
# The ladder has no tap at 0.70 or 1.80 V, so the limits are the nearest taps outside them.
LOSS_CODES = (1, 29)

# SEQUENCE AND LOCK DETECTION (reference cycles)
BIAS_CYCLES = 2048
PRESET_CYCLES = 64
RUN_CYCLES = 512
LOCK_CYCLES = 256
LOSS_WINDOW = 64
LOSS_COUNT = 4
VCTRL_CYCLES = 64

# REFERENCE MONITOR
TOGGLE_CYCLES = 4      # reference cycles between toggle changes
SILENT_LIMIT = 16      # feedback cycles without a toggle change before ref_lost
SYNC_STAGES = 2


def tap_v(code):
    if not 0 <= code < SAR_CODES:
        raise loop.ModelError(f"tap code {code} out of range")
    return round(TAP_BASE + code * TAP_STEP, 6)


TAPS = tuple(tap_v(code) for code in range(SAR_CODES))
CENTRE = tap_v(CENTRE_CODE)
VCTRL_LIMITS = (tap_v(LOSS_CODES[0]), tap_v(LOSS_CODES[1]))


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

    def extended(self, band, vctrl, temperature):
        """Frequency along the table and, beyond its ends, along the end segments, as the cycle runs use it."""
        curve = self.curve(band, temperature)
        index = int(min(max(np.searchsorted(self.vctrl, vctrl) - 1, 0), self.vctrl.size - 2))
        slope = (curve[index + 1] - curve[index]) / (self.vctrl[index + 1] - self.vctrl[index])
        return float(curve[index] + slope * (vctrl - self.vctrl[index]))

    def gain(self, band, vctrl, temperature):
        curve = self.curve(band, temperature)
        slopes = np.diff(curve) / np.diff(self.vctrl)
        index = int(np.clip(np.searchsorted(self.vctrl, vctrl) - 1, 0, slopes.size - 1))
        return float(slopes[index])


# CALIBRATION
def sar_code(vctrl):
    """The 5-bit SAR result through vctrl_mon: the highest tap that VCTRL is above, or 0."""
    return max(bisect.bisect_left(TAPS, vctrl) - 1, 0)


def sar_read(vctrl):
    return TAPS[sar_code(vctrl)]


def window_codes(window_v):
    """SAR codes that the centre window of half-width window_v accepts, as the RTL's window registers hold them."""
    low = min(code for code in range(SAR_CODES) if TAPS[code] >= CENTRE - window_v - 1e-9)
    high = max(code for code in range(SAR_CODES) if TAPS[code] < CENTRE + window_v - 1e-9)
    return low, high


def centre_distance(code):
    """Twice the distance of a code's middle from the centre, in codes, as the sequencer compares them."""
    return abs(2 * code - (2 * CENTRE_CODE - 1))


def band_search(tuning, n, temperature, window_v, read=None):
    """The sequencer's band search on the settled VCTRL of each trial band.

    A binary search from band 16 keeps a bit while VCTRL reads below the centre tap. The last band read
    is then compared with its neighbour on the side that VCTRL points to, and the neighbour is taken only
    when it reads strictly nearer the centre. read(band) may give the SAR code in place of the settled
    VCTRL. Returns (band, tap read, accepted).
    """
    target = n * loop.REFERENCE_HZ
    if read is None:
        def read(band):
            return sar_code(tuning.settled_vctrl(band, target, temperature))

    # bands slow down as the code rises, so a low VCTRL asks for a higher band
    result, trial = 0, BANDS // 2
    for step in range(4):
        if read(trial) < CENTRE_CODE:
            result = trial
        trial = result | (BANDS // 4 >> step)
    code = read(trial)
    too_fast = code < CENTRE_CODE
    neighbour = trial + 1 if too_fast else trial - 1
    chosen, chosen_code = trial, code
    if 0 <= neighbour < BANDS:
        other = read(neighbour)
        if centre_distance(other) < centre_distance(code):
            chosen, chosen_code = neighbour, other
    low, high = window_codes(window_v)
    return chosen, TAPS[chosen_code], low <= chosen_code <= high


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
        # the logic reads below the low tap as outside, and the high tap itself as inside
        outside = not VCTRL_LIMITS[0] < vctrl <= VCTRL_LIMITS[1]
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
         rate=RAMP_C_PER_S, filter_values=None):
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
    _, _, last = run_cycles(tuning, band, n, correct, detector, window_ps, [start] * settle, settled,
                            filter_values=filter_values)
    error, state_v, state_c, locked = last
    if not locked:
        result.update(code=code, cal_fail=False, unlocked=cycles, band_changes=0, acquired=False)
        return result
    temperatures = start + (stop - start) * (np.arange(cycles) + 1) / cycles
    unlocked, losses, last = run_cycles(tuning, band, n, correct, detector, window_ps, temperatures.tolist(),
                                        state_v, error, state_c, filter_values=filter_values, locked=True)
    result.update(code=code, cal_fail=False, unlocked=unlocked, band_changes=losses, acquired=True,
                  end_vctrl=last[1])
    return result


# ANALOG TOP
PUMP_RANGE_V = (0.2, 2.3)    # VCTRL beyond these leaves a pump source out of saturation
MONITOR_SETTLE_CYCLES = 18   # vctrl_mon's slowest tap step, 150 ns at slow, and a cycle of margin each side


def divider_ratio(p_code, s_code):
    return 4 * (p_code + 6) + s_code


class AnalogTop:
    """Pump, filter, ring, divider and vctrl_mon of one corner's fit, one reference cycle a step.

    step() takes the logic's outputs as they stand after a reference edge and gives cmp and pe_big for the
    next edge. error is the feedback edge's time after the next reference edge (s), and the arithmetic of
    an edge and a period is that of run_cycles. With no reference the detector holds its down current.
    """

    def __init__(self, parameters, temperature=None, filter_values=None):
        self.parameters = parameters
        self.tuning = parameters.tuning
        self.temperature = parameters.temperature if temperature is None else temperature
        filter_values = filter_values or parameters.filter_values or (loop.R1, loop.C1, loop.C2)
        phi, gamma, b = loop.filter_step(loop.PERIOD, *filter_values)
        self.phi = phi
        self.gamma_row = gamma[0] / loop.PERIOD
        self.charge_step = b[0]
        self.early, self.late = (value * 1e-12 for value in parameters.pe_big_ps)
        self.vctrl = 0.0
        self.c1 = 0.0
        self.error = 0.0
        self.frequency = 0.0
        self.ratio = divider_ratio(0, 0)
        self.code = None
        self.tap = TAPS[0]
        self.code_age = 0
        self.pe_big = False
        self.cmp = False
        self.scale = 1.0   # ring frequency factor, which a testbench moves to stand for drift
        self.corrections = {}

    def correction(self, code):
        key = (code, self.ratio)
        if key not in self.corrections:
            self.corrections[key] = self.parameters.realignment(code, self.ratio)
        return self.corrections[key]

    def feedback_period(self):
        """Divided ring period (s), or None with the ring stopped."""
        return self.ratio / self.frequency if self.frequency > 0 else None

    def step(self, controls, reference=True):
        self.ratio = divider_ratio(controls["p"], controls["s"])
        if not controls["bias_en"]:
            self.frequency = 0.0
            self.pe_big = self.cmp = False
            return self.cmp, self.pe_big

        # DETECTOR, PUMP AND REALIGNMENT AT THE EDGE
        charge = 0.0
        if reference:
            self.pe_big = self.error < -self.early or self.error > self.late
            if controls["cp_en"]:
                charge = self.parameters.detector(self.error)
            if controls["rs"]:
                self.error += self.correction(controls["rs"])(self.error)
        else:
            self.pe_big = False
            if controls["cp_en"]:
                charge = -self.parameters.gain * loop.PERIOD
        if controls["preset"]:
            level = CENTRE if controls["mon_en"] else 0.0
            self.vctrl = self.c1 = level
        else:
            self.vctrl += self.charge_step * charge

        # RING OVER THE PERIOD
        mean_vctrl = self.gamma_row[0] * self.vctrl + self.gamma_row[1] * self.c1
        ring = self.scale * self.tuning.extended(controls["band"], mean_vctrl, self.temperature)
        self.frequency = max(ring, 1.0)
        self.error += self.ratio / self.frequency - loop.PERIOD
        # the detector slips a cycle once the edges are a whole period apart
        self.error = math.fmod(self.error, loop.PERIOD)
        if not controls["preset"]:
            self.vctrl, self.c1 = (self.phi[0][0] * self.vctrl + self.phi[0][1] * self.c1,
                                   self.phi[1][0] * self.vctrl + self.phi[1][1] * self.c1)
            self.vctrl = min(max(self.vctrl, PUMP_RANGE_V[0]), PUMP_RANGE_V[1])
            self.c1 = min(max(self.c1, PUMP_RANGE_V[0]), PUMP_RANGE_V[1])

        # MONITOR
        # Until the new tap has settled the comparator still sees the old one.
        if controls["code"] != self.code:
            if self.code is None:
                self.tap = TAPS[controls["code"]]
            self.code = controls["code"]
            self.code_age = 0
        self.code_age += 1
        if self.code_age > MONITOR_SETTLE_CYCLES:
            self.tap = TAPS[self.code]
        self.cmp = bool(controls["mon_en"]) and self.vctrl > self.tap
        return self.cmp, self.pe_big
