"""Block testbenches at the crossing corners that the specification's three corners leave out."""

import argparse
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from bench import spice

ROOT = spice.ROOT
DECKS = ROOT / "bench" / "blocks"
BLOCKS = ["ring_vco", "vco_vi", "rl_pulsegen", "ref_buf", "ring_buf", "presc45", "swallow_cnt", "cml_dff",
          "cml2cmos", "cmos2cml", "level_up", "pfd", "cp", "lpf", "vctrl_mon", "bias", "out_buf"]

# Slow devices when cold and fast devices when hot, both at the low supplies, then each process against
# the other extreme of the passives at its own corner's temperature and supplies
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "temp": -40, "vdd": 1.14, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"vcc": 2.375}},
    {"name": "fast_hot", "process": "ff", "temp": 125, "vdd": 1.14, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"vcc": 2.375}},
    {"name": "slow_best_passives", "process": "ss", "temp": 125, "vdd": 1.14, "res": "bcs", "cap": "bcs",
     "hbt": "wcs", "params": {"vcc": 2.375}},
    {"name": "fast_worst_passives", "process": "ff", "temp": -40, "vdd": 1.26, "res": "wcs", "cap": "wcs",
     "hbt": "bcs", "params": {"vcc": 2.625}},
]


def corner_entry(name):
    for entry in CROSSINGS:
        if entry["name"] == name:
            return entry
    raise spice.SimulationError(f"no crossing corner {name}")


def deck_cells(text):
    """Blocks that a deck instantiates, read from the last word of its X lines."""
    found = []
    joined = re.sub(r"\n\s*\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if names and names[-1] in BLOCKS and names[-1] not in found:
            found.append(names[-1])
    if not found:
        raise spice.SimulationError("the deck instantiates no block")
    return found


def run_one(deck, entry, folder):
    text = deck.read_text()
    title, _, body = text.partition("\n")
    started = time.time()
    try:
        full = f"{title}\n{spice.corner_header(entry, entry['name'])}\n{spice.cells(deck_cells(text))}\n{body}"
        log = spice.run(full, folder / deck.stem / entry["name"], timeout=1800)
    except spice.SimulationError as error:
        return {"deck": deck.stem, "corner": entry["name"], "error": str(error).splitlines()[0][:200],
                "seconds": time.time() - started}
    return {"deck": deck.stem, "corner": entry["name"], "figures": spice.figures(log),
            "seconds": time.time() - started}


def table(results, corners):
    """Markdown: one table a deck, figures in rows and corners in columns, failures stated."""
    lines = []
    for deck in sorted({result["deck"] for result in results}):
        rows = {result["corner"]: result for result in results if result["deck"] == deck}
        lines += [f"### {deck}", ""]
        failed = [name for name in corners if "error" in rows.get(name, {"error": "not run"})]
        for name in failed:
            lines.append(f"- {name}: {rows.get(name, {}).get('error', 'not run')}")
        if failed:
            lines.append("")
        names = []
        for name in corners:
            for figure in rows.get(name, {}).get("figures", {}):
                if figure not in names:
                    names.append(figure)
        if names:
            lines.append("| figure | " + " | ".join(corners) + " |")
            lines.append("|---" * (len(corners) + 1) + "|")
            for figure in names:
                cells = []
                for name in corners:
                    value = rows.get(name, {}).get("figures", {}).get(figure)
                    cells.append("" if value is None else f"{value:.4g}")
                lines.append(f"| {figure} | " + " | ".join(cells) + " |")
            lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="block testbenches at the crossing corners")
    parser.add_argument("--dir", default="runs/crossings")
    parser.add_argument("--decks", help="comma-separated deck names (default: every deck in bench/blocks)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", help="markdown table of the results")
    arguments = parser.parse_args()

    decks = sorted(DECKS.glob("*.sp"))
    if arguments.decks:
        wanted = arguments.decks.split(",")
        decks = [deck for deck in decks if deck.stem in wanted]
        if len(decks) != len(wanted):
            print(f"unknown deck in {arguments.decks}", file=sys.stderr)
            return 1
    corners = [dict(spice.corner("tt"), name="tt")] + CROSSINGS
    folder = pathlib.Path(arguments.dir)
    jobs = [(deck, entry) for deck in decks for entry in corners]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run_one(job[0], job[1], folder), jobs))

    for result in results:
        state = result.get("error", f"{len(result['figures'])} figures")
        print(f"{result['deck']:14s} {result['corner']:20s} {result['seconds']:7.1f} s  {state}")
    if arguments.out:
        pathlib.Path(arguments.out).write_text(table(results, [entry["name"] for entry in corners]) + "\n")
    return 1 if any("error" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
