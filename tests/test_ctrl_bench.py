import shutil

import numpy as np
import pytest

from conftest import ROOT
from ctrl import (CLOCK_DELAY, CLOCK_PERIOD, EVENTS, Edge, compare, detect_edges, header_options,
                  input_sources, parse_rtl, run_falls, run_rtl, supply_current)
from spicerun import BenchError

RTL_LOG = """state RUN 0 HOLD 1 READY 0 CK_RUN 0
edge RUN 1 2810.500
edge HOLD 0 2810.500
edge CK_RUN 1 2910.500
edge CK_RUN 0 2960.500
edge READY 1 3610.500
edge RUN 0 5535.000
edge HOLD 1 5535.000
edge READY 0 5535.000
ctrl_edges.sv:40: $finish called at 6000000 (1ps)
"""


def expected():
    return parse_rtl(RTL_LOG)[1]


def delayed(edges, delay):
    return [Edge(e.signal, e.time + delay, e.rising) for e in edges]


def test_known_answer_passes():
    initial, edges = parse_rtl(RTL_LOG)
    assert initial == {"RUN": 0, "HOLD": 1, "READY": 0, "CK_RUN": 0}
    assert len(edges) == 8
    assert compare(edges, delayed(edges, 0.4)) == []
    assert compare(edges, delayed(edges, 2.9)) == []


def test_swapped_edge_fails():
    measured = delayed(expected(), 0.4)
    measured[0], measured[1] = (Edge("RUN", measured[0].time, False), Edge("HOLD", measured[1].time, True))
    errors = compare(expected(), measured)
    assert any("RUN rise" in e and "missing" in e for e in errors)
    assert any("RUN extra fall" in e for e in errors)
    assert any("HOLD extra rise" in e for e in errors)


def test_missing_edge_fails():
    measured = [e for e in delayed(expected(), 0.4) if not (e.signal == "READY" and e.rising)]
    assert compare(expected(), measured) == ["READY rise at 3610.500 ns is missing"]


def test_extra_late_and_early_edges_fail():
    measured = delayed(expected(), 0.4) + [Edge("CK_RUN", 3010.9, True), Edge("CK_RUN", 3060.9, False)]
    assert len(compare(expected(), measured)) == 2
    late = delayed(expected(), 0.4)
    late[4] = Edge("READY", 3610.5 + 3.5, True)
    assert compare(expected(), late) == ["READY rise at 3610.500 ns came 3.500 ns late"]
    early = delayed(expected(), 0.4)
    early[0] = Edge("RUN", 2810.4, True)
    assert compare(expected(), early) == ["RUN rise at 2810.500 ns came 0.100 ns early"]


def test_clock_cycle_shift_fails():
    # a counter that counts one clock short raises RUN a whole period early
    measured = delayed(expected(), 0.4)
    measured[0] = Edge("RUN", 2710.9, True)
    measured[1] = Edge("HOLD", 2710.9, False)
    assert len(compare(expected(), measured)) == 2


@pytest.mark.parametrize("line", [
    "edge RUN 1 28x0.5",
    "edge RUN 2 2810.5",
    "edge SEL 1 2810.5",
    "edge RUN 1",
    "RUN 1 2810.5",
    "state RUN 0 HOLD 1 READY 0",
])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError):
        parse_rtl(RTL_LOG + line + "\n")


def test_rtl_log_without_state_or_with_a_repeated_level_fails():
    with pytest.raises(BenchError):
        parse_rtl("edge RUN 1 2810.500\n")
    with pytest.raises(BenchError):
        parse_rtl("state RUN 0 HOLD 1 READY 0 CK_RUN 0\nedge RUN 0 100.000\n")


def test_edges_from_a_waveform():
    time = np.array([0, 10, 11, 12, 20, 21, 22, 30, 31, 32, 40]) * 1e-9
    volts = np.array([0, 0, 0.9, 1.8, 1.8, 0.9, 0, 0, 1.0, 0, 0])
    start, edges = detect_edges("RUN", time, volts, 1.8)
    assert start == 0
    assert [(round(e.time, 3), e.rising) for e in edges] == [(11.0, True), (21.0, False)]


def test_waveform_starting_between_levels_fails():
    with pytest.raises(BenchError):
        detect_edges("RUN", np.array([0, 1e-9]), np.array([0.9, 1.8]), 1.8)


def test_run_falls_count_only_with_pd_low():
    time = np.array([0, 100, 101, 500, 501, 600]) * 1e-9
    pd = np.array([1.8, 1.8, 0, 0, 1.8, 1.8])
    edges = [Edge("RUN", 300, False), Edge("RUN", 550, False), Edge("RUN", 200, True),
             Edge("HOLD", 310, False)]
    assert run_falls(edges, time, pd, 1.8) == 1


def test_sources_change_at_the_rtl_times():
    text = input_sources(1.8)
    for signal, time, _ in EVENTS:
        assert f"{time - 0.5:g}n" in text or f"{time - 1.5:g}n" in text, signal
    assert "rpd pd_source PD 10k" in text
    for signal, time, _ in EVENTS:
        phase = (time - CLOCK_DELAY) % CLOCK_PERIOD
        assert 5 < phase < CLOCK_PERIOD / 2 - 5 or CLOCK_PERIOD / 2 + 5 < phase < CLOCK_PERIOD - 5


def test_header_options(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include x.spice\n.option seed=1 method=gear reltol=1e-4\n.temp 27\n")
    assert header_options(header) == [".option seed=1 method=gear reltol=1e-4"]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_rtl_run_gives_the_wake_and_power_good_edges(tmp_path):
    initial, edges = run_rtl(ROOT, str(tmp_path))
    assert initial == {"RUN": 0, "HOLD": 1, "READY": 0, "CK_RUN": 0}
    run = [e for e in edges if e.signal == "RUN"]
    assert [(e.time, e.rising) for e in run] == [(2810.5, True), (5535.0, False)]
    ready = [(e.time, e.rising) for e in edges if e.signal == "READY"]
    assert ready == [(3610.5, True), (4610.5, False), (5110.5, True), (5535.0, False)]
    pulses = [e for e in edges if e.signal == "CK_RUN" and e.rising]
    # the pump starts with the clock three periods before RUN rises, so four pulses come up to RUN
    assert len(pulses) == 31 and pulses[0].time == 2510.5 and pulses[3].time == 2810.5


def test_supply_current_is_the_window_mean():
    time = np.linspace(0, 6e-6, 6001)
    current = np.where((time > 4e-6) & (time < 4.05e-6), -2e-6, -1e-6)
    assert supply_current(time, {"time": time, "i(vsupply)": current}) * 1e6 == pytest.approx(1 + 50 / 700, abs=0.01)
    with pytest.raises(BenchError):
        supply_current(time, {"time": time})
