#!/usr/bin/env python3
"""Receive demux testbench: rx_div and both rx_demux on the 8 GHz receive clock."""

import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import measure, spice, stimulus  # noqa: E402
from lugvane.prbs import prbs7  # noqa: E402

PERIOD = 125e-12
FRAME = 4 * PERIOD
SOURCE_EDGE = 10e-12
FIRST_EDGE = 200e-12


class Setting:
    """Step limit and solver tolerances of a run."""

    def __init__(self, tmax, options=""):
        self.tmax = tmax
        self.options = options


# Step settings. Here ngspice holds its step at tmax except just after a corner of a PWL source,
# so tmax sets both the cost and the accuracy of a run. The looser tolerances save about one
# Newton iteration in eight. The search takes the trapezoidal rule at 2 ps, because at 3 ps its
# probe at 27 ps of setup passed at ff where a 1 ps run failed. The error run's figures need no
# such edge, and its 3 ps step stays within 0.1 ps (skew, placed edges) and 0.7% (power) of the
# whole bench at tt with --fine (1 ps, default tolerances). At 4 ps the error run stopped on a
# time step too small at ff, with these tolerances and with the defaults.
LOOSE = "reltol=1e-2 abstol=1e-9 vntol=1e-4 chgtol=1e-12"
FINE = Setting("1p")
SEARCH_SETTING = Setting("2p", LOOSE)
ERROR_SETTING = Setting("3p", LOOSE)

# slicer clock-to-output, at the cell pins
EARLY = 25e-12
LATE = 50e-12
NOMINAL = (EARLY + LATE) / 2

SETTLE_FRAMES = 3
ERROR_FRAMES = 128
TAIL_FRAMES = 2
SEARCH_SETTLE_FRAMES = 2
SEARCH_TAIL_FRAMES = 1
SEGMENT_FRAMES = 4
CALIBRATION_FRAMES = 4
SEED = 11

# margin search: 7 halvings of 128 ps give 1 ps
SEARCH_LOW = -32e-12
SEARCH_HIGH = 96e-12
SEARCH_STEPS = 7

# Each search starts in a 32 ps window on the same 1 ps grid, so 5 halvings end on the trial that
# the whole range would reach. Every margin at the corners and their crossings lies 5 ps or more
# inside its window. A search that never fails or never passes in its window goes on over the
# whole range.
SETUP_WINDOW = (16e-12, 48e-12)
HOLD_WINDOW = (40e-12, 72e-12)
WINDOW_STEPS = 5

# a data edge must land this close to where it was placed
PLACEMENT_TOLERANCE = 15e-12

SIDES = ("even", "odd")
OUTPUTS = [f"q{index}" for index in range(8)]
PROBES = ["ck", "ckb", "ck2", "d_even", "d_odd"] + OUTPUTS
SUPPLIES = ["vdiv", "vdemux"]
DECK = os.path.join(ROOT, "benches", "rxdemux.sp")


class BenchError(RuntimeError):
    pass


# measurements

def interleave(even_words, odd_words):
    """Serial bits from the two demuxes' words, in the order the slicers decided them.

    Each word holds q0..q3 of one ck2 cycle. The odd bit after each even bit is its own
    demux's output of the same index.
    """
    even_words = np.asarray(even_words)
    odd_words = np.asarray(odd_words)
    if even_words.ndim != 2 or even_words.shape[1] != 4 or even_words.shape != odd_words.shape:
        raise BenchError("each demux needs one word of four bits per ck2 cycle, and as many as the other")
    if even_words.shape[0] == 0:
        raise BenchError("no word to compare")
    if not np.all(np.isin(even_words, (0, 1))) or not np.all(np.isin(odd_words, (0, 1))):
        raise BenchError("a word holds a value other than 0 and 1")
    serial = np.empty((even_words.shape[0], 8), dtype=np.int8)
    serial[:, 0::2] = even_words
    serial[:, 1::2] = odd_words
    return serial.ravel()


