import json
import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]

REFERENCE_PERIOD_NS = 10.0
PUMP_CURRENT_A = 20e-6
R1_OHM = 12e3
C1_F = 60e-12
C2_F = 1.5e-12
VCTRL_FLOOR_V = 0.2       # pump cascodes leave saturation near the rails
VCTRL_CEILING_V = 2.3
PRESET_V = 1.25
TAP_BASE_V = 0.65
TAP_STEP_V = 0.04
CENTRE_V = 1.25
SAR_STEP_V = TAP_STEP_V
PE_WINDOW_NS = 0.15
MONITOR_SETTLE_CYCLES = 18   # 175 ns, the slowest tap step at typical
BAND_COUNT = 32
STRENGTH_CODES = 16
LOWEST_STRENGTH = 5   # trim clamp, as in the sequencer


class CornerDataError(ValueError):
    pass


# CORNER DATA

def corner_path(corner, root=ROOT):
    for path in (root / "model" / "fitted" / f"{corner}.json", root / "tests" / "cases" / f"logic_{corner}.json"):
        if path.is_file():
            return path
    raise FileNotFoundError(f"no fitted parameters for corner {corner}: neither model/fitted/{corner}.json "
                            f"nor tests/cases/logic_{corner}.json exists")


def load_corner(source):
    path = pathlib.Path(source)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CornerDataError(f"{path}: {error}") from None
    check_corner(data, path)
    return data


def check_corner(data, name="corner data"):
    if not isinstance(data, dict):
        raise CornerDataError(f"{name}: not an object")
    for key in ("vctrl_v", "band_ghz", "window_v", "beta_by_code"):
        if key not in data:
            raise CornerDataError(f"{name}: no {key}")
    volts = data["vctrl_v"]
    if not all(isinstance(value, (int, float)) for value in volts) or len(volts) < 2:
        raise CornerDataError(f"{name}: vctrl_v needs two or more numbers")
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise CornerDataError(f"{name}: vctrl_v is not ascending")
    bands = data["band_ghz"]
    if len(bands) != BAND_COUNT:
        raise CornerDataError(f"{name}: band_ghz has {len(bands)} bands, not {BAND_COUNT}")
    for band, row in enumerate(bands):
        if len(row) != len(volts) or not all(isinstance(value, (int, float)) and value > 0 for value in row):
            raise CornerDataError(f"{name}: band {band} needs {len(volts)} positive frequencies")
    window = data["window_v"]
    if isinstance(window, (int, float)):
        if not 0 < window < 0.5:
            raise CornerDataError(f"{name}: window_v of {window} V is no half-width of the centre window")
    elif len(window) != 2 or not volts[0] <= window[0] < window[1] <= volts[-1]:
        raise CornerDataError(f"{name}: window_v {window} lies outside vctrl_v")
    betas = data["beta_by_code"]
    if len(betas) != STRENGTH_CODES or not all(0 <= value < 1 for value in betas):
        raise CornerDataError(f"{name}: beta_by_code needs {STRENGTH_CODES} values from 0 to 1")


def frequency_ghz(data, band, vctrl):
    """Ring frequency, linear between the points and along the end segments beyond them."""
    volts = data["vctrl_v"]
    row = data["band_ghz"][band]
    index = 0
    while index < len(volts) - 2 and vctrl > volts[index + 1]:
        index += 1
    slope = (row[index + 1] - row[index]) / (volts[index + 1] - volts[index])
    return max(row[index] + slope * (vctrl - volts[index]), 0.1)


def tuning_window(data):
    """VCTRL span over which the table holds the ring. window_v is the window that calibration accepts,
    which the RTL holds in its own registers, so it does not limit where the plant can settle."""
    return data["vctrl_v"][0], data["vctrl_v"][-1]


