"""Deck writing, ngspice runs and raw-file reading for the command benches."""

import os
import re
import subprocess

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
