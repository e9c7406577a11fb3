import numpy as np
import pytest

from bias_stress import edge_delay
from stress import device_peaks, worst_of
from spicerun import BenchError

PHASES = [("release", 0.0, 1.0e-6), ("entry", 1.5e-6, 3.0e-6)]


def waves():
    time = np.array([0.0, 0.5, 1.0, 2.0, 3.0]) * 1e-6
    return time, {
        "vdd": np.array([1.8, 1.8, 1.8, 1.8, 1.8]),
        "start": np.array([0.0, 0.0, 0.0, -0.35, 0.0]),
        "check_b": np.array([0.0, 0.0, 0.0, -0.1, 1.8]),
    }


def test_device_peaks_known_answer():
    time, vectors = waves()
    devices = [("xbias.xm19", "n", ["start", "vdd", "0", "0"])]
    peaks = device_peaks(devices, vectors, time, PHASES)
    value, pair, when = peaks[("xbias.xm19", "entry")]
    assert value == pytest.approx(2.15)
    assert pair == "d-g"
    assert when == pytest.approx(2e-6)
    assert peaks[("xbias.xm19", "release")][0] == pytest.approx(1.8)


def test_worst_of_picks_the_largest_in_both_orders():
    time, vectors = waves()
    first = ("xbias.xm13", "p", ["vdd", "check_b", "vdd", "vdd"])
    second = ("xbias.xm19", "n", ["start", "vdd", "0", "0"])
    for devices in ([first, second], [second, first]):
        value, name, pair, when = worst_of(device_peaks(devices, vectors, time, PHASES))
        assert value == pytest.approx(2.15)
        assert name == "xbias.xm19" and pair == "d-g" and when == pytest.approx(2e-6)
        value, name, _, _ = worst_of(device_peaks(devices, vectors, time, PHASES), "release")
        assert value == pytest.approx(1.8)


def test_device_peaks_fails_on_a_missing_node_or_an_empty_phase():
    time, vectors = waves()
    with pytest.raises(BenchError):
        device_peaks([("m", "n", ["nowhere", "vdd", "0", "0"])], vectors, time, PHASES)
    with pytest.raises(BenchError):
        device_peaks([("m", "n", ["start", "vdd", "0", "0"])], vectors, time, [("late", 5.0e-6, 6.0e-6)])


def test_edge_delay_known_answer_and_sense():
    time = np.linspace(0.0, 10.0, 11)
    cause = np.array([0, 0, 0, 2, 2, 2, 2, 2, 2, 2, 2], dtype=float)
    effect = np.array([2, 2, 2, 2, 2, 2, 0, 0, 0, 0, 0], dtype=float)
    assert edge_delay(time, cause, effect, 1.0, True, False, 0.0) == pytest.approx(3.0)
    with pytest.raises(BenchError):
        edge_delay(time, cause, effect, 1.0, True, True, 0.0)
    with pytest.raises(BenchError):
        edge_delay(time, cause, effect, 1.0, False, False, 0.0)