def band_vctrl(data, band, target_ghz):
    """VCTRL at which a band runs at the target, or None outside the tuning window."""
    low, high = tuning_window(data)
    if not frequency_ghz(data, band, low) <= target_ghz <= frequency_ghz(data, band, high):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if frequency_ghz(data, band, middle) < target_ghz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def centre_window(data, ratio):
    """Band nearest the centre at N x fref, and the window that calibration must accept."""
    target = ratio / REFERENCE_PERIOD_NS
    settled = {band: band_vctrl(data, band, target) for band in range(BAND_COUNT)}
    reachable = {band: volts for band, volts in settled.items() if volts is not None}
    if not reachable:
        return None
    best = min(reachable, key=lambda band: abs(reachable[band] - CENTRE_V))
    steps = [abs(reachable[band] - reachable[band + 1]) for band in (best - 1, best)
             if band in reachable and band + 1 in reachable]
    half_width = 0.5 * max(steps) + SAR_STEP_V if steps else SAR_STEP_V
    return {"band": best, "vctrl": reachable[best], "low": CENTRE_V - half_width,
            "high": CENTRE_V + half_width, "settled": reachable}


def strength_code(a, b, c, band, ratio):
    """rs from the trim registers: a in 1/8 code, b and c in 1/32 code."""
    total = 4 * a + b * band + c * (ratio - 28)
    return min(max(math.floor((total + 16) / 32), LOWEST_STRENGTH), STRENGTH_CODES - 1)


def tap_v(code):
    return TAP_BASE_V + TAP_STEP_V * code


def divider_ratio(p_code, s_code):
    return 4 * (p_code + 6) + s_code


# CYCLE MODEL

class Plant:
    """Pump, filter, ring and monitor, advanced once per reference cycle."""

    def __init__(self, data, frequency_scale=1.0):
        self.data = data
        self.frequency_scale = frequency_scale
        self.vctrl = 0.0
        self.vc1 = 0.0
        self.error_ns = 0.0
        self.code = None
        self.tap = tap_v(0)
        self.settling_tap = tap_v(0)
        self.code_age = 0
        self.frequency = 0.0
        self.ratio = 28
        self.pe_big = False
        self.cmp = False

    def feedback_period_ns(self):
        if self.frequency <= 0:
            return None
        return self.ratio / self.frequency

    def step(self, controls, reference_running=True):
        self.ratio = divider_ratio(controls["p"], controls["s"])
        running = bool(controls["bias_en"])
        band = controls["band"]
        if running:
            self.frequency = frequency_ghz(self.data, band, self.vctrl) * self.frequency_scale
        else:
            self.frequency = 0.0

        # DETECTOR AND PUMP
        charge = 0.0
        if running and reference_running:
            self.error_ns += self.ratio / self.frequency - REFERENCE_PERIOD_NS
            limit = 0.9 * REFERENCE_PERIOD_NS
            self.error_ns = min(max(self.error_ns, -limit), limit)
            if controls["cp_en"]:
                charge = PUMP_CURRENT_A * self.error_ns * 1e-9
            self.error_ns *= 1.0 - self.data["beta_by_code"][controls["rs"]]
        elif running and controls["cp_en"]:
            charge = -PUMP_CURRENT_A * REFERENCE_PERIOD_NS * 1e-9
        self.pe_big = running and reference_running and abs(self.error_ns) > PE_WINDOW_NS

        # FILTER
        if controls["preset"]:
            level = PRESET_V if controls["mon_en"] else 0.0
            self.vctrl = self.vc1 = level
        else:
            self.vctrl += charge / C2_F
            total = C1_F + C2_F
            settled = (C1_F * self.vc1 + C2_F * self.vctrl) / total
            tau = R1_OHM * C1_F * C2_F / total
            difference = (self.vctrl - self.vc1) * math.exp(-REFERENCE_PERIOD_NS * 1e-9 / tau)
            self.vctrl = settled + difference * C1_F / total
            self.vc1 = settled - difference * C2_F / total
            self.vctrl = min(max(self.vctrl, VCTRL_FLOOR_V), VCTRL_CEILING_V)
            self.vc1 = min(max(self.vc1, VCTRL_FLOOR_V), VCTRL_CEILING_V)

        # MONITOR
        # Until the tap has settled the comparator still sees the previous tap.
        if controls["code"] != self.code:
            self.settling_tap = self.tap if self.code is not None else tap_v(controls["code"])
            self.code = controls["code"]
            self.code_age = 0
        self.code_age += 1
        if self.code_age > MONITOR_SETTLE_CYCLES:
            self.tap = tap_v(self.code)
        else:
            self.tap = self.settling_tap
        self.cmp = bool(controls["mon_en"]) and running and self.vctrl > self.tap
        return self.cmp, self.pe_big
