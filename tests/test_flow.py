# ------------------------------------------------------------------------------
# test_flow.py  figures of the routed trim logic
# ------------------------------------------------------------------------------

import os
import shutil

import pytest

from measure import flow
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def write(path, text):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    return str(path)


def timing(folder, corner, setup, hold):
    return write(folder / f"timing_{corner}.txt",
                 f"corner {corner}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\n")


def work_tree(folder, slow, fast):
    """A flow folder with the report excerpts and two corners' slack."""
    reports = folder / "reports" / flow.STAGE_DIR
    logs = folder / "logs" / flow.STAGE_DIR
    os.makedirs(reports)
    os.makedirs(logs)
    shutil.copy(case("flow_route_drc.rpt"), reports / "5_route_drc.rpt")
    shutil.copy(case("flow_finish.rpt"), reports / "6_finish.rpt")
    shutil.copy(case("flow_route.log"), logs / "5_2_route.log")
    write(reports / "6_drc_count.rpt", "3\n")
    timing(folder, "slow", *slow)
    timing(folder, "fast", *fast)
    return str(folder)


# ------------------------------------------------------------------------------
# Violation reports
# ------------------------------------------------------------------------------

def test_route_drc_counts_each_violation():
    assert flow.route_drc_count(case("flow_route_drc.rpt")) == 2


def test_clean_route_drc_report_is_empty(tmp_path):
    assert flow.route_drc_count(write(tmp_path / "drc.rpt", "")) == 0


def test_garbled_route_drc_fails():
    with pytest.raises(MeasureError):
        flow.route_drc_count(case("flow_route_drc_garbled.rpt"))


def test_missing_route_drc_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.route_drc_count(str(tmp_path / "5_route_drc.rpt"))


def test_antenna_count_is_the_last_check():
    assert flow.antenna_count(case("flow_route.log")) == 1


def test_log_without_antenna_check_fails(tmp_path):
    log = write(tmp_path / "route.log", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(MeasureError):
        flow.antenna_count(log)


def test_klayout_count(tmp_path):
    assert flow.klayout_drc_count(write(tmp_path / "count.rpt", "4\n")) == 4


@pytest.mark.parametrize("text", ["", "four\n", "-1\n", "2.5\n"])
def test_bad_klayout_count_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        flow.klayout_drc_count(write(tmp_path / "count.rpt", text))


def test_finish_counts_known_answer():
    assert flow.finish_counts(case("flow_finish.rpt")) == {
        "max_slew": 2, "max_fanout": 0, "max_cap": 1, "setup": 0, "hold": 5}


@pytest.mark.parametrize("name", ["flow_finish_no_hold.rpt", "flow_finish_garbled.rpt"])
def test_incomplete_finish_report_fails(name):
    with pytest.raises(MeasureError):
        flow.finish_counts(case(name))


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_corner_slack_keeps_its_sign(tmp_path):
    path = timing(tmp_path, "fast", "19.1895", "-0.0412")
    assert flow.corner_slacks(path, "fast") == {"setup_slack_ns": 19.1895,
                                                "hold_slack_ns": -0.0412}


def test_other_corner_fails(tmp_path):
    with pytest.raises(MeasureError):
        flow.corner_slacks(timing(tmp_path, "fast", "1.0", "0.1"), "slow")


@pytest.mark.parametrize("hold", ["1e+30", "inf", "nan", "0.1O"])
def test_unconstrained_or_garbled_slack_fails(tmp_path, hold):
    with pytest.raises(MeasureError):
        flow.corner_slacks(timing(tmp_path, "slow", "17.5", hold), "slow")


def test_missing_hold_slack_fails(tmp_path):
    path = write(tmp_path / "timing_slow.txt", "corner slow\nsetup_slack_ns 17.5\n")
    with pytest.raises(MeasureError):
        flow.corner_slacks(path, "slow")


def test_worst_slack_in_both_orders():
    first = {"slow": {"setup_slack_ns": 17.5, "hold_slack_ns": 0.25},
             "fast": {"setup_slack_ns": 19.2, "hold_slack_ns": 0.10}}
    second = {"slow": {"setup_slack_ns": 19.2, "hold_slack_ns": 0.10},
              "fast": {"setup_slack_ns": 17.5, "hold_slack_ns": 0.25}}
    for per_corner in (first, second):
        assert flow.worst_slacks(per_corner) == {"setup_slack_ns": 17.5,
                                                 "hold_slack_ns": 0.10}


def test_no_corner_fails():
    with pytest.raises(MeasureError):
        flow.worst_slacks({})


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_sum_every_kind(tmp_path):
    work = work_tree(tmp_path, ("17.5", "0.25"), ("19.2", "-0.05"))
    result, parts = flow.figures(work, ["slow", "fast"])
    assert result == {"setup_slack_ns": 17.5, "hold_slack_ns": -0.05, "violations": 14}
    assert parts["route_drc"] == 2 and parts["antenna"] == 1 and parts["klayout_drc"] == 3


def test_main_prints_exactly_three_figures(tmp_path, capsys):
    work = work_tree(tmp_path, ("17.5", "0.25"), ("19.2", "0.10"))
    flow.main([work, "slow", "fast"])
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 17.5000", "hold_slack_ns = 0.1000", "violations = 14"]


def test_missing_corner_prints_nothing(tmp_path, capsys):
    work = work_tree(tmp_path, ("17.5", "0.25"), ("19.2", "0.10"))
    os.remove(os.path.join(work, "timing_fast.txt"))
    with pytest.raises(MeasureError):
        flow.main([work, "slow", "fast"])
    assert capsys.readouterr().out == ""
