#!/usr/bin/env python3
"""Slicer offset before and after trim, over mismatch seeds at one corner."""

import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import spice  # noqa: E402

SEEDS = 24
FIRST_SEED = 7001
SIGMA_ONE_FIN = 0.010

CLOCK = 125e-12
FIRST_EDGE = 30e-12
SAMPLE_DELAY = 100e-12
CLOCK_EDGE = 10e-12
MAX_STEP = "1p"

UNTRIMMED_RANGE = 0.030
UNTRIMMED_STEPS = 6
TRIMMED_RANGE = 0.012
TRIMMED_STEPS = 5
MAJORITY_CLOCKS = 3
TRIM_BITS = 6
TRIM_START = 32
TRIM_STEP_LIMIT = 80

VREF = 0.35
SOURCE_OHMS = 50.0
SIDE_OHMS = 25.0
OPEN_OHMS = 1e12

DEVICE = re.compile(r"^\s*[MN]\S*\s+(?:\S+\s+){4}[np]mos_\w+\b", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# netlist handling

def subckt_text(netlist, name):
    """The lines of one .subckt block, from its header to its .ends."""
    lines = netlist.splitlines()
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise BenchError(f"no .subckt {name} in the netlist")
    for index in range(start + 1, len(lines)):
        fields = lines[index].split()
        if fields and fields[0].lower() == ".ends":
            return "\n".join(lines[start:index + 1]) + "\n"
        if fields and fields[0].lower() == ".subckt":
            break
    raise BenchError(f".subckt {name} has no .ends")


def device_fins(line):
    match = re.search(r"\bnfin\s*=\s*([0-9]+)\b", line, re.IGNORECASE)
    if not match or int(match.group(1)) < 1:
        raise BenchError(f"device line without a fin count: {line.strip()}")
    return int(match.group(1))


def with_mismatch(subckt, new_name, rng, sigma_one_fin=SIGMA_ONE_FIN):
    """Copy of a subckt under a new name, with a threshold shift on every transistor.

    Returns the text and the shifts in volts, in device order.
    """
    lines = subckt.splitlines()
    header = lines[0].split()
    if len(header) < 3 or header[0].lower() != ".subckt":
        raise BenchError("the text does not start with a .subckt line")
    old_name = header[1]
    header[1] = new_name
    out = [" ".join(header)]
    shifts = []
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            out.append(f".ends {new_name}")
            continue
        if DEVICE.match(line):
            if "delvtrand" in line.lower():
                raise BenchError(f"device already carries delvtrand: {line.strip()}")
            shift = rng.normal(0.0, sigma_one_fin / math.sqrt(device_fins(line)))
            shifts.append(shift)
            line = f"{line.rstrip()} delvtrand={shift:.6e}"
        elif fields and fields[0][0].upper() in "MN" and "mos" in line.lower():
            raise BenchError(f"transistor line not understood: {line.strip()}")
        out.append(line)
    if not shifts:
        raise BenchError(f"subckt {old_name} holds no transistor")
    return "\n".join(out) + "\n", shifts


# searches

def majority(decisions):
    if not decisions or len(decisions) % 2 == 0:
        raise BenchError(f"majority needs an odd number of decisions, got {len(decisions)}")
    return 1 if 2 * sum(decisions) > len(decisions) else 0


class Bisection:
    """Trip point of a comparator whose output is 1 above it."""

    def __init__(self, low, high, steps):
        self.low, self.high = low, high
        self.low_seen = self.high_seen = False
        self.steps_left = steps

    @property
    def done(self):
        return self.steps_left <= 0

    def next_input(self):
        return 0.5 * (self.low + self.high)

    def update(self, applied, decision):
        if decision:
            self.high, self.high_seen = applied, True
        else:
            self.low, self.low_seen = applied, True
        self.steps_left -= 1

    def result(self):
        if not (self.low_seen and self.high_seen):
            raise BenchError(f"trip point outside the search range ({self.low:.4g} to {self.high:.4g})")
        return 0.5 * (self.low + self.high)


class TrimSearch:
    """Offset calibration as the controller runs it.

    q high with the inputs tied means the offset leans positive, so the code steps down.
    The search stops at the first reversal (dither), or when the code is pinned at an end.
    """

    def __init__(self, start=TRIM_START, bits=TRIM_BITS, limit=TRIM_STEP_LIMIT):
        self.code = start
        self.top = (1 << bits) - 1
        self.last_step = 0
        self.steps_left = limit
        self.dithered = self.pinned = False

    @property
    def done(self):
        return self.dithered or self.pinned

    def update(self, decisions):
        if self.done:
            raise BenchError("trim search updated after it finished")
        if self.steps_left <= 0:
            raise BenchError("trim search ran out of steps")
        self.steps_left -= 1
        step = -1 if majority(decisions) else 1
        if self.last_step and step != self.last_step:
            self.dithered = True
        if not 0 <= self.code + step <= self.top:
            self.pinned = True
            return
        self.code += step
        self.last_step = step


def code_bits(code, bits=TRIM_BITS):
    """MSB first, as the slicer's trim ports are ordered."""
    if not 0 <= code < (1 << bits):
        raise BenchError(f"trim code {code} does not fit {bits} bits")
    return [(code >> bit) & 1 for bit in reversed(range(bits))]


def push_pull(target):
    """Resistor that sets a target differential on a terminated input pair.

    One input is pulled toward vdd and the other toward vss through equal resistors, so the
    common mode stays at vref, and each input sees 25 ohm to AC ground.
    Returns the resistor and which input goes up.
    """
    if target == 0:
        return OPEN_OHMS, "inp"
    resistor = 2 * SIDE_OHMS * VREF / abs(target) - SIDE_OHMS
    return max(resistor, 1.0), ("inp" if target > 0 else "inn")


# deck

def decision_times(clocks):
    return [FIRST_EDGE + index * CLOCK + SAMPLE_DELAY for index in range(clocks)]


def clock_source(clocks):
    """PWL for the inverter that drives ck, so it is written inverted."""
    points = ["0 {vdd}"]
    for index in range(clocks):
        rise = FIRST_EDGE + index * CLOCK
        points += [f"{rise - CLOCK_EDGE / 2:.4e} {{vdd}}", f"{rise + CLOCK_EDGE / 2:.4e} 0",
                   f"{rise + CLOCK / 2 - CLOCK_EDGE / 2:.4e} 0", f"{rise + CLOCK / 2 + CLOCK_EDGE / 2:.4e} {{vdd}}"]
    return "Vck ckin 0 pwl(" + " ".join(points) + ")"


def build_deck(header, cells, instances, clocks, title):
    """instances: dicts with name, subckt, target, code, cal."""
    stop = FIRST_EDGE + (clocks - 1) * CLOCK + SAMPLE_DELAY + 5e-12
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {cells}",
        "",
        "* supplies and references",
        "Vdd vdd 0 {vdd}",
        f"Vref ref 0 {VREF}",
        "xhigh 0 vdd 0 high INVx4_ASAP7_75t_L",
        "xlow 0 vdd vdd low INVx4_ASAP7_75t_L",
        clock_source(clocks),
        "",
    ]
    measures = []
    for index, item in enumerate(instances):
        name = item["name"]
        if index % 2 == 0:
            clock = f"ck_{name}"
            lines.append(f"xck_{name} 0 vdd ckin {clock} INVx4_ASAP7_75t_L")
        resistor, raised = push_pull(item["target"])
        lowered = "inn" if raised == "inp" else "inp"
        rails = ["high" if bit else "low" for bit in code_bits(item["code"])]
        cal = "high" if item["cal"] else "low"
        lines += [
            f"* {name}",
            f"Rsp_{name} ref inp_{name} {SOURCE_OHMS}",
            f"Rsn_{name} ref inn_{name} {SOURCE_OHMS}",
            f"Rup_{name} vdd {raised}_{name} {resistor:.6g}",
            f"Rdown_{name} {lowered}_{name} 0 {resistor:.6g}",
            f"xterm_{name} inp_{name} inn_{name} vcm_{name} 0 rx_term",
            f"xdut_{name} inp_{name} inn_{name} vcm_{name} {clock} {' '.join(rails)} {cal} "
            f"q_{name} qb_{name} vdd 0 {item['subckt']}",
            f"xloadq_{name} 0 vdd q_{name} qload_{name} INVx1_ASAP7_75t_L",
            f"xloadqb_{name} 0 vdd qb_{name} qbload_{name} INVx1_ASAP7_75t_L",
        ]
        for clock_index, time in enumerate(decision_times(clocks)):
            measures.append(f".meas tran q_{name}_{clock_index} find v(q_{name}) at={time:.4e}")
            measures.append(f".meas tran qb_{name}_{clock_index} find v(qb_{name}) at={time:.4e}")
        last = decision_times(clocks)[-1]
        measures.append(f".meas tran inp_{name} find v(inp_{name}) at={last:.4e}")
        measures.append(f".meas tran inn_{name} find v(inn_{name}) at={last:.4e}")
    lines += ["", ".option method=gear", f".tran 0.5p {stop:.4e} 0 {MAX_STEP}", ""]
    lines += measures
    lines += ["", ".end", ""]
    return "\n".join(lines)


MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
                     r"(?:\s+(?:at|from|to)\s*=\s*\S+)*\s*$", re.MULTILINE)


def read_measures(text):
    """Values of .meas lines, including those that print the time they were taken at."""
    return {match.group(1).lower(): float(match.group(2)) for match in MEASURE.finditer(text)}


def measured(found, key):
    if key.lower() not in found:
        raise BenchError(f"no measure {key} in the log")
    return found[key.lower()]


def read_decisions(found, instances, clocks, vdd):
    """Decisions (1 for q high) and applied differential of each instance."""
    result = {}
    for item in instances:
        name = item["name"]
        decisions = []
        for index in range(clocks):
            high = measured(found, f"q_{name}_{index}")
            low = measured(found, f"qb_{name}_{index}")
            for value in (high, low):
                if not -0.1 * vdd < value < 1.1 * vdd:
                    raise BenchError(f"{name}: output at {value:.3f} V at decision {index}")
            decisions.append(1 if high > low else 0)
        result[name] = (decisions, measured(found, f"inp_{name}") - measured(found, f"inn_{name}"))
    return result


def simulate(header, cells, instances, clocks, name, vdd):
    deck = build_deck(header, cells, instances, clocks, name.replace("_", " "))
    log = spice.run(deck, name)
    return read_decisions(read_measures(log), instances, clocks, vdd)


