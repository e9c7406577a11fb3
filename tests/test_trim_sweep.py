import os
import subprocess
import sys

import pytest

from spicerun import BenchError
from trim_sweep import SUPPLIES, TARGET_V, TEMPS, TrimMiss, check_reach, coefficients, parse_points, search

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def part(offset_pct):
    """A part whose output at code c is 2.50 V x (1 + offset + 0.6% (c - 8))."""
    return lambda code: TARGET_V * (1 + offset_pct / 100 + 0.006 * (code - 8))


@pytest.mark.parametrize("code", range(16))
def test_search_finds_every_code(code):
    best, measured = search(part(-0.6 * (code - 8) + 0.1))
    assert best == code
    assert len(measured) <= 5
    assert abs(check_reach(best, measured)) < 0.003 * TARGET_V


def test_search_goes_down_for_a_high_part_and_up_for_a_low_one():
    assert search(part(1.8))[0] == 5
    assert search(part(-1.8))[0] == 11


def test_a_part_out_of_reach_reports_its_best_code_and_miss():
    best, measured = search(part(-6.0))
    assert best == 15
    with pytest.raises(TrimMiss, match="best code 15"):
        check_reach(best, measured)
    best, measured = search(part(6.0))
    assert best == 0
    with pytest.raises(TrimMiss, match="best code 0"):
        check_reach(best, measured)


def test_points_garbled_or_missing_fail():
    line = "point 8 1.800 27.0 5.000e-06 2.499100 1 0"
    assert parse_points(line, 1)[0][4] == pytest.approx(2.4991)
    with pytest.raises(BenchError, match="not 2"):
        parse_points(line, 2)
    with pytest.raises(BenchError, match="garbled"):
        parse_points("point 8 1.800 27.0 2.4991", 1)
    with pytest.raises(BenchError, match="input errors"):
        parse_points("point 8 1.800 27.0 5.000e-06 2.499100 1 1", 1)


def test_a_model_that_cannot_reach_the_target_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts/trim_sweep.py"), "--params",
                             os.path.join(ROOT, "tests/cases/model_params_low.svh"), "--work", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "best code 15" in result.stderr


def swept(ppm_per_c, mv_per_v):
    """A sweep whose output at code 8 moves linearly with temperature from 2.50 V at 27 C and with supply."""
    return {(8, supply, temp): TARGET_V * (1 + ppm_per_c * 1e-6 * (temp - 27)) + 1e-3 * mv_per_v * (supply - 1.8)
            for supply in SUPPLIES for temp in TEMPS}


def test_coefficients_of_a_known_sweep_with_either_sign():
    found = coefficients(swept(40.0, 5.0), 8)
    assert found["ppm_per_c"] == pytest.approx(40.0)
    assert found["supply_mv"] == pytest.approx(5.0 * 0.36)
    assert found["cold"] == pytest.approx(TARGET_V * (1 - 67 * 40e-6))
    found = coefficients(swept(-25.0, -2.0), 8)
    assert found["ppm_per_c"] == pytest.approx(-25.0)
    assert found["supply_mv"] == pytest.approx(-2.0 * 0.36)


def test_coefficients_of_a_missing_code_or_point_fail():
    with pytest.raises(KeyError):
        coefficients(swept(40.0, 5.0), 9)
    table = swept(40.0, 5.0)
    del table[(8, 1.8, 85.0)]
    with pytest.raises(KeyError):
        coefficients(table, 8)
