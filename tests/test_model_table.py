import os
import subprocess

import pytest

from model import (CODES, SWITCH_LEVELS, TABLE_NAMES, compile_model, interpolate, read_table, table_difference,
                   table_rows, table_text)
from spicerun import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPS = (-40.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)

BASE = {"bias_start_s": 1.47e-7, "softstart_tau_s": 1.155e-6, "string_ohm": 2.5e6, "offset_v": -3.6e-4,
        "mid_gain": 4.64, "slew_v_per_s": 2.3e7, "zero_hz": 9.74e4, "pass_ron_ohm": 420.0, "gm_heavy_s": 2.1e-4,
        "current_heavy_a": 1.68e-5, "gm_exponent": 0.82, "drive_a": 4.8e-6, "rout_low_ohm": 8.0e3,
        "rout_high_ohm": 7.4e3, "rout_floor_ohm": 3.7e3, "cout_f": 40e-12, "ripple_share": 0.355,
        "ripple_fixed_v": 1.24e-3, "pg_rise_v": 2.4018, "pg_fall_v": 2.2962, "tie_ohm": 7.67e3,
        "divider_tau_s": 7.9e-9, "hold_delay_s": 7.2e-7, "hold_slew_v_per_s": 2.4e6, "hold_tau_s": 4.8e-7,
        "hold_vreg_ratio": 0.489}


def point(temp, vdd, **changes):
    """Parameters of one point: the bias start rises 1 ns a degree and falls 100 ns a volt, the offset rises
    4 uV a degree, the centre code's ratio 1e-4 a volt."""
    p = dict(BASE, temp=temp, vdd=vdd, vref=1.2)
    p["bias_start_s"] = 1.47e-7 + 1e-9 * (temp - 27) - 1e-7 * (vdd - 1.8)
    p["offset_v"] = -3.6e-4 + 4e-6 * (temp - 27)
    p["ratios"] = [0.48 / (1 + 0.006 * (code - 8)) for code in range(CODES)]
    p["ratios"][8] = 0.48 + 1e-4 * (vdd - 1.8)
    p["drops"] = [1.2e-3 - 1e-5 * index for index in range(len(SWITCH_LEVELS))]
    p.update(changes)
    return p


def grid():
    return {(t, v): point(t, v) for t in TEMPS for v in SUPPLIES}


def test_table_reads_back_what_it_wrote():
    table = read_table(table_text("test table", "tt", grid()))
    assert table["temps"] == list(TEMPS)
    assert table["supplies"] == list(SUPPLIES)
    assert set(table["rows"]) == set(table_rows())
    # points run over the supplies at each temperature in turn
    assert table["rows"]["BIAS_START_S"][1] == pytest.approx(point(-40.0, 1.8)["bias_start_s"])
    assert table["rows"]["BIAS_START_S"][3] == pytest.approx(point(27.0, 1.62)["bias_start_s"])


def test_interpolation_is_linear_in_each_of_temperature_and_supply():
    table = read_table(table_text("test table", "tt", grid()))
    # 60 C, 1.7 V: 33 ns later and 10 ns earlier than at 27 C and 1.8 V
    assert interpolate(table, "BIAS_START_S", 60.0, 1.7) == pytest.approx(1.47e-7 + 33e-9 + 10e-9, rel=1e-6)
    assert interpolate(table, "EA_OFFSET_V", -10.0, 1.9) == pytest.approx(-3.6e-4 - 148e-6, rel=1e-6)
    assert interpolate(table, "RATIO + 8", 85.0, 1.62) == pytest.approx(0.48 - 1.8e-5, rel=1e-9)


def test_interpolation_holds_the_ends_and_a_single_point():
    table = read_table(table_text("test table", "tt", grid()))
    assert interpolate(table, "EA_OFFSET_V", 125.0, 1.8) == pytest.approx(interpolate(table, "EA_OFFSET_V", 85.0, 1.8))
    assert interpolate(table, "BIAS_START_S", 27.0, 1.5) == pytest.approx(point(27.0, 1.62)["bias_start_s"])
    single = read_table(table_text("test corner", "ss_cold", {(-40.0, 1.62): point(-40.0, 1.62)}))
    for temp, vdd in ((-40.0, 1.62), (85.0, 1.98), (27.0, 1.8)):
        assert interpolate(single, "BIAS_START_S", temp, vdd) == pytest.approx(point(-40.0, 1.62)["bias_start_s"])


def test_a_table_with_a_missing_point_fails():
    points = grid()
    del points[(85.0, 1.8)]
    with pytest.raises(BenchError, match="85 C 1.8 V"):
        table_text("test table", "tt", points)


def test_a_point_with_a_garbled_parameter_fails():
    points = grid()
    points[(27.0, 1.8)] = point(27.0, 1.8, pg_fall_v=2.45)
    with pytest.raises(BenchError, match="swapped"):
        table_text("test table", "tt", points)


