"""Split a mismatch sample's amplifier offset into the share of each device.

Reads the decks that `signoff sim benches/crossings.toml ea_open --samples N` writes, reruns their
operating point with one device at a time returned to its nominal threshold or sheet resistance,
and prints each device's draw and its share of the offset.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

OFFSET = "(v(FB_AC) - v(REFSS_AC)) * 1000"
MOSFET = re.compile(r"sky130_fd_pr__([np]fet_01v8(?:_lvt)?)$")
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po$")
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SplitError(Exception):
    pass


def devices(cells, subckt="ea"):
    """[(instance, [vector, ...], area)] for every kit MOSFET and res_high_po inside the subcircuit."""
    body = re.search(rf"(?ms)^\.subckt {subckt} .*?^\.ends", cells)
    if not body:
        raise SplitError(f"no subcircuit {subckt}")
    found = []
    for line in body[0].splitlines():
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        name = words[0].lower()
        size = dict(word.lower().split("=", 1) for word in words if re.match(r"(?i)(w|l|mult)=[\d.]+$", word))
        area = float(size.get("w", "nan")) * float(size.get("l", "nan")) * float(size.get("mult", "1"))
        if model and MOSFET.match(model):
            found.append((name, [f"@m.{{top}}.{name}.m{model}[delvto]"], model, area))
        elif model and RESISTOR.match(model):
            found.append((name, [f"@r.{{top}}.{name}.rbody[resistance]", f"@r.{{top}}.{name}.rhead[resistance]"],
                          model, area))
    if not found:
        raise SplitError(f"no kit device in {subckt}")
    return found


def circuit(deck):
    """The deck without its control block and .end, so that a new one can follow."""
    head = deck.split("\n.control", 1)[0]
    if ".include" not in head:
        raise SplitError("the deck includes no models")
    return head.rstrip() + "\n"


def probe_deck(deck, vectors, offset=OFFSET):
    lines = ["op", f"let offset = {offset}", 'echo "offset = $&offset"']
    for index, vector in enumerate(vectors):
        lines += [f"let value = {vector}", f'echo "v{index} = $&value"']
    return circuit(deck) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def split_deck(deck, groups, drawn, nominal, offset=OFFSET):
    """One operating point for each group of vectors set to nominal, then set back to its draw."""
    lines = []
    for index, group in enumerate(groups):
        lines += [f"alter {vector} = {nominal[vector]!r}" for vector in group]
        lines += ["op", f"let offset = {offset}", f'echo "g{index} = $&offset"']
        lines += [f"alter {vector} = {drawn[vector]!r}" for vector in group]
    return circuit(deck) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def values(text, names):
    """{name: float} from 'name = number' lines; a missing or garbled name is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SplitError(f"{match[1]} is not a number: {match[2]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SplitError(f"not printed: {', '.join(missing)}")
    return found


def shares(offset, without):
    """Each group's share: the sample's offset less the offset with that group at nominal."""
    return [offset - value for value in without]


def matching(path):
    """The kit's matching constants, {parameter name: value}, from its global model file."""
    found = dict(re.findall(r"(?m)^\+\s*(sw_mm_\w+)\s*=\s*([-+.\deE]+)", Path(path).read_text()))
    if not found:
        raise SplitError(f"no matching constants in {path}")
    return {name: float(value) for name, value in found.items()}


def spread(model, area, constants):
    """One sigma of a device's draw, in mV of threshold or % of body resistance."""
    key = f"sw_mm_vth0_{model}" if "fet" in model else f"sw_mm_{model}"
    if key not in constants or not area > 0:
        raise SplitError(f"no matching constant or area for {model}")
    return constants[key] * (1000 if "fet" in model else 100) / area ** 0.5


def slope(rows):
    """Least-squares share per unit of draw through the origin, from (draw, share) pairs."""
    power = sum(draw * draw for draw, _ in rows)
    if power == 0:
        raise SplitError("no draw to fit")
    return sum(draw * part for draw, part in rows) / power


def spice(deck, folder, init):
    path = Path(folder) / "split.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(init).resolve()), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    return done.stdout + done.stderr


def probe(deck, folder, init, vectors):
    text = spice(probe_deck(deck, vectors), folder, init)
    found = values(text, ["offset"] + [f"v{i}" for i in range(len(vectors))])
    return found["offset"], {vector: found[f"v{i}"] for i, vector in enumerate(vectors)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--nominal", required=True, help="run.sp of the run with no mismatch")
    parser.add_argument("--init", required=True, help="the folder of the run's .spiceinit")
    parser.add_argument("--instance", default="xac")
    parser.add_argument("--offset", default=OFFSET)
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                      "sky130A/libs.tech/combined/continuous/models_global.spice"))
    parser.add_argument("samples", nargs="+", help="run.sp of each mismatch sample")
    args = parser.parse_args(argv)

    nominal_path = Path(args.nominal)
    found = devices((nominal_path.parent / "cells.spice").read_text())
    groups = [(name, [vector.format(top=args.instance) for vector in vectors]) for name, vectors, _, _ in found]
    vectors = [vector for _, group in groups for vector in group]
    nominal_offset, nominal = probe(nominal_path.read_text(), nominal_path.parent, args.init, vectors)
    print(f"nominal offset_mv = {nominal_offset:.3f}")

    table = {name: [] for name, _ in groups}
    for sample in map(Path, args.samples):
        deck = sample.read_text()
        offset, drawn = probe(deck, sample.parent, args.init, vectors)
        text = spice(split_deck(deck, [group for _, group in groups], drawn, nominal), sample.parent, args.init)
        without = values(text, [f"g{i}" for i in range(len(groups))])
        parts = shares(offset, [without[f"g{i}"] for i in range(len(groups))])
        print(f"{sample.parent.name} offset_mv = {offset:.3f}, sum of shares {sum(parts):.3f}, "
              f"rest {offset - nominal_offset - sum(parts):.3f}")
        for (name, group), part in zip(groups, parts):
            draw = drawn[group[0]] - nominal[group[0]]
            if "rbody" in group[0]:
                draw = 100 * draw / nominal[group[0]]
            else:
                draw *= 1000
            table[name].append((draw, part))

    constants = matching(args.kit)
    print("device  " + "  ".join(f"draw{i + 1:<3d} share{i + 1:<2d}" for i in range(len(args.samples)))
          + "  mean share   sigma  slope  sigma_mv")
    total = 0.0
    for (name, row), (_, _, model, area) in zip(table.items(), found):
        mean = sum(part for _, part in row) / len(row)
        sigma = spread(model, area, constants)
        part = slope(row) * sigma
        total += part * part
        print(f"{name:7s} " + "  ".join(f"{draw:7.3f} {part:7.3f}" for draw, part in row)
              + f"  {mean:7.3f}  {sigma:7.3f} {slope(row):6.3f} {abs(part):7.3f}")
    print(f"offset sigma from the kit's matching constants = {total ** 0.5:.2f} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SplitError as error:
        sys.exit(f"ea_offset_split: {error}")
