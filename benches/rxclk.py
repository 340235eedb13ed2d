#!/usr/bin/env python3
"""Receive clock testbench: forwarded clock through the channel, cml2cmos and deskew at every code."""

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import measure, spice, stimulus  # noqa: E402

PERIOD = 125e-12
UI = PERIOD / 2
TARGET = 2 * UI
EYE_HALF = UI / 2
CODES = 64
BITS = 6

SOURCE_EDGE = 15e-12
CODE_EDGE = 10e-12
FIRST_EDGE = 100e-12

# The loaded chains take two periods to settle after a one-bit change and up to five periods
# after a carry, mostly in duty. A code is held five periods, and two more for every bit beyond
# two that changes with it. One rising and one falling input edge are read three periods before
# the next change, so that the edges after them, which the duty figures use, still reach the
# slicer clocks first at the longest delay. The duty is still settling at some codes when it is
# read (0.8 ps a period at code 62 at tt), so a shorter hold would read a larger duty error.
SETTLE = 3.5e-9
HOLD = 5 * PERIOD
CARRY_HOLD = 2 * PERIOD
READ_BACK = 3 * PERIOD
READ = PERIOD


def hold_of(code):
    changed = bin(code ^ (code - 1)).count("1") if code else 1
    return HOLD + CARRY_HOLD * max(0, changed - 2)


def start_of(code):
    """Instant at which the code is meant to be in place."""
    return SETTLE + sum(hold_of(earlier) for earlier in range(code))


STOP = start_of(CODES) + PERIOD / 2
DECK = os.path.join(ROOT, "benches", "rxclk.sp")
STIMULUS = "rxclk_stimulus.sp"
DATA = "rxclk.dat"

# far-end source per side: two kit inverters in parallel, series resistor, pull to vref
VREF = 0.35
SOURCE_SERIES = 75
SOURCE_TO_VREF = 240

# A segment may not take longer than this, or its edges could pair with the wrong clock cycle.
SEGMENT_LIMIT = 0.8 * PERIOD

# edge chains from the receive pads to each slicer clock: (net, rising)
CHAINS = {
    "ck": [("cmos", True), ("xdly.ck_2", True), ("xdly.ck_4", True), ("ck", True)],
    "ckb": [("cmosb", True), ("xdly.ckb_2", True), ("xdly.ckb_4", True), ("ckb", True)],
}
PROBES = ["rxp", "rxn", "cmos", "cmosb", "ck", "ckb",
          "xdly.ck_2", "xdly.ck_4", "xdly.ckb_2", "xdly.ckb_4"]
CURRENT = "i(vrx)"


class BenchError(RuntimeError):
    pass


# measurements

def first_after(edges, instant, limit):
    """First edge after `instant`, which must come within `limit`."""
    later = edges[edges > instant]
    if later.size == 0:
        raise BenchError(f"no edge after {instant * 1e12:.1f} ps")
    if later[0] - instant > limit:
        raise BenchError(f"next edge is {(later[0] - instant) * 1e12:.1f} ps after "
                         f"{instant * 1e12:.1f} ps, beyond {limit * 1e12:.1f} ps")
    return later[0]


def follow(starts, chain_edges, limit=SEGMENT_LIMIT):
    """End time of each start edge after it has passed every net of the chain in turn.

    chain_edges holds the edge times of each net, already of the right polarity.
    Each segment is short enough to pair its edges without ambiguity, and the
    segment delays add up to the whole path delay.
    """
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0:
        raise BenchError("no start edge in the window")
    if not chain_edges:
        raise BenchError("the chain is empty")
    ends = []
    for start in starts:
        instant = start
        for edges in chain_edges:
            instant = first_after(np.asarray(edges, dtype=float), instant, limit)
        ends.append(instant)
    return np.array(ends)


