"""Plot the split run's phase error from a loop bench log: each settling run, then the transistor cycles.

    python3 tools/plot_lock.py build/signoff/apprel/spec/loop/tt/command.log doc/lock_transient.png
"""
import pathlib
import re
import sys

SETTLE = re.compile(r"^# (settle\d+|step_early) phase error \(ps\): (.+)$")
TRANSISTOR = re.compile(r"^# transistor phase error \(ps\): (.+)$")


def runs(text):
    """(name, errors in ps) for every step and settling run in order, then the transistor cycles."""
    found, transistor = [], None
    for line in text.splitlines():
        match = SETTLE.match(line)
        if match:
            found.append((match.group(1), [float(value) for value in match.group(2).split()]))
            continue
        match = TRANSISTOR.match(line)
        if match:
            transistor = [float(value) for value in match.group(1).split()]
    if not found or transistor is None:
        raise ValueError("the log holds no settling run or no transistor cycles")
    return found + [("transistors", transistor)]


def plot(series, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    start = 0
    for name, errors in series:
        cycles = range(start, start + len(errors))
        style = {"color": "black", "linewidth": 2} if name == "transistors" else {}
        axes.plot(cycles, errors, marker=".", label=name, **style)
        start += len(errors)
    axes.axhspan(-25, 25, color="0.9", zorder=0)
    axes.set_xlabel("reference cycle, runs placed end to end")
    axes.set_ylabel("phase error at the PFD (ps)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=3)
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: plot_lock.py LOG PNG [TITLE]", file=sys.stderr)
        return 2
    log, png = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    title = argv[2] if len(argv) == 3 else f"split run, {log.parent.name}"
    try:
        series = runs(log.read_text())
    except (OSError, ValueError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    plot(series, png, title)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
