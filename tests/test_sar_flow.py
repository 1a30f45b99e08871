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


# CLOCK GATE
def test_gating_hold_is_the_worst_when_printed_after_setup():
    text = case("sar_flow_sta_gating.log")
    assert sar_flow.gating_slack(text) == pytest.approx(0.9798)
    assert sar_flow.worst_slack(text) == pytest.approx(0.4949)


def test_gating_setup_is_the_worst_when_printed_after_hold():
    assert sar_flow.gating_slack(case("sar_flow_sta_gating_setup.log")) == pytest.approx(-0.125)


def test_log_without_gating_section_fails():
    with pytest.raises(sar_flow.ReportError, match="gating_setup_slack_ns printed 0 times"):
        sar_flow.gating_slack(case("sar_flow_sta_hold.log"))


def test_missing_gating_hold_fails():
    cut = "".join(line + "\n" for line in case("sar_flow_sta_gating.log").splitlines()
                  if not line.startswith("gating_hold_slack_ns"))
    with pytest.raises(sar_flow.ReportError, match="gating_hold_slack_ns printed 0 times"):
        sar_flow.gating_slack(cut)


def test_gating_check_with_no_path_fails():
    with pytest.raises(sar_flow.ReportError, match="none is not a number"):
        sar_flow.gating_slack(case("sar_flow_sta_gating_none.log"))


def test_garbled_gating_slack_fails():
    with pytest.raises(sar_flow.ReportError, match="0.32.85 is not a number"):
        sar_flow.gating_slack(case("sar_flow_sta_gating_garbled.log"))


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
def printed_figures(capsys):
    return dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))


def test_missing_reports_print_failing_values(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sar_flow, "WORK", tmp_path / "flow")
    assert sar_flow.main(["--reports"]) != 0
    figures = printed_figures(capsys)
    for name in ("slack_slow_ns", "slack_fast_ns", "gating_slack_slow_ns", "gating_slack_fast_ns"):
        assert float(figures[name]) == -999
    assert int(figures["route_violations"]) == 999


def routed_work(tmp_path, monkeypatch, sta_log):
    """A work folder with the routed design's logs, and openroad replaced by a copy of sta_log."""
    monkeypatch.setattr(sar_flow, "WORK", tmp_path / "flow")
    for folder in (sar_flow.results(), sar_flow.logs(), sar_flow.reports()):
        folder.mkdir(parents=True)
    (sar_flow.results() / "6_final.odb").write_text("")
    (sar_flow.logs() / "5_2_route.log").write_text(case("sar_flow_route_clean.log"))
    (sar_flow.reports() / "5_route_drc.rpt").write_text("")
    (sar_flow.logs() / "6_report.log").write_text(case("sar_flow_report.log"))
    (sar_flow.logs() / "2_1_floorplan.log").write_text(case("sar_flow_floorplan.log"))

    def fake_openroad(command, log, **options):
        Path(log).write_text(sta_log)
        return 0

    monkeypatch.setattr(sar_flow, "run", fake_openroad)
    monkeypatch.setattr(sar_flow, "lib_files", lambda corner: [f"{corner}.lib"])


def test_routed_design_prints_gating_slack(tmp_path, monkeypatch, capsys):
    routed_work(tmp_path, monkeypatch, case("sar_flow_sta_gating.log"))
    assert sar_flow.main(["--reports"]) == 0
    figures = printed_figures(capsys)
    assert float(figures["gating_slack_slow_ns"]) == pytest.approx(0.9798)
    assert float(figures["gating_slack_fast_ns"]) == pytest.approx(0.9798)
    assert float(figures["slack_slow_ns"]) == pytest.approx(0.4949)
    assert int(figures["route_violations"]) == 0


def test_timing_log_without_gating_check_fails(tmp_path, monkeypatch, capsys):
    routed_work(tmp_path, monkeypatch, case("sar_flow_sta_hold.log"))
    assert sar_flow.main(["--reports"]) != 0
    figures = printed_figures(capsys)
    for name in ("slack_slow_ns", "slack_fast_ns", "gating_slack_slow_ns", "gating_slack_fast_ns"):
        assert float(figures[name]) == -999
    assert int(figures["route_violations"]) == 999