def align(received, sent, shifts, trusted=None):
    """Shift (serial bits, even only) at which `received` best matches `sent[shift:]`, and its errors.

    Only even shifts are tried because the rising-edge slicer always carries the even bits. When
    `trusted` marks bits of `sent`, only those are scored, so that bits failing on purpose cannot
    pull the match. Ties go to the smaller shift.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.ndim != 1 or received.size == 0:
        raise BenchError("no received bits")
    if trusted is None:
        trusted = np.ones(sent.size, dtype=bool)
    trusted = np.asarray(trusted, dtype=bool)
    if trusted.shape != sent.shape:
        raise BenchError("the trusted bits do not cover the bits sent")
    best = None
    for shift in shifts:
        if shift % 2 or shift < 0:
            continue
        if shift + received.size > sent.size:
            raise BenchError(f"a shift of {shift} runs past the bits sent")
        scored = trusted[shift:shift + received.size]
        if not scored.any():
            raise BenchError(f"a shift of {shift} leaves no trusted bit to compare")
        errors = int(np.count_nonzero((received != sent[shift:shift + received.size]) & scored))
        if best is None or errors < best[1]:
            best = (int(shift), errors)
    if best is None:
        raise BenchError("no even shift to try")
    return best


def start_phase(shift):
    """Even bit, modulo four, that the first compared q0 carries."""
    if shift % 2:
        raise BenchError("an odd shift puts odd bits on the even demux")
    return (shift // 2) % 4


def output_skew(ck2_rises, changes):
    """Latest change of any output after the last rising ck2 edge before it, in seconds."""
    ck2_rises = np.sort(np.asarray(ck2_rises, dtype=float))
    latest = None
    for edges in changes:
        edges = np.asarray(edges, dtype=float)
        if edges.size == 0:
            continue
        before = np.searchsorted(ck2_rises, edges, side="right") - 1
        if np.any(before < 0):
            raise BenchError("an output changes before the first ck2 edge")
        worst = float(np.max(edges - ck2_rises[before]))
        latest = worst if latest is None else max(latest, worst)
    if latest is None:
        raise BenchError("no output changes")
    return latest


def placed_offsets(crossings, intended, clock_edges, tolerance=PLACEMENT_TOLERANCE):
    """Measured offset of each placed data edge after its launching clock edge.

    intended holds (bit index, intended crossing time); each is matched to the nearest measured
    crossing, which must lie within `tolerance`, and to clock edge number `bit index`.
    """
    crossings = np.sort(np.asarray(crossings, dtype=float))
    clock_edges = np.asarray(clock_edges, dtype=float)
    if crossings.size == 0:
        raise BenchError("the data never changes")
    offsets = []
    for bit, instant in intended:
        if bit < 0 or bit >= clock_edges.size:
            raise BenchError(f"bit {bit} has no launching clock edge")
        nearest = crossings[np.argmin(np.abs(crossings - instant))]
        if abs(nearest - instant) > tolerance:
            raise BenchError(f"no data edge within {tolerance * 1e12:.0f} ps of {instant * 1e12:.1f} ps")
        offsets.append(nearest - clock_edges[bit])
    return np.array(offsets)


class Search:
    """Bisection for the largest margin that still passes, over a fixed number of steps."""

    def __init__(self, low, high, steps):
        if not high > low or steps < 1:
            raise BenchError("the search needs a range and at least one step")
        self.low, self.high, self.left = low, high, steps
        self.measured = None
        self.failed = False

    def trial(self):
        return (self.low + self.high) / 2

    def update(self, trial, passed, measured):
        if self.left <= 0:
            raise BenchError("the search has no step left")
        self.left -= 1
        if passed:
            self.low = trial
            self.measured = measured
        else:
            self.high = trial
            self.failed = True

    def saturated(self):
        """True when no trial failed, so the margin lies beyond the range searched."""
        return not self.failed

    def bracketed(self):
        """True when a trial passed and another failed, so the margin lies inside the range searched."""
        return self.failed and self.measured is not None

    def result(self):
        """Measured margin of the last passing trial, or the low end if none passed."""
        if self.left:
            raise BenchError("the search is not finished")
        return self.low if self.measured is None else self.measured


def worst(values):
    if not values:
        raise BenchError("nothing to take the worst of")
    return min(values)


# stimulus

def pwl_edges(levels, times, low, high, edge=SOURCE_EDGE):
    """Data as a PWL value, bit k from the edge centred at times[k] (times[0] is not used)."""
    levels = np.asarray(levels)
    times = np.asarray(times, dtype=float)
    if levels.size != times.size or levels.size == 0:
        raise BenchError("every bit needs its edge time")
    points = [(0.0, high if levels[0] else low)]
    for index in range(1, levels.size):
        if levels[index] == levels[index - 1]:
            continue
        start = times[index] - edge / 2
        if start <= points[-1][0]:
            raise BenchError(f"the edge of bit {index} overlaps the one before")
        points.append((start, high if levels[index - 1] else low))
        points.append((times[index] + edge / 2, high if levels[index] else low))
    return "PWL(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def launch_edges(side, count):
    """Source instants of the clock edges that launch each slicer's bits."""
    lag = 0.0 if side == "even" else PERIOD / 2
    return FIRST_EDGE + lag + PERIOD * np.arange(count)


