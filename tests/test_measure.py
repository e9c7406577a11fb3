import numpy as np
import pytest

from conftest import write_raw
from measure import (LOAD_STEP, WINDOW, core_rout, count_errors, crossings, ipd, iq, load, main, mean, peak_to_peak,
                     reference_at_run, regulate, ripple, run_falls, wake, wake_clocks, wake_figures, window)
from spicerun import BenchError, read_raw

STEP = 1e-9
TIME = np.arange(0, 16e-6 + STEP / 2, STEP)
VDD = 1.8
RATIO = 0.48


def macro_vectors(vout, ready_at=4e-6, run_edges=((3.5e-6, None),), pd_release=1e-6):
    """Vectors of a macro run: PD released at pd_release, RUN high over each (rise, fall)."""
    vdd = np.full_like(TIME, VDD)
    pd = np.where(TIME < pd_release, VDD, 0.0)
    run = np.zeros_like(TIME)
    for rise, fall in run_edges:
        run[(TIME >= rise) & ((TIME < fall) if fall else True)] = VDD
    ready = np.where(TIME >= ready_at, VDD, 0.0)
    # BIAS_OK 18 clock rises before the first RUN rise
    bias_ok = np.where(TIME > run_edges[0][0] - 1.85e-6, VDD, 0.0)
    clock = np.where((TIME >= 0.5e-6) & (((TIME - 0.5e-6) / 100e-9) % 1.0 < 0.5), VDD, 0.0)
    top = vout - 0.01
    return {"time": TIME, "vdd": vdd, "pd": pd, "xdut.run": run, "ready": ready, "vout": vout,
            "xdut.bias_ok": bias_ok, "clk": clock,
            "xdut.vreg": 0.5 * vout, "i(vsupply)": np.full_like(TIME, -30e-6),
            "i(vreference)": np.full_like(TIME, -0.5e-6), "xdut.top": top, "xdut.fb": RATIO * top,
            "xdut.refss": RATIO * top}


def settling(final=2.5, tau=0.5e-6, start=3.5e-6, peak=0.0):
    """VDD until start, then an exponential approach to final with an optional overshoot bump."""
    t = np.maximum(TIME - start, 0)
    out = final + (VDD - final) * np.exp(-t / tau)
    out += peak * (t / tau) * np.exp(1 - t / tau)
    return out


def test_mean_of_a_ramp_and_its_drift_sign():
    ramp = 2.5 + 1e3 * TIME
    assert mean(TIME, ramp, 10e-6, 12e-6) == pytest.approx(2.5 + 11e-3, abs=1e-9)
    level, drift = window(TIME, ramp, 10e-6, 12e-6)
    assert drift == pytest.approx(1e-3, rel=1e-6)
    _, falling = window(TIME, 2.5 - 1e3 * TIME, 10e-6, 12e-6)
    assert falling == pytest.approx(-1e-3, rel=1e-6)


def test_mean_weights_uneven_steps_by_time():
    time = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    signal = np.array([0.0, 0.0, 10.0, 0.0, 0.0])
    assert mean(time, signal, 0.0, 3.0) == pytest.approx(1.0 / 3.0)


def test_window_outside_the_run_fails():
    with pytest.raises(BenchError):
        mean(TIME, TIME, 10e-6, 20e-6)


def test_crossings_tell_rising_from_falling():
    square = np.where((TIME > 2e-6) & (TIME < 5e-6), 1.0, 0.0)
    assert crossings(TIME, square, 0.5, rising=True) == pytest.approx([2e-6 + STEP / 2], abs=STEP)
    assert crossings(TIME, square, 0.5, rising=False) == pytest.approx([5e-6 - STEP / 2], abs=STEP)


def test_run_falls_count_only_while_pd_is_low():
    vectors = macro_vectors(settling(), run_edges=((3e-6, 5e-6), (6e-6, 8e-6), (9e-6, None)))
    assert run_falls(TIME, vectors["xdut.run"], vectors["pd"], vectors["vdd"]) == 2
    pd = np.where((TIME < 1e-6) | (TIME > 7e-6), VDD, 0.0)
    assert run_falls(TIME, vectors["xdut.run"], pd, vectors["vdd"]) == 1


