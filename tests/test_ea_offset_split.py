import pytest

from ea_offset_split import (SplitError, circuit, devices, matching, shares, slope, split_deck, spread,
                             values)

CELLS = """* cells
.subckt pass VDD NG VREG VSS
XM1 VREG NG VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=100 nf=10 mult=1 m=1
.ends pass
.subckt ea VDD VSS FB REFSS VREG OUT IBN PD HOLD
XM4 STAGE1 INP SOURCE_P VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=12 nf=4 ad='int((nf+1)/2)' mult=1 m=1
XR5 LOAD_N VDD VSS sky130_fd_pr__res_high_po w=1 l=300 mult=1 m=1
XR4 SOURCE_N SOURCE_P VSS sky130_fd_pr__res_xhigh_po w=0.69 l=190 mult=1 m=1
XC1 STAGE1 COMP sky130_fd_pr__cap_mim_m3_1 w=21 l=21 mf=1 m=1
XM12 OUT SINK VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 mult=2 m=2
.ends ea
"""

KIT = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq Poly resistor
"""


def test_devices_of_the_ea_alone():
    found = devices(CELLS)
    assert [name for name, _, _, _ in found] == ["xm4", "xr5", "xm12"]
    assert found[0][1] == ["@m.{top}.xm4.msky130_fd_pr__nfet_01v8_lvt[delvto]"]
    assert found[1][1] == ["@r.{top}.xr5.rbody[resistance]", "@r.{top}.xr5.rhead[resistance]"]
    assert found[0][3] == pytest.approx(24)
    assert found[2][3] == pytest.approx(8)


def test_missing_subcircuit_fails():
    with pytest.raises(SplitError):
        devices(CELLS.replace(".subckt ea ", ".subckt amp "))
    with pytest.raises(SplitError):
        devices(".subckt ea A B\nR1 A B 1k\n.ends ea\n")


def test_spread_from_kit_constants(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(KIT)
    constants = matching(path)
    assert spread("sky130_fd_pr__nfet_01v8_lvt", 24, constants) == pytest.approx(1.1137, abs=1e-3)
    assert spread("sky130_fd_pr__res_high_po", 450, constants) == pytest.approx(0.09711, abs=1e-4)
    with pytest.raises(SplitError):
        spread("sky130_fd_pr__pfet_01v8_lvt", 48, constants)
    with pytest.raises(SplitError):
        spread("sky130_fd_pr__nfet_01v8", float("nan"), constants)


def test_kit_file_without_constants_fails(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(".param\n+ sw_tox_lv_nom = 4.148E-09\n")
    with pytest.raises(SplitError):
        matching(path)


def test_shares_keep_their_sign():
    assert shares(-2.6, [-1.2, -5.6, -2.6]) == pytest.approx([-1.4, 3.0, 0.0])


def test_slope_known_answer():
    assert slope([(1.0, 2.0), (-0.5, -1.0), (2.0, 4.0)]) == pytest.approx(2.0)
    assert slope([(1.0, -1.9), (-2.0, 3.8)]) == pytest.approx(-1.9)
    with pytest.raises(SplitError):
        slope([(0.0, 1.0)])


def test_values_known_answer():
    text = "Note: gmin\noffset = -2.596488e+00\nv0 = 1.5e-03\nv1 = 146338.2\n"
    assert values(text, ["offset", "v0", "v1"]) == {"offset": -2.596488, "v0": 0.0015, "v1": 146338.2}


def test_missing_or_garbled_value_fails():
    with pytest.raises(SplitError):
        values("offset = -2.6\n", ["offset", "v0"])
    with pytest.raises(SplitError):
        values("offset = failed\n", ["offset"])


def test_split_deck_sets_nominal_then_draw():
    deck = "* t\n.include models.spice\nV1 A 0 1\n.control\nop\n.endc\n.end\n"
    vector = "@m.xac.xm4.msky130_fd_pr__nfet_01v8_lvt[delvto]"
    text = split_deck(deck, [[vector]], {vector: 0.0015}, {vector: 0.0})
    lines = text.splitlines()
    assert lines.index(f"alter {vector} = 0.0") < lines.index("op") < lines.index(f"alter {vector} = 0.0015")
    assert text.count(".control") == 1 and 'echo "g0 = $&offset"' in text


def test_deck_without_models_fails():
    with pytest.raises(SplitError):
        circuit("* t\nV1 A 0 1\n.control\nop\n.endc\n")