def sources(streams, vdd, stop, setting):
    """The run's own lines for the deck: stop time, step settings, clock and data sources.

    streams[side] = (bits, source edge times); both pass INVx4 and INVx1, so they are written true.
    """
    lines = [f".param stop={stop:.9g} tmax={setting.tmax}"]
    if setting.options:
        lines.append(".option " + setting.options)
    for name, lag in (("ck", 0.0), ("ckb", PERIOD / 2)):
        wave = stimulus.pwl_clock(PERIOD, 0.5, SOURCE_EDGE, 0, vdd, FIRST_EDGE + lag, stop)
        lines.append(f"v{name} {name}_src 0 {wave}")
    for side in SIDES:
        bits, times = streams[side]
        lines.append(f"vd_{side} d_{side}_src 0 {pwl_edges(bits, times, 0, vdd)}")
    return "\n".join(lines) + "\n"


def deck_text(path=DECK):
    """The bench deck, refused unless it writes exactly the waves that the bench reads."""
    with open(path) as handle:
        text = handle.read()
    written = re.findall(r"^wrdata\s+rxdemux\.dat\s+(.*)$", text, re.MULTILINE)
    wanted = [f"v({net})" for net in PROBES] + [f"i({name})" for name in SUPPLIES]
    if len(written) != 1 or written[0].split() != wanted:
        raise BenchError(f"{path} does not write {' '.join(wanted)} to rxdemux.dat")
    if len(re.findall(r"^\.tran\s+\S+\s+\{stop\}\s", text, re.MULTILINE)) != 1:
        raise BenchError(f"{path} needs one .tran line that stops at {{stop}}")
    return text


def run_folder():
    """Work folder, which must hold the corner's header and cells under the names the deck includes."""
    header, netlist = spice.corner_files()
    directory = spice.work_dir()
    for path, name in ((header, "header.spice"), (netlist, "cells.spice")):
        here = os.path.join(directory, name)
        if not os.path.isfile(here) or not os.path.samefile(path, here):
            raise BenchError(f"{path} is not {name} in the work folder {directory}")
    return directory


class Run:
    """One transient: serial bits, even ones to the rising slicer, with an offset for every data edge.

    ck2 falls once a frame, so n words read from the start of frame f on are all taken by the end of
    frame f + n - 1. A run given read = f + n stops one period after that frame, and only the data
    edges launched before it are measured.
    """

    def __init__(self, name, serial, offsets, correction, read=None):
        serial = np.asarray(serial, dtype=np.int8)
        if serial.size % 8:
            raise BenchError("a run carries whole frames of eight serial bits")
        self.name = name
        self.frames = serial.size // 8
        self.serial = serial
        self.offsets = offsets
        held = self.frames if read is None else read
        if not 0 < held <= self.frames:
            raise BenchError(f"a run of {self.frames} frames cannot be read over {held}")
        self.stop = FIRST_EDGE + held * FRAME + PERIOD
        self.edges = 4 * held
        self.streams = {}
        self.intended = {}
        for parity, side in enumerate(SIDES):
            bits = self.serial[parity::2]
            launch = launch_edges(side, bits.size)
            rising = np.concatenate(([False], bits[1:] > bits[:-1]))
            shift = np.where(rising, correction[side]["rise"], correction[side]["fall"])
            times = launch + offsets[side] + shift
            self.streams[side] = (bits, times)
            changed = np.flatnonzero(np.concatenate(([False], bits[1:] != bits[:-1])))
            self.intended[side] = changed

    def simulate(self, vdd, directory, setting):
        included = os.path.join(directory, "stimulus.spice")
        with open(included, "w") as handle:
            handle.write(sources(self.streams, vdd, self.stop, setting))
        data = os.path.join(directory, "rxdemux.dat")
        if os.path.exists(data):
            os.remove(data)
        # The run's cost record reads the stop time from the .tran line, so it is written in.
        spice.run(deck_text().replace("{stop}", f"{self.stop:.9g}"), self.name, directory)
        columns = PROBES + ["i_" + name for name in SUPPLIES]
        wave = spice.read_wrdata(data, columns)
        os.replace(data, os.path.join(directory, self.name + ".dat"))
        os.replace(included, os.path.join(directory, self.name + ".stimulus.spice"))
        return spice.drop_repeated_times(wave)


