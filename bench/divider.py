"""Division count and MC path margin of the divider chain, for a list of N at one corner."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import sys

from bench import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "blocks" / "divider.sp"
CELLS = ("presc45", "ring_buf", "cmos2cml", "cml2cmos", "swallow_cnt", "cml_dff", "bias")
TOLERANCE = 0.05  # input cycles


def deck(n_div, fin):
    """The divider deck set to one N and input frequency, long enough for four terminal counts after 4 ns."""
    if not 24 <= n_div <= 32:
        raise ValueError(f"N = {n_div} is outside 24 to 32")
    text = DECK.read_text()
    stop = 4.5 * n_div / fin + 5e-9
    for name, value in (("fin", f"{fin:g}"), ("n_div", str(n_div)), ("tstop", f"{stop * 1e9:.1f}n")):
        text, found = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        if found != 1:
            raise spice.SimulationError(f"{DECK.name} has no single .param {name}")
    return text


def missing_cells(netlist):
    """Blocks of the deck that a netlist does not define, such as a signoff cell list without the loads."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    return [name for name in CELLS if name not in defined]


def simulate(n_div, fin, corner, folder):
    """Figures of one run: counts of two terminal-count periods, path delays and margins."""
    body = deck(n_div, fin)
    title, _, rest = body.partition("\n")
    netlist = spice.cells(CELLS)
    missing = missing_cells(netlist)
    if missing:
        raise spice.SimulationError("the netlist has no subcircuit " + ", ".join(missing))
    text = f"{title}\n{spice.header(corner)}\n{netlist}\n{rest}"
    return spice.figures(spice.run(text, folder))


def judge(n_div, found):
    """Count of the run and whether it divided right; a missing count is an error."""
    counts = [found.get(name) for name in ("count_a", "count_b")]
    if None in counts:
        return None, False
    worst = max(counts, key=lambda count: abs(count - n_div))
    return worst, all(abs(count - n_div) <= TOLERANCE for count in counts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="divide count of the prescaler and swallow counter")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--n", default="24,28,31,32", help="comma-separated division ratios")
    parser.add_argument("--fin", type=float, default=3.2e9, help="input clock in Hz")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "runs" / "divider")))
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)

    ratios = [int(item) for item in arguments.n.split(",")]
    base = pathlib.Path(arguments.dir) / arguments.corner
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    errors = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = {n_div: pool.submit(simulate, n_div, arguments.fin, arguments.corner, base / f"n{n_div}")
                for n_div in ratios}
        for n_div in ratios:
            try:
                found = runs[n_div].result()
                count, right = judge(n_div, found)
                if count is None:
                    raise spice.SimulationError("no terminal-count period measured")
            except spice.SimulationError as error:
                # the queued ratios would only add to CI's time once the bench has failed
                for queued in runs.values():
                    queued.cancel()
                spice.stop_all()
                print(f"N = {n_div}: {error}", file=sys.stderr)
                return 1
            print(f"count_{n_div} = {count:.3f}")
            for name in ("presc_delay_ps", "tc_path_ps", "path_margin_ps", "mc_path_ps", "mc_margin_ps"):
                if name in found:
                    print(f"{name}_{n_div} = {found[name]:.1f}")
            errors += not right
    print(f"count_errors = {errors}")
    print(f"# {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.0f} s of CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
