import pytest

from bench import loop


def test_divider_code_of_every_ratio():
    assert loop.divider_code(24) == (0, 0)
    assert loop.divider_code(28) == (1, 0)
    assert loop.divider_code(31) == (1, 3)
    assert loop.divider_code(32) == (2, 0)
    for ratio in (23, 33, 35):
        with pytest.raises(ValueError):
            loop.divider_code(ratio)


def test_bits_are_least_significant_first():
    assert loop.bits(1, 5) == [1, 0, 0, 0, 0]
    assert loop.bits(16, 5) == [0, 0, 0, 0, 1]
    assert loop.bits(6, 4) == [0, 1, 1, 0]


SNAPSHOT = """* Intermediate Transient Solution
.ic v(x_top.vctrl) = 1.1
.ic v(x_top.c1) = 1.2
.ic v(x_top.x_lpf.xc1.1) = 1.2
.ic v(x_top.ph0p) = 2.45
"""


def test_restart_moves_only_the_filter_to_the_preset():
    lines = loop.restart_state(SNAPSHOT, 1.25).splitlines()
    assert ".ic v(x_top.vctrl)=1.25" in lines
    assert ".ic v(x_top.c1)=1.25" in lines
    assert ".ic v(x_top.x_lpf.xc1.1)=1.25" in lines
    assert ".ic v(x_top.ph0p)=2.45" in lines


def test_restart_without_the_filter_fails():
    with pytest.raises(loop.spice.SimulationError):
        loop.restart_state(".ic v(x_top.ph0p) = 2.45\n", 1.25)


def test_merge_replaces_and_adds_nodes():
    merged = loop.merge(SNAPSHOT, {"x_top.ph0p": "2.2", "x_top.vbg": "1.05"})
    assert ".ic v(x_top.ph0p) = 2.45" not in merged
    assert ".ic v(x_top.ph0p) = 2.2" in merged
    assert ".ic v(x_top.vbg) = 1.05" in merged
    assert ".ic v(x_top.vctrl) = 1.1" in merged