def clock_rises(wave, net, vdd, count):
    rises = measure.crossings(wave["time"], wave[net], vdd / 2, 1)
    rises = rises[rises > FIRST_EDGE - PERIOD / 2]
    if rises.size < count:
        raise BenchError(f"{net} rises {rises.size} times, expected {count}")
    return rises[:count]


def data_offsets(wave, run, vdd, delay):
    """Measured offset of every data edge that the run holds after its launching clock edge, by side."""
    found = {}
    for side in SIDES:
        clock = clock_rises(wave, "ck" if side == "even" else "ckb", vdd, run.edges)
        crossings = measure.crossings(wave["time"], wave[f"d_{side}"], vdd / 2, 0)
        indices = run.intended[side]
        indices = indices[indices < run.edges]
        pins = launch_edges(side, run.edges) + run.offsets[side][:run.edges] + delay[side]
        intended = [(int(index), pins[index]) for index in indices]
        found[side] = (indices, placed_offsets(crossings, intended, clock))
    return found


def words(wave, vdd, first_frame, frames):
    """q0..q3 of each demux at the falling edges of ck2, from the first frame on."""
    time = wave["time"]
    falls = measure.crossings(time, wave["ck2"], vdd / 2, -1)
    start = FIRST_EDGE + first_frame * FRAME
    falls = falls[falls > start]
    if falls.size < frames:
        raise BenchError(f"ck2 falls {falls.size} times after {start * 1e12:.0f} ps, expected {frames}")
    falls = falls[:frames]
    sampled = np.column_stack([measure.sample(time, wave[output], falls, vdd / 2) for output in OUTPUTS])
    return sampled[:, :4], sampled[:, 4:], falls


def compare(wave, run, vdd, first_frame, frames, trusted=None):
    """Wrong bits among the compared serial bits, the shift found, and the ck2 instants read."""
    even, odd, falls = words(wave, vdd, first_frame, frames)
    received = interleave(even, odd)
    # PRBS7 repeats after 127 bits, so a longer search could lock onto a copy
    last = min(run.serial.size - received.size, 120)
    if last < 0:
        raise BenchError("fewer bits sent than compared")
    shift, _ = align(received, run.serial, range(0, last + 1, 2), trusted)
    wrong = received != run.serial[shift:shift + received.size]
    return shift, int(np.count_nonzero(wrong)), wrong, falls


def unstressed(offsets_by_side):
    """Serial bits whose own edge and the next one sit at mid window, on both slicers."""
    trusted = []
    for side in SIDES:
        offsets = np.asarray(offsets_by_side[side])
        nominal = np.isclose(offsets, NOMINAL, rtol=0, atol=1e-15)
        trusted.append(nominal & np.concatenate((nominal[1:], [True])))
    serial = np.empty(2 * trusted[0].size, dtype=bool)
    serial[0::2], serial[1::2] = trusted
    return serial


def calibrate(vdd, directory, bits, setting):
    """Source-to-pin lag of each data edge kind against the clock, from a run at mid window."""
    zero = {side: {"rise": 0.0, "fall": 0.0} for side in SIDES}
    offsets = {side: np.full(4 * CALIBRATION_FRAMES, NOMINAL) for side in SIDES}
    run = Run("calibrate", bits[:8 * CALIBRATION_FRAMES], offsets, zero)
    wave = run.simulate(vdd, directory, setting)

    correction = {}
    delay = {}
    for side in SIDES:
        bits_side, times = run.streams[side]
        count = bits_side.size
        clock = clock_rises(wave, "ck" if side == "even" else "ckb", vdd, count)
        delay_clock = float(np.median(clock - launch_edges(side, count)))
        crossings = measure.crossings(wave["time"], wave[f"d_{side}"], vdd / 2, 0)
        lags = {"rise": [], "fall": []}
        for index in run.intended[side]:
            nearest = crossings[np.argmin(np.abs(crossings - times[index]))]
            kind = "rise" if bits_side[index] > bits_side[index - 1] else "fall"
            lags[kind].append(nearest - times[index])
        if not lags["rise"] or not lags["fall"]:
            raise BenchError(f"the {side} calibration pattern lacks a rising or a falling edge")
        correction[side] = {kind: delay_clock - float(np.median(lags[kind])) for kind in lags}
        delay[side] = delay_clock
    return correction, delay


