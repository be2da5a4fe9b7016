import pytest

from measure import MeasureError
from measure.flow import drc_report_entries, final_violation_count, route_violations, worst_slack_ns


def read(cases, name):
    return (cases / name).read_text()


@pytest.mark.parametrize(
    "log, report, count",
    [
        ("route_clean.log", "route_drc_clean.rpt", 0),
        ("route_two_iterations.log", "route_drc_one.rpt", 1),
        ("route_one_iteration.log", "route_drc_thirteen.rpt", 13),
    ],
)
def test_route_violations_of_known_runs(cases, log, report, count):
    assert route_violations(read(cases, log), read(cases, report)) == count


def test_last_iteration_counts_not_the_first_or_largest(cases):
    assert final_violation_count(read(cases, "route_two_iterations.log")) == 1


def test_last_of_two_routing_runs_counts(cases):
    first, last = read(cases, "route_one_iteration.log"), read(cases, "route_clean.log")
    assert final_violation_count(first + last) == 0
    assert final_violation_count(last + first) == 13


@pytest.mark.parametrize("log", ["route_cut.log", "route_drc_clean.rpt"])
def test_unfinished_or_empty_log_fails(cases, log):
    with pytest.raises(MeasureError):
        final_violation_count(read(cases, log))


def test_rerun_that_did_not_finish_fails(cases):
    with pytest.raises(MeasureError):
        final_violation_count(read(cases, "route_clean.log") + read(cases, "route_cut.log"))


@pytest.mark.parametrize("report", ["route_drc_garbled.rpt", "route_drc_headless.rpt"])
def test_garbled_drc_report_fails(cases, report):
    with pytest.raises(MeasureError):
        drc_report_entries(read(cases, report))


def test_log_and_report_that_disagree_fail(cases):
    with pytest.raises(MeasureError):
        route_violations(read(cases, "route_clean.log"), read(cases, "route_drc_one.rpt"))
    with pytest.raises(MeasureError):
        route_violations(read(cases, "route_two_iterations.log"), read(cases, "route_drc_clean.rpt"))


def test_slack_of_a_known_run(cases):
    text = read(cases, "sta_slow.log")
    assert worst_slack_ns(text, "max") == 24411.3438
    assert worst_slack_ns(text, "min") == 0.9559


def test_negative_slack_keeps_its_sign(cases):
    text = read(cases, "sta_negative.log")
    assert worst_slack_ns(text, "max") == -1.25
    assert worst_slack_ns(text, "min") == -0.042


@pytest.mark.parametrize("name", ["sta_untimed.log", "sta_garbled.log", "route_clean.log"])
def test_untimed_garbled_or_missing_slack_fails(cases, name):
    with pytest.raises(MeasureError):
        worst_slack_ns(read(cases, name), "max")


def test_repeated_slack_line_fails(cases):
    text = read(cases, "sta_slow.log")
    with pytest.raises(MeasureError):
        worst_slack_ns(text + text, "min")