def test_wake_end_is_the_later_of_output_and_ready_in_both_orders():
    vout = settling(tau=0.5e-6)
    # the output enters 2% of 2.5 V at 3.5 us + tau ln(0.7 / 0.05)
    enters = 3.5e-6 + 0.5e-6 * np.log(0.7 / 0.05)
    ready = lambda at: np.where(TIME >= at, VDD, 0.0)
    assert wake(TIME, vout, ready(3e-6), VDD, 1e-6, 2.5) == pytest.approx(enters, abs=2 * STEP)
    assert wake(TIME, vout, ready(7e-6), VDD, 1e-6, 2.5) == pytest.approx(7e-6, abs=2 * STEP)


def test_wake_that_never_ends_fails():
    vout = settling(final=2.5)
    with pytest.raises(BenchError):
        wake(TIME, vout, np.zeros_like(TIME), VDD, 1e-6, 2.5)
    with pytest.raises(BenchError):
        wake(TIME, vout + 1.0 * (TIME > 15e-6), np.full_like(TIME, VDD), VDD, 1e-6, 2.5)


def test_wake_figures_time_from_pd_release_and_catch_the_peak():
    vout = settling(tau=0.3e-6, peak=0.2)
    figures = wake_figures(macro_vectors(vout, ready_at=4e-6))
    assert figures["vout_peak_v"] == pytest.approx(vout[TIME >= 1e-6].max())
    assert figures["wake_us"] == pytest.approx(figures["wake_end_us"] - 1.0, abs=1e-3)
    assert 2.0 < figures["wake_us"] < 6.0
    assert figures["vreg_min_v"] == pytest.approx(0.5 * vout[TIME >= 1e-6].min())
    assert figures["run_falls"] == 0


def test_reference_at_run_reads_the_tap_level_less_refss_both_ways():
    vectors = macro_vectors(settling(), run_edges=((3.5e-6, None),))
    # REFSS 20 mV under the tap's level until just after RUN and 20 mV over it later
    vectors["xdut.refss"] = vectors["xdut.fb"] - 0.02 * np.where(TIME < 3.6e-6, 1.0, -1.0)
    figures = wake_figures(vectors)
    assert figures["run_us"] == pytest.approx(2.5, abs=2e-3)
    assert figures["refss_short_mv"] == pytest.approx(20.0, abs=0.5)
    vectors["xdut.refss"] = vectors["xdut.fb"] + 0.02 * np.where(TIME < 3.6e-6, 1.0, -1.0)
    assert wake_figures(vectors)["refss_short_mv"] == pytest.approx(-20.0, abs=0.5)


def test_reference_at_run_scales_the_tap_with_top():
    # FB settled at half of TOP, REFSS at 0.7 V while TOP is 1.6 V at RUN: 100 mV short
    top = np.where(TIME < 3e-6, 1.6, 2.5)
    fb = 0.5 * top
    refss = np.where(TIME < 3e-6, 0.7, 1.25)
    run = np.where(TIME >= 2.9e-6, VDD, 0.0)
    at, short = reference_at_run(TIME, np.full_like(TIME, VDD), run, 1e-6, top, fb, refss)
    assert at == pytest.approx(2.9e-6, abs=2 * STEP)
    assert short == pytest.approx(0.1, abs=1e-6)


def test_reference_at_run_without_run_or_nodes_fails():
    vectors = macro_vectors(settling())
    with pytest.raises(BenchError):
        reference_at_run(TIME, vectors["vdd"], np.zeros_like(TIME), 1e-6, vectors["xdut.top"],
                         vectors["xdut.fb"], vectors["xdut.refss"])
    del vectors["xdut.refss"]
    with pytest.raises(BenchError):
        wake_figures(vectors)


def test_regulate_reads_the_window_and_its_error_both_ways():
    high = regulate(macro_vectors(settling(final=2.55)))
    low = regulate(macro_vectors(settling(final=2.45)))
    assert high["vout_v"] == pytest.approx(2.55, abs=1e-6)
    assert high["vout_err_pct"] == pytest.approx(2.0, abs=1e-3)
    assert low["vout_err_pct"] == pytest.approx(2.0, abs=1e-3)
    assert high["drift_mv"] < 1e-3
    assert high["ready_v"] == pytest.approx(1.8)


def test_ripple_is_peak_to_peak_in_the_window():
    vout = settling() + 5e-3 * np.sin(2 * np.pi * 10e6 * TIME)
    figures = ripple(macro_vectors(vout))
    assert figures["vout_pp_mv"] == pytest.approx(10.0, rel=0.01)


