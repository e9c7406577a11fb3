import numpy as np
import pytest

from logic_rail import PG_EVENTS, edges_between, pg_points, ready_delays, wake_figures, worst_per_phase
from spicerun import BenchError

PHASES = [("first", 0.0, 1.0), ("second", 1.0, 2.0)]


def stress_case():
    time = np.array([0.0, 0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6])
    vectors = {
        "xctrl.a": np.array([0.0, 1.7, 0.0, 0.0, 0.0]),
        "xctrl.c": np.array([0.0, 0.0, 0.0, 0.0, 1.2]),
        "xrail.b": np.array([0.0, 0.0, 0.0, 1.9, 0.0]),
        "vl": np.array([1.4, 1.4, 1.4, 1.4, -0.3]),
    }
    devices = [("xctrl.x1.x0", "n", ["xctrl.a", "vl", "0", "0"]),
               ("xctrl.x2.x0", "n", ["xctrl.c", "vl", "0", "0"]),
               ("xrail.xm1", "n", ["xrail.b", "0", "0", "0"])]
    return time, vectors, devices


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_phase_names_the_device_of_each_group(order):
    time, vectors, devices = stress_case()
    worst = worst_per_phase(devices[::order], vectors, time, PHASES)
    assert worst[("first", "ctrl")][0] == pytest.approx(1.7)
    assert worst[("first", "ctrl")][1:3] == ("xctrl.x1.x0", "d-s")
    assert worst[("second", "ctrl")][0] == pytest.approx(1.5)
    assert worst[("second", "ctrl")][1:3] == ("xctrl.x2.x0", "d-g")
    assert worst[("second", "rail")][0] == pytest.approx(1.9)
    assert worst[("second", "rail")][3] == pytest.approx(1.5e-6)


def test_worst_per_phase_fails_on_an_unsaved_node():
    time, vectors, devices = stress_case()
    del vectors["xrail.b"]
    with pytest.raises(BenchError):
        worst_per_phase(devices, vectors, time, PHASES)


def test_pg_points_step_through_the_events():
    fields = pg_points(1.8).split()
    assert len(fields) == 2 + 4 * len(PG_EVENTS)
    levels = [float(value) for value in fields[1::2]]
    assert levels == [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8]


def wake_case():
    step = 5e-9
    time = np.arange(0.0, 3e-6, step)
    vl = np.where(time < 0.6e-6, 1.2, 1.4)
    clock = np.where((time % 100e-9) < 50e-9, vl, 0.0)
    pump = np.where((time > 2.05e-6) & ((time % 100e-9) < 50e-9), vl, 0.0)
    vectors = {"vl": vl, "vdd": np.full_like(time, 1.8), "clk_l": clock, "ck_run": pump,
               "bias_ok": np.where(time > 0.3e-6, 1.8, 0.0), "ok_l": np.where(time > 0.55e-6, vl, 0.0),
               "xctrl.reset_sync_1": np.where(time > 0.72e-6, vl, 0.0),
               "run_l": np.where(time > 2.42e-6, vl, 0.0), "run": np.where(time > 2.43e-6, 1.8, 0.0)}
    return time, vectors


def test_wake_figures_count_from_ctrls_own_bias_ok_to_run():
    time, vectors = wake_case()
    figures = wake_figures(vectors, time, 0.0, 3.0, "wake")
    assert figures["wake_clocks"] == 19
    assert figures["wake_count_error"] == 0
    assert figures["wake_ck_run_before_run"] == 4
    assert figures["wake_vl_ok_delay_us"] == pytest.approx(0.25, abs=0.01)
    assert figures["wake_run_shift_ns"] == pytest.approx(10.0, abs=5.0)
    assert figures["wake_vl_at_first_clock_v"] == pytest.approx(1.4)
    assert figures["wake_vl_at_release_v"] == pytest.approx(1.4)


def test_wake_figures_flag_a_counter_that_stops_short():
    time, vectors = wake_case()
    vectors["run_l"] = np.where(time > 1.22e-6, vectors["vl"], 0.0)
    vectors["run"] = np.where(time > 1.23e-6, 1.8, 0.0)
    figures = wake_figures(vectors, time, 0.0, 3.0, "wake")
    assert figures["wake_clocks"] == 7
    assert figures["wake_count_error"] == 1


def test_wake_figures_report_a_missing_run():
    time, vectors = wake_case()
    vectors["run"] = np.zeros_like(time)
    assert wake_figures(vectors, time, 0.0, 3.0, "wake") == {"wake_run": 0}
    del vectors["ok_l"]
    with pytest.raises(BenchError):
        wake_figures(vectors, time, 0.0, 3.0, "wake")


def test_ready_delays_in_clock_periods_and_sense():
    time = np.arange(0.0, 10e-6, 1e-9)
    ready = np.where((time > 7.2e-6) & (time < 8.2e-6), 1.8, 0.0)
    vectors = {"ready": ready, "vdd": np.full_like(time, 1.8)}
    events = ((7.05, 1), (8.05, 0), (8.55, 1))
    assert ready_delays(vectors, time, events) == [pytest.approx(1.5, abs=0.02), pytest.approx(1.5, abs=0.02), -1.0]


def test_edges_between_counts_one_sense_inside_the_window():
    time = np.linspace(0.0, 1.0, 1001)
    signal = np.sin(2 * np.pi * 4 * time)
    assert edges_between(time, signal, True, 0.1, 0.9) == 3
    assert edges_between(time, signal, False, 0.1, 0.9) == 4
