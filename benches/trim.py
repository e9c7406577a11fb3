"""Trim on transistors: binary search at 27 C and 1.8 V, then the mean output across supply and temperature."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import BenchError, environment, run_ngspice  # noqa: E402

TARGET_V = 2.50
SEARCH_POINT = (1.8, 27.0)
CROSSING_TEMPS = (-40.0, 85.0)
CROSSING_SUPPLIES = (1.62, 1.98)

# the sweep holds each code for CODE_US and averages its last AVERAGE_US
WAKE_US = 10.0
CODE_US = 0.8
AVERAGE_US = 0.3
SUPPLY_STEP_US = 11.0
SUPPLY_STOP_US = 14.0

DECK = """withy-boost trim run: {what}
{header}
.include {netlist}
.include {root}/top/boost.spice
.include {root}/build/spice/ctrl.spice
.param t_wake = 1u t_sleep = 1 t_fall = 1 t_step = 1 iload = 5u iload_step = 5u
.param t_supply = {t_supply}u dvdd = {dvdd}
.include {root}/benches/macro.spice
{trim_pins}
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.option method=gear
.save v(VOUT)
.control
set num_threads=1
tran 2n {stop}u 0 5n
{measures}
.endc
.end
"""


def code_schedule(codes, vdd):
    """PWL sources for the trim pins, holding codes[k] from WAKE_US + k CODE_US."""
    lines = []
    for bit in range(4):
        points = [f"0 {((codes[0] >> bit) & 1) * vdd:g}"]
        for k in range(1, len(codes)):
            t = WAKE_US + k * CODE_US
            points.append(f"{t - 0.001:.3f}u {((codes[k - 1] >> bit) & 1) * vdd:g}")
            points.append(f"{t:.3f}u {((codes[k] >> bit) & 1) * vdd:g}")
        lines.append(f"vtrim{bit} trim{bit}_source 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def sweep_windows(count):
    return [(WAKE_US + (k + 1) * CODE_US - AVERAGE_US, WAKE_US + (k + 1) * CODE_US) for k in range(count)]


def binary_search(measure):
    """Largest code whose output is at most the target, then the closer of it and the next code."""
    results = {}

    def output(code):
        if code not in results:
            results[code] = measure(code)
        return results[code]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if output(trial) <= TARGET_V:
            code = trial
    candidates = [code] + ([code + 1] if code < 15 else [])
    best = min(candidates, key=lambda c: abs(output(c) - TARGET_V))
    return best, results


def error_pct(outputs):
    """Worst absolute error of the mean outputs from the target, in percent."""
    if not outputs:
        raise BenchError("no outputs to judge")
    return max(abs(v / TARGET_V - 1.0) * 100.0 for v in outputs)


def header_at(header_text, vdd, temp):
    """The corner's header with its supply and temperature replaced."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", header_text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("the corner header has no single .temp and .param vdd line")
    return text


def run_deck(env, root, name, vdd, temp, what, codes, windows, t_supply, dvdd, stop):
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = header_at(handle.read(), vdd, temp)
    measures = "\n".join(f"meas tran mean{k} avg v(VOUT) from={a:.3f}u to={b:.3f}u\n"
                         f"echo \"mean{k} = $&mean{k}\"" for k, (a, b) in enumerate(windows))
    deck = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(what=what, header=header, root=root, netlist=env["SIGNOFF_NETLIST"],
                                 trim_pins=code_schedule(codes, vdd), t_supply=t_supply, dvdd=dvdd,
                                 stop=stop, measures=measures))
    return means(run_ngspice(deck), len(windows), deck)


def means(log, count, where):
    """The run's mean outputs, in window order; a missing or garbled one fails."""
    values = []
    for k in range(count):
        found = re.findall(rf"^mean{k} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{where}: no mean output {k} in the log")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise BenchError(f"{where}: garbled mean output {k}: {found[0]!r}") from None
    return values


def main():
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    root = os.getcwd()

    # the output depends only on the settled code, so the tester's search is played over one sweep
    codes = list(range(16))
    sweep = run_deck(env, root, "trim_sweep", *SEARCH_POINT, "sweep of the 16 codes at 27 C and 1.8 V",
                     codes, sweep_windows(16), 5.0e5, 0, WAKE_US + 16 * CODE_US)
    code, visited = binary_search(lambda c: sweep[c])
    print(f"trim: sweep {' '.join(f'{v:.4f}' for v in sweep)}; visited {sorted(visited)}", file=sys.stderr)

    outputs = [sweep[code]]
    low, high = CROSSING_SUPPLIES
    for temp in CROSSING_TEMPS:
        windows = [(SUPPLY_STEP_US - 1.0, SUPPLY_STEP_US), (SUPPLY_STOP_US - 1.0, SUPPLY_STOP_US)]
        outputs += run_deck(env, root, f"trim_{temp:+.0f}c", low, temp,
                            f"code {code}, {low} then {high} V, {temp:g} C", [code], windows,
                            SUPPLY_STEP_US, round(high - low, 3), SUPPLY_STOP_US)
    print(f"trim: outputs {' '.join(f'{v:.4f}' for v in outputs)}", file=sys.stderr)
    print(f"code = {code}")
    print(f"vout_err_pct = {error_pct(outputs):.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
