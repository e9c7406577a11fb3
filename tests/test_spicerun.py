import os

import pytest

import spicerun
from spicerun import BenchError, corner_point, macro_deck, run_key, shared_run

HEADER = "* tt\n.option seed=2\n.temp 27\n.param vdd=1.8\n.param vref=1.2\n"


def test_shared_run_runs_once_and_serves_the_next_bench(tmp_path, monkeypatch):
    runs = []

    def fake_ngspice(deck):
        runs.append(deck)
        open(os.path.join(os.path.dirname(deck), "run.raw"), "w").close()

    monkeypatch.setattr(spicerun, "run_ngspice", fake_ngspice)
    first = shared_run("deck text", "key1", str(tmp_path / "shared"))
    second = shared_run("deck text", "key1", str(tmp_path / "shared"), polls=3, pause=0)
    other = shared_run("deck text", "key2", str(tmp_path / "shared"))
    assert first == second != other
    assert len(runs) == 2
    with open(os.path.join(os.path.dirname(first), "run.sp")) as handle:
        assert handle.read() == "deck text"


def test_shared_run_passes_a_failure_on_and_bounds_the_wait(tmp_path, monkeypatch):
    def failing_ngspice(deck):
        raise BenchError("ngspice failed")

    monkeypatch.setattr(spicerun, "run_ngspice", failing_ngspice)
    root = str(tmp_path / "shared")
    with pytest.raises(BenchError):
        shared_run("deck", "bad", root)
    with pytest.raises(BenchError, match="failed"):
        shared_run("deck", "bad", root, polls=3, pause=0)
    os.makedirs(os.path.join(root, "stuck"))
    with pytest.raises(BenchError, match="did not end"):
        shared_run("deck", "stuck", root, polls=3, pause=0)


def test_run_key_follows_the_text_and_the_files(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt a\n.ends\n")
    key = run_key("deck", [str(netlist)])
    assert run_key("deck", [str(netlist)]) == key
    assert run_key("deck2", [str(netlist)]) != key
    netlist.write_text("* the cells of another bench\n.subckt a\n.ends\n")
    assert run_key("deck", [str(netlist)]) == key
    netlist.write_text(".subckt a\nr1 1 2 1k\n.ends\n")
    assert run_key("deck", [str(netlist)]) != key
    with pytest.raises(BenchError):
        run_key("deck", [str(tmp_path / "missing.spice")])


def test_macro_deck_at_the_corner_equals_the_search_point_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "cells.spice"}
    at_corner = macro_deck(env, "/root", 8, 1.8, 27.0, 13.5)
    assert at_corner == macro_deck(env, "/root", 8, 1.8, 27, 13.5)
    assert ".temp 27" in at_corner and ".param vdd=1.8" in at_corner
    assert "vtrim3 trim3_source 0 1.8" in at_corner and "vtrim0 trim0_source 0 0" in at_corner
    assert "tran 1n 13.5u 0 2n" in at_corner
    stepped = macro_deck(env, "/root", 9, 1.62, -40, 17.5, t_supply_us=10.5, dvdd=0.36, tmax_ns=5)
    assert ".temp -40" in stepped and ".param vdd=1.62" in stepped and "dvdd = 0.36" in stepped
    assert "vtrim0 trim0_source 0 1.62" in stepped and "tran 1n 17.5u 0 5n" in stepped


def test_corner_point_reads_the_header_and_fails_without_it(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("27", "-40").replace("vdd=1.8", "vdd = 1.62"))
    assert corner_point(str(header)) == (1.62, -40.0)
    header.write_text("* garbled\n.param vref=1.2\n")
    with pytest.raises(BenchError):
        corner_point(str(header))


def test_steady_bench_reads_the_shared_run_and_links_it(tmp_path, monkeypatch, capsys):
    import numpy as np

    import steady
    from conftest import write_raw

    shared = tmp_path / "shared"
    shared.mkdir()
    time = np.arange(0, 13.5e-6 + 1e-9, 2e-9)
    vdd = np.full_like(time, 1.8)
    vout = np.where(time < 3.5e-6, 1.8, 2.49)
    vectors = {"time": time, "vdd": vdd, "pd": np.where(time < 1e-6, 1.8, 0.0), "vout": vout,
               "ready": np.where(time > 4e-6, 1.8, 0.0), "xdut.run": np.where(time > 3.5e-6, 1.8, 0.0),
               "xdut.bias_ok": np.where(time > 1.65e-6, 1.8, 0.0),
               "clk": np.where((time >= 0.5e-6) & (((time - 0.5e-6) / 100e-9) % 1.0 < 0.5), 1.8, 0.0)}
    write_raw(str(shared / "run.raw"), vectors)
    (shared / "run.sp").write_text("deck\n")
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    folder = tmp_path / "regulate"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(steady, "macro_run", lambda *args, **options: str(shared / "run.raw"))
    steady.main(["steady.py", "regulate"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vout_v"]) == pytest.approx(2.49, abs=1e-4)
    assert float(printed["count_errors"]) == 0
    assert os.path.realpath(folder / "regulate.raw") == os.path.realpath(shared / "run.raw")
    assert (folder / "run.sp").read_text() == "deck\n"
    with pytest.raises(BenchError):
        steady.main(["steady.py", "load"])