def test_iq_sign_and_scale():
    figures = iq(macro_vectors(settling()))
    assert figures["iin_ua"] == pytest.approx(30.0)
    assert figures["iref_ua"] == pytest.approx(0.5)


def test_load_step_figures():
    vout = settling(final=2.5)
    t = np.maximum(TIME - LOAD_STEP, 0)
    # a 60 mV dip that recovers through a 12 mV overshoot, then within 10 mV from 2 us after the step
    dip = -60e-3 * np.sin(np.pi * t / 1e-6) * (t < 1e-6)
    bump = 12e-3 * np.sin(np.pi * (t - 1e-6) / 1e-6) * ((t >= 1e-6) & (t < 2e-6))
    figures = load(macro_vectors(vout + dip + bump))
    assert figures["undershoot_mv"] == pytest.approx(60.0, abs=0.1)
    assert figures["overshoot_mv"] == pytest.approx(12.0, abs=0.1)
    # the bump leaves the 10 mV band at 1 us + asin(10/12) / pi us and comes back symmetric
    back = 1e-6 + (1 - np.arcsin(10 / 12) / np.pi) * 1e-6
    assert figures["settle_us"] == pytest.approx(back * 1e6, abs=0.01)


def test_load_step_before_the_wake_ends_fails():
    with pytest.raises(BenchError):
        load(macro_vectors(settling(), ready_at=11e-6))


def test_ipd_adds_both_supplies_and_needs_pd_high():
    vectors = macro_vectors(settling(), pd_release=20e-6)
    vectors["i(vsupply)"] = np.full_like(TIME, -40e-9)
    vectors["i(vreference)"] = np.full_like(TIME, -2e-9)
    figures = ipd(vectors)
    assert figures["ipd_na"] == pytest.approx(42.0)
    with pytest.raises(BenchError):
        ipd(macro_vectors(settling()))


def test_missing_or_garbled_vectors_fail():
    vectors = macro_vectors(settling())
    del vectors["xdut.run"]
    with pytest.raises(BenchError):
        regulate(vectors)
    vectors = macro_vectors(settling())
    vectors["vout"][100] = np.nan
    with pytest.raises(BenchError):
        regulate(vectors)


def test_main_reads_the_raw_file_and_fails_without_it(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError):
        main(["measure.py", "regulate"])
    write_raw(tmp_path / "regulate.raw", macro_vectors(settling(final=2.49)))
    assert read_raw(str(tmp_path / "regulate.raw"))["vout"][-1] == pytest.approx(2.49)
    main(["measure.py", "regulate"])
    out = capsys.readouterr().out
    assert "vout_err_pct = 0.4" in out and "run_falls = 0" in out
    with pytest.raises(BenchError):
        main(["measure.py", "nonsense"])
    (tmp_path / "regulate.raw").write_bytes(b"Title: x\nNo. Variables: 2\nBinary:\n")
    with pytest.raises(BenchError):
        main(["measure.py", "regulate"])


def test_run_fall_from_pd_entry_inside_one_step_is_not_counted():
    time = np.array([0.0, 1e-6, 17.999e-6, 18.0013e-6, 18.0033e-6, 19e-6])
    vdd = np.full_like(time, 1.98)
    pd = np.array([1.98, 0.0, 0.008, 1.59, 1.98, 1.98])
    run = np.array([0.0, 0.0, 1.98, 1.978, 0.0, 0.0])
    assert run_falls(time, run, pd, vdd) == 0
    # the same fall with PD still low is counted
    assert run_falls(time, run, np.where(time < 0.5e-6, 1.98, 0.0), vdd) == 1


def test_all_zero_start_of_a_supply_ramp_is_not_a_fall():
    time = np.linspace(0, 2e-6, 2001)
    vdd = np.minimum(time / 2e-6, 1.0) * 1.98
    run = 0.1 * vdd
    run[1] = 1e-30
    assert run_falls(time, run, vdd.copy(), vdd) == 0


def pump_vectors(rout=7.8e3, light=5e-6, heavy=15e-6, stop=20e-6):
    """A pump held at VREG = 1.27 V whose load steps at 10 us, with 20 MHz ripple on VOUT and VREG."""
    time = np.arange(0, stop + STEP / 2, STEP)
    load = np.where(time < 10e-6, light, heavy)
    ripple = np.sin(2 * np.pi * 20e6 * time)
    return {"time": time, "vout": 2.54 - rout * load + 2e-3 * ripple, "vreg": 1.27 + 1e-3 * ripple,
            "i(@iload[current])": load}


