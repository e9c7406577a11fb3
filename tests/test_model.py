import numpy as np
import pytest

from model import (CORE_WINDOW_S, figures, gm_exponent, hold_response, model_wake, output_resistance, pump_current,
                   read_samples, ripple_law, settling_area, settling_time, transistor_stop_us, wake_error_pct,
                   zero_frequency)
from spicerun import BenchError


def test_figures_are_read_and_a_missing_one_fails():
    text = "ratio_0 = 0.5042\nNote: gmin stepping\nstring_ohm = 2.4999E+06\n"
    assert figures(text, ["ratio_0", "string_ohm"]) == {"ratio_0": 0.5042, "string_ohm": 2.4999e6}
    with pytest.raises(BenchError, match="ratio_1"):
        figures(text, ["ratio_0", "ratio_1"])


def test_a_garbled_figure_fails():
    with pytest.raises(BenchError, match="pg_rise_v"):
        figures("pg_rise_v = \npg_fall_v = 2.2961\n", ["pg_rise_v", "pg_fall_v"])
    with pytest.raises(BenchError, match="not finite"):
        figures("offset_v = nan\n", ["offset_v"])


def test_output_resistance_from_two_loads():
    assert output_resistance(2.35, 2.27, 5e-6, 15e-6) == pytest.approx(8000.0)
    with pytest.raises(BenchError):
        output_resistance(2.27, 2.35, 5e-6, 15e-6)
    with pytest.raises(BenchError):
        output_resistance(2.35, 2.27, 15e-6, 5e-6)


def test_pump_current_counts_the_charge_of_a_settling_output():
    # VOUT rising by 15 mV across the window into 40 pF: 0.4 uA above the load, and 15 mV off the ripple
    current, ripple = pump_current(2.300, 2.3075, 0.020, 5e-6, 40e-12)
    assert current == pytest.approx(5e-6 + 40e-12 * 0.0075 / (0.5 * CORE_WINDOW_S))
    assert current == pytest.approx(5.4e-6)
    assert ripple == pytest.approx(0.005)
    falling, _ = pump_current(2.3075, 2.300, 0.020, 5e-6, 40e-12)
    assert falling == pytest.approx(4.6e-6)


def test_zero_where_the_integrator_meets_the_mid_band_gain():
    assert zero_frequency(45.0, 10e3, 4.5) == pytest.approx(100e3)
    with pytest.raises(BenchError):
        zero_frequency(4.0, 10e3, 4.5)


def test_ripple_law_recovers_share_and_term():
    cout, clock = 40e-12, 10e6
    loads = (5e-6, 15e-6)
    ripples = [0.4 * load / (2 * clock * cout) + 0.7e-3 for load in loads]
    share, fixed = ripple_law(ripples, loads, clock, cout)
    assert share == pytest.approx(0.4)
    assert fixed == pytest.approx(0.7e-3)
    with pytest.raises(BenchError):
        ripple_law(ripples[::-1], loads, clock, cout)


def test_gm_exponent_between_weak_and_strong_inversion():
    assert gm_exponent(1e-4, 2e-4, 10e-6, 20e-6) == pytest.approx(1.0)
    assert gm_exponent(1e-4, 1e-4 * 2 ** 0.5, 10e-6, 20e-6) == pytest.approx(0.5)
    with pytest.raises(BenchError):
        gm_exponent(0.0, 2e-4, 10e-6, 20e-6)


def test_wake_error_both_ways():
    assert wake_error_pct(5.0, 4.0) == pytest.approx(25.0)
    assert wake_error_pct(4.0, 5.0) == pytest.approx(20.0)
    with pytest.raises(BenchError):
        wake_error_pct(4.0, 0.0)


def test_transistor_run_covers_the_longest_wake_that_meets_the_row():
    assert transistor_stop_us(4.0) == pytest.approx(1.0 + 5.0 + 1.0)
    assert transistor_stop_us(6.0) == pytest.approx(9.0)


def model_samples(ready_at, settle_at, final=2.5):
    lines = []
    for t in np.arange(10e-9, 13.505e-6, 10e-9):
        pd = 1.8 if t < 1e-6 else 0.0
        vout = 1.8 if t < 3e-6 else (final if t >= settle_at else 2.3)
        ready = 1.8 if t >= ready_at else 0.0
        lines.append(f"sample {t:.4e} {vout:.6f} {ready:.3f} 1.8000 {pd:.4f}")
    return "\n".join(lines)


def test_model_wake_is_the_later_of_ready_and_the_band():
    wake, final = model_wake(read_samples(model_samples(ready_at=4e-6, settle_at=5e-6)))
    assert final == pytest.approx(2.5)
    assert wake == pytest.approx(4.0, abs=0.02)
    wake, _ = model_wake(read_samples(model_samples(ready_at=6e-6, settle_at=5e-6)))
    assert wake == pytest.approx(5.0, abs=0.02)