def segment_bits(frames):
    """Slicer bits that toggle at every edge, each slot taking both directions in four frames."""
    if frames % 4:
        raise BenchError("a searched segment holds a multiple of four frames")
    half = np.tile([1, 0], 4 * frames // 4)
    return np.concatenate([half, 1 - half] * (frames // 4))


def search_pattern(prbs):
    """Serial bits and per-slicer slices of a margin run: settle, late segment, one frame, early segment."""
    sides = {}
    for parity, side in enumerate(SIDES):
        own = prbs[parity::2]
        start = 4 * SEARCH_SETTLE_FRAMES
        pieces = [own[:start], segment_bits(SEGMENT_FRAMES),
                  own[start:start + 4], segment_bits(SEGMENT_FRAMES),
                  own[start + 4:start + 4 + 4 * SEARCH_TAIL_FRAMES]]
        sides[side] = np.concatenate(pieces)
    serial = np.empty(2 * sides["even"].size, dtype=np.int8)
    serial[0::2] = sides["even"]
    serial[1::2] = sides["odd"]
    return serial


def margin_offsets(setup_trial, hold_trial, frames):
    """Data offsets of a search run and the launch indices whose bits each search judges.

    The setup segment's edges come late, then one frame at mid window, then the hold segment's
    edges early. A bit fails setup when its own edge is late and hold when the next one is early.
    A segment whose trial is None stays at mid window.
    """
    offsets = np.full(4 * frames, NOMINAL)
    late = slice(4 * SEARCH_SETTLE_FRAMES, 4 * (SEARCH_SETTLE_FRAMES + SEGMENT_FRAMES))
    early = slice(late.stop + 4, late.stop + 4 + 4 * SEGMENT_FRAMES)
    if setup_trial is not None:
        offsets[late] = LATE + setup_trial
    if hold_trial is not None:
        offsets[early] = EARLY - hold_trial
    return offsets, late, early, slice(early.start - 1, early.stop - 1)


def launch_indices(wrong, shift):
    """Launch indices (per slicer) of the wrong serial bits."""
    return (shift + np.flatnonzero(wrong)) // 2


def extreme(measured, segment, latest):
    indices, offsets = measured
    inside = offsets[(indices >= segment.start) & (indices < segment.stop)]
    if inside.size == 0:
        raise BenchError("a searched segment has no data edge")
    return float(inside.max() if latest else inside.min())


def search_margins(vdd, directory, bits, correction, delay, setting):
    frames = SEARCH_SETTLE_FRAMES + 2 * SEGMENT_FRAMES + 1 + SEARCH_TAIL_FRAMES
    serial = search_pattern(bits)
    if serial.size != 8 * frames:
        raise BenchError("the search pattern does not fill its frames")
    first_frame = SEARCH_SETTLE_FRAMES - 1
    words = frames - SEARCH_SETTLE_FRAMES
    searches = {"setup": Search(*SETUP_WINDOW, WINDOW_STEPS), "hold": Search(*HOLD_WINDOW, WINDOW_STEPS)}
    widened = set()

    step = 0
    while any(search.left for search in searches.values()):
        trials = {name: search.trial() if search.left else None for name, search in searches.items()}
        offsets, late, early, hold_bits = margin_offsets(trials["setup"], trials["hold"], frames)
        run = Run(f"search{step}", serial, {side: offsets for side in SIDES}, correction,
                  read=first_frame + words)
        wave = run.simulate(vdd, directory, setting)
        shift, _, wrong, _ = compare(wave, run, vdd, first_frame, words, unstressed(run.offsets))

        # judged bits of each segment
        failed = launch_indices(wrong, shift)
        in_late = (failed >= late.start) & (failed < late.stop)
        in_hold = (failed >= hold_bits.start) & (failed < hold_bits.stop)
        stray = failed[~(in_late | in_hold)]
        if stray.size:
            raise BenchError(f"search step {step}: slicer bits {stray.tolist()} fail outside the searched segments")
        outcome = {"setup": bool(in_late.any()), "hold": bool(in_hold.any())}
        measured = data_offsets(wave, run, vdd, delay)
        latest = max(extreme(measured[side], late, True) for side in SIDES)
        earliest = min(extreme(measured[side], early, False) for side in SIDES)
        margins = {"setup": latest - LATE, "hold": EARLY - earliest}

        report = []
        for name, search in searches.items():
            if trials[name] is None:
                if outcome[name]:
                    raise BenchError(f"search step {step}: the {name} segment fails at mid window")
                continue
            report.append(f"{name} {trials[name] * 1e12:.1f} ps {'fails' if outcome[name] else 'passes'}")
            search.update(trials[name], not outcome[name], margins[name])
        print(f"search step {step}: " + ", ".join(report), file=sys.stderr)

        for name, search in searches.items():
            if not search.left and not search.bracketed() and name not in widened:
                searches[name] = Search(SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS)
                widened.add(name)
        step += 1

    for name, search in searches.items():
        if search.saturated():
            raise BenchError(f"no {name} trial failed, so the {name} margin lies beyond "
                             f"{SEARCH_HIGH * 1e12:.0f} ps and is not measured")
        if search.measured is None:
            raise BenchError(f"every {name} trial failed, so the {name} margin lies below "
                             f"{SEARCH_LOW * 1e12:.0f} ps and is not measured")
    return searches["setup"].result(), searches["hold"].result()


def error_run(vdd, directory, bits, correction, delay, setting):
    frames = SETTLE_FRAMES + ERROR_FRAMES + TAIL_FRAMES
    generator = np.random.default_rng(SEED)
    offsets = {side: generator.choice([EARLY, LATE], size=4 * frames) for side in SIDES}
    # The tail frames keep their draws, so the seed places every edge as before, but the run stops
    # once the last word is read.
    run = Run("errors", bits[:8 * frames], offsets, correction, read=SETTLE_FRAMES + ERROR_FRAMES)
    wave = run.simulate(vdd, directory, setting)
    shift, errors, _, falls = compare(wave, run, vdd, SETTLE_FRAMES, ERROR_FRAMES)

    measured = data_offsets(wave, run, vdd, delay)
    placed = np.concatenate([offsets for _, offsets in measured.values()])

    time = wave["time"]
    rises = measure.crossings(time, wave["ck2"], vdd / 2, 1)
    start, stop = falls[0] - FRAME, falls[-1]
    changes = []
    for output in OUTPUTS:
        edges = measure.crossings(time, wave[output], vdd / 2, 0)
        changes.append(edges[(edges > start) & (edges < stop)])
    skew = output_skew(rises[rises < stop], changes)

    figures = {
        "errors": errors,
        "bits": ERROR_FRAMES,
        "start_phase": start_phase(shift),
        "placed_min_ps": float(placed.min()) * 1e12,
        "placed_max_ps": float(placed.max()) * 1e12,
        "skew_ps": skew * 1e12,
    }
    powers = {}
    for name, supply in (("rx_div_power_mw", "vdiv"), ("rx_demux_power_mw", "vdemux")):
        powers[name] = measure.power_mw(time, [vdd], [wave["i_" + supply]], start, stop)
    figures.update(powers)
    figures["power_mw"] = sum(powers.values())
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(description="rx_div and both rx_demux: errors, margins, skew and power")
    parser.add_argument("--fine", action="store_true",
                        help="run every transient at a 1 ps step and ngspice's default tolerances")
    options = parser.parse_args(arguments)
    search_setting = FINE if options.fine else SEARCH_SETTING
    error_setting = FINE if options.fine else ERROR_SETTING

    vdd = float(spice.corner_param("vdd"))
    directory = run_folder()
    frames = SETTLE_FRAMES + ERROR_FRAMES + TAIL_FRAMES
    bits = prbs7(8 * frames + 8)

    correction, delay = calibrate(vdd, directory, bits, search_setting)
    figures = error_run(vdd, directory, bits, correction, delay, error_setting)
    setup, hold = search_margins(vdd, directory, bits, correction, delay, search_setting)
    figures["setup_margin_ps"] = setup * 1e12
    figures["hold_margin_ps"] = hold * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
        spice.print_cpu()
    except (BenchError, spice.SimulationError, ValueError) as error:
        sys.exit(f"rxdemux bench: {error}")
