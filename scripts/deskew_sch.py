#!/usr/bin/env python3
"""Write cells/deskew.sch from the section and load tables below."""

import argparse
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BITS = 6
SECTIONS = 5
SECTION_FINS = 8
SECTION_R = "3.8k"
CROSS_FINS = 2
OUTPUT_FINS = 8

# One code unit is 0.43 fF. The code-5 loads carry 10% more than their count so that the
# carry from 31 to 32 steps forward: a large load behind its switch weighs a little less.
UNIT_FF = 0.43
BIT_SCALE = {5: 1.10}

# loads on the end node of each section: bit -> [(section, units)]
LOADS = {
    5: [(section, 6.4) for section in range(1, SECTIONS + 1)],
    4: [(section, 3.2) for section in range(1, SECTIONS + 1)],
    3: [(section, 1.6) for section in range(1, SECTIONS + 1)],
    2: [(2, 2), (3, 2)],
    1: [(1, 1), (4, 1)],
    0: [(2, 0.5), (5, 0.5)],
}

HEADER = """v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
"""


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.slot = 0

    def place(self):
        x = (self.slot % 10) * 240
        y = (self.slot // 10) * 200
        self.slot += 1
        return x, y

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x - 40} {y + 50} 0 0 0.2 0.2 {{}}")

    def pin(self, kind, number, net):
        y = 40 * number
        self.lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{number} lab={net}}}")

    def mos(self, name, kind, drain, gate, source, fins, note):
        x, y = self.place()
        model = "pmos_lvt" if kind == "pmos" else "nmos_lvt"
        body = "vdd" if kind == "pmos" else "vss"
        self.lines.append(f"C {{{kind}4.sym}} {x} {y} 0 0 {{name={name} model={model} w=0 l=20n "
                          f"extra=\"nfin={fins}\" m=1}}")
        top, bottom = (source, drain) if kind == "pmos" else (drain, source)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y + 30, bottom)
        self.label(x - 20, y, gate)
        self.label(x + 20, y, body)
        self.note(x, y, note)

    def passive(self, name, symbol, top, bottom, value, note):
        x, y = self.place()
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} value=\"{value}\" m=1}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(x, y, note)

    def inverter(self, name, source, output, fins, note):
        self.mos(f"M{name}p", "pmos", output, source, "vdd", fins, note)
        self.mos(f"M{name}n", "nmos", output, source, "vss", fins, note)


def switch_fins(units):
    return max(1, round(units))


def draw():
    sheet = Sheet()

    # ports
    ports = [("ipin", "ckin"), ("ipin", "ckinb")]
    ports += [("ipin", f"code{bit}") for bit in range(BITS - 1, -1, -1)]
    ports += [("opin", "ck"), ("opin", "ckb"), ("iopin", "vdd"), ("iopin", "vss")]
    for number, (kind, net) in enumerate(ports, start=1):
        sheet.pin(kind, number, net)

    # code inverses
    for bit in range(BITS - 1, -1, -1):
        sheet.inverter(f"cb{bit}", f"code{bit}", f"code{bit}_b", 1, "1 fin, static code inverse")

    # two chains, ck from ckin and ckb from ckinb, six inversions each
    for side, source in (("ck", "ckin"), ("ckb", "ckinb")):
        other = "ckb" if side == "ck" else "ck"
        node = source
        for section in range(1, SECTIONS + 1):
            drive = f"{side}_d{section}"
            end = f"{side}_{section}"
            sheet.inverter(f"{side}{section}", node, drive, SECTION_FINS,
                           "8 fins, full swing into the loaded end node at ss")
            sheet.inverter(f"{side}x{section}", f"{other}_d{section}", drive, CROSS_FINS,
                           "2 fins, pulls both chains to opposite edges")
            sheet.passive(f"R{side}{section}", "res", drive, end, f"\\{{{SECTION_R}*rscale\\}}",
                          "3.8 kohm, range set by RC so it holds over corners")
            node = end
        sheet.inverter(f"{side}o", node, side, OUTPUT_FINS, "8 fins, drives the slicer clock input")

        # switched loads
        for bit in range(BITS - 1, -1, -1):
            for section, units in LOADS[bit]:
                end = f"{side}_{section}"
                plate = f"{end}_c{bit}"
                fins = switch_fins(units)
                farads = units * UNIT_FF * BIT_SCALE.get(bit, 1.0)
                tag = f"{side}{section}_{bit}"
                sheet.mos(f"Mn{tag}", "nmos", end, f"code{bit}", plate, fins,
                          f"{fins} fin{'s' if fins > 1 else ''}, about one a code unit")
                sheet.mos(f"Mp{tag}", "pmos", end, f"code{bit}_b", plate, fins,
                          f"{fins} fin{'s' if fins > 1 else ''}, about one a code unit")
                sheet.mos(f"Mr{tag}", "nmos", plate, f"code{bit}_b", "vss", 1,
                          "1 fin, parks the idle capacitor low")
                sheet.passive(f"C{tag}", "capa", plate, "vss", f"\\{{{farads:.4g}f*cscale\\}}",
                              f"{farads:.3g} fF, {units:g} code unit{'s' if units != 1 else ''}")
    return HEADER + "\n".join(sheet.lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=os.path.join(ROOT, "cells", "deskew.sch"))
    args = parser.parse_args()
    with open(args.output, "w") as handle:
        handle.write(draw())


if __name__ == "__main__":
    main()
