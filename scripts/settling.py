#!/usr/bin/env python3
"""VOUT's mean over consecutive windows of a macro run, from the raw file that its deck wrote."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import mean, vector  # noqa: E402
from spicerun import BenchError, read_raw  # noqa: E402


def window_means(time, signal, start, width):
    """Means over [start, start + width], [start + width, start + 2 width], ... up to the run's end."""
    if width <= 0:
        raise BenchError(f"the window width must be positive, not {width:g} s")
    count = int((time[-1] - start) / width * (1 + 1e-9))
    if count < 1:
        raise BenchError(f"the run ends at {time[-1]:.3g} s, before one window from {start:.3g} s")
    spans = [(start + index * width, start + (index + 1) * width) for index in range(count)]
    return [(begin, end, mean(time, signal, begin, end)) for begin, end in spans]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--signal", default="vout")
    parser.add_argument("--start-us", type=float, default=3.0)
    parser.add_argument("--width-us", type=float, default=0.5)
    args = parser.parse_args(argv)
    vectors = read_raw(args.raw)
    rows = window_means(vector(vectors, "time"), vector(vectors, args.signal), 1e-6 * args.start_us,
                        1e-6 * args.width_us)
    for begin, end, level in rows:
        print(f"{1e6 * begin:6.2f} {1e6 * end:6.2f} {level:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"settling: {error}", file=sys.stderr)
        sys.exit(1)
