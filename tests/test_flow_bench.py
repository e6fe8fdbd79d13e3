import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_bench.py"

spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


def text(name):
    return (CASES / name).read_text()


# Slack from OpenSTA's reports

def test_slacks_of_a_routed_report():
    assert flow_bench.worst_slacks(text("flow_sta_met.rpt")) == (58.8556, 0.6707)


def test_hold_worse_than_setup():
    assert flow_bench.worst_slack(text("flow_sta_met.rpt")) == 0.6707


def test_setup_worse_than_hold_and_the_worst_of_two_setup_paths():
    assert flow_bench.worst_slacks(text("flow_sta_setup_worse.rpt")) == (0.35, 1.2)
    assert flow_bench.worst_slack(text("flow_sta_setup_worse.rpt")) == 0.35


def test_a_violated_slack_keeps_its_sign():
    assert flow_bench.worst_slacks(text("flow_sta_violated.rpt")) == (12.5, -0.1234)
    assert flow_bench.worst_slack(text("flow_sta_violated.rpt")) == -0.1234


@pytest.mark.parametrize("name, message", [
    ("flow_sta_garbled.rpt", "without exactly one type and one slack"),
    ("flow_sta_no_hold.rpt", "no hold path"),
])
def test_a_garbled_or_short_report_fails(name, message):
    with pytest.raises(flow_bench.FlowError, match=message):
        flow_bench.worst_slacks(text(name))


def test_an_empty_report_fails():
    with pytest.raises(flow_bench.FlowError, match="no setup path"):
        flow_bench.worst_slacks("")


# Violation counts

def test_route_violations_are_the_final_count():
    assert flow_bench.route_violations(text("flow_route.json")) == 3


@pytest.mark.parametrize("name", ["flow_route_no_count.json", "flow_route_garbled.json"])
def test_route_metrics_without_a_count_fail(name):
    with pytest.raises(flow_bench.FlowError, match="detailedroute__route__drc_errors"):
        flow_bench.route_violations(text(name))


def test_drc_violations_are_the_items():
    assert flow_bench.drc_violations(text("flow_drc.lyrdb")) == 2
    assert flow_bench.drc_violations(text("flow_drc_clean.lyrdb")) == 0


@pytest.mark.parametrize("name", ["flow_drc_no_rules.lyrdb", "flow_drc_garbled.lyrdb"])
def test_a_drc_report_without_rules_or_garbled_fails(name):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.drc_violations(text(name))


def test_missing_report_fails():
    with pytest.raises(flow_bench.FlowError, match="cannot read"):
        flow_bench.read(CASES / "absent.rpt")


# The bench as signoff runs it

def test_missing_flow_prints_no_figure(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--flow-dir", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "flow_bench: error:" in result.stderr
    assert "=" not in result.stdout


def test_missing_timing_inputs_print_no_figure(tmp_path):
    (tmp_path / "logs").mkdir()
    (tmp_path / "reports").mkdir()
    (tmp_path / "logs" / "5_2_route.json").write_text(text("flow_route.json"))
    (tmp_path / "reports" / "6_drc.lyrdb").write_text(text("flow_drc_clean.lyrdb"))
    result = subprocess.run([sys.executable, str(SCRIPT), "--flow-dir", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "OpenSTA at the slow corner" in result.stderr
    assert "=" not in result.stdout