def test_model_samples_garbled_or_missing_fail():
    with pytest.raises(BenchError, match="no samples"):
        read_samples("ERROR: boost_model: supply 2.100 V outside 1.62 to 1.98 V\n")
    with pytest.raises(BenchError, match="garbled"):
        read_samples("sample 1e-8 2.5 1.8\n" * 20)
    with pytest.raises(BenchError, match="not a number"):
        read_samples("sample 1e-8 nan 0.0 1.8 1.8\n" * 20)


def hold_run(delay, slew, tau, target, supply=1.8, release=0.2e-6, stop=8.2e-6):
    """VREG slewing from the supply after the delay until it is within slew * tau of the target, then
    settling with tau."""
    time = np.arange(0.0, stop + 1e-9, 2e-9)
    span = supply - target
    corner = min(slew * tau, span)
    slewing = (span - corner) / slew
    elapsed = np.clip(time - release - delay, 0.0, None)
    residual = np.where(elapsed < slewing, span - slew * elapsed, corner * np.exp(-(elapsed - slewing) / tau))
    pd = np.where(time < release, supply, 0.0)
    return time, target + residual, pd


def test_settling_law_between_slew_and_time_constant():
    assert settling_time(0.8, 0.1, 1e6, 1e-9) == pytest.approx(0.7e-6)
    assert settling_time(0.8, 0.1, 1e9, 0.2e-6) == pytest.approx(0.2e-6 * np.log(8.0))
    assert settling_time(0.8, 0.1, 1e6, 0.4e-6) == pytest.approx(0.4e-6 + 0.4e-6 * np.log(4.0))
    assert settling_area(0.8, 1e9, 0.2e-6) == pytest.approx(0.16e-6)
    assert settling_area(0.8, 1e6, 0.4e-6) == pytest.approx((0.64 - 0.16) / 2e6 + 0.16e-6)


def test_hold_response_recovers_delay_slew_time_constant_and_target():
    time, vreg, pd = hold_run(delay=0.6e-6, slew=2e6, tau=0.3e-6, target=0.9)
    found = hold_response(time, vreg, pd, 1.8)
    assert found["hold_delay_s"] == pytest.approx(0.6e-6, rel=0.02)
    assert found["hold_slew_v_per_s"] == pytest.approx(2e6, rel=0.02)
    assert found["hold_tau_s"] == pytest.approx(0.3e-6, rel=0.02)
    assert found["hold_vreg_ratio"] == pytest.approx(0.5, abs=1e-3)


def test_hold_response_time_constant_where_the_slew_never_limits():
    time, vreg, pd = hold_run(delay=1.2e-6, slew=1e9, tau=0.8e-6, target=0.75, supply=1.62)
    found = hold_response(time, vreg, pd, 1.62)
    assert found["hold_delay_s"] == pytest.approx(1.2e-6, rel=0.02)
    assert found["hold_tau_s"] == pytest.approx(0.8e-6, rel=0.02)
    assert found["hold_vreg_ratio"] == pytest.approx(0.75 / 1.62, abs=1e-3)


def test_hold_slew_is_the_faster_fall_in_either_order():
    time = np.arange(0.0, 8.2e-6, 2e-9)
    pd = np.where(time < 0.2e-6, 1.8, 0.0)
    for first, second in ((1e6, 3e6), (3e6, 1e6)):
        knee = 1.0e-6 + 0.45 / first
        vreg = np.where(time < 1.0e-6, 1.8,
                        np.where(time < knee, 1.8 - first * (time - 1.0e-6), 1.35 - second * (time - knee)))
        vreg = np.maximum(vreg, 0.9)
        assert hold_response(time, vreg, pd, 1.8)["hold_slew_v_per_s"] == pytest.approx(3e6, rel=0.02)


def test_hold_response_without_a_fall_or_a_release_fails():
    time, vreg, pd = hold_run(delay=0.6e-6, slew=2e6, tau=0.3e-6, target=0.9)
    with pytest.raises(BenchError, match="within a tenth"):
        hold_response(time, np.full_like(time, 1.8), pd, 1.8)
    with pytest.raises(BenchError, match="never released"):
        hold_response(time, vreg, np.full_like(time, 1.8), 1.8)
    with pytest.raises(BenchError, match="not a number"):
        hold_response(time, np.where(time > 3e-6, np.nan, vreg), pd, 1.8)
    with pytest.raises(BenchError, match="ends"):
        hold_response(time[time < 1.5e-6], vreg[time < 1.5e-6], pd[time < 1.5e-6], 1.8)
