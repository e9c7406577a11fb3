"""Trim on transistors: the code picked at 27 C and 1.8 V, then the mean output across supply and temperature."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import TARGET_V, mean, pd_release, run_checks, vector, wake, window  # noqa: E402
from spicerun import BenchError, environment, macro_run, read_raw  # noqa: E402

SEARCH_POINT = (1.8, 27.0)
CROSSING_TEMPS = (-40.0, 85.0)
CROSSING_SUPPLIES = (1.62, 1.98)
CENTRE_CODE = 8
STEP = 0.006
TAPS = [f"xdut.xdivider.t{code}" for code in range(16)]

# a code run holds one code from PD release; a crossing run steps the supply after its first window
CODE_STOP_US = 13.5
CODE_WINDOW_US = (11.5, 13.5)
SUPPLY_STEP_US = 10.5
CROSSING_STOP_US = 17.5
CROSSING_WINDOWS_US = ((9.0, 10.5), (16.0, 17.5))
CROSSING_TMAX_NS = 5.0


def predicted_outputs(vout_centre, ratios):
    """VOUT(c) = VOUT(8) beta(8) / beta(c), from one run at the centre code and its tap ratios."""
    if len(ratios) != 16 or any(not 0.3 < r < 0.7 for r in ratios):
        raise BenchError(f"tap ratios out of range: {ratios}")
    return [vout_centre * ratios[CENTRE_CODE] / r for r in ratios]


def computed_code(predicted):
    return min(range(16), key=lambda c: abs(predicted[c] - TARGET_V))


def needs_neighbour(vout):
    """True when a confirming run misses 2.50 V by more than half a step."""
    return abs(vout - TARGET_V) > 0.5 * STEP * TARGET_V


def neighbour(code, vout):
    """The next code towards 2.50 V, since the output rises with the code."""
    candidate = code + 1 if vout < TARGET_V else code - 1
    return candidate if 0 <= candidate <= 15 else None


def closest(results):
    """The code whose output is closest to 2.50 V, from {code: vout}."""
    if not results:
        raise BenchError("no code was run")
    return min(results, key=lambda c: abs(results[c] - TARGET_V))


def error_pct(outputs):
    """Worst absolute error of the mean outputs from 2.50 V, in percent."""
    if not outputs:
        raise BenchError("no outputs to judge")
    return max(abs(v / TARGET_V - 1.0) * 100.0 for v in outputs)


def settled_means(vectors, windows_us):
    """Means and drifts of VOUT over each window, after a wake that ended before the first."""
    time = vector(vectors, "time")
    vdd = vector(vectors, "vdd")
    pd = vector(vectors, "pd")
    vout = vector(vectors, "vout")
    results = [window(time, vout, a * 1e-6, b * 1e-6) for a, b in windows_us]
    first = windows_us[0][0] * 1e-6
    before = time <= first
    release = pd_release(time, pd, vdd)
    end = wake(time[before], vout[before], vector(vectors, "ready")[before], vdd[before], release, results[0][0])
    return results, run_checks(vectors, time, vdd, pd, release), end


class Runner:
    def __init__(self, env, root):
        self.env = env
        self.root = root
        self.falls = 0
        self.count_errors = 0
        self.drifts = []
        self.log = []

    def run(self, name, code, vdd, temp, windows_us, stop_us, t_supply_us=30.0, dvdd=0.0, tmax_ns=2.0,
            taps=False):
        raw = macro_run(self.env, self.root, code, vdd, temp, stop_us, t_supply_us=t_supply_us, dvdd=dvdd,
                        tmax_ns=tmax_ns)
        data = read_raw(raw)
        results, checks, end = settled_means(data, windows_us)
        self.falls += checks["run_falls"]
        self.count_errors += checks["count_errors"]
        self.drifts += [abs(drift) for _, drift in results]
        self.log.append(f"{name}: code {code}, means {' '.join(f'{m:.4f}' for m, _ in results)} V, "
                        f"drifts {' '.join(f'{1e3 * d:+.2f}' for _, d in results)} mV, wake ends {end * 1e6:.2f} us, "
                        f"{checks['wake_clocks']} clocks from BIAS_OK to RUN, raw file {raw}")
        ratios = None
        if taps:
            a, b = (t * 1e-6 for t in windows_us[0])
            top = mean(data["time"], vector(data, "xdut.top"), a, b)
            ratios = [mean(data["time"], vector(data, tap), a, b) / top for tap in TAPS]
        return [m for m, _ in results], ratios


def main():
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    runner = Runner(env, os.getcwd())
    vdd, temp = SEARCH_POINT

    # centre code, then the code computed from the tap ratios, confirmed by a run of its own
    (centre,), ratios = runner.run("code8", CENTRE_CODE, vdd, temp, [CODE_WINDOW_US], CODE_STOP_US, taps=True)
    results = {CENTRE_CODE: centre}
    code = computed_code(predicted_outputs(centre, ratios))
    if code not in results:
        results[code] = runner.run(f"code{code}", code, vdd, temp, [CODE_WINDOW_US], CODE_STOP_US)[0][0]
    if needs_neighbour(results[code]):
        other = neighbour(code, results[code])
        if other is not None and other not in results:
            results[other] = runner.run(f"code{other}", other, vdd, temp, [CODE_WINDOW_US], CODE_STOP_US)[0][0]
    code = closest(results)

    outputs = [results[code]]
    low, high = CROSSING_SUPPLIES
    for crossing_temp in CROSSING_TEMPS:
        means, _ = runner.run(f"crossing{crossing_temp:+.0f}c", code, low, crossing_temp, CROSSING_WINDOWS_US,
                              CROSSING_STOP_US, t_supply_us=SUPPLY_STEP_US, dvdd=round(high - low, 3),
                              tmax_ns=CROSSING_TMAX_NS)
        outputs += means
    for line in runner.log:
        print(f"trim: {line}", file=sys.stderr)
    print(f"trim: tap ratios {' '.join(f'{r:.5f}' for r in ratios)}", file=sys.stderr)
    print(f"code = {code}")
    print(f"runs = {len(runner.log)}")
    print(f"run_falls = {runner.falls}")
    print(f"count_errors = {runner.count_errors}")
    print(f"drift_mv = {1e3 * max(runner.drifts):.4f}")
    print(f"vout_err_pct = {error_pct(outputs):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
