import numpy as np
import pytest

from conftest import write_raw
from spicerun import BenchError, read_raw
from stress import flatten, parse_subcircuits, worst_by_cell, worst_difference

NETLIST = """
.subckt inner A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
XM2 A B n1 A sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1
.ends
.subckt outer P Q VSS
x1 P mid VSS inner
XM3 mid Q
+ P 0 sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1
.ends
"""

PHASES = [("first", 0.0, 1.0), ("second", 1.1, 2.0)]


def test_flatten_maps_ports_and_keeps_only_low_voltage_devices():
    devices = flatten(parse_subcircuits([NETLIST]), "xdut", "outer", ["p", "q", "0"])
    assert devices == [
        ("xdut.x1.xm1", "sky130_fd_pr__nfet_01v8", ["p", "xdut.mid", "0", "0"]),
        ("xdut.xm3", "sky130_fd_pr__pfet_01v8_hvt", ["xdut.mid", "q", "p", "0"]),
    ]


def test_flatten_rejects_missing_subcircuit_and_wrong_node_count():
    with pytest.raises(BenchError):
        flatten(parse_subcircuits([NETLIST]), "xdut", "nothing", ["a"])
    with pytest.raises(BenchError):
        flatten(parse_subcircuits([NETLIST]), "xdut", "outer", ["p", "q"])


def waves():
    time = np.array([0.0, 0.5, 1.0, 1.5, 2.0])
    return time, {
        "a": np.array([0.0, 1.0, 1.9, 0.0, 0.0]),
        "b": np.array([0.0, 0.0, 0.0, 0.0, -0.2]),
        "c": np.array([0.0, 0.5, 0.5, 0.5, 1.5]),
    }


def test_worst_difference_known_answer():
    time, vectors = waves()
    devices = [("m1", "n", ["a", "b", "0", "0"]), ("m2", "n", ["c", "b", "0", "0"])]
    (value, name, pair, when), phases = worst_difference(devices, vectors, time, PHASES)
    assert value == pytest.approx(1.9)
    assert name == "m1" and pair == "d-g" and when == pytest.approx(1.0)
    assert phases["first"] == pytest.approx(1.9)
    assert phases["second"] == pytest.approx(1.7)


def test_worst_difference_picks_the_same_worst_in_both_orders():
    time, vectors = waves()
    vectors["c"] = np.array([0.0, 0.0, 0.0, 0.0, 2.3])
    first = [("m1", "n", ["a", "b", "0", "0"]), ("m2", "n", ["c", "b", "0", "0"])]
    for devices in (first, first[::-1]):
        (value, name, _, when), _ = worst_difference(devices, vectors, time, PHASES)
        assert value == pytest.approx(2.5)
        assert name == "m2" and when == pytest.approx(2.0)


def test_worst_difference_sign_of_a_negative_node():
    time = np.array([0.0, 1.0])
    vectors = {"a": np.array([0.0, -2.1]), "b": np.array([0.0, 0.0])}
    (value, _, _, _), _ = worst_difference([("m", "n", ["a", "b", "0", "0"])], vectors, time, PHASES[:1])
    assert value == pytest.approx(2.1)


def test_worst_difference_fails_on_a_missing_node():
    time, vectors = waves()
    with pytest.raises(BenchError):
        worst_difference([("m1", "n", ["a", "zz", "0", "0"])], vectors, time, PHASES)


def test_read_raw_round_trip(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, {"time": [0.0, 1e-9, 2e-9], "xdut.vout": [1.0, 2.0, 2.5]})
    vectors = read_raw(str(path))
    assert list(vectors["xdut.vout"]) == [1.0, 2.0, 2.5]
    assert vectors["time"][-1] == pytest.approx(2e-9)


def test_read_raw_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(BenchError):
        read_raw(str(tmp_path / "none.raw"))
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(48))
    with pytest.raises(BenchError):
        read_raw(str(path))
    path.write_text("not a raw file at all\n")
    with pytest.raises(BenchError):
        read_raw(str(path))


def test_parameters_with_quoted_expressions_do_not_become_nodes():
    netlist = """
.subckt cell A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XR1 A VSS VSS sky130_fd_pr__res_xhigh_po W=0.69 L=100 mult=1 m=1
.ends
"""
    devices = flatten(parse_subcircuits([netlist]), "xdut", "cell", ["a", "b", "0"])
    assert devices == [("xdut.xm1", "sky130_fd_pr__nfet_01v8", ["a", "b", "0", "0"])]


def test_instance_line_without_model_fails():
    with pytest.raises(BenchError):
        parse_subcircuits([".subckt cell A\nXM1 w=1\n.ends\n"])


def test_worst_by_cell_known_answer_in_both_orders():
    time, vectors = waves()
    devices = [("xdut.xbias.xm1", "n", ["a", "b", "0", "0"]), ("xdut.xctrl.x3.x5", "n", ["c", "b", "0", "0"])]
    for order in (devices, devices[::-1]):
        worst = worst_by_cell(order, vectors, time)
        assert worst == {"bias": pytest.approx(1.9), "ctrl": pytest.approx(1.7)}


def test_worst_by_cell_fails_outside_a_cell():
    time, vectors = waves()
    with pytest.raises(BenchError):
        worst_by_cell([("xdut", "n", ["a", "b", "0", "0"])], vectors, time)
