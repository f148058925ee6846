import re

import pytest

from bench import divider


def test_deck_sets_the_ratio():
    text = divider.deck(31, 3.2e9)
    assert ".param n_div=31" in text
    assert ".param fin=3.2e+09" in text


def test_deck_refuses_ratios_outside_the_range():
    for ratio in (23, 33):
        with pytest.raises(ValueError):
            divider.deck(ratio, 3.2e9)


def test_right_count_passes():
    count, right = divider.judge(31, {"count_a": 31.0, "count_b": 31.01})
    assert right
    assert count == pytest.approx(31.01)


def test_worst_count_is_kept_in_either_order():
    for found in ({"count_a": 31.0, "count_b": 30.0}, {"count_a": 30.0, "count_b": 31.0}):
        count, right = divider.judge(31, found)
        assert count == 30.0
        assert not right


def test_swallow_error_of_one_cycle_fails():
    assert not divider.judge(29, {"count_a": 30.0, "count_b": 30.0})[1]
    assert not divider.judge(29, {"count_a": 28.0, "count_b": 28.0})[1]


def test_missing_count_fails():
    count, right = divider.judge(28, {"count_a": 28.0})
    assert count is None
    assert not right


def test_netlist_without_the_loads_is_refused():
    netlist = "\n".join(f".subckt {name} a b\n.ends" for name in divider.CELLS if name != "cml_dff")
    assert divider.missing_cells(netlist) == ["cml_dff"]


def test_full_netlist_passes():
    netlist = "\n".join(f".SUBCKT {name} a b\n.ends" for name in divider.CELLS)
    assert divider.missing_cells(netlist) == []


def test_deck_has_the_loop_loads():
    text = divider.deck(28, 3.2e9)
    for line in ("Xdff_psc tc_p tc_n pout_p pout_n", "Xw_pout_p pout_p 0 cparasitic C=15f", "Xbias VDDB"):
        assert line in text
    assert not re.search(r"(?m)^C\w+ \w+ 0 5f$", text)


def test_a_failed_ratio_stops_the_bench(monkeypatch, tmp_path, capsys):
    stopped = []
    monkeypatch.setattr(divider.spice, "stop_all", lambda: stopped.append(True))

    def simulate(n_div, fin, corner, folder):
        if n_div == 25:
            raise divider.spice.SimulationError("time step too small")
        return {"count_a": float(n_div), "count_b": float(n_div)}

    monkeypatch.setattr(divider, "simulate", simulate)
    assert divider.main(["--n", "24,25,26", "--dir", str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert "count_24 = 24.000" in out.out and "count_errors" not in out.out
    assert "N = 25" in out.err and stopped


def test_a_missing_count_fails_the_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(divider.spice, "stop_all", lambda: None)
    monkeypatch.setattr(divider, "simulate", lambda n_div, fin, corner, folder: {"count_a": float(n_div)})
    assert divider.main(["--n", "28", "--dir", str(tmp_path)]) == 1
    assert "no terminal-count period" in capsys.readouterr().err


def test_a_wrong_count_is_counted(monkeypatch, tmp_path, capsys):
    counts = {24: 24.0, 25: 26.0}
    monkeypatch.setattr(divider, "simulate", lambda n_div, fin, corner, folder: {
        "count_a": counts[n_div], "count_b": counts[n_div]})
    assert divider.main(["--n", "24,25", "--dir", str(tmp_path)]) == 0
    assert "count_errors = 1" in capsys.readouterr().out
