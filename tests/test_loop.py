import numpy as np
import pytest

from conftest import write_raw
from loop import BASE_HZ, HARMONICS, analyse, crossover, figures, loop_gain
from spicerun import BenchError, read_raw

FREQUENCIES = np.array([BASE_HZ * h for h in HARMONICS])


def integrator_with_zero(frequency, fc_target=300e3, zero=75e3, pole=2e6):
    s = 2j * np.pi * frequency
    shape = lambda s: (1 + s / (2 * np.pi * zero)) / (s * (1 + s / (2 * np.pi * pole)))
    return shape(s) / abs(shape(2j * np.pi * fc_target))


def exact_margin(fc=300e3, zero=75e3, pole=2e6):
    return 180 - 90 + np.degrees(np.arctan(fc / zero)) - np.degrees(np.arctan(fc / pole))


def signals(gain_function, time):
    injected = np.zeros_like(time)
    returned = np.zeros_like(time)
    for f in FREQUENCIES:
        injected += 2e-3 * np.sin(2 * np.pi * f * time)
        t = gain_function(f)
        returned += -2e-3 * abs(t) * np.sin(2 * np.pi * f * time + np.angle(t))
    return injected, returned


def test_crossover_known_answer():
    fc, pm = crossover(FREQUENCIES, integrator_with_zero(FREQUENCIES))
    assert fc == pytest.approx(300e3, rel=0.03)
    assert pm == pytest.approx(exact_margin(), abs=2.0)


def test_swapped_sign_is_not_a_stable_loop():
    fc, pm = crossover(FREQUENCIES, -integrator_with_zero(FREQUENCIES))
    assert abs(pm - exact_margin()) > 90


def test_gain_from_waveforms_and_both_loads_in_both_orders():
    time = np.linspace(0, 34e-6, 68001)
    fast = lambda f: integrator_with_zero(f, fc_target=600e3)
    slow = lambda f: integrator_with_zero(f, fc_target=250e3, zero=150e3)
    for first, second in ((fast, slow), (slow, fast)):
        injected = np.zeros_like(time)
        returned = np.zeros_like(time)
        for function, (start, stop) in ((first, (0, 22e-6)), (second, (22e-6, 34e-6))):
            mask = (time >= start) & (time < stop)
            a, b = signals(function, time)
            injected[mask] = a[mask]
            returned[mask] = b[mask]
        results = analyse({"time": time, "fb": returned, "fb_ea": injected})
        expected_first = 600e3 if first is fast else 250e3
        assert results["1ua"][0] == pytest.approx(expected_first, rel=0.05)
        fast_margin = exact_margin(fc=600e3)
        slow_margin = exact_margin(fc=250e3, zero=150e3)
        expected = (fast_margin, slow_margin) if first is fast else (slow_margin, fast_margin)
        assert results["1ua"][1] == pytest.approx(expected[0], abs=2.0)
        assert results["5ua"][1] == pytest.approx(expected[1], abs=2.0)


def test_gain_from_waveforms_known_answer():
    time = np.linspace(0, 34e-6, 68001)
    injected, returned = signals(integrator_with_zero, time)
    gains = loop_gain(time, returned, injected, FREQUENCIES, 10e-6, 20e-6)
    assert np.allclose(gains, integrator_with_zero(FREQUENCIES), rtol=0.01)


def test_no_crossover_and_missing_input_fail(tmp_path):
    with pytest.raises(BenchError):
        crossover(FREQUENCIES, 10 * integrator_with_zero(FREQUENCIES, fc_target=5e6))
    with pytest.raises(BenchError):
        analyse({"time": np.linspace(0, 1e-6, 100), "fb": np.zeros(100)})
    with pytest.raises(BenchError):
        read_raw(str(tmp_path / "loop.raw"))
    time = np.linspace(0, 15e-6, 1000)
    with pytest.raises(BenchError):
        analyse({"time": time, "fb": np.sin(time), "fb_ea": np.cos(time)})


def test_figures_take_the_worse_margin_in_both_orders():
    for low, high in (((300e3, 52.0), (700e3, 61.0)), ((300e3, 61.0), (700e3, 52.0))):
        values = figures({"1ua": low, "5ua": high})
        assert values["pm_deg"] == 52.0
        assert values["fc_khz"] == pytest.approx(300.0)
