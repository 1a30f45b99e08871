import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("sar_flow", ROOT / "flow" / "sar_flow.py")
sar_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sar_flow)


def case(name):
    return (CASES / name).read_text()


# SLACK
def test_hold_is_the_worst_when_printed_after_setup():
    assert sar_flow.worst_slack(case("sar_flow_sta_hold.log")) == pytest.approx(0.4877)


def test_setup_is_the_worst_when_printed_after_hold():
    assert sar_flow.worst_slack(case("sar_flow_sta_setup.log")) == pytest.approx(-0.25)


def test_garbled_slack_fails():
    with pytest.raises(sar_flow.ReportError, match="not a number"):
        sar_flow.worst_slack(case("sar_flow_sta_garbled.log"))


def test_untimed_hold_fails():
    # OpenSTA gives 1e30 when no hold path was timed
    with pytest.raises(sar_flow.ReportError, match="no path"):
        sar_flow.worst_slack(case("sar_flow_sta_unset.log"))


def test_missing_slack_fails():
    cut = "".join(line + "\n" for line in case("sar_flow_sta_hold.log").splitlines()
                  if not line.startswith("hold_slack_ns"))
    with pytest.raises(sar_flow.ReportError, match="hold_slack_ns printed 0 times"):
        sar_flow.worst_slack(cut)


def test_empty_log_fails():
    with pytest.raises(sar_flow.ReportError):
        sar_flow.worst_slack("")


# VIOLATIONS
def test_clean_route_counts_none():
    assert sar_flow.route_violations(case("sar_flow_route_clean.log"), "") == 0


def test_last_counts_of_a_dirty_route_add_up():
    # 2 DRC violations after the last routing pass, 1 antenna net after the last repair
    assert sar_flow.route_violations(case("sar_flow_route_dirty.log"), case("sar_flow_route_dirty.rpt")) == 3


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(sar_flow.ReportError, match="lists 2"):
        sar_flow.route_violations(case("sar_flow_route_clean.log"), case("sar_flow_route_dirty.rpt"))


def test_cut_route_log_fails():
    with pytest.raises(sar_flow.ReportError, match="no violation count"):
        sar_flow.route_violations(case("sar_flow_route_cut.log"), "")


def test_route_log_without_antenna_check_fails():
    text = "".join(line + "\n" for line in case("sar_flow_route_clean.log").splitlines() if "ANT-" not in line)
    with pytest.raises(sar_flow.ReportError, match="antenna"):
        sar_flow.route_violations(text, "")


# DESIGN
def test_design_summary():
    summary = sar_flow.design_summary(case("sar_flow_report.log"), case("sar_flow_floorplan.log"))
    assert summary == "193 cells besides fill and taps, die 69.65 um x 69.65 um"


# WHOLE SCRIPT
def test_missing_reports_print_failing_values(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "WORK", tmp_path / "flow")
    assert sar_flow.main(["--reports"]) != 0
    out = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert float(figures["slack_slow_ns"]) == -999
    assert float(figures["slack_fast_ns"]) == -999
    assert int(figures["route_violations"]) == 999