def high_time_error(rises, falls, period=PERIOD):
    """Largest distance of a high time from half a period, for the given rising edges."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size == 0:
        raise BenchError("no rising edge for the high time")
    return max(abs(first_after(falls, rise, period) - rise - period / 2) for rise in rises)


def spacing_error(rises, other_rises, period=PERIOD):
    """Largest distance from half a period between each rise and the next rise of the other clock."""
    rises = np.asarray(rises, dtype=float)
    other_rises = np.asarray(other_rises, dtype=float)
    if rises.size == 0:
        raise BenchError("no rising edge for the spacing")
    return max(abs(first_after(other_rises, rise, period) - rise - period / 2) for rise in rises)


def steps(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise BenchError("steps need the delay at two codes or more")
    if not np.all(np.isfinite(delays)):
        raise BenchError("a delay in the code table is not finite")
    return np.diff(delays)


def backward_codes(delays):
    """Codes whose delay is not longer than that of the code below them."""
    return [int(code) + 1 for code in np.flatnonzero(steps(delays) <= 0)]


def step_extremes(delays):
    """Largest and smallest step over the code range."""
    step = steps(delays)
    return float(step.max()), float(step.min())


def window_margin(delays, target=TARGET, half=EYE_HALF):
    """How far the code range reaches past the training window on its shorter side."""
    delays = np.asarray(delays, dtype=float)
    steps(delays)
    return min((target - half) - delays[0], delays[-1] - (target + half))


def nearest_code(delays, target=TARGET):
    delays = np.asarray(delays, dtype=float)
    steps(delays)
    return int(np.argmin(np.abs(delays - target)))


def swing(wave):
    wave = np.asarray(wave, dtype=float)
    if wave.size < 2:
        raise BenchError("no waveform for the swing")
    return float(wave.max() - wave.min())


# deck

def code_pwl(bit, vdd):
    codes = range(CODES)
    return stimulus.pwl_code_bit(bit, vdd, codes, [start_of(code) for code in codes], CODE_EDGE)


def clock_from_middle(low, high, vdd, stop=STOP):
    """Clock source that idles at mid-supply before its first edge.

    Both sides of the line then rest at the common mode at the operating point,
    so the coupling capacitors of cml2cmos start at their running charge.
    """
    text = stimulus.pwl_clock(PERIOD, 0.5, SOURCE_EDGE, low, high, FIRST_EDGE, stop)
    numbers = text[4:-1].split()
    if len(numbers) < 4:
        raise BenchError("the clock source has no edge")
    numbers[1] = f"{vdd / 2:.6g}"
    return "PWL(0 " + f"{vdd / 2:.6g} " + " ".join(numbers) + ")"


def far_end_clock(vdd, stop=STOP):
    """The clock's source at the far end of its line: kit inverters, series and reference resistors."""
    lines = [f"vclkp clkp_src 0 {clock_from_middle(0.0, vdd, vdd, stop)}",
             f"vclkn clkn_src 0 {clock_from_middle(vdd, 0.0, vdd, stop)}"]
    for side in "pn":
        lines += [
            f"xclk{side}1 0 vdd clk{side}_src clk{side}_inv INVx13_ASAP7_75t_L",
            f"xclk{side}2 0 vdd clk{side}_src clk{side}_inv INVx13_ASAP7_75t_L",
            f"rseries{side} clk{side}_inv tx{side} {{{SOURCE_SERIES}*rscale}}",
            f"rref{side} tx{side} vref {{{SOURCE_TO_VREF}*rscale}}",
        ]
    return lines


def stimulus_text(vdd):
    """The far-end clock source and the code inputs, which the deck includes."""
    lines = ["* far-end clock source", *far_end_clock(vdd), "", "* code inputs"]
    for bit in range(BITS - 1, -1, -1):
        lines += [f"vcode{bit} code{bit}_src 0 {code_pwl(bit, vdd)}",
                  f"xcode{bit} 0 vdd code{bit}_src code{bit} INVx4_ASAP7_75t_L"]
    return "\n".join(lines) + "\n"


TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)\s+(.*?)\s*$", re.IGNORECASE | re.MULTILINE)


def check_deck(text):
    """Refuse a deck that would not run the codes as scheduled here or write what is read here."""
    for name in ("header.spice", "cells.spice", STIMULUS):
        if not re.search(rf"^\.include\s+{re.escape(name)}\s*$", text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"the deck does not include {name}")
    runs = TRAN.findall(text)
    if len(runs) != 1:
        raise BenchError(f"the deck has {len(runs)} transients, not one")
    try:
        stop = spice.spice_number(runs[0][1])
    except spice.SimulationError as error:
        raise BenchError(f"the deck's stop time: {error}") from None
    if abs(stop - STOP) > 1e-15:
        raise BenchError(f"the deck stops at {stop * 1e9:.4f} ns, where the codes need {STOP * 1e9:.4f} ns")
    vectors = [f"v({probe})" for probe in PROBES] + [CURRENT]
    writes = WRDATA.findall(text)
    if len(writes) != 1 or writes[0][0] != DATA or writes[0][1].lower().split() != vectors:
        raise BenchError(f"the deck does not write {DATA} with " + " ".join(vectors))


