import copy
import json
import math
import pathlib

from model import logic, loop
from model.parameters import Parameters, load_fitted

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNERS = ("tt", "slow", "fast")


class CornerDataError(ValueError):
    pass


# CORNER FITS

def read_fit(corner, root=ROOT):
    """A corner's committed fit as it stands, whatever netlists it was made from."""
    path = root / "model" / "fitted" / f"{corner}.json"
    if not path.is_file():
        raise CornerDataError(f"no fit for corner {corner} at model/fitted/{corner}.json")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CornerDataError(f"{path}: {error}") from None


def load_fit(corner, root=ROOT):
    """A corner's committed fit, refused when it was made from other netlists than the present ones."""
    try:
        return load_fitted(corner, root / "model" / "fitted")
    except loop.ModelError as error:
        raise CornerDataError(str(error)) from None


def parameters(fitted, frequency_scale=1.0):
    """The model's parameters of a fit, with every band's frequency scaled."""
    if frequency_scale != 1.0:
        fitted = copy.deepcopy(fitted)
        fitted["band_ghz_by_temp"] = {key: [[value * frequency_scale for value in row] for row in table]
                                      for key, table in fitted["band_ghz_by_temp"].items()}
    try:
        found = Parameters(fitted)
    except loop.ModelError as error:
        raise CornerDataError(str(error)) from None
    if logic.window_codes(found.window_v) != logic.WINDOW_CODES:
        raise CornerDataError(f"the fit's centre window of +-{found.window_v * 1e3:.0f} mV gives SAR codes "
                              f"{logic.window_codes(found.window_v)}, not the logic's {logic.WINDOW_CODES}")
    return found


# EXPECTED RESULTS

def expected_search(model, ratio):
    """Band, tap read and acceptance of the model's search at the fit's temperature."""
    return logic.band_search(model.tuning, ratio, model.temperature, model.window_v)


def settled_vctrl(model, band, ratio):
    return model.tuning.settled_vctrl(band, ratio * loop.REFERENCE_HZ, model.temperature)


def strength_code(trim, band, ratio):
    """rs from the trim registers, which hold a in 1/8 code and b and c in 1/32 code."""
    a, b, c = trim
    return logic.trim_code((a / 8, b / 32, c / 32), band, ratio)


def boundary_scale(fitted, ratio, low=0.9, high=1.1, steps=40):
    """Ring scale at which N x fref settles two adjacent bands equally far either side of the centre."""
    for _ in range(steps):
        scale = 0.5 * (low + high)
        model = parameters(fitted, scale)
        settled = [settled_vctrl(model, band, ratio) for band in range(logic.BANDS)]
        below = max(volts for volts in settled if volts <= logic.CENTRE)
        above = min(volts for volts in settled if volts > logic.CENTRE)
        if logic.CENTRE - below > above - logic.CENTRE:
            high = scale
        else:
            low = scale
    return scale


def next_feedback_edge_ps(anchor_ps, period_ps, after_ps):
    """First feedback rising edge on the grid anchor + k x period that lies a quarter period after after_ps."""
    count = math.ceil((after_ps + period_ps / 4 - anchor_ps) / period_ps)
    return anchor_ps + count * period_ps