def test_core_rout_known_answer_and_sign():
    figures = core_rout(pump_vectors())
    assert figures["rout_kohm"] == pytest.approx(7.8, abs=0.01)
    assert figures["drift_mv"] < 0.05
    assert figures["vout1_v"] == pytest.approx(2.501, abs=1e-4)
    assert figures["vout2_v"] == pytest.approx(2.423, abs=1e-4)
    assert figures["iload2_ua"] == pytest.approx(15.0)
    assert core_rout(pump_vectors(rout=-3.9e3))["rout_kohm"] == pytest.approx(-3.9, abs=0.01)
    with pytest.raises(BenchError):
        core_rout(pump_vectors(light=15e-6, heavy=5e-6))


def test_core_rout_drift_is_the_larger_of_both_windows():
    vectors = pump_vectors()
    time = vectors["time"]
    vectors["vout"] = vectors["vout"] - np.where(time > 10e-6, 1e3 * (time - 10e-6), 0.0)
    figures = core_rout(vectors)
    assert figures["drift_mv"] == pytest.approx(2.0, rel=1e-3)

    vectors = pump_vectors()
    time = vectors["time"]
    vectors["vout"] = vectors["vout"] - 1e3 * np.minimum(time, 10e-6)
    figures = core_rout(vectors)
    assert figures["drift_mv"] == pytest.approx(2.0, rel=2e-2)


def test_core_rout_missing_short_or_garbled_input_fails(tmp_path, monkeypatch):
    for name in ("vout", "vreg", "i(@iload[current])"):
        vectors = pump_vectors()
        del vectors[name]
        with pytest.raises(BenchError):
            core_rout(vectors)
    with pytest.raises(BenchError):
        core_rout(pump_vectors(stop=18e-6))
    vectors = pump_vectors()
    vectors["vout"][5000] = np.inf
    with pytest.raises(BenchError):
        core_rout(vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_raw(tmp_path / "core_rout.raw", pump_vectors())
    main(["measure.py", "core_rout"])
    (tmp_path / "core_rout.raw").write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n")
    with pytest.raises(BenchError):
        main(["measure.py", "core_rout"])


def clock_wave(start=0.5e-6, period=100e-9):
    return np.where((TIME >= start) & (((TIME - start) / period) % 1.0 < 0.5), VDD, 0.0)


@pytest.mark.parametrize("run_at, expected", [(2.9005e-6, 18), (3.0005e-6, 19), (4.7005e-6, 36), (2.0005e-6, 9)])
def test_wake_clocks_from_bias_ok_to_run(run_at, expected):
    bias_ok = np.where(TIME > 1.149e-6, VDD, 0.0)
    run = np.where(TIME > run_at, VDD, 0.0)
    clocks = wake_clocks(TIME, bias_ok, clock_wave(), run, np.full_like(TIME, VDD), 1e-6)
    assert clocks == expected
    assert count_errors(clocks) == (0 if expected in (18, 19) else 1)


def test_wake_clocks_at_twice_the_clock_is_an_error():
    bias_ok = np.where(TIME > 1.149e-6, VDD, 0.0)
    run = np.where(TIME > 2.9005e-6, VDD, 0.0)
    clocks = wake_clocks(TIME, bias_ok, clock_wave(period=50e-9), run, np.full_like(TIME, VDD), 1e-6)
    assert clocks == 36
    assert count_errors(clocks) == 1


def test_wake_clocks_skip_a_bias_ok_pulse_before_release_and_fail_without_edges():
    bias_ok = np.where((TIME > 0.2e-6) & (TIME < 0.4e-6) | (TIME > 1.149e-6), VDD, 0.0)
    run = np.where(TIME > 2.9005e-6, VDD, 0.0)
    vdd = np.full_like(TIME, VDD)
    assert wake_clocks(TIME, bias_ok, clock_wave(), run, vdd, 1e-6) == 18
    with pytest.raises(BenchError):
        wake_clocks(TIME, np.zeros_like(TIME), clock_wave(), run, vdd, 1e-6)
    with pytest.raises(BenchError):
        wake_clocks(TIME, bias_ok, clock_wave(), np.zeros_like(TIME), vdd, 1e-6)
