import numpy as np
import pytest

from conftest import write_raw
from loop import BASE_HZ, HARMONICS, LOAD_STEP, STOP, WINDOWS, analyse, crossover, figures, loop_gain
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


# tones an octave apart around the 1 uA crossover read it within 5% on this flat-topped shape
def test_crossover_known_answer():
    fc, pm = crossover(FREQUENCIES, integrator_with_zero(FREQUENCIES))
    assert fc == pytest.approx(300e3, rel=0.05)
    assert pm == pytest.approx(exact_margin(), abs=2.0)


def test_swapped_sign_is_not_a_stable_loop():
    fc, pm = crossover(FREQUENCIES, -integrator_with_zero(FREQUENCIES))
    assert abs(pm - exact_margin()) > 90


def test_gain_from_waveforms_and_both_loads_in_both_orders():
    time = np.linspace(0, STOP, 64001)
    fast = lambda f: integrator_with_zero(f, fc_target=600e3)
    slow = lambda f: integrator_with_zero(f, fc_target=250e3, zero=150e3)
    for first, second in ((fast, slow), (slow, fast)):
        injected = np.zeros_like(time)
        returned = np.zeros_like(time)
        for function, (start, stop) in ((first, (0, LOAD_STEP)), (second, (LOAD_STEP, STOP))):
            mask = (time >= start) & (time < stop)
            a, b = signals(function, time)
            injected[mask] = a[mask]
            returned[mask] = b[mask]
        results = analyse({"time": time, "fb": returned, "fb_ea": injected, "vout": 2.5 + returned / 0.48})
        expected_first = 600e3 if first is fast else 250e3
        assert results["1ua"][0] == pytest.approx(expected_first, rel=0.05)
        fast_margin = exact_margin(fc=600e3)
        slow_margin = exact_margin(fc=250e3, zero=150e3)
        expected = (fast_margin, slow_margin) if first is fast else (slow_margin, fast_margin)
        assert results["1ua"][1] == pytest.approx(expected[0], abs=2.0)
        assert results["5ua"][1] == pytest.approx(expected[1], abs=2.0)


def test_gain_from_waveforms_known_answer():
    time = np.linspace(0, STOP, 64001)
    injected, returned = signals(integrator_with_zero, time)
    gains = loop_gain(time, returned, injected, FREQUENCIES, *WINDOWS["1ua"])
    assert np.allclose(gains, integrator_with_zero(FREQUENCIES), rtol=0.01)


def test_no_crossover_and_missing_input_fail(tmp_path):
    with pytest.raises(BenchError):
        crossover(FREQUENCIES, 10 * integrator_with_zero(FREQUENCIES, fc_target=5e6))
    with pytest.raises(BenchError):
        crossover(FREQUENCIES[:2], integrator_with_zero(FREQUENCIES[:2]))
    with pytest.raises(BenchError):
        analyse({"time": np.linspace(0, 1e-6, 100), "fb": np.zeros(100), "fb_ea": np.zeros(100)})
    with pytest.raises(BenchError):
        read_raw(str(tmp_path / "loop.raw"))
    time = np.linspace(0, 15e-6, 1000)
    with pytest.raises(BenchError):
        analyse({"time": time, "fb": np.sin(time), "fb_ea": np.cos(time), "vout": np.full_like(time, 2.5)})


def test_figures_take_the_worse_margin_in_both_orders():
    for low, high in (((300e3, 52.0), (700e3, 61.0)), ((300e3, 61.0), (700e3, 52.0))):
        values = figures({"1ua": low, "5ua": high})
        assert values["pm_deg"] == 52.0
        assert values["fc_khz"] == pytest.approx(300.0)
        assert values["oscillating"] == 0


def test_a_window_that_oscillates_reads_no_margin():
    time = np.linspace(0, STOP, 64001)
    injected, returned = signals(integrator_with_zero, time)
    vout = 2.5 + returned / 0.48
    swinging = vout + 0.3 * np.sin(2 * np.pi * 170e3 * time) * (time > LOAD_STEP)
    results = analyse({"time": time, "fb": returned, "fb_ea": injected, "vout": swinging})
    assert results["1ua"][0] == pytest.approx(300e3, rel=0.05)
    assert results["5ua"][1] == 0.0 and np.isnan(results["5ua"][0])
    values = figures(results)
    assert values["pm_deg"] == 0.0 and values["oscillating"] == 1
    assert "fc_5ua_khz" not in values and values["fc_khz"] == pytest.approx(300.0, rel=0.05)
    # ripple and the tones themselves are not an oscillation
    rippled = vout + 5e-3 * np.sin(2 * np.pi * 10e6 * time)
    assert figures(analyse({"time": time, "fb": returned, "fb_ea": injected, "vout": rippled}))["oscillating"] == 0