# analysis

def analyse(data, vdd):
    missing = [name for name in ["time"] + PROBES + [CURRENT] if name not in data]
    if missing:
        raise BenchError("no waveform for " + ", ".join(missing))
    time = data["time"]
    level = vdd / 2
    diff = data["rxp"] - data["rxn"]
    input_rises = measure.crossings(time, diff, 0.0, 1)
    input_falls = measure.crossings(time, diff, 0.0, -1)

    def edges(net, rising):
        return measure.crossings(time, data[net], level, 1 if rising else -1)

    chains = {name: [edges(net, rising) for net, rising in chain] for name, chain in CHAINS.items()}
    falls = {net: edges(net, False) for net in ("ck", "ckb", "cmos", "cmosb")}
    ckb_rises = edges("ckb", True)

    delays, buffer_delays, duty, buffer_duty, power = [], [], [], [], []
    for code in range(CODES):
        start = start_of(code) + hold_of(code) - READ_BACK
        stop = start + READ
        rises = input_rises[(input_rises >= start) & (input_rises < stop)]
        lows = input_falls[(input_falls >= start) & (input_falls < stop)]
        ck = follow(rises, chains["ck"])
        ckb = follow(lows, chains["ckb"])
        delays.append(0.5 * (np.mean(ck - rises) + np.mean(ckb - lows)))
        cmos = follow(rises, chains["ck"][:1])
        cmosb = follow(lows, chains["ckb"][:1])
        buffer_delays.append(0.5 * (np.mean(cmos - rises) + np.mean(cmosb - lows)))
        duty.append(max(high_time_error(ck, falls["ck"]), high_time_error(ckb, falls["ckb"]),
                        spacing_error(ck, ckb_rises)))
        buffer_duty.append(max(high_time_error(cmos, falls["cmos"]), high_time_error(cmosb, falls["cmosb"])))
        try:
            power.append(measure.power_mw(time, [vdd], [data[CURRENT]], start, start + 2 * PERIOD))
        except ValueError as error:
            raise BenchError(f"power at code {code}: {error}") from None

    read = (time >= SETTLE) & (time < SETTLE + HOLD)
    return {
        "delays": np.array(delays),
        "buffer_delay": float(np.mean(buffer_delays)),
        "duty": max(duty),
        "buffer_duty": max(buffer_duty),
        "power": np.array(power),
        "input_swing": swing(diff[read]),
    }


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    directory = spice.work_dir()
    for path, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not os.path.isfile(os.path.join(directory, name)) or not os.path.samefile(path, os.path.join(directory, name)):
            raise BenchError(f"{path} is not the run folder's {name}, which the deck includes")
    with open(DECK) as handle:
        text = handle.read()
    check_deck(text)
    with open(os.path.join(directory, STIMULUS), "w") as handle:
        handle.write(stimulus_text(vdd))
    spice.run(text, "rxclk", directory)
    data = spice.read_wrdata(os.path.join(directory, DATA), PROBES + [CURRENT])
    result = analyse(data, vdd)

    delays = result["delays"]
    step_max, step_min = step_extremes(delays)
    trained = nearest_code(delays)
    figures = {
        "window_margin_ps": window_margin(delays) * 1e12,
        "step_ps_max": step_max * 1e12,
        "step_ps_min": step_min * 1e12,
        "duty_error_ps": result["duty"] * 1e12,
        "range_ps": (delays[-1] - delays[0]) * 1e12,
        "rxclk_power_mw": result["power"][trained],
        "trained_code": trained,
        "cml2cmos_delay_ps": result["buffer_delay"] * 1e12,
        "cml2cmos_duty_error_ps": result["buffer_duty"] * 1e12,
        "input_swing_mv": result["input_swing"] * 1e3,
    }
    for code, delay in enumerate(delays):
        figures[f"delay_code_{code:02d}_ps"] = delay * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print("# code power (mW): " + " ".join(f"{power:.3f}" for power in result["power"]))
    backward = backward_codes(delays)
    if backward:
        print("# delay does not grow at code " + ", ".join(map(str, backward)))


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (BenchError, spice.SimulationError, ValueError) as error:
        print(f"rxclk: {error}", file=sys.stderr)
        sys.exit(1)
