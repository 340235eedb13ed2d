#!/usr/bin/env python3
"""Slicer offset calibration with the transmitter running on the line, then data at 10 mV."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from lugvane import spice  # noqa: E402
import slicer  # noqa: E402

UI = 62.5e-12
CLOCK = 2 * UI
FIRST_EDGE = 100e-12
EDGE = 10e-12
SAMPLE_DELAY = 110e-12
MAX_STEP = "1p"

MISMATCH_SEED = 7101
CAL_CLOCKS = slicer.MAJORITY_CLOCKS
SENSE_BITS = 32
SENSE_SEED = 5

VREF = 0.35
PAD = "120f"
LINE_SECTIONS = 3
LINE_L = "50p"
LINE_C = "20f"

# stand-in transmitter: kit inverter, series resistor and a divider to vref, 50 ohm source
LAUNCH = {"full": (20.0, 50.0), "small": (1350.0, 53.0)}
TX_PARALLEL = 2
TX_DELAY = 55e-12  # puts even bits at rising ck edges after the path delay
SLICERS = ("rise", "fall")


def pattern(kind, count, seed=SENSE_SEED):
    """Bits at 16 Gb/s. Even bits go to the rising-edge slicer, odd bits to the falling one."""
    if kind == "idle":
        return [1] * count
    if kind == "toggle":
        return [index % 2 for index in range(count)]
    if kind == "random":
        rng = np.random.default_rng(seed)
        return [int(bit) for bit in rng.integers(0, 2, count)]
    raise ValueError(f"unknown pattern {kind}")


def data_source(name, bits, invert):
    """PWL into the transmitter inverter, which inverts it again."""
    level = [("{vdd}" if (bit ^ invert) == 0 else "0") for bit in bits]
    points = [f"0 {level[0]}"]
    for index in range(1, len(bits)):
        if level[index] != level[index - 1]:
            time = TX_DELAY + index * UI
            points += [f"{time - EDGE / 2:.4e} {level[index - 1]}", f"{time + EDGE / 2:.4e} {level[index]}"]
    return f"V{name} {name} 0 pwl(" + " ".join(points) + ")"


def clock_sources(clocks):
    """ck rises at FIRST_EDGE + k CLOCK, ckb half a period later, each through a kit inverter.

    Both start low, so the operating point finds both slicers in reset.
    """
    def pwl(name, start):
        points = ["0 {vdd}"]
        for index in range(clocks):
            rise = FIRST_EDGE + start + index * CLOCK
            fall = rise + CLOCK / 2
            points += [f"{rise - EDGE / 2:.4e} {{vdd}}", f"{rise + EDGE / 2:.4e} 0",
                       f"{fall - EDGE / 2:.4e} 0", f"{fall + EDGE / 2:.4e} {{vdd}}"]
        return f"V{name} {name} 0 pwl(" + " ".join(points) + ")"
    return [pwl("ckin", 0.0), pwl("ckbin", CLOCK / 2)]


def sample_times(which, clocks):
    start = 0.0 if which == "rise" else CLOCK / 2
    return [FIRST_EDGE + start + index * CLOCK + SAMPLE_DELAY for index in range(clocks)]


def build_deck(header, cells, subckts, codes, bits, launch, cal, clocks, title):
    series, shunt = LAUNCH[launch]
    stop = FIRST_EDGE + CLOCK / 2 + (clocks - 1) * CLOCK + SAMPLE_DELAY + 5e-12
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {cells}",
        "",
        "* supplies and references",
        "Vdd vdd 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        f"Vref ref 0 {VREF}",
        "xhigh 0 vdd 0 high INVx4_ASAP7_75t_L",
        "xlow 0 vdd vdd low INVx4_ASAP7_75t_L",
        "",
        "* stand-in transmitter",
        data_source("datap", bits, 0),
        data_source("datan", bits, 1),
        *[f"xtx{side}{index} 0 vdd data{side} tx{side}_drive INVx13_ASAP7_75t_L"
          for side in ("p", "n") for index in range(TX_PARALLEL)],
        f"Rtxp txp_drive line_p0 {series}",
        f"Rtxn txn_drive line_n0 {series}",
        f"Rbp ref line_p0 {shunt}",
        f"Rbn ref line_n0 {shunt}",
        f"Cpad_tp line_p0 0 {{{PAD}*cscale}}",
        f"Cpad_tn line_n0 0 {{{PAD}*cscale}}",
        "",
        "* short line",
    ]
    for index in range(LINE_SECTIONS):
        for side in ("p", "n"):
            far = f"in{side}" if index == LINE_SECTIONS - 1 else f"line_{side}{index + 1}"
            lines += [f"L{side}{index} line_{side}{index} {far} {LINE_L}",
                      f"C{side}{index} {far} 0 {LINE_C}"]
    lines += [
        f"Cpad_rp inp 0 {{{PAD}*cscale}}",
        f"Cpad_rn inn 0 {{{PAD}*cscale}}",
        "",
        "* receiver",
        "xterm inp inn vcm 0 rx_term",
        *clock_sources(clocks),
        "xckr 0 vdd ckin ck INVx4_ASAP7_75t_L",
        "xckf 0 vdd ckbin ckb INVx4_ASAP7_75t_L",
    ]
    clock_net = {"rise": "ck", "fall": "ckb"}
    cal_net = "high" if cal else "low"
    for which in SLICERS:
        rails = " ".join("high" if bit else "low" for bit in slicer.code_bits(codes[which]))
        lines += [
            f"x{which} inp inn vcm {clock_net[which]} {rails} {cal_net} q_{which} qb_{which} vdd_rx 0 {subckts[which]}",
            f"xloadq_{which} 0 vdd q_{which} qload_{which} INVx1_ASAP7_75t_L",
            f"xloadqb_{which} 0 vdd qb_{which} qbload_{which} INVx1_ASAP7_75t_L",
        ]
    measures = []
    for which in SLICERS:
        for index, time in enumerate(sample_times(which, clocks)):
            measures.append(f".meas tran q_{which}_{index} find v(q_{which}) at={time:.4e}")
            measures.append(f".meas tran qb_{which}_{index} find v(qb_{which}) at={time:.4e}")
        window = f"from={FIRST_EDGE:.4e} to={stop - 5e-12:.4e}"
        measures.append(f".meas tran inner_max_{which} max par('v(x{which}.sense_p)-v(x{which}.sense_n)') {window}")
        measures.append(f".meas tran inner_min_{which} min par('v(x{which}.sense_p)-v(x{which}.sense_n)') {window}")
    window = f"from={FIRST_EDGE:.4e} to={stop - 5e-12:.4e}"
    measures += [
        f".meas tran line_max max par('v(inp)-v(inn)') {window}",
        f".meas tran line_min min par('v(inp)-v(inn)') {window}",
        f".meas tran supply_rx avg i(Vrx) from={FIRST_EDGE:.4e} to={FIRST_EDGE + clocks * CLOCK:.4e}",
    ]
    lines += ["", ".option method=gear", f".tran 0.5p {stop:.4e} 0 {MAX_STEP}", ""]
    lines += measures
    lines += ["", ".end", ""]
    return "\n".join(lines)


def run_deck(header, cells, subckts, codes, bits, launch, cal, clocks, name, vdd):
    deck = build_deck(header, cells, subckts, codes, bits, launch, cal, clocks, name.replace("_", " "))
    found = slicer.read_measures(spice.run(deck, name))
    decisions = {}
    for which in SLICERS:
        decisions[which] = []
        for index in range(clocks):
            high = slicer.measured(found, f"q_{which}_{index}")
            low = slicer.measured(found, f"qb_{which}_{index}")
            for value in (high, low):
                if not -0.1 * vdd < value < 1.1 * vdd:
                    raise slicer.BenchError(f"{which}: output at {value:.3f} V at decision {index}")
            decisions[which].append((1 if high > low else 0, abs(high - low)))
    return decisions, found


def calibrate(header, cells, subckts, kind, vdd):
    """Trim search on both slicers with cal asserted; returns codes, flags and the peak inner differential."""
    searches = {which: slicer.TrimSearch() for which in SLICERS}
    inner = 0.0
    line = 0.0
    for step in range(slicer.TRIM_STEP_LIMIT):
        if all(search.done for search in searches.values()):
            break
        codes = {which: searches[which].code for which in SLICERS}
        bits = pattern(kind, 2 * CAL_CLOCKS + 6)
        decisions, found = run_deck(header, cells, subckts, codes, bits, "full", True, CAL_CLOCKS,
                                    f"cal_{kind}_{step}", vdd)
        for which in SLICERS:
            if not searches[which].done:
                searches[which].update([bit for bit, _ in decisions[which]])
            inner = max(inner, abs(slicer.measured(found, f"inner_max_{which}")),
                        abs(slicer.measured(found, f"inner_min_{which}")))
        line = max(line, slicer.measured(found, "line_max") - slicer.measured(found, "line_min"))
    if not all(search.done for search in searches.values()):
        raise slicer.BenchError(f"calibration ({kind}) did not finish within its step limit")
    return searches, inner, line


def sense(header, cells, subckts, codes, vdd):
    """Random data at 16 Gb/s, 10 mV at the slicer input, with the trims found."""
    clocks = SENSE_BITS // 2
    bits = pattern("random", SENSE_BITS + 6)
    decisions, found = run_deck(header, cells, subckts, codes, bits, "small", False, clocks, "sense", vdd)
    errors = 0
    weakest = vdd
    for which, offset in (("rise", 0), ("fall", 1)):
        for index, (bit, apart) in enumerate(decisions[which]):
            sent = bits[2 * index + offset]
            if bit != sent or apart < 0.5 * vdd:
                errors += 1
            weakest = min(weakest, apart)
    swing = slicer.measured(found, "line_max") - slicer.measured(found, "line_min")
    power = -slicer.measured(found, "supply_rx") * vdd / len(SLICERS)
    return errors, swing, power


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    with open(netlist) as handle:
        text = handle.read()
    nominal = slicer.subckt_text(text, "sa_slicer")
    rng = np.random.default_rng(MISMATCH_SEED)
    parts = [text]
    subckts = {}
    for which in SLICERS:
        body, _ = slicer.with_mismatch(nominal, f"sa_slicer_{which}", rng)
        parts.append(body)
        subckts[which] = f"sa_slicer_{which}"
    cells = os.path.join(spice.work_dir(), "cells_mismatch.spice")
    with open(cells, "w") as handle:
        handle.write("\n".join(parts))

    idle, kickback, _ = calibrate(header, cells, subckts, "idle", vdd)
    driven, inner, line = calibrate(header, cells, subckts, "toggle", vdd)
    codes = {which: driven[which].code for which in SLICERS}
    errors, swing, power = sense(header, cells, subckts, codes, vdd)

    for which in SLICERS:
        for label, search in (("idle", idle[which]), ("driven", driven[which])):
            if search.pinned:
                print(f"# {which} slicer: code pinned at {search.code} with the line {label}")
        print(f"code_{which}_idle = {idle[which].code}")
        print(f"code_{which}_driven = {driven[which].code}")
    shift = max(abs(idle[which].code - driven[which].code) for which in SLICERS)
    print(f"cal_line_mv = {line * 1e3:.1f}")
    print(f"cal_residual_mv = {inner * 1e3:.3f}")
    print(f"cal_kickback_mv = {kickback * 1e3:.3f}")
    print(f"cal_code_shift = {shift}")
    print(f"sense_input_mv = {swing * 1e3:.2f}")
    print(f"sense_errors = {errors}")
    print(f"sense_bits = {SENSE_BITS}")
    print(f"slicer_power_uw = {power * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (slicer.BenchError, spice.SimulationError) as error:
        sys.exit(f"slicer_cal: {error}")
