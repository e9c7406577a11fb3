"""Loop gain, crossover and phase margin from the loop bench's injection run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import covers, pd_release, run_checks, vector, wake, window  # noqa: E402
from spicerun import BenchError, read_raw  # noqa: E402

BASE_HZ = 200e3
HARMONICS = [1, 2, 3, 5, 8, 13]
WINDOWS = {"1ua": (16e-6, 21e-6), "5ua": (27e-6, 32e-6)}
LOAD_STEP = 21e-6
STOP = 32e-6

# an output that swings this far about its trend is oscillating by itself, so the loop has no margin
OSCILLATION_V = 0.1

# the deck stops once VOUT passes this level, 10% over the target
RUNAWAY_V = 2.75


def tone(time, signal, frequency, start, stop):
    """Complex amplitude of one tone over a window of whole periods."""
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 20:
        raise BenchError(f"too few points between {start} and {stop}")
    t = time[mask]
    x = signal[mask]
    span = t[-1] - t[0]
    if span < 0.99 * (stop - start):
        raise BenchError("the run does not cover the measuring window")
    kernel = np.exp(-2j * np.pi * frequency * t)
    return 2.0 * np.trapezoid(x * kernel, t) / span


def loop_gain(time, returned, injected, frequencies, start, stop):
    """T = -returned / injected at each frequency: positive at low frequency in a negative-feedback loop."""
    return np.array([-tone(time, returned, f, start, stop) / tone(time, injected, f, start, stop)
                     for f in frequencies])


def crossover(frequencies, gains):
    """Crossover frequency and phase margin, on parabolas in log frequency through the bracketing tones and the next."""
    if len(frequencies) < 3:
        raise BenchError("a crossover needs at least three tones")
    magnitude = np.abs(gains)
    phase = np.degrees(np.unwrap(np.angle(gains)))
    # a negative-feedback loop lags by 90 to 270 degrees at the lowest tone, so that branch is taken
    phase -= 360.0 * np.floor((phase[0] + 270.0) / 360.0)
    x = np.log(np.asarray(frequencies, dtype=float))
    y = np.log(magnitude)
    for i in range(len(frequencies) - 1):
        if magnitude[i] >= 1.0 > magnitude[i + 1]:
            points = [i - 1, i, i + 1] if i + 2 == len(frequencies) else [i, i + 1, i + 2]
            roots = [r.real for r in np.roots(np.polyfit(x[points], y[points], 2))
                     if abs(r.imag) < 1e-12 and x[i] <= r.real <= x[i + 1]]
            # a parabola that misses the bracket falls back to a straight line
            at = roots[0] if roots else x[i] + y[i] / (y[i] - y[i + 1]) * (x[i + 1] - x[i])
            phase_at_fc = float(np.polyval(np.polyfit(x[points], phase[points], 2), at))
            return float(np.exp(at)), 180.0 + phase_at_fc
    raise BenchError(f"no crossover between {frequencies[0]:.0f} and {frequencies[-1]:.0f} Hz: "
                     f"|T| = {np.array2string(magnitude, precision=3)}")


def without_tones(time, signal, frequencies, start, stop):
    """The signal over the window less its fitted tones, so that the drift is the loop's own."""
    mask = (time >= start) & (time <= stop)
    t = time[mask]
    columns = [np.ones_like(t), t - t[0]]
    for f in frequencies:
        columns += [np.sin(2 * np.pi * f * t), np.cos(2 * np.pi * f * t)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, signal[mask], rcond=None)
    residual = signal.copy()
    residual[mask] -= basis[:, 2:] @ coefficients[2:]
    return residual


def oscillates(time, vout, start, stop):
    """True when the output, less its trend, swings by more than OSCILLATION_V, far beyond the tones' own share."""
    mask = (time >= start) & (time <= stop)
    t = time[mask] - start
    x = vout[mask]
    trend = np.polyval(np.polyfit(t / (stop - start), x, 1), t / (stop - start))
    return float(np.ptp(x - trend)) > OSCILLATION_V


def analyse(vectors):
    """Crossover and phase margin at each load; a window that oscillates reads no crossover and 0 degrees."""
    time = vector(vectors, "time")
    fb = vector(vectors, "fb")
    fb_ea = vector(vectors, "fb_ea")
    vout = vector(vectors, "vout")
    frequencies = [BASE_HZ * h for h in HARMONICS]
    results = {}
    for load, (start, stop) in WINDOWS.items():
        covers(time, start, stop)
        if oscillates(time, vout, start, stop):
            results[load] = (float("nan"), 0.0)
            continue
        gains = loop_gain(time, fb, fb_ea, frequencies, start, stop)
        results[load] = crossover(frequencies, gains)
    return results


def settled(vectors):
    """RUN falls, the worst drift of the output over the two windows, and the wake's end if it ended."""
    time = vector(vectors, "time")
    vdd = vector(vectors, "vdd")
    pd = vector(vectors, "pd")
    vout = vector(vectors, "vout")
    frequencies = [BASE_HZ * h for h in HARMONICS]
    drifts = []
    for start, stop in WINDOWS.values():
        drifts.append(abs(window(time, without_tones(time, vout, frequencies, start, stop), start, stop)[1]))
    values = {**run_checks(vectors, time, vdd, pd, pd_release(time, pd, vdd)), "drift_mv": 1e3 * max(drifts)}
    start, _ = WINDOWS["1ua"]
    before = time <= start
    level = window(time, vout, start, start + 2e-6)[0]
    try:
        end = wake(time[before], vout[before], vector(vectors, "ready")[before], vdd[before],
                   pd_release(time, pd, vdd), level)
        values["wake_end_us"] = end * 1e6
    except BenchError as error:
        print(f"loop: {error} before the first window", file=sys.stderr)
    return values


def figures(results):
    """Per-load figures, the 1 uA crossover, the worse phase margin of the two loads, and the oscillating windows."""
    values = {}
    for load, (fc, pm) in results.items():
        if np.isfinite(fc):
            values[f"fc_{load}_khz"] = fc / 1e3
        values[f"pm_{load}_deg"] = pm
    if np.isfinite(results["1ua"][0]):
        values["fc_khz"] = results["1ua"][0] / 1e3
    values["pm_deg"] = min(pm for _, pm in results.values())
    values["oscillating"] = sum(1 for fc, _ in results.values() if not np.isfinite(fc))
    return values


def runaway(vectors):
    """Figures of a run that the deck stopped when VOUT passed RUNAWAY_V: no margin at either load."""
    time = vector(vectors, "time")
    vout = vector(vectors, "vout")
    if vout[-1] < RUNAWAY_V:
        raise BenchError(f"the run ended at {time[-1] * 1e6:.3f} us with VOUT at {vout[-1]:.3f} V, short of its windows")
    vdd = vector(vectors, "vdd")
    pd = vector(vectors, "pd")
    values = {f"pm_{load}_deg": 0.0 for load in WINDOWS}
    values.update(pm_deg=0.0, oscillating=len(WINDOWS), runaway_us=time[-1] * 1e6)
    values.update(run_checks(vectors, time, vdd, pd, pd_release(time, pd, vdd)))
    return values


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    vectors = read_raw(os.path.join(directory, "loop.raw"))
    if vector(vectors, "time")[-1] < STOP * (1 - 1e-6):
        values = runaway(vectors)
    else:
        values = {**figures(analyse(vectors)), **settled(vectors)}
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
