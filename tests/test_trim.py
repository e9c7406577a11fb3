import numpy as np
import pytest

from spicerun import BenchError, header_at, trim_pins
from trim import (TARGET_V, closest, computed_code, error_pct, needs_neighbour, neighbour, predicted_outputs,
                  settled_means)


def ideal_ratios():
    return [0.48 / (1 + 0.006 * (code - 8)) for code in range(16)]


@pytest.mark.parametrize("offset_pct, expected", [(0.0, 8), (1.2, 6), (-1.3, 10), (-4.6, 15), (4.9, 0)])
def test_code_from_the_centre_run_and_the_ratios(offset_pct, expected):
    centre = TARGET_V * (1 + offset_pct / 100)
    predicted = predicted_outputs(centre, ideal_ratios())
    assert predicted[8] == pytest.approx(centre)
    assert predicted[9] == pytest.approx(centre * 1.006)
    assert computed_code(predicted) == expected


def test_code_goes_down_for_a_high_part_and_up_for_a_low_one():
    high = computed_code(predicted_outputs(2.55, ideal_ratios()))
    low = computed_code(predicted_outputs(2.45, ideal_ratios()))
    assert high < 8 < low


def test_garbled_ratios_fail():
    with pytest.raises(BenchError):
        predicted_outputs(2.5, ideal_ratios()[:15])
    with pytest.raises(BenchError):
        predicted_outputs(2.5, [0.96 * r for r in ideal_ratios()[:15]] + [0.0])


def test_neighbour_only_past_half_a_step_and_towards_the_target():
    assert not needs_neighbour(2.5074)
    assert not needs_neighbour(2.4926)
    assert needs_neighbour(2.5076)
    assert needs_neighbour(2.4924)
    assert neighbour(8, 2.49) == 9
    assert neighbour(8, 2.51) == 7
    assert neighbour(15, 2.48) is None
    assert neighbour(0, 2.52) is None


def test_closest_in_both_orders():
    assert closest({8: 2.511, 9: 2.496}) == 9
    assert closest({9: 2.496, 8: 2.511}) == 9
    assert closest({3: 2.488, 4: 2.503}) == 4
    with pytest.raises(BenchError):
        closest({})


def test_error_is_the_worst_in_both_orders():
    assert error_pct([2.45, 2.52]) == pytest.approx(2.0)
    assert error_pct([2.52, 2.45]) == pytest.approx(2.0)
    assert error_pct([2.56, 2.49]) == pytest.approx(2.4)
    with pytest.raises(BenchError):
        error_pct([])


def test_header_gets_the_search_point():
    header = "* ss\n.option seed=3\n.temp -40\n.param vdd=1.62\n.param vref=1.2\n"
    text = header_at(header, 1.8, 27)
    assert ".temp 27" in text and ".param vdd=1.8" in text and ".param vref=1.2" in text
    assert ".option seed=3" in text
    with pytest.raises(BenchError):
        header_at("* garbled\n.param vref=1.2\n", 1.8, 27)


def test_trim_pins_set_each_bit():
    lines = trim_pins(10, 1.8).splitlines()
    assert lines == ["vtrim0 trim0_source 0 0", "vtrim1 trim1_source 0 1.8",
                     "vtrim2 trim2_source 0 0", "vtrim3 trim3_source 0 1.8"]


def test_settled_means_of_a_supply_stepped_run():
    time = np.arange(0, 16e-6 + 0.5e-9, 1e-9)
    vout = np.where(time < 4e-6, 1.62, 2.48)
    vout = vout + 0.01 * (time > 12e-6)
    vectors = {"time": time, "vdd": np.full_like(time, 1.62), "pd": np.where(time < 1e-6, 1.62, 0.0),
               "vout": vout, "ready": np.where(time > 5e-6, 1.62, 0.0),
               "xdut.run": np.where(time > 3.5005e-6, 1.62, 0.0),
               "xdut.bias_ok": np.where(time > 1.75e-6, 1.62, 0.0),
               "clk": np.where((time >= 0.5e-6) & ((time * 1e7) % 1.0 < 0.5), 1.62, 0.0)}
    results, checks, end = settled_means(vectors, ((9.5, 11.0), (14.5, 16.0)))
    assert [m for m, _ in results] == pytest.approx([2.48, 2.49])
    assert checks == {"run_falls": 0, "wake_clocks": 18, "count_errors": 0}
    assert end == pytest.approx(5e-6, abs=2e-9)
    vectors["ready"] = np.where(time > 10e-6, 1.62, 0.0)
    with pytest.raises(BenchError):
        settled_means(vectors, ((9.5, 11.0), (14.5, 16.0)))
