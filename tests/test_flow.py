import json
import os
import pathlib
import shutil
import subprocess
import sys
from collections import Counter

import pytest

from conftest import ROOT
from flow import FlowError, STAGE, cell_difference, corner_slacks, figures, routed_cells, simulated_cells, worst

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


def routed(work):
    return work / "results" / STAGE / "6_final.v"


def simulated(work):
    return work / "ctrl.spice"


def run(work):
    return subprocess.run([sys.executable, SCRIPT, str(work), str(simulated(work))], capture_output=True, text=True)


def extra_cells(work):
    return figures(str(work), str(simulated(work)))["extra_cells"]


def add_routed(work, *instances):
    text = routed(work).read_text()
    routed(work).write_text(text.replace("endmodule", "".join(f" {line}\n" for line in instances) + "endmodule"))


def test_known_answer_takes_slow_setup_and_fast_hold(work):
    assert figures(str(work), str(simulated(work))) == {
        "setup_slack_ns": pytest.approx(5.2838, abs=1e-9), "hold_slack_ns": pytest.approx(0.1533, abs=1e-9),
        "violations": 0, "extra_cells": 0}


def test_printed_figures(work):
    result = run(work)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 5.2838", "hold_slack_ns = 0.1533", "violations = 0",
                                          "extra_cells = 0"]


def test_negative_slack_keeps_its_sign(work):
    report(work, "6_corners.rpt").write_text("slow setup -1.2500\nslow hold 0.6392\nfast setup 8.4543\n"
                                            "fast hold -0.0210\n")
    result = figures(str(work), str(simulated(work)))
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
    assert figures(str(work), str(simulated(work)))["violations"] == 11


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
        figures(str(work), str(simulated(work)))
    assert run(work).stdout == ""


def test_garbled_route_metrics_fail(work):
    route_metrics(work).write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowError):
        figures(str(work), str(simulated(work)))
    route_metrics(work).write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(FlowError):
        figures(str(work), str(simulated(work)))


def test_garbled_final_report_fails(work):
    finish = report(work, "6_finish.rpt")
    finish.write_text(finish.read_text().replace("max cap violation count 0", "max cap violation count -"))
    with pytest.raises(FlowError):
        figures(str(work), str(simulated(work)))


def test_garbled_drc_count_fails(work):
    report(work, "6_drc_count.rpt").write_text("grep: no such file\n")
    with pytest.raises(FlowError):
        figures(str(work), str(simulated(work)))


def test_cells_of_both_netlists():
    routed_text = (pathlib.Path(CASE) / "results" / STAGE / "6_final.v").read_text()
    simulated_text = (pathlib.Path(CASE) / "ctrl.spice").read_text()
    for cells in (routed_cells(routed_text), simulated_cells(simulated_text)):
        assert sum(cells.values()) == 27
        assert cells["sky130_fd_sc_hd__dfrtp_1"] == 10
        assert cells["sky130_fd_sc_hd__dlclkp_1"] == 2


def test_extra_cells_on_either_side_add_up(work):
    add_routed(work, *(f"sky130_fd_sc_hd__clkbuf_8 clkbuf_{index} (.A(clock), .X(clknet_{index}));"
                       for index in range(3)))
    text = simulated(work).read_text()
    simulated(work).write_text(text.replace(".ends", "x99 n11 n13 VSS VSS VDD VDD n99 sky130_fd_sc_hd__nor2_1\n.ends"))
    assert extra_cells(work) == 4
    result = run(work)
    assert "extra_cells = 4" in result.stdout.splitlines()
    assert "3 sky130_fd_sc_hd__clkbuf_8 only in the routed netlist" in result.stderr
    assert "1 sky130_fd_sc_hd__nor2_1 only in the simulated netlist" in result.stderr


def test_missing_gate_counts_once(work):
    lines = simulated(work).read_text().splitlines()
    simulated(work).write_text("\n".join(line for line in lines if not line.startswith("x2 ")) + "\n")
    assert extra_cells(work) == 1


def test_resized_cell_counts_on_both_sides(work):
    text = routed(work).read_text()
    routed(work).write_text(text.replace("sky130_fd_sc_hd__dfrtp_1 _28_", "sky130_fd_sc_hd__dfrtp_4 _28_"))
    assert extra_cells(work) == 2


def test_difference_keeps_its_side_in_either_order():
    first = Counter({"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__ha_1": 1})
    second = Counter({"sky130_fd_sc_hd__inv_1": 1, "sky130_fd_sc_hd__xor2_1": 3})
    assert cell_difference(first, second) == {"sky130_fd_sc_hd__ha_1": 1, "sky130_fd_sc_hd__inv_1": 1,
                                              "sky130_fd_sc_hd__xor2_1": -3}
    assert cell_difference(second, first) == {"sky130_fd_sc_hd__ha_1": -1, "sky130_fd_sc_hd__inv_1": -1,
                                              "sky130_fd_sc_hd__xor2_1": 3}


def test_physical_cells_and_escaped_names(work):
    add_routed(work, "sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();", "sky130_fd_sc_hd__fill_8 FILLER_0 ();",
               "sky130_fd_sc_hd__decap_4 FILLER_1 ();", "sky130_fd_sc_hd__diode_2 ANTENNA_0 (.DIODE(clock));")
    assert extra_cells(work) == 0
    add_routed(work, "sky130_fd_sc_hd__dlygate4sd3_1 \\hold[1]$_X_ (.A(pump_q),\n    .X(net1));")
    assert extra_cells(work) == 1


@pytest.mark.parametrize("netlist", [routed, simulated])
def test_missing_netlist_fails(work, netlist):
    netlist(work).unlink()
    result = run(work)
    assert result.returncode != 0
    assert result.stdout == ""
    assert netlist(work).name in result.stderr


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("endmodule", ""),
    lambda text: text.replace("module ctrl", "module other"),
    lambda text: text.replace("sky130_fd_sc_hd__clkinv_1 _08_ (", "sky130_fd_sc_hd__clkinv_1 _08_ ((("),
    lambda text: text.replace("sky130_fd_sc_hd__clkinv_1 _08_ (", "sky130_fd_sc_hd__clkinv_1 ("),
    lambda text: text.replace(" input BIAS_OK;", " garbage;"),
    lambda text: text + text,
])
def test_garbled_routed_netlist_fails(work, edit):
    routed(work).write_text(edit(routed(work).read_text()))
    with pytest.raises(FlowError):
        figures(str(work), str(simulated(work)))
    assert run(work).stdout == ""


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".ends", ""),
    lambda text: text.replace(".subckt ctrl", ".subckt other"),
    lambda text: text.replace("x0 run_q", "m0 run_q"),
    lambda text: text.replace("x0 run_q VSS VSS VDD VDD n11 sky130_fd_sc_hd__clkinv_1", "x0"),
    lambda text: text + text,
    lambda text: "",
])
def test_garbled_simulated_netlist_fails(work, edit):
    simulated(work).write_text(edit(simulated(work).read_text()))
    with pytest.raises(FlowError):
        figures(str(work), str(simulated(work)))
    assert run(work).stdout == ""
