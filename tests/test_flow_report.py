from pathlib import Path

import pytest

from measure.flow_report import (FlowReportError, cell_count, pulse_width_slack, route_violations, worst_of,
                                 worst_pulse_width, worst_slacks)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# TIMING
def test_worst_slacks_known_answer():
    assert worst_slacks(case("flow_timing_slow.log")) == {"setup": -2.7578, "hold": 1.1069}
    assert worst_slacks(case("flow_timing_fast.log")) == {"setup": -0.5152, "hold": 0.3615}


def test_worst_of_takes_each_kind_from_its_worst_corner():
    slow, fast = case("flow_timing_slow.log"), case("flow_timing_fast.log")
    expected = {"setup": -2.7578, "hold": 0.3615}
    assert worst_of([slow, fast]) == expected
    assert worst_of([fast, slow]) == expected


def test_worst_of_fails_on_any_bad_corner():
    garbled = case("flow_timing_fast.log").replace("worst slack max -0.5152", "worst slack max")
    with pytest.raises(FlowReportError):
        worst_of([case("flow_timing_slow.log"), garbled])
    with pytest.raises(FlowReportError, match="no timing runs"):
        worst_of([])


def test_worst_slacks_missing_section():
    text = case("flow_timing_slow.log").replace("== worst slack\n", "")
    with pytest.raises(FlowReportError, match="worst slack"):
        worst_slacks(text)


def test_worst_slacks_garbled_line():
    text = case("flow_timing_slow.log").replace("worst slack min 1.1069", "worst slack min INF")
    with pytest.raises(FlowReportError, match="unparsed"):
        worst_slacks(text)


def test_worst_slacks_missing_hold():
    text = case("flow_timing_slow.log").replace("worst slack min 1.1069\n", "")
    with pytest.raises(FlowReportError, match="no hold slack"):
        worst_slacks(text)


def test_worst_slacks_reported_twice():
    text = case("flow_timing_slow.log").replace("worst slack min 1.1069\n",
                                                 "worst slack min 1.1069\nworst slack min 0.5000\n")
    with pytest.raises(FlowReportError, match="twice"):
        worst_slacks(text)


def test_worst_slacks_unfinished_run():
    text = case("flow_timing_slow.log").replace("== end\n", "")
    with pytest.raises(FlowReportError, match="did not finish"):
        worst_slacks(text)


# PULSE WIDTH
SLOW_CHECK = "CODE[3]$_DFF_PN0_/CLK (high)            1.4971    2.7273    1.2302 (MET)"


def test_pulse_width_known_answer():
    assert pulse_width_slack(case("flow_timing_slow.log")) == 1.2302
    assert pulse_width_slack(case("flow_timing_fast.log")) == 0.4464


def test_pulse_width_takes_the_worst_line_and_corner_in_either_order():
    violated = "p[2]$_DFF_PN0_/CLK (high)               0.3104    0.0499   -0.2605 (VIOLATED)"
    slow = case("flow_timing_slow.log")
    for lines in ([SLOW_CHECK, violated], [violated, SLOW_CHECK]):
        assert pulse_width_slack(slow.replace(SLOW_CHECK, "\n".join(lines))) == -0.2605
    fast = case("flow_timing_fast.log")
    assert worst_pulse_width([slow, fast]) == 0.4464
    assert worst_pulse_width([fast, slow]) == 0.4464


def test_pulse_width_without_a_check_fails():
    text = case("flow_timing_slow.log").replace(SLOW_CHECK + "\n", "")
    with pytest.raises(FlowReportError, match="no pulse width check"):
        pulse_width_slack(text)


def test_pulse_width_missing_section():
    text = case("flow_timing_slow.log").replace("== pulse width\n", "")
    with pytest.raises(FlowReportError, match="pulse width"):
        pulse_width_slack(text)


def test_pulse_width_garbled_line():
    text = case("flow_timing_slow.log").replace("2.7273    1.2302", "2.7273    1.23O2")
    with pytest.raises(FlowReportError, match="unparsed"):
        pulse_width_slack(text)


def test_pulse_width_slack_must_match_its_widths():
    text = case("flow_timing_slow.log").replace("2.7273    1.2302 (MET)", "2.7273    -1.2302 (MET)")
    with pytest.raises(FlowReportError, match="inconsistent"):
        pulse_width_slack(text)


# ROUTING
def test_route_violations_last_iteration():
    assert route_violations(case("flow_route.log")) == 0


def test_route_violations_last_not_least():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 7.")
    assert route_violations(text) == 7


def test_route_violations_garbled_count():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = none.")
    with pytest.raises(FlowReportError, match="garbled"):
        route_violations(text)


def test_route_violations_unfinished_routing():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(FlowReportError, match="did not complete"):
        route_violations(text)


def test_route_violations_missing_count():
    with pytest.raises(FlowReportError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


# CELLS
def test_cell_count_leaves_out_fill_and_tap():
    assert cell_count(case("flow_cells.log")) == 563 - 243 - 52


def test_cell_count_total_mismatch():
    text = case("flow_cells.log").replace("Inverter                                  8", "Inverter                                  9")
    with pytest.raises(FlowReportError, match="add up"):
        cell_count(text)


def test_cell_count_missing_report():
    with pytest.raises(FlowReportError, match="no cell type report"):
        cell_count("Design area 3149 um^2 72% utilization.\n")