# procedure

def offsets(header, cells, seeds, codes, span, steps, tag, vdd):
    """Input offset of every seed at its trim code, by bisection on the differential input.

    The transient starts from an operating point with ck low, so the first decision counts.
    """
    searches = {name: Bisection(-span, span, steps) for name in seeds}
    for step in range(steps):
        instances = [dict(name=name, subckt=seeds[name], target=searches[name].next_input(),
                          code=codes[name], cal=False) for name in seeds]
        results = simulate(header, cells, instances, 1, f"{tag}_{step}", vdd)
        for name, (decisions, applied) in results.items():
            searches[name].update(applied, decisions[-1])
    return {name: searches[name].result() for name in seeds}


def trim(header, cells, seeds, vdd):
    searches = {name: TrimSearch() for name in seeds}
    for step in range(TRIM_STEP_LIMIT):
        active = [name for name in seeds if not searches[name].done]
        if not active:
            break
        instances = [dict(name=name, subckt=seeds[name], target=0.0, code=searches[name].code, cal=True)
                     for name in active]
        results = simulate(header, cells, instances, MAJORITY_CLOCKS, f"trim_{step}", vdd)
        for name, (decisions, _) in results.items():
            searches[name].update(decisions)
    if not all(search.done for search in searches.values()):
        raise BenchError("trim search did not finish within its step limit")
    return searches


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    with open(netlist) as handle:
        text = handle.read()
    nominal = subckt_text(text, "sa_slicer")

    rng = np.random.default_rng(FIRST_SEED)
    seeds = {}
    parts = [text]
    for index in range(SEEDS):
        name = f"s{index:02d}"
        body, _ = with_mismatch(nominal, f"sa_slicer_{name}", rng)
        seeds[name] = f"sa_slicer_{name}"
        parts.append(body)
    cells = os.path.join(spice.work_dir(), "cells_mismatch.spice")
    with open(cells, "w") as handle:
        handle.write("\n".join(parts))

    untrimmed = offsets(header, cells, seeds, {name: TRIM_START for name in seeds},
                        UNTRIMMED_RANGE, UNTRIMMED_STEPS, "untrimmed", vdd)
    searches = trim(header, cells, seeds, vdd)
    codes = {name: searches[name].code for name in seeds}
    trimmed = offsets(header, cells, seeds, codes, TRIMMED_RANGE, TRIMMED_STEPS, "trimmed", vdd)

    for name in seeds:
        flag = " pinned" if searches[name].pinned else ""
        print(f"# {name}: untrimmed {untrimmed[name] * 1e3:+.2f} mV, code {codes[name]}{flag}, "
              f"trimmed {trimmed[name] * 1e3:+.2f} mV")
    pinned = sum(search.pinned for search in searches.values())
    print(f"offset_untrimmed_mv = {max(abs(value) for value in untrimmed.values()) * 1e3:.3f}")
    print(f"offset_trimmed_mv = {max(abs(value) for value in trimmed.values()) * 1e3:.3f}")
    print(f"trim_pinned = {pinned}")
    print(f"seeds = {len(seeds)}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (BenchError, spice.SimulationError) as error:
        sys.exit(f"slicer: {error}")
