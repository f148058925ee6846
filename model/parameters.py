import bisect
import hashlib
import json
import pathlib

import numpy as np

from bench import spice
from model import logic, loop

CELLS = ["ring_vco", "vco_vi", "rl_pulsegen", "ref_buf", "ring_buf", "presc45", "swallow_cnt", "cml_dff",
         "cml2cmos", "cmos2cml", "level_up", "pfd", "cp", "lpf", "vctrl_mon", "bias", "out_buf"]
FITTED = spice.ROOT / "model" / "fitted"

REQUIRED = ("corner", "temperature_c", "vctrl_v", "band_ghz_by_temp", "beta_by_code", "beta_ratio_by_n",
            "realignment_curves", "detector", "window_v")


# NETLISTS
def netlist_hash(text=None, cells=CELLS):
    """SHA-256 of the named cells' subcircuits, in the order of cells, without comment or blank lines.

    text is a netlist holding the subcircuits (signoff's, or the block netlists joined); without it the
    block netlists in build/ are read. Comments are dropped because xschem writes the schematic's
    absolute path into them, and CI runs from another folder.
    """
    if text is None:
        parts = []
        for cell in cells:
            path = spice.BUILD / f"{cell}.spice"
            if not path.exists():
                raise loop.ModelError(f"{path} is missing; run make netlists")
            parts.append(path.read_text())
        text = "\n".join(parts)
    # SPICE is case-blind, and signoff joins continuation lines and names the subcircuit after .ends
    lines = []
    for line in text.splitlines():
        line = line.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            blocks[current] = []
        if words[0] == ".ends":
            words = [".ends"]
        if current is not None:
            blocks[current].append(" ".join(words))
        if words[0] == ".ends":
            current = None
    missing = [cell for cell in cells if cell.lower() not in blocks]
    if missing:
        raise loop.ModelError(f"the netlist has no subcircuit {', '.join(missing)}")
    digest = hashlib.sha256()
    for cell in cells:
        digest.update(("\n".join(blocks[cell.lower()]) + "\n").encode())
    return digest.hexdigest()


def checked_hash(fitted, name, text=None):
    """Refuse a stored fit whose netlists differ from the present ones."""
    stored = fitted.get("netlist_hash") if isinstance(fitted, dict) else None
    if not stored:
        raise loop.ModelError(f"{name} records no netlist hash; regenerate it")
    present = netlist_hash(text)
    if stored != present:
        raise loop.ModelError(f"{name} was fitted to other netlists ({stored[:12]} against {present[:12]} now); "
                              "regenerate it")
    return fitted


def load_fitted(corner, folder=None, text=None):
    """A corner's committed fit as a dict, refused when missing, garbled or made from other netlists."""
    path = pathlib.Path(folder or FITTED) / f"{corner}.json"
    if not path.exists():
        raise loop.ModelError(f"no fitted parameters at {path}")
    try:
        fitted = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise loop.ModelError(f"{path} is not JSON: {error}") from None
    return checked_hash(fitted, path.name, text)


def filter_of(fitted):
    """(R1, C1, C2) of a fit's measured filter, or None when it has none."""
    found = fitted.get("filter")
    if found is None:
        return None
    try:
        values = tuple(float(found[key]) for key in ("r1_ohm", "c1_f", "c2_f"))
    except (KeyError, TypeError, ValueError):
        raise loop.ModelError(f"filter values {found} need r1_ohm, c1_f and c2_f") from None
    if not all(value > 0 for value in values):
        raise loop.ModelError(f"filter values {found} must be positive")
    return values


