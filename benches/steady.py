"""Steady-state benches of the macro (regulate, ripple, iq, wake) on one run at code 8 and 5 uA."""

import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import BENCHES  # noqa: E402
from spicerun import BenchError, corner_point, environment, macro_run, read_raw  # noqa: E402

STEADY_BENCHES = ("regulate", "ripple", "iq", "wake")
CENTRE_CODE = 8
STOP_US = 13.5


def main(argv):
    if len(argv) != 2 or argv[1] not in STEADY_BENCHES:
        raise BenchError(f"usage: steady.py {{{','.join(STEADY_BENCHES)}}}")
    env = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    vdd, temp = corner_point(env["SIGNOFF_HEADER"])
    raw = macro_run(env, os.getcwd(), CENTRE_CODE, vdd, temp, STOP_US)
    print(f"{argv[1]}: raw file {raw}", file=sys.stderr)

    # the deck and the raw file beside the bench's other files, where the datasheet's plots look for them
    shutil.copyfile(os.path.join(os.path.dirname(raw), "run.sp"), os.path.join(env["SIGNOFF_DIR"], "run.sp"))
    link = os.path.join(env["SIGNOFF_DIR"], argv[1] + ".raw")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(raw, link)

    for name, value in BENCHES[argv[1]](read_raw(raw)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"steady: {error}", file=sys.stderr)
        sys.exit(1)
