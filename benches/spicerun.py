"""Deck writing, ngspice runs and raw-file reading for the command benches."""

import hashlib
import os
import re
import subprocess
import time

import numpy as np


class BenchError(RuntimeError):
    pass


def environment(*names):
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set: run this bench through signoff")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in values and not os.path.isfile(values[name]):
            raise BenchError(f"{name} names a missing file: {values[name]}")
    return values


def run_ngspice(deck_path, raw_path=None):
    """Run one deck in batch mode; any ngspice error fails the bench."""
    log_path = os.path.splitext(deck_path)[0] + ".log"
    command = ["ngspice", "-b"]
    if raw_path:
        command += ["-r", raw_path]
    command.append(deck_path)
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(os.path.abspath(deck_path)))
    with open(log_path) as log:
        text = log.read()
    # a singular matrix in the operating point is a warning that gmin stepping resolves
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|aborted|timestep too small|iteration limit", line, re.I)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {deck_path}: {detail} (log {log_path})")
    return text


# a macro run from PD release: code pins, supply step, 5 uA load
MACRO_DECK = """withy-boost macro run: code {code}, {vdd:g} V (+{dvdd:g} V at {t_supply:g} us), {temp:g} C, {stop:g} us
{header}
.include {netlist}
.include {root}/top/boost.spice
.include {root}/build/spice/ctrl.spice
.param v_start = {{vdd}} t_rise = 10n t_clock = 0.5u t_wake = 1u t_step = 30u t_sleep = 40u t_fall = 50u
.param t_supply = {t_supply:g}u dvdd = {dvdd:g} iload = 5u iload_step = 5u
.include {root}/benches/macro.spice
{trim_pins}
xdut VDD VSS VOUT CLK VREF PD TRIM0 TRIM1 TRIM2 TRIM3 READY boost
.save {vectors}
.control
set num_threads=1
tran 1n {stop:g}u 0 {tmax:g}n
write run.raw {vectors}
.endc
.end
"""

# vectors of the steady-state benches and the trim bench's code runs, so that one run serves them all
MACRO_VECTORS = (["v(vdd)", "v(pd)", "v(clk)", "v(vout)", "v(ready)", "v(xdut.run)", "v(xdut.bias_ok)",
                  "v(xdut.vreg)", "i(vsupply)", "i(vreference)", "v(xdut.top)", "v(xdut.fb)",
                  "v(xdut.refss)"]
                 + [f"v(xdut.xdivider.t{code})" for code in range(16)])

# a bench that finds its run started by another polls for it this many times, a second apart
SHARED_POLLS = 3600


TEMP_LINE = r"(?im)^\.temp\s+(\S+)\s*$"
VDD_LINE = r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$"


def header_at(header_text, vdd, temp):
    """The corner's header with its supply and temperature replaced."""
    text, temps = re.subn(TEMP_LINE, f".temp {temp:g}", header_text)
    text, supplies = re.subn(VDD_LINE, f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("the corner header has no single .temp and .param vdd line")
    return text


def corner_point(header_path):
    """Supply and temperature of the corner's header."""
    with open(header_path) as handle:
        text = handle.read()
    temps = re.findall(TEMP_LINE, text)
    supplies = re.findall(VDD_LINE, text)
    if len(temps) != 1 or len(supplies) != 1:
        raise BenchError(f"{header_path} has no single .temp and .param vdd line")
    try:
        return float(supplies[0]), float(temps[0])
    except ValueError:
        raise BenchError(f"{header_path}: .temp {temps[0]} or .param vdd={supplies[0]} is not a number") from None


def trim_pins(code, vdd):
    return "\n".join(f"vtrim{bit} trim{bit}_source 0 {((code >> bit) & 1) * vdd:g}" for bit in range(4))


def macro_deck(env, root, code, vdd, temp, stop_us, t_supply_us=30.0, dvdd=0.0, tmax_ns=2.0, netlist=None):
    """Deck text of a macro run at the given code, supply and temperature on the corner's header."""
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    return MACRO_DECK.format(code=code, vdd=vdd, dvdd=dvdd, t_supply=t_supply_us, temp=temp, stop=stop_us,
                             header=header_at(header, vdd, temp), root=root,
                             netlist=netlist or env["SIGNOFF_NETLIST"], trim_pins=trim_pins(code, vdd),
                             vectors=" ".join(MACRO_VECTORS), tmax=tmax_ns)


def run_key(text, paths):
    """Digest of a deck's text and of every file whose content it depends on, comment lines aside,
    because signoff heads each bench's copy of the netlist with the bench's name."""
    digest = hashlib.sha256(text.encode())
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"missing file {path}")
        with open(path, "rb") as handle:
            for line in handle:
                if not line.startswith(b"*"):
                    digest.update(line)
    return digest.hexdigest()[:20]


def shared_run(deck_text, key, folder_root, polls=SHARED_POLLS, pause=1.0):
    """Raw file of the deck: run here by the first bench that asks for this key, read by the others."""
    folder = os.path.join(folder_root, key)
    os.makedirs(folder_root, exist_ok=True)
    try:
        os.mkdir(folder)
    except FileExistsError:
        for _ in range(polls):
            if os.path.isfile(os.path.join(folder, "done")):
                return os.path.join(folder, "run.raw")
            if os.path.isfile(os.path.join(folder, "failed")):
                with open(os.path.join(folder, "failed")) as handle:
                    raise BenchError(f"the shared run {folder} failed: {handle.read().strip()}")
            time.sleep(pause)
        raise BenchError(f"the shared run {folder} did not end within {polls} polls")
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    try:
        run_ngspice(deck)
    except BenchError as error:
        with open(os.path.join(folder, "failed"), "w") as handle:
            handle.write(str(error) + "\n")
        raise
    open(os.path.join(folder, "done"), "w").close()
    return os.path.join(folder, "run.raw")


def macro_run(env, root, code, vdd, temp, stop_us, **options):
    """Raw file of a macro run, shared with every bench of this sign-off run that asks for the same one."""
    deck = macro_deck(env, root, code, vdd, temp, stop_us, **options)
    key = run_key(macro_deck(env, root, code, vdd, temp, stop_us, netlist="NETLIST", **options),
                  [env["SIGNOFF_NETLIST"]] + [os.path.join(root, path) for path in INCLUDED]
                  + spice_init())
    folder_root = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(env["SIGNOFF_DIR"]))), "shared")
    return shared_run(deck, key, folder_root)


INCLUDED = ("top/boost.spice", "build/spice/ctrl.spice", "benches/macro.spice")


def spice_init():
    """The .spiceinit that ngspice reads, which changes its compatibility mode."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    path = os.path.join(folder, ".spiceinit") if folder else None
    return [path] if path and os.path.isfile(path) else []


def read_raw(path):
    """Read an ngspice binary raw file of real vectors into a dict of arrays."""
    if not os.path.isfile(path):
        raise BenchError(f"no raw file {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    count = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise BenchError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            fields = line.split()
            names.append(fields[1].lower())
    if count is None or len(names) != count:
        raise BenchError(f"{path}: garbled header")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    points = body.size // count
    if points == 0:
        raise BenchError(f"{path} holds no points")
    table = body[: points * count].reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        vectors[key] = table[:, index]
    return vectors
