import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from flow import FlowError, STAGE, corner_slacks, figures, worst

CASE = os.path.join(ROOT, "tests", "cases", "flow")
SCRIPT = os.path.join(ROOT, "benches", "flow.py")


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    return folder


def report(work, name):
    return work / "reports" / STAGE / name


def route_metrics(work):
    return work / "logs" / STAGE / "5_2_route.json"


def run(work):
    return subprocess.run([sys.executable, SCRIPT, str(work)], capture_output=True, text=True)


def test_known_answer_takes_slow_setup_and_fast_hold(work):
    assert figures(str(work)) == {"setup_slack_ns": pytest.approx(5.2838, abs=1e-9),
                                  "hold_slack_ns": pytest.approx(0.1533, abs=1e-9), "violations": 0}


def test_printed_figures(work):
    result = run(work)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 5.2838", "hold_slack_ns = 0.1533", "violations = 0"]


def test_negative_slack_keeps_its_sign(work):
    report(work, "6_corners.rpt").write_text("slow setup -1.2500\nslow hold 0.6392\nfast setup 8.4543\n"
                                            "fast hold -0.0210\n")
    result = figures(str(work))
    assert result["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.021, abs=1e-9)


@pytest.mark.parametrize("lines", [
    ["slow setup 9.1000", "slow hold 0.0400", "fast setup 3.5000", "fast hold 0.2200"],
    ["fast setup 3.5000", "fast hold 0.2200", "slow setup 9.1000", "slow hold 0.0400"],
])
def test_worst_corner_in_either_order(lines):
    slacks = corner_slacks("\n".join(lines) + "\n")
    assert worst(slacks, "setup") == pytest.approx(3.5)
    assert worst(slacks, "hold") == pytest.approx(0.04)


def test_violations_add_every_source(work):
    metrics = json.loads(route_metrics(work).read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 1
    route_metrics(work).write_text(json.dumps(metrics))
    finish = report(work, "6_finish.rpt")
    finish.write_text(finish.read_text().replace("max slew violation count 0", "max slew violation count 2"))
    report(work, "6_drc_count.rpt").write_text("5\n")
    assert figures(str(work))["violations"] == 11


@pytest.mark.parametrize("name", ["6_corners.rpt", "6_finish.rpt", "6_drc_count.rpt"])
def test_missing_report_fails_with_no_figure(work, name):
    report(work, name).unlink()
    result = run(work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr


def test_missing_route_metrics_fail(work):
    route_metrics(work).unlink()
    result = run(work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "5_2_route.json" in result.stderr


@pytest.mark.parametrize("text", [
    "slow setup 5.2838\nslow hold 0.6392\nfast setup 8.4543\n",
    "slow setup 5.2838\nslow hold 0.6392\nfast setup 8.4543\nfast hold nan\n",
    "slow setup 5.2838\nslow hold 0.6392\nfast setup 8.4543\nfast hold 0.1533\nfast hold 0.2000\n",
    "slow setup 5.2838\nslow hold 0.6392\nfast setup 8.4543\nfast hold 1000000000000000019884624838656.0000\n",
    "slow setup 5.2838\nslow hold 0.6392\ntypical setup 8.4543\nfast hold 0.1533\n",
    "",
])
def test_garbled_corner_report_fails(work, text):
    report(work, "6_corners.rpt").write_text(text)
    with pytest.raises(FlowError):
        figures(str(work))
    assert run(work).stdout == ""


def test_garbled_route_metrics_fail(work):
    route_metrics(work).write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowError):
        figures(str(work))
    route_metrics(work).write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(FlowError):
        figures(str(work))


def test_garbled_final_report_fails(work):
    finish = report(work, "6_finish.rpt")
    finish.write_text(finish.read_text().replace("max cap violation count 0", "max cap violation count -"))
    with pytest.raises(FlowError):
        figures(str(work))


def test_garbled_drc_count_fails(work):
    report(work, "6_drc_count.rpt").write_text("grep: no such file\n")
    with pytest.raises(FlowError):
        figures(str(work))
