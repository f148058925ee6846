import argparse
import json
import pathlib
import sys

from model import logic, loop, parameters

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
LAW = "rs = a + b x band + c x (N - 28), rounded to the nearest code, held to 5 to 15"


def joint_fit(fits):
    """Trim coefficients that keep the worst cost over every corner's bands and N least."""
    targets, corners = [], []
    for fitted in fits:
        if "trim_targets" not in fitted:
            raise loop.ModelError(f"the {fitted.get('corner')} fit has no trim targets; make it with "
                                  "python3 -m model jtf --full")
        targets += [(band, n, costs) for band, n, costs in fitted["trim_targets"]]
        corners.append(fitted["corner"])
    return logic.fit_trim(targets), corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim reset values over the committed fits of every corner")
    parser.add_argument("--fitted", default=str(ROOT / "model" / "fitted"), help="folder of the corners' fits")
    parser.add_argument("--out", default=str(ROOT / "model" / "fitted" / "trim.json"))
    arguments = parser.parse_args(argv)
    try:
        fits = [parameters.load_fitted(corner, arguments.fitted) for corner in CORNERS]
        (a, b, c), corners = joint_fit(fits)
    except loop.ModelError as error:
        print(error, file=sys.stderr)
        return 1
    found = {"a": a, "b": b, "c": c, "corners": corners, "law": LAW,
             "netlist_hash": fits[0]["netlist_hash"],
             "generator": "python3 -m model.trim (from model/fitted/tt.json, slow.json and fast.json)"}
    pathlib.Path(arguments.out).write_text(json.dumps(found, indent=1) + "\n")
    print(f"a = {a:g}, b = {b:g}, c = {c:g} over {', '.join(corners)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
