# ------------------------------------------------------------------------------
# test_flow_figures.py   Tests for the flow's slack and routing figures
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
READER = ROOT / "tools" / "flow_figures.py"
CASES = Path(__file__).resolve().parent / "cases"

CHECKS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}


def run_reader(slow=CASES / "flow_sta_slow.log", fast=CASES / "flow_sta_fast.log",
               metrics=CASES / "flow_route_clean.json", report=CASES / "flow_route_clean.rpt",
               clock="clk"):
    return subprocess.run(
        [sys.executable, str(READER), "--clock", clock, "--slow", str(slow), "--fast", str(fast),
         "--route-metrics", str(metrics), "--route-report", str(report)],
        capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["setup_slow_ns", "setup_fast_ns", "hold_slow_ns", "hold_fast_ns", "violations"]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def timing_log(path, setup, hold, outputs=None, clock="clk"):
    """A made-up timing log in the form tools/flow_sta.tcl writes, one row per (endpoint, slack)."""
    names = outputs if outputs is not None else sorted({name for name, _ in setup + hold})
    lines = [f"outputs: {' '.join(names)}"]
    for check, rows in (("setup", setup), ("hold", hold)):
        lines += [f"{CHECKS[check]} group {clock}", "",
                  "                                      Required    Actual",
                  "Endpoint                                 Delay     Delay     Slack",
                  "-" * 66]
        for name, slack in rows:
            status = "MET" if slack >= 0 else "VIOLATED"
            lines.append(f"{name} (output)   80.0000   20.0000   {slack:.4f} ({status})")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


# Known answers
# flow_sta_slow.log and flow_sta_fast.log were written by tools/flow_sta.tcl on
# the routed control, and flow_sta_garbled.log is the slow one with a cut row.

def test_routed_control():
    values = figures(run_reader())
    assert values == {"setup_slow_ns": 487.1561, "setup_fast_ns": 487.1486,
                      "hold_slow_ns": 0.5165, "hold_fast_ns": 0.1818, "violations": 0}


def test_violations_counted():
    values = figures(run_reader(metrics=CASES / "flow_route_two.json",
                                report=CASES / "flow_route_two.rpt"))
    assert values["violations"] == 2


def test_negative_slack_keeps_its_sign(tmp_path):
    log = timing_log(tmp_path / "late.log", [("en0", -1.25), ("run", 3.0)], [("en0", 0.2), ("run", 0.3)])
    values = figures(run_reader(slow=log))
    assert values["setup_slow_ns"] == -1.25
    assert values["setup_fast_ns"] == 487.1486


# Worst of several endpoints, in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_setup_and_hold(tmp_path, order):
    setup = [("en0", 4.5), ("hold", 2.25)][::order]
    hold = [("en0", 0.125), ("hold", 0.5)][::order]
    log = timing_log(tmp_path / "slow.log", setup, hold)
    values = figures(run_reader(slow=log, fast=log))
    assert values["setup_slow_ns"] == 2.25
    assert values["hold_slow_ns"] == 0.125
    assert values["hold_fast_ns"] == 0.125


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_one_endpoint_in_two_groups(tmp_path, order):
    tables = [timing_log(tmp_path / "wide.log", [("en0", 7.5)], [("en0", 0.75)]),
              timing_log(tmp_path / "tight.log", [("en0", 1.5)], [("en0", 0.25)])][::order]
    log = tmp_path / "both.log"
    log.write_text(tables[0].read_text() + tables[1].read_text().split("\n", 1)[1])
    values = figures(run_reader(slow=log))
    assert values["setup_slow_ns"] == 1.5
    assert values["hold_slow_ns"] == 0.25


# Inputs that must fail

def test_missing_timing_log_fails(tmp_path):
    result = run_reader(fast=tmp_path / "none.log")
    assert result.returncode != 0
    assert "cannot read timing log" in result.stderr
    assert result.stdout == ""


def test_garbled_row_fails():
    result = run_reader(slow=CASES / "flow_sta_garbled.log")
    assert result.returncode != 0
    assert "925.71x32" in result.stderr
    assert "Traceback" not in result.stderr


# Other clocks

@pytest.mark.parametrize("order", [1, -1])
def test_other_clock_not_counted(tmp_path, order):
    tables = [timing_log(tmp_path / "clk.log", [("en0", 7.5)], [("en0", 0.75)]),
              timing_log(tmp_path / "other.log", [("en0", 1.5)], [("en0", 0.25)], clock="other")][::order]
    log = tmp_path / "both.log"
    log.write_text(tables[0].read_text() + tables[1].read_text().split("\n", 1)[1])
    values = figures(run_reader(slow=log))
    assert values["setup_slow_ns"] == 7.5
    assert values["hold_slow_ns"] == 0.75


def test_missing_clock_group_fails(tmp_path):
    log = timing_log(tmp_path / "virtual.log", [("en0", 4.0)], [("en0", 0.2)], clock="virtual")
    result = run_reader(slow=log)
    assert result.returncode != 0
    assert "no setup group for clock clk" in result.stderr


def test_garbled_row_of_other_clock_fails(tmp_path):
    good = timing_log(tmp_path / "clk.log", [("en0", 7.5)], [("en0", 0.75)])
    other = timing_log(tmp_path / "other.log", [("en0", 1.5)], [("en0", 0.25)], clock="other")
    log = tmp_path / "both.log"
    log.write_text(good.read_text() + other.read_text().split("\n", 1)[1].replace("1.5000", "1.5x00"))
    result = run_reader(slow=log)
    assert result.returncode != 0
    assert "1.5x00" in result.stderr


def test_output_without_hold_row_fails(tmp_path):
    log = timing_log(tmp_path / "cut.log", [("en0", 4.0), ("run", 5.0)], [("en0", 0.2)])
    result = run_reader(slow=log)
    assert result.returncode != 0
    assert "no hold slack for run" in result.stderr


def test_missing_outputs_line_fails(tmp_path):
    log = tmp_path / "no_outputs.log"
    log.write_text("\n".join((CASES / "flow_sta_slow.log").read_text().splitlines()[1:]))
    result = run_reader(slow=log)
    assert result.returncode != 0
    assert "outputs:" in result.stderr


def test_empty_timing_log_fails(tmp_path):
    log = tmp_path / "empty.log"
    log.write_text("")
    assert run_reader(fast=log).returncode != 0


def test_missing_route_report_fails(tmp_path):
    result = run_reader(report=tmp_path / "none.rpt")
    assert result.returncode != 0
    assert "cannot read route report" in result.stderr


def test_route_counts_that_disagree_fail():
    result = run_reader(metrics=CASES / "flow_route_clean.json", report=CASES / "flow_route_two.rpt")
    assert result.returncode != 0
    assert "lists 2" in result.stderr


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": ', "{}",
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_garbled_route_metrics_fail(tmp_path, text):
    metrics = tmp_path / "route.json"
    metrics.write_text(text)
    result = run_reader(metrics=metrics)
    assert result.returncode != 0
    assert "route metrics" in result.stderr or "detailedroute__route__drc_errors" in result.stderr
    assert "Traceback" not in result.stderr
