import pytest

from bench import crossings, spice


def test_cells_from_instances():
    deck = "title\nXbias en b1 vbg VCC VDD 0 bias\nXcp up dn en pump c1 VCC 0 cp\nXlpf pump c1 0 lpf\nXw n 0 cparasitic C=8f\n"
    assert crossings.deck_cells(deck) == ["bias", "cp", "lpf"]


def test_deck_without_block_fails():
    with pytest.raises(spice.SimulationError):
        crossings.deck_cells("title\nR1 a 0 1k\n")


def test_table_states_failures():
    results = [{"deck": "cp", "corner": "tt", "figures": {"up_ua": 20.1}},
               {"deck": "cp", "corner": "slow_cold", "error": "ngspice failed in x: timestep too small"}]
    text = crossings.table(results, ["tt", "slow_cold"])
    assert "- slow_cold: ngspice failed" in text
    assert "| up_ua | 20.1 |  |" in text


def test_crossing_headers_differ_from_corners():
    slow_cold = crossings.corner_entry("slow_cold")
    header = spice.corner_header(slow_cold, "slow_cold")
    assert "mos_ss" in header and ".temp -40" in header and "vcc=2.375" in header
    with pytest.raises(spice.SimulationError):
        crossings.corner_entry("nokit")


def test_continued_instance_lines():
    deck = "title\nXbias en b1 b2\n+ vbg VCC VDD 0 bias\nXp ref fb up dn pe VCC VDD 0 pfd\n"
    assert crossings.deck_cells(deck) == ["bias", "pfd"]
