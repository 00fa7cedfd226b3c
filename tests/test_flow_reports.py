import os
import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
CASES = Path(__file__).resolve().parent / "cases" / "flow"
sys.path.insert(0, str(FLOW))
import run_flow as flow  # noqa: E402


def case(name):
    return flow.read_report(CASES / name)


def slacks(name):
    return flow.read_worst_slacks(case(name))


# routing and antenna reports

def test_drc_markers_are_counted():
    assert flow.count_drc_violations(case("drc_three.rpt")) == 3


def test_clean_reports_count_nothing():
    assert flow.count_drc_violations("") == 0
    assert flow.count_antenna_violations("") == 0


def test_cut_drc_report_fails():
    with pytest.raises(flow.FlowError, match="lacks"):
        flow.count_drc_violations(case("drc_cut.rpt"))


def test_foreign_line_in_drc_report_fails():
    with pytest.raises(flow.FlowError, match="line 1"):
        flow.count_drc_violations("Number of violations = 0\n")


def test_antenna_counts_nets_not_pins():
    assert flow.count_antenna_violations(case("antenna_one_net.log")) == 1


def test_garbled_antenna_report_fails():
    with pytest.raises(flow.FlowError, match="line 5"):
        flow.count_antenna_violations(case("antenna_garbled.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_route_log_counts():
    assert flow.route_log_counts(case("route_clean.log")) == (0, 0)


def test_route_log_without_counts_fails():
    with pytest.raises(flow.FlowError, match="routing violations"):
        flow.route_log_counts("[INFO ANT-0002] Found 0 net violations.\n")


def test_report_against_its_log(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(case("route_clean.log"))
    flow.check_against_log(0, 0, log)
    with pytest.raises(flow.FlowError, match="lists 3 violations"):
        flow.check_against_log(3, 0, log)


# slacks

def test_worst_slack_of_each_check_in_both_orders():
    for order in (("slow", "fast"), ("fast", "slow")):
        files = dict(zip(order, ("slack_setup_negative.rpt", "slack_hold_negative.rpt")))
        setup, hold = flow.worst_over_corners({corner: slacks(name) for corner, name in files.items()})
        assert setup == pytest.approx(-0.042)
        assert hold == pytest.approx(-0.031)


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_over_corners({"slow": slacks("slack_setup_negative.rpt")})


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="unconstrained"):
        slacks("slack_unconstrained.rpt")


def test_missing_hold_fails():
    with pytest.raises(flow.FlowError, match="no hold"):
        slacks("slack_no_hold.rpt")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unexpected"):
        flow.read_worst_slacks("worst slack max 1.2\nError: no paths\nworst slack min 0.1\n")


def test_figures():
    assert flow.figure_lines(2, 8.87994, 0.1286) == [
        "violations = 2", "setup_slack_ns = 8.8799", "hold_slack_ns = 0.1286"]


# the script

def test_missing_flow_prints_no_figure(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "orfs"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(FLOW / "run_flow.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