class Parameters:
    def __init__(self, fitted):
        missing = [key for key in REQUIRED if key not in fitted]
        if missing:
            raise loop.ModelError(f"fitted parameters lack {', '.join(missing)}")
        self.fitted = fitted
        self.temperature = float(fitted["temperature_c"])
        self.tuning = logic.Tuning(fitted["vctrl_v"], fitted["band_ghz_by_temp"])
        self.beta_by_code = np.asarray(fitted["beta_by_code"], dtype=float)
        if self.beta_by_code.shape != (logic.CODES,) or not np.all(np.isfinite(self.beta_by_code)):
            raise loop.ModelError("beta_by_code must hold 16 numbers")
        if np.any(self.beta_by_code < 0) or np.any(self.beta_by_code >= 1):
            raise loop.ModelError("beta_by_code holds a value outside 0 to 1")
        ratios = fitted["beta_ratio_by_n"]
        self.ratio_n = np.array(sorted(int(key) for key in ratios), dtype=float)
        self.ratio = np.array([ratios[str(int(n))] for n in self.ratio_n], dtype=float)
        self.curves = {int(code): curve for code, curve in fitted["realignment_curves"].items()}
        if not self.curves:
            raise loop.ModelError("no realignment curve")
        detector = fitted["detector"]
        self.offsets = np.asarray(detector["offset_ps"], dtype=float) * 1e-12
        self.charges = np.asarray(detector["charge_fc"], dtype=float) * 1e-15
        if self.offsets.size < 5 or self.offsets.shape != self.charges.shape or np.any(np.diff(self.offsets) <= 0):
            raise loop.ModelError("detector table needs five or more increasing offsets with a charge each")
        if not np.all(np.isfinite(self.charges)):
            raise loop.ModelError("detector table holds a charge that is not a number")
        self.gain = float(detector["gain_c_per_s"])
        if not self.gain > 0:
            raise loop.ModelError("detector gain must be positive: a late ring edge charges VCTRL")
        self.pe_big_ps = tuple(detector["pe_big_window_ps"])
        self.offset_list = self.offsets.tolist()
        self.charge_list = self.charges.tolist()
        low, high = (float(value) for value in fitted["window_v"])
        if not low < logic.CENTRE < high:
            raise loop.ModelError(f"centre window {low} to {high} V does not hold the centre")
        self.window_v = (high - low) / 2
        self.filter_values = filter_of(fitted)

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.exists():
            raise loop.ModelError(f"no fitted parameters at {path}")
        try:
            return cls(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise loop.ModelError(f"{path} is not JSON: {error}") from None

    # REALIGNMENT
    def beta(self, code, n):
        return float(self.beta_by_code[code] * np.interp(n, self.ratio_n, self.ratio))

    def realignment(self, code, n):
        """Realignment of a code at N: the whole-period curve of the nearest measured code, scaled to its beta."""
        wanted = self.beta(code, n)
        nearest = min(self.curves, key=lambda measured: (abs(measured - code), measured))
        curve = self.curves[nearest]
        scale = wanted / curve["beta"] if curve["beta"] > 0 else 1.0
        shifts = np.asarray(curve["shift_ps"]) * 1e-12 * scale
        return loop.Realignment(wanted, curve["period_ps"] * 1e-12, np.asarray(curve["position_ps"]) * 1e-12,
                                shifts, curve["stable_ps"] * 1e-12)

    # DETECTOR
    def detector(self, error):
        """Pump charge (C) for a ring edge error (s, positive: late), extended by the end slopes."""
        offsets, charges = self.offset_list, self.charge_list
        index = min(max(bisect.bisect_left(offsets, error) - 1, 0), len(offsets) - 2)
        slope = (charges[index + 1] - charges[index]) / (offsets[index + 1] - offsets[index])
        return charges[index] + slope * (error - offsets[index])

    # RING
    def lock_point(self, band, n, temperature=None):
        temperature = self.temperature if temperature is None else temperature
        vctrl = self.tuning.settled_vctrl(band, n * loop.REFERENCE_HZ, temperature)
        return vctrl, self.tuning.gain(band, vctrl, temperature)

    def system(self, band, code, n, realign=True):
        vctrl, kvco = self.lock_point(band, n)
        beta = self.beta(code, n) if realign else 0.0
        return loop.linear_system(beta, self.gain, kvco, n * loop.REFERENCE_HZ, filter_values=self.filter_values)

    def jtf(self, band, code, n):
        a_matrix, b_reference, _, _ = self.system(band, code, n)
        return loop.bandwidth_and_peaking(a_matrix, b_reference)

    def search(self, n, temperature=None):
        temperature = self.temperature if temperature is None else temperature
        return logic.band_search(self.tuning, n, temperature, self.window_v)


def phase_step(fitted, n, band, code, vctrl, step_ps, cycles, realign=True, c1=None):
    """The model's ring timing error (ps, positive: late) at each reference edge after a phase step.

    fitted is a corner's fitted parameters (a dict or a path to its JSON). The loop starts with VCTRL
    and C1 at the given values, the band and code in use, and the ring step_ps late; with realign False
    the pump alone corrects. The ring follows its tuning curve, realignment its whole-period curve and
    the pump the detector's measured charge.
    """
    parameters = fitted if isinstance(fitted, Parameters) else (
        Parameters.load(fitted) if isinstance(fitted, (str, pathlib.Path)) else Parameters(fitted))
    temperature = parameters.temperature
    start = {
        "n": n,
        "vctrl": vctrl,
        "c1": vctrl if c1 is None else c1,
        "step_ps": step_ps,
        "beta": parameters.beta(code, n),
        "kvco_hz_per_v": parameters.tuning.gain(band, vctrl, temperature),
        "detector_gain": parameters.gain,
        "realignment": parameters.realignment(code, n),
        "filter": parameters.filter_values,
    }
    return loop.step_response(start, cycles, realign=realign,
                              tuning=lambda value: parameters.tuning.frequency(band, value, temperature),
                              detector=parameters.detector)
