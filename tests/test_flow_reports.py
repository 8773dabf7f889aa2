"""Flow report reader."""

from pathlib import Path

import pytest

from lulsar import flow_reports
from lulsar.flow_reports import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


SLOW = case("flow_timing_slow.txt")
FAST = case("flow_timing_fast.txt")
POWER = case("flow_power_typ.txt")
ROUTE_LOG = case("flow_route_log.txt")
ROUTE_LOG_ITER16 = case("flow_route_log_iter16.txt")
ROUTE_DRC_ITER15 = case("flow_route_drc_iter15.txt")


def swap(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not once in the case"
    return text.replace(old, new)


# Known answers

def test_slow_corner_slacks():
    setup = flow_reports.worst_slack_ns(SLOW, "setup")
    hold = flow_reports.worst_slack_ns(SLOW, "hold")
    print(f"slow: setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(9.6480, abs=5e-5)
    assert hold == pytest.approx(0.3958, abs=5e-5)


def test_fast_corner_slacks():
    setup = flow_reports.worst_slack_ns(FAST, "setup")
    hold = flow_reports.worst_slack_ns(FAST, "hold")
    print(f"fast: setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(9.8560, abs=5e-5)
    assert hold == pytest.approx(0.1377, abs=5e-5)


def test_each_path_is_read():
    paths = flow_reports.path_slacks(SLOW)
    print(f"slow paths: {paths}")
    assert [kind for kind, _ in paths] == ["max", "max", "min"]
    assert [slack for _, slack in paths] == pytest.approx([9.6480, 18.5940, 0.3958], abs=5e-5)


def test_picoseconds_are_converted():
    in_ps = swap(SLOW, " time 1ns", " time 1ps")
    value = flow_reports.worst_slack_ns(in_ps, "setup")
    print(f"the slow case read as ps: setup {value} ns")
    assert value == pytest.approx(9.6480e-3, abs=5e-8)


def test_violated_path_is_negative():
    violated = swap(SLOW, "9.6480   slack (MET)", "-9.6480   slack (VIOLATED)")
    value = flow_reports.worst_slack_ns(violated, "setup")
    print(f"violated: setup {value} ns")
    assert value == pytest.approx(-9.6480, abs=5e-5)


def test_route_violations_finished():
    value = flow_reports.route_violations(ROUTE_LOG, "")
    print(f"finished route: {value} violations")
    assert value == 0


def test_route_violations_left():
    value = flow_reports.route_violations(ROUTE_LOG_ITER16, ROUTE_DRC_ITER15)
    print(f"route cut at iteration 16: {value} violations")
    assert value == 1


def test_total_power():
    value = flow_reports.total_power_uw(POWER)
    print(f"power: {value} uW")
    assert value == pytest.approx(3.747998, abs=5e-6)


def test_annotated_fraction():
    value = flow_reports.annotated_fraction(POWER)
    print(f"annotated: {value}")
    assert value == 1.0
    half = swap(POWER, "unannotated     0", "unannotated   605")
    assert flow_reports.annotated_fraction(half) == pytest.approx(0.5)


# The worst of two corners, given in both orders

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners(order):
    reports = {corner: {"slow": SLOW, "fast": FAST}[corner] for corner in order}
    setup = flow_reports.worst_over_corners(reports, "setup")
    hold = flow_reports.worst_over_corners(reports, "hold")
    print(f"corners {order}: setup {setup}, hold {hold}")
    assert setup[1] == "slow" and setup[0] == pytest.approx(9.6480, abs=5e-5)
    assert hold[1] == "fast" and hold[0] == pytest.approx(0.1377, abs=5e-5)


# Missing figures

def without_lines(text, word):
    kept = [line for line in text.splitlines() if word not in line]
    assert len(kept) < len(text.splitlines())
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("read, text", [
    pytest.param(lambda t: flow_reports.worst_slack_ns(t, "setup"), "", id="empty-timing"),
    pytest.param(lambda t: flow_reports.worst_slack_ns(t, "setup"),
                 without_lines(SLOW, " time "), id="no-time-unit"),
    pytest.param(lambda t: flow_reports.worst_slack_ns(t, "hold"),
                 SLOW[:SLOW.index("Startpoint: DACN")], id="no-hold-path"),
    pytest.param(lambda t: flow_reports.worst_slack_ns(t, "setup"),
                 without_lines(SLOW, "slack ("), id="no-slack-lines"),
    pytest.param(lambda t: flow_reports.worst_slack_ns(t, "hold"),
                 SLOW[:SLOW.rindex("slack (MET)") - 20], id="last-path-cut"),
    pytest.param(lambda t: flow_reports.worst_over_corners({}, "setup"), "", id="no-corner"),
    pytest.param(lambda t: flow_reports.route_violations(t),
                 without_lines(ROUTE_LOG, "Number of violations"), id="no-violation-count"),
    pytest.param(lambda t: flow_reports.total_power_uw(t),
                 without_lines(POWER, "Total"), id="no-power-total"),
    pytest.param(lambda t: flow_reports.total_power_uw(t),
                 without_lines(POWER, "(Watts)"), id="no-power-unit"),
    pytest.param(lambda t: flow_reports.annotated_fraction(t),
                 without_lines(POWER, "unannotated"), id="no-annotation"),
])
def test_missing_figure_raises(read, text):
    with pytest.raises(FlowReportError) as error:
        read(text)
    print(f"raised: {error.value}")


# Garbled or contradictory lines

@pytest.mark.parametrize("read, text", [
    pytest.param(lambda t: flow_reports.worst_slack_ns(t, "setup"),
                 swap(SLOW, "9.6480   slack (MET)", "9.64.80   slack (MET)"), id="slack-number"),
    pytest.param(lambda t: flow_reports.worst_slack_ns(t, "setup"),
                 swap(SLOW, "9.6480   slack (MET)", "-9.6480   slack (MET)"), id="slack-sign"),
    pytest.param(lambda t: flow_reports.worst_slack_ns(t, "setup"),
                 swap(SLOW, " time 1ns", " time 1 nanosecond"), id="time-unit"),
    pytest.param(lambda t: flow_reports.worst_slack_ns(t, "hold"),
                 SLOW.replace("Path Type: min", "Path Type: mni"), id="path-type"),
    pytest.param(lambda t: flow_reports.route_violations(t),
                 ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = O."),
                 id="violation-count"),
    pytest.param(lambda t: flow_reports.route_violations(ROUTE_LOG, t),
                 ROUTE_DRC_ITER15, id="log-and-drc-disagree"),
    pytest.param(lambda t: flow_reports.total_power_uw(t),
                 swap(POWER, "3.747998e-06 100.0%", "3.747998e-06x 100.0%"), id="power-number"),
    pytest.param(lambda t: flow_reports.total_power_uw(t),
                 swap(POWER, "3.747998e-06 100.0%", "7.495996e-06 100.0%"), id="power-parts"),
    pytest.param(lambda t: flow_reports.annotated_fraction(t),
                 swap(POWER, "vcd           605", "vcd           6o5"), id="annotation-count"),
])
def test_garbled_line_raises(read, text):
    with pytest.raises(FlowReportError) as error:
        read(text)
    print(f"raised: {error.value}")
