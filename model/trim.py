import argparse
import json
import pathlib
import sys

from model import logic, loop

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")


def joint_fit(paths):
    targets, corners = [], []
    for path in paths:
        path = pathlib.Path(path)
        if not path.exists():
            raise loop.ModelError(f"no fitted parameters at {path}")
        fitted = json.loads(path.read_text())
        if "trim_targets" not in fitted:
            raise loop.ModelError(f"{path} has no trim targets; regenerate it with python3 -m model")
        targets += [(band, n, costs) for band, n, costs in fitted["trim_targets"]]
        corners.append(fitted["corner"])
    return logic.fit_trim(targets), corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim coefficients over the corners' fitted parameters")
    parser.add_argument("fitted", nargs="*", help="fitted parameters (default: model/fitted/CORNER.json that exist)")
    parser.add_argument("--out", default=str(ROOT / "model" / "fitted" / "trim.json"))
    arguments = parser.parse_args(argv)
    paths = arguments.fitted or [ROOT / "model" / "fitted" / f"{corner}.json" for corner in CORNERS
                                 if (ROOT / "model" / "fitted" / f"{corner}.json").exists()]
    try:
        (a, b, c), corners = joint_fit(paths)
    except loop.ModelError as error:
        print(error, file=sys.stderr)
        return 1
    found = {"a": a, "b": b, "c": c, "corners": corners,
             "law": "rs = a + b x band + c x (N - 28), rounded to the nearest code, held to 5 to 15",
             "generator": "python3 -m model.trim " + " ".join(f"model/fitted/{corner}.json" for corner in corners)}
    pathlib.Path(arguments.out).write_text(json.dumps(found, indent=1) + "\n")
    print(f"a = {a:g}, b = {b:g}, c = {c:g} over {', '.join(corners)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
