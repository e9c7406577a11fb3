import pytest

from model_tables import check_header, point_header, processes
from spicerun import BenchError

LIMITS = {"corner": [
    {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"vref": 1.2}},
    {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high",
     "params": {"vref": 1.2}},
    {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "low", "params": {"vref": 1.2}},
]}

# the statements of signoff's header for ss_cold, as a run of the model bench wrote it
SS_COLD = """* ss_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 method=gear reltol=1e-4 noopiter trtol=30
.temp -40
.param vdd=1.62
.param vref=1.2
"""
OPTIONS = "method=gear reltol=1e-4 noopiter trtol=30"


def test_each_process_takes_its_corner_resistors_and_capacitors():
    found = processes(LIMITS)
    assert found["tt"] == {"corner": "tt", "res": "typ", "cap": "typ", "vref": 1.2}
    assert found["ss"]["res"] == "high" and found["ss"]["cap"] == "high"
    assert found["ff"]["corner"] == "ff_hot" and found["ff"]["res"] == "low"


def test_garbled_or_missing_corners_fail():
    with pytest.raises(BenchError, match="no corner"):
        processes({})
    with pytest.raises(BenchError, match="two corners"):
        processes({"corner": LIMITS["corner"] + [dict(LIMITS["corner"][1], name="ss_hot")]})
    with pytest.raises(BenchError, match="not typ, high or low"):
        processes({"corner": [dict(LIMITS["corner"][1], res="slow")]})
    with pytest.raises(BenchError, match="vref"):
        processes({"corner": [{"name": "tt", "process": "tt"}]})


def test_header_matches_signoff_at_its_corner_and_moves_only_temperature_and_supply():
    written = point_header("/opt/pdk", "ss", "high", "high", -40.0, 1.62, 1.2, OPTIONS, "ss -40 C 1.62 V")
    check_header(written, SS_COLD)
    hot = point_header("/opt/pdk", "ss", "high", "high", 85.0, 1.98, 1.2, OPTIONS, "ss 85 C 1.98 V")
    changed = [pair for pair in zip(hot.splitlines(), SS_COLD.splitlines()) if pair[0] != pair[1]]
    assert changed == [("* ss 85 C 1.98 V", "* ss_cold"), (".temp 85", ".temp -40"),
                       (".param vdd=1.98", ".param vdd=1.62")]


def test_a_header_unlike_signoffs_fails():
    cold = point_header("/opt/pdk", "ss", "high", "high", 27.0, 1.62, 1.2, OPTIONS, "ss")
    with pytest.raises(BenchError, match=".temp"):
        check_header(cold, SS_COLD)
    typical = point_header("/opt/pdk", "ss", "typ", "typ", -40.0, 1.62, 1.2, OPTIONS, "ss")
    with pytest.raises(BenchError, match="res"):
        check_header(typical, SS_COLD)
    with pytest.raises(BenchError):
        check_header(SS_COLD.replace(".param vref=1.2\n", ""), SS_COLD)
