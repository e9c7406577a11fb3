import json
import os
import re
import tomllib

import pytest

from conftest import ROOT
from logic_spice import convert

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def design(cells):
    return {"modules": {
        "top": {
            "ports": {"A": {"direction": "input", "bits": [2]},
                      "Y": {"direction": "output", "bits": [3, 4]}},
            "netnames": {"mid": {"hide_name": 0, "bits": [5]}},
            "cells": cells},
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output", "bits": [2]},
                                              "LO": {"direction": "output", "bits": [3]}}},
    }}


def write(tmp_path, cells):
    netlist = tmp_path / "top.json"
    netlist.write_text(json.dumps(design(cells)))
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    return str(netlist), str(kit)


def test_pins_follow_the_kit_order_and_supplies_map(tmp_path):
    netlist, kit = write(tmp_path, {
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [5]}},
        "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [5], "Y": [3]}},
        "u3": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [4]}},
    })
    text = convert(netlist, kit, "top")
    assert ".subckt top A Y0 Y1 VDD VSS" in text
    assert "x0 A VSS VSS VDD VDD mid sky130_fd_sc_hd__inv_1" in text
    assert "x1 mid VSS VSS VDD VDD Y0 sky130_fd_sc_hd__inv_1" in text
    assert "x2 VSS VSS VDD VDD Y1 open2_LO sky130_fd_sc_hd__conb_1" in text


def test_port_order_is_checked(tmp_path):
    netlist, kit = write(tmp_path, {
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}}})
    assert ".subckt top A Y0 Y1 VDD VSS" in convert(netlist, kit, "top", ["A", "Y0", "Y1"])
    with pytest.raises(SystemExit):
        convert(netlist, kit, "top", ["Y0", "Y1", "A"])
    with pytest.raises(SystemExit):
        convert(netlist, kit, "top", ["A", "Y0"])


def test_logic_netlist_has_the_macro_ports():
    path = os.path.join(ROOT, "build/spice/ctrl.spice")
    assert os.path.isfile(path), "build the logic first (make logic)"
    header = [line for line in open(path) if line.startswith(".subckt")]
    assert header == [".subckt ctrl CLK PD BIAS_OK PG READY RUN HOLD CK_RUN VDD VSS\n"]


def test_unconnected_input_fails(tmp_path):
    netlist, kit = write(tmp_path, {
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [3]}}})
    with pytest.raises(SystemExit):
        convert(netlist, kit, "top")


def test_missing_kit_cell_and_module_fail(tmp_path):
    netlist, kit = write(tmp_path, {
        "u1": {"type": "sky130_fd_sc_hd__nand9_1", "connections": {"A": [2]}}})
    with pytest.raises(SystemExit):
        convert(netlist, kit, "top")
    with pytest.raises(SystemExit):
        convert(netlist, kit, "other")


def test_logic_netlist_uses_only_listed_kit_cells():
    path = os.path.join(ROOT, "build/spice/ctrl.spice")
    assert os.path.isfile(path), "build the logic first (make logic)"
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", open(path).read()))
    with open(os.path.join(ROOT, "signoff/boost.toml"), "rb") as handle:
        listed = set(tomllib.load(handle)["library"]["cells"])
    assert used <= listed, f"not listed in signoff/boost.toml: {sorted(used - listed)}"
