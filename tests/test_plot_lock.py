import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_lock", ROOT / "tools" / "plot_lock.py")
plot_lock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_lock)
CASE = (ROOT / "tests" / "cases" / "loop_split_log.txt").read_text()


def test_runs_in_order_with_their_signs():
    series = plot_lock.runs(CASE)
    assert [name for name, _ in series] == ["settle0", "step_early", "settle1", "transistors"]
    assert series[0][1] == [69.3, 47.6, 21.6]
    assert series[1][1] == [-72.7, -61.0, -50.2]
    assert series[3][1] == [-10.3, -11.1]


def test_missing_transistor_cycles_fail():
    text = "\n".join(line for line in CASE.splitlines() if "transistor phase" not in line)
    with pytest.raises(ValueError):
        plot_lock.runs(text)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        plot_lock.runs(CASE.replace("47.6", "4x.6"))


def test_plot_written(tmp_path):
    path = tmp_path / "lock.png"
    plot_lock.plot(plot_lock.runs(CASE), path, "case")
    assert path.stat().st_size > 1000
