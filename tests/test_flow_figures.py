"""Tests of the flow figures and the flow script"""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
FIGURES = ROOT / "flow" / "figures.py"
RUN = ROOT / "flow" / "run.sh"


def make_logs(folder, route="route_clean.log", route_metrics="route_metrics_clean.json",
              report="report_worst_of_all.json", report_log="final_report_clean.log"):
    """A log folder of the flow built from case files; None leaves a report out."""
    folder.mkdir(parents=True, exist_ok=True)
    cases = ((route, "5_2_route.log"), (route_metrics, "5_2_route.json"), (report, "6_report.json"),
             (report_log, "6_report.log"))
    for case, name in cases:
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def read_figures(folder):
    result = subprocess.run([sys.executable, str(FIGURES), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_clean_run(tmp_path):
    result, figures = read_figures(make_logs(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {"route_violations": 0, "setup_slack_ns": 25.4599, "hold_slack_ns": 0.0851271}
    assert "1149 cells" in result.stdout


def test_last_count_of_the_log(tmp_path):
    # The dirty log reads 0 first and 3 last.
    result, figures = read_figures(make_logs(tmp_path, route="route_dirty.log", route_metrics=None))
    assert result.returncode == 0, result.stderr
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("route, route_metrics, expected", [
    ("route_clean.log", "route_metrics_dirty.json", 2),
    ("route_dirty.log", "route_metrics_clean.json", 3),
])
def test_worse_of_log_and_metrics(tmp_path, route, route_metrics, expected):
    result, figures = read_figures(make_logs(tmp_path, route=route, route_metrics=route_metrics))
    assert result.returncode == 0, result.stderr
    assert figures["route_violations"] == expected


@pytest.mark.parametrize("report", ["report_slow_worse.json", "report_fast_worse.json"])
def test_worst_corner(tmp_path, report):
    result, figures = read_figures(make_logs(tmp_path, report=report))
    assert result.returncode == 0, result.stderr
    assert figures["setup_slack_ns"] == 1.25
    assert figures["hold_slack_ns"] == 0.5


def test_negative_slack_keeps_its_sign(tmp_path):
    result, figures = read_figures(make_logs(tmp_path, report="report_negative.json"))
    assert result.returncode == 0, result.stderr
    assert figures["setup_slack_ns"] == -0.42
    assert figures["hold_slack_ns"] == -0.0851271


@pytest.mark.parametrize("logs, message", [
    ({"route": None}, "missing report"),
    ({"report": None}, "missing report"),
    ({"route": "route_no_count.log"}, "no 'Number of violations' line"),
    ({"route": "route_garbled.log"}, "unparsed"),
    ({"report": "report_one_corner.json"}, "fast corner"),
    ({"report": "report_no_hold.json"}, "finish__timing__hold__ws"),
    ({"report": "report_text_slack.json"}, "unparsed value 'N/A'"),
    ({"report": "report_infinite_slack.json"}, "not finite"),
    ({"report": "report_truncated.json"}, "not valid JSON"),
    ({"report_log": None}, "missing report"),
    ({"report_log": "final_report_no_extraction.log"}, "no extraction"),
    ({"report_log": "final_report_unread_nets.log"}, "left 2 SPEF entries unread"),
])
def test_bad_reports_fail(tmp_path, logs, message):
    result, figures = read_figures(make_logs(tmp_path, **logs))
    assert result.returncode == 1
    assert message in result.stderr
    assert figures == {}


def run_script(tmp_path, mode, run_folder=None, flow_home=True):
    """flow/run.sh against a stand-in for the stock flow and a PDK folder with an empty liberty folder."""
    stub = tmp_path / "stub_flow"
    stub.mkdir()
    shutil.copy(CASES / "stub_flow.mk", stub / "Makefile")
    pdk = tmp_path / "pdk"
    (pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    env = dict(os.environ, PDK_ROOT=str(pdk), STUB_MODE=mode, STUB_CASES=str(CASES))
    # Without the flow, point FLOW_HOME at a folder that holds none, since the script has a default
    env["FLOW_HOME"] = str(stub) if flow_home else str(tmp_path / "no_flow")
    arguments = [str(RUN), run_folder or str(tmp_path / "run")]
    return subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    result = run_script(tmp_path, "pass")
    assert result.returncode == 0, result.stderr
    assert "route_violations = 0" in result.stdout
    assert "hold_slack_ns = 0.0851271" in result.stdout
    assert (tmp_path / "run" / "flow.log").is_file()


def test_script_fails_with_the_flow(tmp_path):
    result = run_script(tmp_path, "fail")
    assert result.returncode == 1
    assert "the stock flow failed" in result.stderr


def test_script_fails_without_reports(tmp_path):
    result = run_script(tmp_path, "silent")
    assert result.returncode == 1
    assert "missing report" in result.stderr
    assert " = " not in result.stdout


def test_script_needs_the_flow(tmp_path):
    result = run_script(tmp_path, "pass", flow_home=False)
    assert result.returncode == 1
    assert "FLOW_HOME" in result.stderr


def test_script_keeps_out_of_the_sources(tmp_path):
    result = run_script(tmp_path, "pass", run_folder="rtl/flow")
    assert result.returncode == 2
    assert "part of the sources" in result.stderr
    assert not (ROOT / "rtl" / "flow").exists()
