#!/usr/bin/env python3
"""Writes cells/divider.sch, with segment lengths from the kit's res_xhigh_po equations."""
import math
import sys

SHEET_RHO = 2000.0
TOTAL_OHM = 2.5e6
VOUT_NOMINAL = 2.5
SPEEDUP_SIDE_UM = 6.9
FILTER_LENGTH_UM = 67.8
FILTER_SIDE_UM = 7.0
FILTER_TOP_SIDE_UM = 7.3

MOS_GEOMETRY = """ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}"""


def body_width(w):
    return w - 0.056 - 0.0672 * max(0.69 - w, 0)


def head_ohm(w):
    return 188.2 / (body_width(w) + 1.41)


# the body's substrate factor in the kit model, taken at the upper terminal
def substrate_factor(v):
    def law(x):
        return 1.2 + 0.04126 * math.tanh(0.008697 * (39.86 - 2 * x))
    return law(v) / law(0.0)


def length_um(ohm, w, v_upper):
    body = (ohm - 2 * head_ohm(w)) / substrate_factor(v_upper)
    return round((body * body_width(w) / SHEET_RHO + 0.0592) / 0.005) * 0.005


def beta(code):
    return 0.48 / (1 + 0.006 * (code - 8))


def string():
    taps = [(f"T{c}", beta(c)) for c in range(16)] + [("S96", 0.5), ("S92", 1.2 / 2.3)]
    taps.sort(key=lambda tap: tap[1])
    segments = []
    lower, lower_ratio = "VSS", 0.0
    for name, ratio in taps + [("TOP", 1.0)]:
        ohm = (ratio - lower_ratio) * TOTAL_OHM
        w = 2.0 if ohm < 20e3 else 0.35
        segments.append((lower, name, ohm, w, length_um(ohm, w, ratio * VOUT_NOMINAL)))
        lower, lower_ratio = name, ratio
    return segments


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def pin(self, kind, x, y, n, name):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{n} lab={name}}}")

    def label(self, x, y, name):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={name}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def resistor(self, name, x, y, w, l, upper, lower):
        self.lines.append(f"C {{sky130_fd_pr/res_xhigh_po.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={w} L={l:.3f} model=res_xhigh_po spiceprefix=X mult=1}}")
        self.label(x, y - 30, upper)
        self.label(x, y + 30, lower)
        self.label(x - 20, y, "VSS")

    def mos(self, model, name, x, y, w, l, drain, gate, source, body):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf=1 mult=1 "
                          f"model={model} spiceprefix=X\n{MOS_GEOMETRY}")
        self.label(x + 20, y - 30, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, source)
        self.label(x + 20, y, body)


def main(path):
    sheet = Sheet()
    ports = [("iopin", "TOP"), ("iopin", "VSS"), ("iopin", "VDD")] + \
        [("ipin", f"TRIM{b}") for b in range(4)] + [("opin", "FB"), ("opin", "TAP96"), ("opin", "TAP92")]
    for n, (kind, name) in enumerate(ports):
        sheet.pin(kind, -400, -1000 + 20 * n, n + 1, name)

    sheet.text(0, -120, "string, 2.5 mohm")
    notes = {
        "VSS": "0.461 of top, to the code 15 tap",
        "T15": "one 0.6% step a segment, lengths net of the two 55 ohm heads; wide and long, as the kit model turns negative near 9 v across a 1 um segment and the solver found that point",
        "T2": "the step from code 2 to 1, split at the 96% tap",
        "T0": "up to the 92% tap",
        "S92": "0.478 of top",
    }
    for n, (lower, upper, ohm, w, l) in enumerate(reversed(string())):
        y = 80 * n
        sheet.resistor(f"R{19 - n}", 0, y, w, l, upper, lower)
        if lower in notes:
            sheet.text(40, y, notes[lower])

    sheet.text(700, -120, "trim inverters")
    for b in range(4):
        x = 700 + 200 * b
        sheet.mos("pfet_01v8_hvt", f"MI{2 * b}", x, 0, 0.5, 0.5, f"TRIMB{b}", f"TRIM{b}", "VDD", "VDD")
        sheet.mos("nfet_01v8", f"MI{2 * b + 1}", x, 150, 0.5, 0.5, f"TRIMB{b}", f"TRIM{b}", "VSS", "VSS")
    sheet.text(740, 200, "static, so high threshold and long for leakage")

    sheet.text(700, 300, "tap tree, trim0 at the taps and trim3 at fb")
    inputs = [f"T{c}" for c in range(16)]
    device = 0
    for level in range(4):
        outputs = ["FB"] if level == 3 else [f"S{level + 1}_{k}" for k in range(len(inputs) // 2)]
        for k, node in enumerate(outputs):
            for side in range(2):
                on, off = (f"TRIM{level}", f"TRIMB{level}") if side else (f"TRIMB{level}", f"TRIM{level}")
                x = 700 + 400 * (2 * k + side)
                y = 500 + 350 * level
                sheet.mos("nfet_01v8_lvt", f"M{device}", x, y, 0.42, 0.15, inputs[2 * k + side], on, node, "VSS")
                sheet.mos("pfet_01v8_lvt", f"M{device + 1}", x + 200, y, 0.42, 0.35, inputs[2 * k + side], off, node, "VDD")
                device += 2
        inputs = outputs
    sheet.text(740, 560, "transmission gates, minimum size because their channels load the taps")
    sheet.text(740, 580, "low threshold, as the hold taps near 0.75 v at ss_cold leave regular devices in weak inversion; every off gate is 0.3 v or more beyond its threshold")

    sheet.text(1400, 1900, "power-good tap filters")
    for n, (port, tap, top_side) in enumerate([("TAP96", "S96", FILTER_SIDE_UM), ("TAP92", "S92", FILTER_TOP_SIDE_UM)]):
        x = 1400 + 400 * n
        sheet.resistor(f"R{20 + n}", x, 2000, 0.35, FILTER_LENGTH_UM, tap, port)
        sheet.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x + 150} 1900 0 0 "
                           f"{{name=C{2 + 2 * n} W={top_side} L={top_side} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
        sheet.label(x + 150, 1870, "TOP")
        sheet.label(x + 150, 1930, port)
        sheet.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x + 150} 2100 0 0 "
                           f"{{name=C{3 + 2 * n} W={FILTER_SIDE_UM} L={FILTER_SIDE_UM} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
        sheet.label(x + 150, 2070, port)
        sheet.label(x + 150, 2130, "VSS")
    sheet.text(1440, 2200, "about 500 kohm and 2 x 100 ff; the comparator's tap switches kicked the bare taps by 30 mv, "
               "enough to throw the kit resistor model into a false solution")
    sheet.text(1440, 2220, "the capacitors split top in the tap's own ratio, so the port follows a top step without loading the string")

    sheet.text(700, 1900, "speed-up")
    sheet.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} 700 2000 0 0 "
                       f"{{name=C1 W={SPEEDUP_SIDE_UM} L={SPEEDUP_SIDE_UM} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
    sheet.label(700, 1970, "TOP")
    sheet.label(700, 2030, "T8")
    sheet.text(740, 2000, "about 100 ff, matched to the taps, the tree and fb, so that the middle tap jumps to its final value on a top step")

    with open(path, "w") as out:
        out.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cells/divider.sch")
