"""Figures of the macro and core decks, read from the raw file that each deck writes in its run folder."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import BenchError, read_raw  # noqa: E402

TARGET_V = 2.50
WAKE_BAND = 0.02
SETTLE_BAND_V = 0.010
PD_GUARD = 20e-9

# clock rises from BIAS_OK to RUN: two through the reset synchroniser and sixteen counts, and one
# more when BIAS_OK meets a clock edge inside the first flop's recovery time
WAKE_CLOCKS = (18, 19)

# steady-state windows (s), after the wake has ended at every corner
WINDOW = (11.5e-6, 13.5e-6)
PD_WINDOW = (10e-6, 12e-6)
LOAD_STEP = 10e-6
LOAD_BASELINE = (9e-6, 10e-6)
LOAD_FINAL = (15e-6, 16e-6)
ROUT_WINDOWS = ((6e-6, 10e-6), (16e-6, 20e-6))


def vector(vectors, name):
    if name not in vectors:
        raise BenchError(f"the raw file has no {name}")
    values = vectors[name]
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{name} holds a value that is not finite")
    return values


def covers(time, start, stop):
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")


def mean(time, signal, start, stop):
    """Time-weighted mean over [start, stop], with the ends interpolated."""
    covers(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.trapezoid(x, t) / (stop - start))


def window(time, signal, start, stop):
    """Mean over the window and its drift, the second half's mean less the first half's."""
    middle = 0.5 * (start + stop)
    return mean(time, signal, start, stop), mean(time, signal, middle, stop) - mean(time, signal, start, middle)


def peak_to_peak(time, signal, start, stop):
    covers(time, start, stop)
    inside = (time >= start) & (time <= stop)
    return float(signal[inside].max() - signal[inside].min())


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in the given sense."""
    above = signal > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[edges], time[edges + 1]
    x0, x1 = signal[edges], signal[edges + 1]
    return t0 + (level - x0) * (t1 - t0) / (x1 - x0)


def pd_release(time, pd, vdd):
    """First fall of PD through half the supply."""
    falls = crossings(time, pd - 0.5 * vdd, 0.0, rising=False)
    if falls.size == 0:
        raise BenchError("PD is never released")
    return float(falls[0])


def run_falls(time, run, pd, vdd):
    """Falls of RUN through half the supply while PD is low on both sides of the fall.

    PD entry resets RUN within a few ns, often inside one time step, so PD is read PD_GUARD
    before and after each fall rather than at it."""
    falls = crossings(time, run - 0.5 * vdd, 0.0, rising=False)
    pd_low = np.ones(falls.shape, dtype=bool)
    for offset in (-PD_GUARD, 0.0, PD_GUARD):
        at = np.clip(falls + offset, time[0], time[-1])
        pd_low &= np.interp(at, time, pd) < 0.5 * np.interp(at, time, vdd)
    return int(np.count_nonzero(pd_low))


def wake_clocks(time, bias_ok, clock, run, vdd, release):
    """Clock rises after BIAS_OK's first rise past PD release, up to and including RUN's first rise."""
    bias_rises = crossings(time, bias_ok - 0.5 * vdd, 0.0, rising=True)
    bias_rises = bias_rises[bias_rises >= release]
    if bias_rises.size == 0:
        raise BenchError("BIAS_OK never rises after PD release")
    run_rises = crossings(time, run - 0.5 * vdd, 0.0, rising=True)
    run_rises = run_rises[run_rises > bias_rises[0]]
    if run_rises.size == 0:
        raise BenchError("RUN never rises after BIAS_OK")
    clock_rises = crossings(time, clock - 0.5 * vdd, 0.0, rising=True)
    return int(np.count_nonzero((clock_rises > bias_rises[0]) & (clock_rises <= run_rises[0])))


def count_errors(clocks):
    """1 when the wake counter raised RUN after another number of clocks than the logic's."""
    return 0 if clocks in WAKE_CLOCKS else 1


def run_checks(vectors, time, vdd, pd, release):
    """RUN falls while PD is low, and the wake counter's clocks from BIAS_OK to RUN with their error count."""
    run = vector(vectors, "xdut.run")
    clocks = wake_clocks(time, vector(vectors, "xdut.bias_ok"), vector(vectors, "clk"), run, vdd, release)
    return {"run_falls": run_falls(time, run, pd, vdd), "wake_clocks": clocks, "count_errors": count_errors(clocks)}


def last_time(time, condition, after):
    """Last time after `after` at which condition holds, or `after` if it never does."""
    hits = np.nonzero(condition & (time >= after))[0]
    return float(time[hits[-1]]) if hits.size else after


def wake(time, vout, ready, vdd, release, final):
    """End of the wake: the output within the band of its final value with READY high, for good."""
    outside = np.abs(vout - final) > WAKE_BAND * final
    not_ready = ready < 0.5 * vdd
    if outside[-1] or not_ready[-1]:
        raise BenchError("the wake has not ended by the end of the run")
    return max(last_time(time, outside, release), last_time(time, not_ready, release))


def macro(vectors):
    time = vector(vectors, "time")
    vdd = vector(vectors, "vdd")
    pd = vector(vectors, "pd")
    release = pd_release(time, pd, vdd)
    return time, vdd, pd, release


def common(vectors, time, vdd, pd, release, final, stop=np.inf):
    figures = run_checks(vectors, time, vdd, pd, release)
    before = time <= stop
    end = wake(time[before], vector(vectors, "vout")[before], vector(vectors, "ready")[before], vdd[before],
               release, final)
    figures["wake_end_us"] = end * 1e6
    return figures


