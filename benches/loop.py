"""Loop gain, crossover and phase margin from the loop bench's injection run."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import BenchError, read_raw  # noqa: E402

BASE_HZ = 100e3
HARMONICS = [1, 2, 3, 5, 8, 13]
WINDOWS = {"1ua": (10e-6, 20e-6), "5ua": (24e-6, 34e-6)}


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
    """Crossover frequency and phase margin, interpolated in log frequency."""
    magnitude = np.abs(gains)
    phase = np.degrees(np.unwrap(np.angle(gains)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    for i in range(len(frequencies) - 1):
        if magnitude[i] >= 1.0 > magnitude[i + 1]:
            x0, x1 = np.log(frequencies[i]), np.log(frequencies[i + 1])
            y0, y1 = np.log(magnitude[i]), np.log(magnitude[i + 1])
            fraction = y0 / (y0 - y1)
            fc = float(np.exp(x0 + fraction * (x1 - x0)))
            phase_at_fc = phase[i] + fraction * (phase[i + 1] - phase[i])
            return fc, float(180.0 + phase_at_fc)
    raise BenchError(f"no crossover between {frequencies[0]:.0f} and {frequencies[-1]:.0f} Hz: "
                     f"|T| = {np.array2string(magnitude, precision=3)}")


def analyse(vectors):
    for name in ("time", "fb", "fb_ea"):
        if name not in vectors:
            raise BenchError(f"the raw file has no {name}")
    frequencies = [BASE_HZ * h for h in HARMONICS]
    results = {}
    for load, (start, stop) in WINDOWS.items():
        gains = loop_gain(vectors["time"], vectors["fb"], vectors["fb_ea"], frequencies, start, stop)
        results[load] = crossover(frequencies, gains)
    return results


def figures(results):
    """Per-load figures, the 1 uA crossover, and the worse phase margin of the two loads."""
    values = {}
    for load, (fc, pm) in results.items():
        values[f"fc_{load}_khz"] = fc / 1e3
        values[f"pm_{load}_deg"] = pm
    values["fc_khz"] = results["1ua"][0] / 1e3
    values["pm_deg"] = min(pm for _, pm in results.values())
    return values


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(analyse(read_raw(os.path.join(directory, "loop.raw")))).items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
