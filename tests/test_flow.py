from pathlib import Path

import pytest

from naha_column import flow_report
from naha_column.flow_report import FlowReportError

CASES = Path(__file__).parent / "cases"
DRC = CASES / "flow_route_drc.rpt"
METRICS = CASES / "flow_route_metrics.json"
CHECKS = CASES / "flow_checks.log"
SLOW = CASES / "flow_timing_slow.log"
FAST = CASES / "flow_timing_fast.log"


def test_known_reports():
    result = flow_report.figures(DRC, METRICS, CHECKS, {"slow": SLOW, "fast": FAST})
    assert result["drc_violations"] == 3
    assert result["antenna_nets"] == 2
    assert result["antenna_pins"] == 5
    assert result["unrouted_nets"] == 1
    assert result["violations"] == 6
    assert result["setup_slack_slow_ns"] == pytest.approx(19.7009)
    assert result["setup_slack_fast_ns"] == pytest.approx(19.8198)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3226)
    assert result["hold_slack_fast_ns"] == pytest.approx(-0.0421)


# WORSE CORNER
# Setup is worse at slow and hold at fast, so each figure must come from a different corner.
@pytest.mark.parametrize("logs", [{"slow": SLOW, "fast": FAST}, {"fast": FAST, "slow": SLOW}])
def test_worse_corner_in_either_order(logs):
    result = flow_report.figures(DRC, METRICS, CHECKS, logs)
    assert result["setup_slack_ns"] == pytest.approx(19.7009)
    assert result["hold_slack_ns"] == pytest.approx(-0.0421)


def test_printed_figures(capsys):
    status = flow_report.main(["--drc-report", str(DRC), "--route-metrics", str(METRICS),
                               "--checks-log", str(CHECKS),
                               "--timing-log", f"slow={SLOW}", "--timing-log", f"fast={FAST}"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[:3] == ["violations = 6", "setup_slack_ns = 19.7009", "hold_slack_ns = -0.0421"]
    assert "unrouted_nets = 1" in lines


# MISSING AND GARBLED REPORTS
def test_missing_drc_report_is_no_count(tmp_path):
    with pytest.raises(FlowReportError, match="routing DRC report .* is missing"):
        flow_report.drc_violations(tmp_path / "5_route_drc.rpt", METRICS)


def test_empty_drc_report_against_a_nonzero_count(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(FlowReportError, match="lists 0 violations, its metrics say 3"):
        flow_report.drc_violations(report, METRICS)


def test_metrics_without_drc_count(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__wirelength": 5274}')
    with pytest.raises(FlowReportError, match="hold no detailedroute__route__drc_errors"):
        flow_report.drc_violations(DRC, metrics)


def test_truncated_metrics(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowReportError, match="not JSON"):
        flow_report.drc_violations(DRC, metrics)


def test_checks_log_without_unrouted_count(tmp_path):
    log = tmp_path / "checks.log"
    log.write_text("\n".join(CHECKS.read_text().splitlines()[:4]))
    with pytest.raises(FlowReportError, match="unrouted net count not found"):
        flow_report.physical_checks(log)


def test_timing_log_without_hold(tmp_path):
    log = tmp_path / "fast.log"
    log.write_text(FAST.read_text().replace("worst slack min -0.0421\n", ""))
    with pytest.raises(FlowReportError, match="worst min slack not found"):
        flow_report.corner_slack(log)


def test_timing_log_with_garbled_slack(tmp_path):
    log = tmp_path / "fast.log"
    log.write_text(FAST.read_text().replace("19.8198", "19.8x98"))
    with pytest.raises(FlowReportError, match="'19.8x98' .* is not a number"):
        flow_report.corner_slack(log)


def test_unconstrained_design_is_no_slack():
    with pytest.raises(FlowReportError, match="no constrained path"):
        flow_report.corner_slack(CASES / "flow_timing_unconstrained.log")


def test_missing_timing_log_fails_main(tmp_path, capsys):
    status = flow_report.main(["--drc-report", str(DRC), "--route-metrics", str(METRICS),
                               "--checks-log", str(CHECKS),
                               "--timing-log", f"slow={SLOW}", "--timing-log", f"fast={tmp_path / 'fast.log'}"])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "timing log" in captured.err and "is missing" in captured.err