def clock(time):
    return np.where((time >= 0.5e-6) & (((time - 0.5e-6) / 100e-9) % 1.0 < 0.5), 1.8, 0.0)


def test_drift_is_read_past_the_tones_and_run_falls_counted():
    from loop import settled
    time = np.linspace(0, STOP, 64001)
    tones = sum(3e-3 * np.sin(2 * np.pi * f * time + 0.3) for f in FREQUENCIES)
    for slope in (100.0, -100.0):
        vout = 2.5 + tones + slope * np.maximum(time - WINDOWS["1ua"][0], 0)
        vout[time < 3e-6] = 1.8
        run = np.where((time > 3.5e-6) & ((time < 5e-6) | (time > 6e-6)), 1.8, 0.0)
        vectors = {"time": time, "vdd": np.full_like(time, 1.8), "pd": np.where(time < 1e-6, 1.8, 0.0),
                   "vout": vout, "ready": np.where(time > 4e-6, 1.8, 0.0), "xdut.run": run,
                   "xdut.bias_ok": np.where(time > 1.75e-6, 1.8, 0.0), "clk": clock(time)}
        values = settled(vectors)
        # a ramp of 0.1 mV/us over 5 us windows: the halves' means differ by 0.25 mV
        assert values["drift_mv"] == pytest.approx(0.25, abs=0.01)
        assert values["run_falls"] == 1
        assert values["wake_clocks"] == 18 and values["count_errors"] == 0
        assert values["wake_end_us"] == pytest.approx(4.0, abs=0.01)


def test_settled_without_a_wake_still_reads_drift_and_falls():
    from loop import settled
    time = np.linspace(0, STOP, 64001)
    vectors = {"time": time, "vdd": np.full_like(time, 1.8), "pd": np.where(time < 1e-6, 1.8, 0.0),
               "vout": 2.5 + 0.3 * np.sin(2 * np.pi * 170e3 * time), "ready": np.zeros_like(time),
               "xdut.run": np.where(time > 5.3e-6, 1.8, 0.0), "xdut.bias_ok": np.where(time > 1.75e-6, 1.8, 0.0),
               "clk": clock(time)}
    values = settled(vectors)
    assert "wake_end_us" not in values and values["run_falls"] == 0 and values["drift_mv"] > 0
    # RUN 18 clocks late
    assert values["wake_clocks"] == 36 and values["count_errors"] == 1


def test_lowest_tone_past_minus_180_degrees_keeps_its_branch():
    # three poles at low frequency and a zero: the lowest tone lags by 268 degrees, which reads as +92
    degrees = np.array([92.1, -97.4, -111.2, -111.7, -116.1, -126.3])
    magnitude = np.array([33.761, 3.57, 1.965, 1.284, 0.718, 0.385])
    fc, pm = crossover(FREQUENCIES, magnitude * np.exp(1j * np.radians(degrees)))
    assert FREQUENCIES[3] < fc < FREQUENCIES[4]
    # crossover between the fourth and fifth tones, so the margin lies between theirs
    assert 180 - 116.1 <= pm <= 180 - 111.7


def test_a_run_stopped_past_the_runaway_level_reads_no_margin_and_a_short_one_fails(tmp_path, monkeypatch, capsys):
    from loop import RUNAWAY_V, main
    time = np.linspace(0, 6e-6, 12001)
    vout = np.where(time < 3e-6, 1.8, 2.5 + 0.3 * (time - 3e-6) / 3e-6)
    vectors = {"time": time, "vdd": np.full_like(time, 1.8), "pd": np.where(time < 1e-6, 1.8, 0.0), "vout": vout,
               "ready": np.zeros_like(time), "xdut.run": np.where(time > 3.5e-6, 1.8, 0.0),
               "xdut.bias_ok": np.where(time > 1.75e-6, 1.8, 0.0), "clk": clock(time)}
    assert vout[-1] > RUNAWAY_V
    write_raw(str(tmp_path / "loop.raw"), vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == 0 and float(printed["oscillating"]) == 2
    assert float(printed["runaway_us"]) == pytest.approx(6.0) and float(printed["count_errors"]) == 0
    vectors["vout"] = np.minimum(vout, 2.6)
    write_raw(str(tmp_path / "loop.raw"), vectors)
    with pytest.raises(BenchError):
        main()