def test_a_garbled_or_short_table_fails():
    text = table_text("test table", "tt", grid())
    row = next(line for line in text.splitlines() if line.startswith("    TIE_OHM:"))
    with pytest.raises(BenchError, match="TIE_OHM: 10 values"):
        read_table(text.replace(row, row.replace(" end", " values[9] = 1.0e3; end")))
    with pytest.raises(BenchError, match="TIE_OHM: the values are not assigned in order"):
        read_table(text.replace(row, row.replace("values[1] =", "values[2] =", 1)))
    with pytest.raises(BenchError, match="not a number"):
        read_table(text.replace(row, row.replace("values[0] = ", "values[0] = x", 1)))
    with pytest.raises(BenchError, match="no row TIE_OHM"):
        read_table(text.replace(row + "\n", ""))
    with pytest.raises(BenchError, match="does not rise"):
        read_table(text.replace("values[1] = 2.700000e+01; values[2] = 8.500000e+01;",
                                "values[1] = 8.500000e+01; values[2] = 2.700000e+01;"))
    with pytest.raises(BenchError, match="TEMP_POINTS"):
        read_table("")


def test_difference_from_the_table_picks_the_worst_in_either_order():
    table = read_table(table_text("test table", "tt", grid()))
    assert table_difference(point(27.0, 1.8), table, 27.0, 1.8)[0] < 1e-4
    for first, second in ((1.01, 1.03), (1.03, 1.01)):
        own = point(27.0, 1.8, tie_ohm=BASE["tie_ohm"] * first, hold_tau_s=BASE["hold_tau_s"] * second)
        worst, row = table_difference(own, table, 27.0, 1.8)
        assert worst == pytest.approx(3.0, rel=1e-4)
        assert row == ("HOLD_TAU_S" if second > first else "TIE_OHM")


def test_difference_of_a_small_offset_is_taken_against_its_floor():
    points = grid()
    points[(27.0, 1.8)] = point(27.0, 1.8, offset_v=0.0)
    table = read_table(table_text("test table", "tt", points))
    worst, row = table_difference(point(27.0, 1.8, offset_v=2e-5), table, 27.0, 1.8)
    assert row == "EA_OFFSET_V"
    assert worst == pytest.approx(20.0, rel=1e-4)


def test_difference_catches_one_code_ratio():
    table = read_table(table_text("test table", "tt", grid()))
    own = point(27.0, 1.8)
    own["ratios"][3] *= 1.02
    assert table_difference(own, table, 27.0, 1.8) == (pytest.approx(2.0, rel=1e-4), "RATIO + 3")


def test_the_model_reads_its_table_as_the_bench_does(tmp_path):
    params = tmp_path / "table.svh"
    params.write_text(table_text("test table", "tt", grid()))
    executable = str(tmp_path / "table.vvp")
    compile_model(ROOT, str(tmp_path), str(params), os.path.join(ROOT, "tests/logic/table_tb.sv"), executable)
    names = [name for _, name in TABLE_NAMES]
    reads = [(names.index("BIAS_START_S"), 1.7, 60.0), (names.index("BIAS_START_S"), 1.98, -40.0),
             (names.index("EA_OFFSET_V"), 1.9, -10.0), (len(TABLE_NAMES) + 8, 1.62, 85.0),
             (len(TABLE_NAMES) + 8, 1.71, 27.0), (len(TABLE_NAMES) + CODES + 2, 1.8, 27.0)]
    path = tmp_path / "reads.txt"
    path.write_text("".join(f"{name} {supply} {temp}\n" for name, supply, temp in reads))
    result = subprocess.run(["vvp", "-n", executable, f"+reads={path}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("read ")]
    assert len(lines) == len(reads)
    table = read_table(params.read_text())
    rows = table_rows()
    for (name, supply, temp), line in zip(reads, lines):
        assert int(line[1]) == name
        assert float(line[4]) == pytest.approx(interpolate(table, rows[name], temp, supply), rel=1e-6)
    assert float(lines[0][4]) == pytest.approx(1.47e-7 + 33e-9 + 10e-9, rel=1e-6)


def model_inputs(tmp_path, points, temp):
    """Whether the model takes its inputs at 1.8 V and a temperature, READY, its error count and its output."""
    params = tmp_path / "table.svh"
    params.write_text(table_text("test table", "tt", points))
    executable = str(tmp_path / "table.vvp")
    compile_model(ROOT, str(tmp_path), str(params), os.path.join(ROOT, "tests/logic/table_tb.sv"), executable)
    reads = tmp_path / "reads.txt"
    reads.write_text("")
    result = subprocess.run(["vvp", "-n", executable, f"+reads={reads}", f"+temp={temp}"], capture_output=True,
                            text=True)
    line = next(line for line in result.stdout.splitlines() if line.startswith("inputs "))
    return [int(field) for field in line.split()[1:]], result.stdout + result.stderr


def test_the_model_refuses_a_temperature_outside_its_table(tmp_path):
    warm = {(t, v): point(t, v) for t in (0.0, 85.0) for v in SUPPLIES}
    (valid, ready, errors), output = model_inputs(tmp_path, warm, -20.0)
    assert (valid, ready, errors) == (0, 0, 1)
    assert "temperature -20.0 C outside -40 to 85 C or its table" in output
    assert model_inputs(tmp_path, warm, 40.0)[0] == [1, 0, 0]


def test_a_single_point_holds_over_the_input_range_and_no_further(tmp_path):
    single = {(-40.0, 1.62): point(-40.0, 1.62)}
    assert model_inputs(tmp_path, single, 85.0)[0] == [1, 0, 0]
    assert model_inputs(tmp_path, single, 90.0)[0][::2] == [0, 1]
