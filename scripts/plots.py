#!/usr/bin/env python3
"""Datasheet plots of the wake and load-step runs that signoff sim leaves under build/signoff."""

import argparse
import io
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import (LOAD_BASELINE, LOAD_FINAL, LOAD_STEP, SETTLE_BAND_V, TARGET_V, WAKE_BAND,  # noqa: E402
                     pd_release, vector, window)
from spicerun import BenchError, read_raw  # noqa: E402

CONFIG = "signoff/boost.toml"
WAKE_CORNERS = ("tt", "ss_cold", "ff_hot")
LOAD_CORNER = "tt"
WAKE_COMMAND = f"signoff sim {CONFIG} wake --corner {','.join(WAKE_CORNERS)} --samples 0"
LOAD_COMMAND = f"signoff sim {CONFIG} load --corner {LOAD_CORNER} --samples 0"

# spans drawn (s), from PD release and from the load step
WAKE_SPAN = (-0.5e-6, 12e-6)
LOAD_SPAN = (-1e-6, 6e-6)

WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a8a3c", "ff_hot": "#c0392b"}


class Run:
    def __init__(self, corner, vectors, core, vdd, temp):
        self.corner = corner
        self.vectors = vectors
        self.core = core
        self.vdd = vdd
        self.temp = temp

    @property
    def label(self):
        return f"{self.corner} ({self.vdd:g} V, {self.temp:g} C)"


def run_folder(runs, bench, corner):
    return os.path.join(runs, f"boost.sim.{bench}", "spec", bench, corner)


def core_view(path):
    """How the run simulated the core, from the cell list that signoff wrote beside the deck."""
    if not os.path.isfile(path):
        raise BenchError(f"no cell list {path}")
    with open(path) as handle:
        for line in handle:
            if line.strip() == "* core":
                return "the core's schematic"
            if line.startswith("* core, "):
                how = line[len("* core, "):].strip()
                if how.startswith("extracted by "):
                    return f"the core {how}"
                raise BenchError(f"{path}: unknown view of the core: {how}")
    raise BenchError(f"{path} does not say how the core was simulated")


def deck_setting(path, pattern, what):
    if not os.path.isfile(path):
        raise BenchError(f"no deck {path}")
    with open(path) as handle:
        found = re.search(pattern, handle.read(), re.M)
    if not found:
        raise BenchError(f"{path} sets no {what}")
    return float(found.group(1))


def load_run(runs, bench, corner):
    folder = run_folder(runs, bench, corner)
    deck = os.path.join(folder, "run.sp")
    vdd = deck_setting(deck, r"^\.param vdd\s*=\s*(\S+)\s*$", "supply")
    temp = deck_setting(deck, r"^\.temp\s+(\S+)\s*$", "temperature")
    core = core_view(os.path.join(folder, "cells.spice"))
    vectors = read_raw(os.path.join(folder, bench + ".raw"))
    return Run(corner, vectors, core, vdd, temp)


def same_core(runs):
    views = {run.core for run in runs}
    if len(views) != 1:
        raise BenchError(f"the runs simulated the core differently: {', '.join(sorted(views))}")
    return views.pop()


def wake_trace(vectors):
    """Time from PD release, VOUT and READY."""
    time = vector(vectors, "time")
    release = pd_release(time, vector(vectors, "pd"), vector(vectors, "vdd"))
    vout = vector(vectors, "vout")
    ready = vector(vectors, "ready")
    if time[-1] - release < WAKE_SPAN[1] * (1 - 1e-9):
        raise BenchError(f"the run ends {1e6 * (time[-1] - release):.3g} us after PD release, "
                         f"not {1e6 * WAKE_SPAN[1]:.3g} us")
    return time - release, vout, ready


def load_trace(vectors):
    """Time from the load step, VOUT, and its means before the step and at the end."""
    time = vector(vectors, "time")
    vout = vector(vectors, "vout")
    before, _ = window(time, vout, *LOAD_BASELINE)
    final, _ = window(time, vout, *LOAD_FINAL)
    return time - LOAD_STEP, vout, before, final


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="#444444", ha="left", va="bottom")


