# =============================================================================
# test_flow.py    slack and violation figures of the flow bench
# =============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def lay_out(work, slack="flow_slack.rpt", route="flow_route.json"):
    base = ("sky130hd", "kls_ctrl", "base")
    reports = work / "orfs" / "reports" / Path(*base)
    results = work / "orfs" / "results" / Path(*base)
    logs = work / "orfs" / "logs" / Path(*base)
    for folder in (reports, results, logs):
        folder.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "6_kls_slack.rpt")
    shutil.copy(CASES / route, logs / "5_2_route.json")
    (results / "6_1_fill.sdc").write_text(
        "create_clock -name clk -period 10.0000 [get_ports {clk}]\n"
        "set_timing_derate -early 0.9500\n"
        "set_timing_derate -late 1.0500\n")
    (logs / "6_report.json").write_text(
        '{"finish__design__instance__count__stdcell": 138,'
        ' "finish__design__instance__area__stdcell": 1355.05}')
    return results


# -----------------------------------------------------------------------------
# Known reports
# -----------------------------------------------------------------------------

def test_known_slack():
    slack = flow.read_slack(CASES / "flow_slack.rpt")
    assert slack[("slow", "setup")] == pytest.approx(0.6227)
    assert slack[("fast", "hold")] == pytest.approx(0.1093)
    assert flow.worst_slack(slack, "setup") == pytest.approx(0.6227)
    assert flow.worst_slack(slack, "hold") == pytest.approx(0.1093)


def test_worst_corner_in_both_orders():
    slack = flow.read_slack(CASES / "flow_slack_swapped.rpt")
    assert flow.worst_slack(slack, "setup") == pytest.approx(0.6227)
    assert flow.worst_slack(slack, "hold") == pytest.approx(0.1093)


def test_known_violations():
    assert flow.route_violations(CASES / "flow_route.json") == 4


def test_known_figures(tmp_path, capsys):
    lay_out(tmp_path)
    assert flow.main(["--out", str(tmp_path), "--reports-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["setup_slack_ns = 0.6227", "hold_slack_ns = 0.1093",
                         "route_violations = 4"]


# -----------------------------------------------------------------------------
# Reports that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("flow_slack_missing.rpt", "no slack for fast hold"),
    ("flow_slack_garbled.rpt", "is not a number"),
    ("flow_slack_untimed.rpt", "is not a timed path"),
    ("flow_slack_absent.rpt", "no slack report"),
])
def test_bad_slack_fails(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_slack(CASES / case)


def test_truncated_metrics_fail():
    with pytest.raises(flow.FlowError, match="flow_route_truncated.json"):
        flow.route_violations(CASES / "flow_route_truncated.json")


def test_missing_metric_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(flow.FlowError, match="no detailedroute__antenna__violating__nets"):
        flow.route_violations(path)


def test_missing_derate_fails(tmp_path, capsys):
    results = lay_out(tmp_path)
    sdc = results / "6_1_fill.sdc"
    sdc.write_text(sdc.read_text().replace("set_timing_derate -late 1.0500\n", ""))
    assert flow.main(["--out", str(tmp_path), "--reports-only"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no 'set_timing_derate -late 1.0500'" in captured.err


def test_empty_run_folder_fails(tmp_path, capsys):
    assert flow.main(["--out", str(tmp_path), "--reports-only"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no final constraints" in captured.err
