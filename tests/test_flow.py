# =============================================================================
# test_flow.py    slack and violation figures of the flow bench
# =============================================================================

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def lay_out(work, slack="flow_slack.rpt", route="flow_route.json", arrival="flow_arrival.rpt"):
    base = ("sky130hd", "kls_ctrl", "base")
    reports = work / "orfs" / "reports" / Path(*base)
    results = work / "orfs" / "results" / Path(*base)
    logs = work / "orfs" / "logs" / Path(*base)
    for folder in (reports, results, logs):
        folder.mkdir(parents=True)
    shutil.copy(CASES / slack, reports / "6_kls_slack.rpt")
    shutil.copy(CASES / arrival, reports / "6_kls_arrival.rpt")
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


def test_known_arrivals():
    times, lead = flow.output_times(flow.read_arrivals(CASES / "flow_arrival.rpt"))
    assert times["slow"] == pytest.approx({
        "command_latest": 0.9571, "ready_earliest": 1.1262, "ready_latest": 1.2931,
        "ready_fall_latest": 1.1761, "din_q_latest": 1.5353})
    assert times["fast"] == pytest.approx({
        "command_latest": 0.3074, "ready_earliest": 0.3969, "ready_latest": 0.4536,
        "ready_fall_latest": 0.3813, "din_q_latest": 0.4993})
    assert lead == pytest.approx(0.3969 - 0.3074)


# The swapped copy lists its lines in reverse, makes rd the latest command
# output and din_q[0] the latest data output at slow, and moves the smaller
# lead to the slow corner.
def test_worst_arrivals_in_both_orders():
    times, lead = flow.output_times(flow.read_arrivals(CASES / "flow_arrival_swapped.rpt"))
    assert times["slow"]["command_latest"] == pytest.approx(0.9900)
    assert times["slow"]["din_q_latest"] == pytest.approx(1.7000)
    assert times["fast"]["ready_earliest"] == pytest.approx(0.6000)
    assert lead == pytest.approx(1.0500 - 0.9900)


def test_known_figures(tmp_path, capsys):
    lay_out(tmp_path)
    assert flow.main(["--out", str(tmp_path), "--reports-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["setup_slack_ns = 0.6227", "hold_slack_ns = 0.1093",
                         "route_violations = 4"]
    assert "command_latest_slow_ns = 0.9571" in lines
    assert "ready_earliest_fast_ns = 0.3969" in lines
    assert "ready_fall_latest_slow_ns = 1.1761" in lines
    assert "din_q_latest_slow_ns = 1.5353" in lines
    assert lines[-1] == "ready_lead_ns = 0.0895"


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


@pytest.mark.parametrize("case, message", [
    ("flow_arrival_garbled.rpt", "arrival '0.3O62' is not a number"),
    ("flow_arrival_truncated.rpt", "no arrival for fast rd rise min"),
    ("flow_arrival_absent.rpt", "no arrival report"),
])
def test_bad_arrivals_fail(case, message):
    with pytest.raises(flow.FlowError, match=re.escape(message)):
        flow.read_arrivals(CASES / case)


@pytest.mark.parametrize("old, new, message", [
    ("slow   ready      fall fall max", "slow   ready      fall rise max", "launched by the rise"),
    ("fast   wr         rise rise max", "fast   wr         rise fall max", "launched by the fall"),
    ("slow   rd         rise rise min 0.7896", "slow   rd         rise rise min 1.7896",
     "earliest rise of rd at slow comes after the latest"),
    ("fast   din_q[9]   fall rise max 0.4", "fast   din_q[9]   fall rise max -0.4",
     "is not a timed path"),
    ("fast   rd         rise rise min 0.2723", "fast   rd         rise rise min",
     "cannot read"),
    ("slow   ready      rise rise min", "slow   readyb     rise rise min",
     "unknown corner, output, edge or side"),
])
def test_edited_arrivals_fail(tmp_path, old, new, message):
    text = (CASES / "flow_arrival.rpt").read_text()
    assert text.count(old) == 1
    path = tmp_path / "6_kls_arrival.rpt"
    path.write_text(text.replace(old, new))
    with pytest.raises(flow.FlowError, match=re.escape(message)):
        flow.read_arrivals(path)


def test_doubled_arrival_fails(tmp_path):
    text = (CASES / "flow_arrival.rpt").read_text()
    path = tmp_path / "6_kls_arrival.rpt"
    path.write_text(text + text.splitlines()[7] + "\n")
    with pytest.raises(flow.FlowError, match="given twice"):
        flow.read_arrivals(path)


def test_missing_arrival_report_fails(tmp_path, capsys):
    reports = lay_out(tmp_path).parents[3] / "reports" / "sky130hd" / "kls_ctrl" / "base"
    (reports / "6_kls_arrival.rpt").unlink()
    assert flow.main(["--out", str(tmp_path), "--reports-only"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no arrival report" in captured.err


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
