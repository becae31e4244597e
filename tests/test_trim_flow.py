from pathlib import Path

import pytest

from kumsid import flow_reports

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_count_is_the_last_iteration_not_the_first_or_a_partial_one():
    assert flow_reports.route_violations(case("flow_route.log")) == 3


def test_drc_report_lists_each_violation_once():
    assert flow_reports.drc_entries(case("flow_drc.rpt")) == 3


def test_empty_drc_report_is_a_clean_route():
    assert flow_reports.drc_entries(case("flow_empty.log")) == 0


def test_antenna_count_is_nets_not_pins():
    assert flow_reports.antenna_violations(case("flow_antennas.log")) == 2


def test_slacks_are_setup_then_hold():
    assert flow_reports.worst_slacks(case("flow_sta.log")) == (389.849, 0.4354)


@pytest.mark.parametrize("slow, fast", [
    ((12.5, -0.03), (300.0, 0.21)),
    ((300.0, 0.21), (12.5, -0.03)),
])
def test_worst_corner_is_picked_in_either_order(slow, fast):
    assert flow_reports.worst_of({"slow": slow, "fast": fast}) == (12.5, -0.03)


def test_setup_and_hold_may_come_from_different_corners():
    assert flow_reports.worst_of({"slow": (10.0, 0.4), "fast": (20.0, 0.1)}) == (10.0, 0.1)


@pytest.mark.parametrize("reader, name", [
    (flow_reports.route_violations, "flow_empty.log"),
    (flow_reports.route_violations, "flow_drc.rpt"),
    (flow_reports.drc_entries, "flow_drc_cut.rpt"),
    (flow_reports.drc_entries, "flow_route.log"),
    (flow_reports.antenna_violations, "flow_empty.log"),
    (flow_reports.antenna_violations, "flow_route.log"),
    (flow_reports.worst_slacks, "flow_empty.log"),
    (flow_reports.worst_slacks, "flow_sta_cut.log"),
    (flow_reports.worst_slacks, "flow_sta_unconstrained.log"),
])
def test_missing_or_garbled_reports_raise(reader, name):
    with pytest.raises(flow_reports.ReportError):
        reader(case(name))


def test_no_corner_raises():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_of({})
