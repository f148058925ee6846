import pathlib

import pytest

from bench import flow

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# SLACK

def test_slack_lines_known_answer():
    report = case("flow_timing_slow.log")
    assert flow.worst_slack(report, "max") == pytest.approx(1.4535)
    assert flow.worst_slack(report, "min") == pytest.approx(0.2829)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slack(case("flow_timing_fast.log"), "min") == pytest.approx(-0.0375)


def test_missing_section_fails():
    report = case("flow_timing_no_hold.log")
    assert flow.worst_slack(report, "max") == pytest.approx(1.4535)
    with pytest.raises(flow.FlowError, match="hold"):
        flow.worst_slack(report, "min")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_timing_garbled.log"), "max")


def test_slack_without_constrained_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("flow_timing_unconstrained.log"), "max")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("", "max")


# WORST CORNER

def test_worst_corner_in_both_orders():
    slow = flow.worst_slack(case("flow_timing_slow.log"), "min")
    fast = flow.worst_slack(case("flow_timing_fast.log"), "min")
    assert flow.worst({"slow": slow, "fast": fast}) == (pytest.approx(-0.0375), "fast")
    assert flow.worst({"fast": fast, "slow": slow}) == (pytest.approx(-0.0375), "fast")
    assert flow.worst({"slow": 1.4535, "fast": 4.812}) == (1.4535, "slow")
    assert flow.worst({"fast": 4.812, "slow": 1.4535}) == (1.4535, "slow")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_check_setup_lines_are_listed():
    problems = flow.setup_problems(case("flow_timing_slow.log"))
    assert problems[0] == "Warning: There are 3 input ports missing set_input_delay."
    assert flow.setup_problems(case("flow_timing_fast.log")) == []


# POWER AND SIZE

def test_power_in_milliwatts():
    assert flow.power_mw(case("flow_power.log")) == pytest.approx(2.794161)


def test_power_row_cut_short_fails():
    with pytest.raises(flow.FlowError):
        flow.power_mw(case("flow_power_cut.log"))


def test_power_missing_section_fails():
    with pytest.raises(flow.FlowError):
        flow.power_mw(case("flow_timing_slow.log"))


def test_design_size_leaves_fill_out():
    assert flow.design_size(case("flow_power.log")) == (1866, pytest.approx(33169.04))
    bare = "SECTION size\n  Sequential cell  322  15774.39\n  Total  322  15774.39\nEND size\n"
    assert flow.design_size(bare) == (322, pytest.approx(15774.39))
    with pytest.raises(flow.FlowError):
        flow.design_size(case("flow_power_cut.log"))


# ROUTING

def test_route_violations_take_the_last_iteration():
    assert flow.route_violations(case("flow_route.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_timing_slow.log"))


def test_garbled_violation_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_drc_markers_counted():
    assert flow.drc_markers(case("flow_route_drc.rpt")) == 2
    assert flow.drc_markers("") == 0


# PARASITICS

def test_dummy_loads_need_no_parasitics():
    assert flow.unannotated_drivers(case("flow_timing_slow.log")) == []


def test_unannotated_drivers_are_listed():
    assert flow.unannotated_drivers(case("flow_timing_fast.log")) == ["_1685_/Y", "output40/X"]


def test_missing_parasitics_section_fails():
    with pytest.raises(flow.FlowError):
        flow.unannotated_drivers(case("flow_timing_no_hold.log"))


def test_pin_list_short_of_its_count_fails():
    report = "SECTION parasitics\nFound 2 unannotated drivers.\n clkload0/X\nFound 0 partially unannotated drivers.\nEND parasitics\n"
    with pytest.raises(flow.FlowError):
        flow.unannotated_drivers(report)


# TOOLS

def test_missing_tool_fails():
    with pytest.raises(flow.FlowError, match="not on PATH"):
        flow.need("no-such-tool-here")


def test_flow_scripts_must_be_found(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError):
        flow.flow_home()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(flow.FlowError):
        flow.flow_home()


def test_reports_of_an_empty_run_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.run_sta(tmp_path, "timing", "slow")