def wake_figure(runs):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    top, bottom = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    low, high = TARGET_V * (1 - WAKE_BAND), TARGET_V * (1 + WAKE_BAND)
    top.axhspan(low, high, color="#dddddd", label=f"{TARGET_V:.2f} V \u00b1 {100 * WAKE_BAND:g}%")
    for run in runs:
        time, vout, ready = wake_trace(run.vectors)
        top.plot(1e6 * time, vout, color=COLOURS.get(run.corner), linewidth=1.0, label=run.label)
        bottom.plot(1e6 * time, ready, color=COLOURS.get(run.corner), linewidth=1.0)
    top.set_ylabel("VOUT (V)")
    top.set_ylim(1.5, 2.7)
    top.legend(loc="lower right", fontsize=8)
    top.grid(True, linewidth=0.3)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time from PD release (us)")
    bottom.set_xlim(1e6 * WAKE_SPAN[0], 1e6 * WAKE_SPAN[1])
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"withy-boost wake bench at {', '.join(run.corner for run in runs)}, code 8, 5 uA load",
                  fontsize=10)
    caption(figure, f"Schematic blocks with {same_core(runs)}, from: {WAKE_COMMAND}")
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, bottom=0.16, hspace=0.08)
    return figure


def load_figure(run):
    from matplotlib.figure import Figure

    time, vout, before, final = load_trace(run.vectors)
    figure = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes = figure.subplots()
    axes.axhspan(final - SETTLE_BAND_V, final + SETTLE_BAND_V, color="#dddddd",
                 label=f"final \u00b1 {1e3 * SETTLE_BAND_V:g} mV")
    axes.axhline(before, color="#888888", linewidth=0.8, linestyle=":", label="before the step")
    axes.axvline(0.0, color="#888888", linewidth=0.8, linestyle="--", label="load 1 to 5 uA, 100 ns edge")
    inside = (time >= LOAD_SPAN[0]) & (time <= LOAD_SPAN[1])
    axes.plot(1e6 * time[inside], vout[inside], color=COLOURS.get(run.corner), linewidth=1.0,
              label=f"VOUT, {run.label}")
    axes.set_xlim(1e6 * LOAD_SPAN[0], 1e6 * LOAD_SPAN[1])
    axes.set_xlabel("time from the load step (us)")
    axes.set_ylabel("VOUT (V)")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"withy-boost load bench at {run.corner}, code 8", fontsize=10)
    caption(figure, f"Schematic blocks with {run.core}, from: {LOAD_COMMAND}")
    figure.subplots_adjust(left=0.11, right=0.98, top=0.93, bottom=0.16)
    return figure


def png(figure, command):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI,
                   metadata={"Description": f"generated by scripts/plots.py from the runs of {command}"})
    return buffer.getvalue()


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args(argv)

    # every run is read and checked before matplotlib is loaded, so a missing input writes no PNG
    wake_runs = [load_run(arguments.runs, "wake", corner) for corner in WAKE_CORNERS]
    load_step_run = load_run(arguments.runs, "load", LOAD_CORNER)
    for run in wake_runs:
        wake_trace(run.vectors)
    load_trace(load_step_run.vectors)
    same_core(wake_runs + [load_step_run])

    try:
        import matplotlib.figure  # noqa: F401
    except ImportError as error:
        raise BenchError(f"matplotlib is missing ({error}): install Debian's python3-matplotlib")

    images = {"wake.png": png(wake_figure(wake_runs), WAKE_COMMAND),
              "load_step.png": png(load_figure(load_step_run), LOAD_COMMAND)}

    for name, data in images.items():
        path = os.path.join(arguments.out, name)
        with open(path, "wb") as handle:
            handle.write(data)
        print(f"{path}: {len(data) // 1024} kB")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