def steady(vectors):
    """The macro's vectors, VOUT's mean and drift over the steady-state window, and the common figures."""
    time, vdd, pd, release = macro(vectors)
    vout = vector(vectors, "vout")
    level, drift = window(time, vout, *WINDOW)
    figures = common(vectors, time, vdd, pd, release, level)
    figures.update(drift_mv=1e3 * abs(drift))
    return time, vout, level, release, figures


def regulate(vectors):
    time, vout, level, release, figures = steady(vectors)
    figures.update(vout_v=level, vout_err_pct=100 * abs(level / TARGET_V - 1),
                   ready_v=float(vector(vectors, "ready")[-1]))
    return figures


def ripple(vectors):
    time, vout, level, release, figures = steady(vectors)
    figures.update(vout_pp_mv=1e3 * peak_to_peak(time, vout, *WINDOW))
    return figures


def iq(vectors):
    time, vout, level, release, figures = steady(vectors)
    figures.update(iin_ua=-1e6 * mean(time, vector(vectors, "i(vsupply)"), *WINDOW),
                   iref_ua=-1e6 * mean(time, vector(vectors, "i(vreference)"), *WINDOW), vout_v=level)
    return figures


def reference_at_run(time, vdd, run, release, top, fb, refss):
    """RUN's first rise after PD release, and the divider's settled tap level less REFSS at that rise.

    The tap's settled level is the divider's ratio, FB over TOP in the steady-state window where
    nothing draws current from FB, times TOP at RUN."""
    rises = crossings(time, run - 0.5 * vdd, 0.0, rising=True)
    rises = rises[rises > release]
    if rises.size == 0:
        raise BenchError("RUN never rises after PD release")
    ratio = mean(time, fb, *WINDOW) / mean(time, top, *WINDOW)
    at = float(rises[0])
    return at, ratio * float(np.interp(at, time, top)) - float(np.interp(at, time, refss))


def wake_figures(vectors):
    time, vout, level, release, figures = steady(vectors)
    after = time >= release
    run_at, refss_short = reference_at_run(time, vector(vectors, "vdd"), vector(vectors, "xdut.run"), release,
                                           vector(vectors, "xdut.top"), vector(vectors, "xdut.fb"),
                                           vector(vectors, "xdut.refss"))
    figures.update(wake_us=figures["wake_end_us"] - release * 1e6,
                   vout_peak_v=float(vout[after].max()),
                   vreg_min_v=float(vector(vectors, "xdut.vreg")[after].min()),
                   vout_v=level,
                   run_us=1e6 * (run_at - release),
                   refss_short_mv=1e3 * refss_short)
    return figures


def load(vectors):
    time, vdd, pd, release = macro(vectors)
    vout = vector(vectors, "vout")
    before, drift_before = window(time, vout, *LOAD_BASELINE)
    final, drift_final = window(time, vout, *LOAD_FINAL)
    figures = common(vectors, time, vdd, pd, release, before, stop=LOAD_STEP)
    after = time >= LOAD_STEP
    lowest = int(np.argmin(np.where(after, vout, np.inf)))
    recovery = time >= time[lowest]
    outside = after & (np.abs(vout - final) > SETTLE_BAND_V)
    figures.update(undershoot_mv=1e3 * (before - vout[lowest]),
                   overshoot_mv=1e3 * max(float(vout[recovery].max()) - final, 0.0),
                   settle_us=1e6 * (last_time(time, outside, LOAD_STEP) - LOAD_STEP),
                   drift_mv=1e3 * max(abs(drift_before), abs(drift_final)))
    return figures


def ipd(vectors):
    time = vector(vectors, "time")
    pd = vector(vectors, "pd")
    vdd = vector(vectors, "vdd")
    if np.any(pd < 0.5 * vdd):
        raise BenchError("PD falls during the power-down run")
    ivdd = -mean(time, vector(vectors, "i(vsupply)"), *PD_WINDOW)
    ivref = -mean(time, vector(vectors, "i(vreference)"), *PD_WINDOW)
    return {"ivdd_na": 1e9 * ivdd, "ivref_na": 1e9 * ivref, "ipd_na": 1e9 * (ivdd + ivref)}


def core_rout(vectors):
    """Pump output resistance from VOUT's means at the two load levels, VREG held by the bench."""
    time = vector(vectors, "time")
    vout = vector(vectors, "vout")
    vreg = vector(vectors, "vreg")
    load = vector(vectors, "i(@iload[current])")
    levels = [window(time, vout, *span) for span in ROUT_WINDOWS]
    loads = [mean(time, load, *span) for span in ROUT_WINDOWS]
    if loads[1] - loads[0] < 1e-6:
        raise BenchError(f"the load does not step up between the windows ({loads[0]:.3g} A, {loads[1]:.3g} A)")
    figures = {"rout_kohm": 1e-3 * (levels[0][0] - levels[1][0]) / (loads[1] - loads[0]),
               "drift_mv": 1e3 * max(abs(drift) for _, drift in levels)}
    for index, span in enumerate(ROUT_WINDOWS, 1):
        figures[f"vout{index}_v"] = levels[index - 1][0]
        figures[f"vreg{index}_v"] = mean(time, vreg, *span)
        figures[f"iload{index}_ua"] = 1e6 * loads[index - 1]
    return figures


BENCHES = {"regulate": regulate, "ripple": ripple, "iq": iq, "wake": wake_figures, "load": load, "ipd": ipd,
           "core_rout": core_rout}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise BenchError(f"usage: measure.py {{{','.join(BENCHES)}}}")
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise BenchError("SIGNOFF_DIR is not set: run this through signoff")
    figures = BENCHES[argv[1]](read_raw(os.path.join(directory, argv[1] + ".raw")))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
