import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_raw
from plots import LOAD_CORNER, WAKE_CORNERS, core_view, load_run, load_trace, main, wake_trace
from spicerun import BenchError

SCRIPT = os.path.join(ROOT, "scripts", "plots.py")
STEP = 2e-9
TIME = np.arange(0, 16e-6 + STEP / 2, STEP)
VDD = 1.8
CORE_EXTRACTED = "* The cells of bench wake\n* core, extracted by Magic\n.subckt core CK NG VREG VOUT VDD VSS\n"


def macro_vectors(release=1e-6, dip_at=10.5e-6):
    """PD released at release, VOUT rising from VDD after it, a 20 mV dip at dip_at, READY from 5 us."""
    pd = np.where(TIME < release, VDD, 0.0)
    vout = np.where(TIME < release, VDD, 2.5 - 0.7 * np.exp(-np.maximum(TIME - release, 0) / 1e-6))
    vout = vout - 0.02 * np.exp(-(((TIME - dip_at) / 0.2e-6) ** 2))
    ready = np.where(TIME >= 5e-6, VDD, 0.0)
    return {"time": TIME, "vdd": np.full_like(TIME, VDD), "pd": pd, "vout": vout, "ready": ready,
            "xdut.run": np.where(TIME >= 4e-6, VDD, 0.0)}


def write_run(runs, bench, corner, vectors=None, cells=CORE_EXTRACTED, deck=None):
    folder = runs / f"boost.sim.{bench}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck or f"* run at {corner}\n.param vdd=1.8\n.temp 27\n")
    (folder / "cells.spice").write_text(cells)
    write_raw(str(folder / f"{bench}.raw"), vectors or macro_vectors())
    return folder


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "signoff"
    for corner in WAKE_CORNERS:
        write_run(folder, "wake", corner)
    write_run(folder, "load", LOAD_CORNER)
    return folder


def plot(runs, out):
    out.mkdir(exist_ok=True)
    return subprocess.run([sys.executable, SCRIPT, "--runs", str(runs), "--out", str(out)],
                          capture_output=True, text=True)


def test_wake_time_counts_from_pd_release():
    time, vout, ready = wake_trace(macro_vectors(release=1e-6))
    assert time[0] == pytest.approx(-1e-6, abs=STEP)
    assert np.interp(0.0, time, vout) == pytest.approx(VDD, abs=1e-3)
    # one time constant after release the output has covered 63% of its rise
    assert np.interp(1e-6, time, vout) == pytest.approx(2.5 - 0.7 / np.e, abs=2e-3)
    assert np.interp(3.9e-6, time, ready) == 0.0
    assert np.interp(4.1e-6, time, ready) == VDD


def test_wake_time_follows_a_later_release():
    early, _, _ = wake_trace(macro_vectors(release=1e-6))
    late, _, _ = wake_trace(macro_vectors(release=2e-6))
    assert early[0] - late[0] == pytest.approx(1e-6, abs=STEP)


def test_load_time_counts_from_the_step():
    time, vout, before, final = load_trace(macro_vectors(dip_at=10.5e-6))
    assert time[int(np.argmin(np.where(time > 0, vout, np.inf)))] == pytest.approx(0.5e-6, abs=STEP)
    assert before == pytest.approx(2.5, abs=1e-3)
    assert final == pytest.approx(2.5, abs=1e-4)


def test_load_levels_before_and_after_are_not_swapped():
    vectors = macro_vectors()
    vectors["vout"] = np.where(TIME < 10e-6, 2.52, 2.48)
    _, _, before, final = load_trace(vectors)
    assert (before, final) == pytest.approx((2.52, 2.48), abs=1e-4)


def test_core_view_reads_the_cell_list(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE_EXTRACTED)
    assert core_view(str(path)) == "the core extracted by Magic"
    path.write_text("* core, extracted by the project\n")
    assert core_view(str(path)) == "the core extracted by the project"
    path.write_text("* The cells of bench wake\n* bias\n* core\n")
    assert core_view(str(path)) == "the core's schematic"
    path.write_text("* The cells of bench wake\n* bias\n")
    with pytest.raises(BenchError, match="does not say"):
        core_view(str(path))
    path.write_text("* core, drawn by hand\n")
    with pytest.raises(BenchError, match="unknown view"):
        core_view(str(path))


def test_deck_settings_label_the_corner(tmp_path):
    write_run(tmp_path, "wake", "ss_cold", deck="* run\n.param vdd=1.62\n.temp -40\n")
    run = load_run(str(tmp_path), "wake", "ss_cold")
    assert (run.vdd, run.temp) == (1.62, -40.0)
    assert run.label == "ss_cold (1.62 V, -40 C)"


@pytest.mark.parametrize("missing", ["wake/ff_hot/wake.raw", "load/tt/load.raw", "wake/tt/cells.spice",
                                     "wake/ss_cold/run.sp"])
def test_missing_file_fails_and_writes_no_png(runs, tmp_path, missing):
    bench, rest = missing.split("/", 1)
    path = runs / f"boost.sim.{bench}" / "spec" / bench / rest
    path.unlink()
    out = tmp_path / "doc"
    result = plot(runs, out)
    assert result.returncode != 0
    assert os.path.basename(missing) in result.stderr
    assert result.stdout == ""
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("name", ["vout", "ready", "pd"])
def test_missing_vector_fails_and_writes_no_png(tmp_path, name):
    runs = tmp_path / "signoff"
    for corner in WAKE_CORNERS:
        vectors = macro_vectors()
        if corner == "ss_cold":
            del vectors[name]
        write_run(runs, "wake", corner, vectors)
    write_run(runs, "load", LOAD_CORNER)
    out = tmp_path / "doc"
    result = plot(runs, out)
    assert result.returncode != 0
    assert f"no {name}" in result.stderr
    assert list(out.iterdir()) == []


def test_garbled_raw_fails(runs, tmp_path):
    path = runs / "boost.sim.load" / "spec" / "load" / "tt" / "load.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 6", b"No. Variables: 9"))
    out = tmp_path / "doc"
    result = plot(runs, out)
    assert result.returncode != 0
    assert "garbled header" in result.stderr
    assert list(out.iterdir()) == []


def test_short_wake_run_fails(tmp_path):
    runs = tmp_path / "signoff"
    for corner in WAKE_CORNERS:
        vectors = macro_vectors()
        if corner == "tt":
            vectors = {key: value[TIME <= 12.5e-6] for key, value in vectors.items()}
        write_run(runs, "wake", corner, vectors)
    write_run(runs, "load", LOAD_CORNER)
    with pytest.raises(BenchError, match="after PD release"):
        main(["--runs", str(runs), "--out", str(tmp_path)])


def test_runs_that_disagree_on_the_core_fail(runs, tmp_path):
    (runs / "boost.sim.load" / "spec" / "load" / "tt" / "cells.spice").write_text("* core\n")
    with pytest.raises(BenchError, match="core differently"):
        main(["--runs", str(runs), "--out", str(tmp_path)])
