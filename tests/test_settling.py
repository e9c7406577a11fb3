import numpy as np
import pytest

from conftest import write_raw
from settling import main, window_means
from spicerun import BenchError

TIME = np.linspace(0, 13.5e-6, 13501)


def test_ramp_means_are_the_window_centres():
    ramp = 2.0 + 1e4 * TIME
    rows = window_means(TIME, ramp, 3e-6, 0.5e-6)
    assert len(rows) == 21
    assert rows[0][:2] == pytest.approx((3e-6, 3.5e-6))
    assert rows[-1][:2] == pytest.approx((13e-6, 13.5e-6))
    assert rows[0][2] == pytest.approx(2.0 + 1e4 * 3.25e-6, abs=1e-9)
    assert rows[-1][2] == pytest.approx(2.0 + 1e4 * 13.25e-6, abs=1e-9)


def test_a_step_splits_its_window():
    step = np.where(TIME < 4.25e-6, 2.0, 2.5)
    rows = window_means(TIME, step, 3e-6, 0.5e-6)
    assert [level for _, _, level in rows[:4]] == pytest.approx([2.0, 2.0, 2.25, 2.5], abs=2e-3)


def test_a_run_shorter_than_one_window_or_a_bad_width_fails():
    with pytest.raises(BenchError):
        window_means(TIME, TIME, 13.2e-6, 0.5e-6)
    with pytest.raises(BenchError):
        window_means(TIME, TIME, 3e-6, 0.0)


def test_the_command_reads_a_raw_file(tmp_path, capsys):
    path = tmp_path / "wake.raw"
    write_raw(path, {"time": TIME, "vout": np.where(TIME < 3.75e-6, 1.8, 2.5)})
    main([str(path)])
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert len(lines) == 21
    assert lines[0][:2] == ["3.00", "3.50"]
    assert [float(line[2]) for line in lines[:3]] == pytest.approx([1.8, 2.15, 2.5], abs=2e-3)


def test_a_raw_file_without_the_signal_fails(tmp_path):
    path = tmp_path / "wake.raw"
    write_raw(path, {"time": TIME, "vdd": np.full_like(TIME, 1.8)})
    with pytest.raises(BenchError):
        main([str(path)])
    with pytest.raises(BenchError):
        main([str(tmp_path / "missing.raw")])
