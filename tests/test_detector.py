import re

import pytest

from bench import detector, spice


def edges(text, source):
    """Rising and falling times (s) of one PWL source of a deck, from its lo-to-hi and hi-to-lo steps."""
    body = text[text.index(f"V{source} "):]
    body = body[:body.index(")")]
    points = re.findall(r"([0-9.]+)p \{(lo|hi)\}", body)
    rises, falls = [], []
    for (_, before), (time, after) in zip(points, points[1:]):
        if before == "lo" and after == "hi":
            rises.append(float(time) * 1e-12)
        if before == "hi" and after == "lo":
            falls.append(float(time) * 1e-12)
    return rises, falls


def test_beat_is_a_whole_number_of_reference_cycles():
    assert detector.beat_cycles(0.01) == 100
    assert detector.beat_cycles(-0.01) == 100
    assert detector.beat_cycles(0.02) == 50
    with pytest.raises(spice.SimulationError):
        detector.beat_cycles(0.03)


def test_fast_feedback_has_one_more_edge_a_beat_and_the_top_level_widths():
    text = detector.deck(0.01)
    reference, reference_falls = edges(text, "refq_p")
    feedback, feedback_falls = edges(text, "fbq_p")
    start, stop = 58e-9, 1058e-9
    assert "FROM=58n TO=1058n" in text and "tran 40p 1058n" in text
    assert sum(start <= rise < stop for rise in reference) == 100
    assert sum(start <= rise < stop for rise in feedback) == 101
    assert feedback[1] - feedback[0] == pytest.approx(1e-8 / 1.01, abs=1e-15)
    assert reference_falls[0] - reference[0] == pytest.approx(4.9e-9, abs=1e-15)
    assert feedback_falls[0] - feedback[0] == pytest.approx(1.4e-9, abs=1e-15)


def test_slow_feedback_has_one_edge_less_a_beat():
    feedback, _ = edges(detector.deck(-0.01), "fbq_p")
    assert sum(58e-9 <= rise < 1058e-9 for rise in feedback) == 99
    assert feedback[1] - feedback[0] == pytest.approx(1e-8 / 0.99, abs=1e-15)


def test_charge_and_times_per_cycle_keep_their_sign():
    found = detector.per_cycle({"beat_charge": -1.0e-11, "up_high": 1.2e-7, "dn_high": 3.0e-7}, 100)
    assert found["charge_fc"] == pytest.approx(-100.0)
    assert found["up_ns"] == pytest.approx(1.2)
    assert found["dn_ns"] == pytest.approx(3.0)
    assert detector.per_cycle({"beat_charge": 4.6e-12, "up_high": 0.0, "dn_high": 0.0}, 100)["charge_fc"] == \
        pytest.approx(46.0)


def test_missing_or_garbled_figures_fail():
    with pytest.raises(spice.SimulationError):
        detector.per_cycle({"up_high": 1e-7, "dn_high": 1e-7}, 100)
    with pytest.raises(spice.SimulationError):
        detector.per_cycle(spice.figures("beat_charge = 1.0e-12\nup_high = 1e-7\n"), 100)
    with pytest.raises(spice.SimulationError):
        spice.figures("beat_charge = 1.0e-1e2\n")
