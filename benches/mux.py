#!/usr/bin/env python3
"""Serialiser testbench: two tx_mux4 and the main and post tx_mux2 on PRBS7 at 16 Gb/s."""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import measure, spice  # noqa: E402
from lugvane.prbs import prbs7  # noqa: E402
from lugvane.stimulus import pwl_clock, pwl_nrz  # noqa: E402

UI = 62.5e-12
SLOT = 2 * UI
PHASE_PERIOD = 4 * SLOT
PHASE_DUTY = 0.48
SOURCE_EDGE = 10e-12

# KLU factors the kit cells' parasitic networks (about 7000 equations) in less than half the
# time of ngspice's default solver, with the same waves. Gear steps of 2 ps keep every margin
# within 0.6 ps of a gear run at 0.5 ps, with a third fewer iterations than at 1 ps. Trapezoidal
# steps of 2 ps came closer at tt, but they stop on a time step too small at ff.
METHOD = "gear"
SOLVER = "klu"
TIME_STEP = "1p"
MAX_STEP = "2p"

FIRST_PHASE = 300e-12
SETTLE_SLOTS = 8
COMPARED_SLOTS = 64
TAIL_SLOTS = 4

# The 8 GHz clock reaches tx_mux2 through a chain of kit inverters that stands in for the
# duty corrector's delay, so its edges move with the tx_mux4 output across corners.
CLOCK_CHAIN = ["INVx4"] + 5 * ["INVx1"] + ["INVx4"]

# 8 GHz source edge after the ck0 source edge; it puts both captures in the middle of the data
CLOCK_LAG = 25.5e-12

TARGET_MARGIN = 25e-12

PHASES = ["ph0", "ph90", "ph180", "ph270"]
LAUNCH_PHASES = ["ph180", "ph270", "ph0", "ph90"]

STREAMS = [f"{side}_d{index}" for side in ("even", "odd") for index in range(4)]
PROBES = PHASES + STREAMS + ["ck", "ckb", "even_q", "even_qb", "odd_q", "odd_qb", "post_de",
                             "main_q", "main_qb", "post_q", "post_qb"]
SUPPLIES = ["vdd_even", "vdd_odd", "vdd_main", "vdd_post", "vdd_latch"]


class BenchError(RuntimeError):
    pass


# retiming margin

def capture_margins(data_edges, clock_edges, t_start, t_stop):
    """Worst setup and hold of one latch, in seconds.

    Setup is the time from the last data transition to a closing clock edge and
    hold the time from that edge to the next data transition, both at mid-swing
    and at the latch's own pins. Every closing edge inside the window counts,
    and it must have data transitions on both sides.
    """
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    clock_edges = np.asarray(clock_edges, dtype=float)
    if data_edges.ndim != 1 or clock_edges.ndim != 1:
        raise BenchError("edge lists must be one-dimensional")
    if not np.all(np.isfinite(data_edges)) or not np.all(np.isfinite(clock_edges)):
        raise BenchError("an edge time is not finite")
    if t_stop <= t_start:
        raise BenchError("the margin window is empty")
    closing = clock_edges[(clock_edges >= t_start) & (clock_edges <= t_stop)]
    if closing.size == 0:
        raise BenchError("no closing clock edge in the window")
    if data_edges.size == 0 or data_edges[0] >= closing[0] or data_edges[-1] <= closing[-1]:
        raise BenchError("data transitions do not bracket the closing edges")

    after = np.searchsorted(data_edges, closing, side="right")
    setup = closing - data_edges[after - 1]
    hold = data_edges[after] - closing
    return float(setup.min()), float(hold.min())


def launch_setup(data_edges, rises, falls, t_start, t_stop):
    """Worst setup of a launched stream at the latch that its launching phase closes, in seconds.

    Each stream transition inside the window is taken from the last rise of the launching phase
    before it, and its setup runs to the first fall after that rise. A transition later than
    that fall gives a negative setup.
    """
    data_edges = np.asarray(data_edges, dtype=float)
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    for edges in (data_edges, rises, falls):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise BenchError("edge lists must be one-dimensional and finite")
    inside = data_edges[(data_edges >= t_start) & (data_edges <= t_stop)]
    if inside.size == 0:
        raise BenchError("the stream does not change in the window")
    before = np.searchsorted(rises, inside, side="right") - 1
    if np.any(before < 0):
        raise BenchError("a stream transition comes before its phase first rises")
    after = np.searchsorted(falls, rises[before], side="right")
    if np.any(after >= falls.size):
        raise BenchError("a launching phase does not fall after its last rise")
    return float(np.min(falls[after] - inside))


def worst_margin(margins):
    """Smallest setup or hold over a list of (setup, hold) pairs."""
    if not margins:
        raise BenchError("no capture to judge")
    return min(min(pair) for pair in margins)


def delay_range(margins, target):
    """Shift of the 8 GHz clock (later is positive) over which every capture keeps `target`.

    Moving the closing edges later adds to every setup and takes from every hold.
    """
    if not margins:
        raise BenchError("no capture to judge")
    setup = min(pair[0] for pair in margins)
    hold = min(pair[1] for pair in margins)
    return target - setup, hold - target


# stimulus

def stream_bits(bits, parity, index, slots):
    """Bits of tx_mux4 input d<index> for the even (0) or odd (1) stream, one per 500 ps."""
    return np.array([bits[2 * slot + parity] for slot in range(index, slots, 4)], dtype=np.int8)


def launched_bits(bits, parity, index, slots):
    """Bit that the flop of d<index> launches at each rising edge of its phase.

    d0 and d1 launch on ph180 and ph270, which first rise after their window has opened once,
    so their first edge already sends bit 1 and bit 0 is never sent.
    """
    stream = stream_bits(bits, parity, index, slots)
    return stream[1:] if index < 2 else stream


def deck(header, netlist, bits, slots, clock_lag, vdd):
    stop = FIRST_PHASE + (slots + 1) * SLOT
    lines = ["* serialiser testbench", f".include {header}", f".include {netlist}", ""]

    lines.append("* supplies")
    lines.append("vbench vbench 0 {vdd}")
    for name in SUPPLIES:
        lines.append(f"{name} {name} 0 {{vdd}}")
    lines.append("vss vss 0 0")
    lines.append("")

    # every source is inverted by its kit inverter, so the drive is the complement
    lines.append("* 2 GHz phases")
    for index, name in enumerate(PHASES):
        start = FIRST_PHASE + index * SLOT
        wave = pwl_clock(PHASE_PERIOD, PHASE_DUTY, SOURCE_EDGE, vdd, 0, start, stop)
        lines.append(f"v{name} {name}_src 0 {wave}")
        lines.append(f"xdrive_{name} vss vbench {name}_src {name} INVx4_ASAP7_75t_L")
    lines.append("")

    lines.append("* 8 GHz clock")
    start = FIRST_PHASE + clock_lag
    for name, first in (("ck", start + UI), ("ckb", start)):
        wave = pwl_clock(SLOT, 0.5, SOURCE_EDGE, 0, vdd, first, stop)
        lines.append(f"v{name} {name}_src 0 {wave}")
        net = f"{name}_src"
        for stage, cell in enumerate(CLOCK_CHAIN):
            out = name if stage == len(CLOCK_CHAIN) - 1 else f"{name}_{stage}"
            lines.append(f"xdrive{stage}_{name} vss vbench {net} {out} {cell}_ASAP7_75t_L")
            net = out
    lines.append("")

    # Each stream leaves a kit flop on the phase that rises half a period after its window
    # opens, so it changes while that window is shut. The flop's QN inverts, so the source
    # carries the stream itself and its inverter hands the flop the complement.
    lines.append("* 2 Gb/s streams from kit flops")
    for parity, side in ((0, "even"), (1, "odd")):
        for index in range(4):
            name = f"{side}_d{index}"
            phase = LAUNCH_PHASES[index]
            first_edge = FIRST_PHASE + PHASES.index(phase) * SLOT
            stream = launched_bits(bits, parity, index, slots)
            wave = pwl_nrz(stream, PHASE_PERIOD, SOURCE_EDGE, 0, vdd, first_edge - PHASE_PERIOD / 2)
            lines.append(f"v{name} {name}_src 0 {wave}")
            lines.append(f"xdrive_{name} vss vbench {name}_src {name}_dn INVx4_ASAP7_75t_L")
            lines.append(f"xflop_{name} vss vbench {phase} {name}_dn {name} DFFHQNx1_ASAP7_75t_L")
    lines.append("")

    lines.append("* serialiser")
    for side in ("even", "odd"):
        data = " ".join(f"{side}_d{index}" for index in range(4))
        lines.append(f"x{side} {data} ph0 ph90 ph180 ph270 {side}_q {side}_qb vdd_{side} vss tx_mux4")
    lines.append("xmain even_q odd_q ck ckb main_q main_qb vdd_main vss tx_mux2")

    # post tap from the complementary streams, so its q is the previous bit inverted
    lines.append("xpost_latch vss vdd_latch ckb odd_qb post_de DLLx1_ASAP7_75t_L")
    lines.append("xpost post_de even_qb ck ckb post_q post_qb vdd_post vss tx_mux2")
    lines.append("")

    # predriver stand-ins, about 4 fF (main) and 1 fF (post) each
    lines.append("* loads")
    for net in ("main_q", "main_qb"):
        lines.append(f"xload6_{net} vss vbench {net} {net}_load6 INVx6_ASAP7_75t_L")
        lines.append(f"xload1_{net} vss vbench {net} {net}_load1 INVx1_ASAP7_75t_L")
    for net in ("post_q", "post_qb"):
        lines.append(f"xload2_{net} vss vbench {net} {net}_load2 INVx2_ASAP7_75t_L")
    lines.append("")

    probes = " ".join(f"v({net})" for net in PROBES)
    currents = " ".join(f"i({name})" for name in SUPPLIES)
    lines += [
        f".option method={METHOD} {SOLVER}",
        f".tran {TIME_STEP} {stop:.6g} 0 {MAX_STEP} uic",
        ".control",
        "run",
        f"wrdata mux.dat {probes} {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


# analysis

def analyse(wave, bits, vdd):
    time = wave["time"]
    level = vdd / 2
    first = FIRST_PHASE + SETTLE_SLOTS * SLOT
    last = first + COMPARED_SLOTS * SLOT

    def edges(net, direction=0):
        return measure.crossings(time, wave[net], level, direction)

    ck_rise = edges("ck", 1)
    ck_fall = edges("ck", -1)
    ckb_rise = edges("ckb", 1)
    even_q = edges("even_q")
    if even_q.size < COMPARED_SLOTS // 4:
        raise BenchError("the even tx_mux4 output hardly moves")

    # slot boundaries from the even stream, relative to the ck0 phase edges
    phase_edges = edges("ph0", 1)
    if phase_edges.size < 4:
        raise BenchError("too few ck0 edges")
    phase_edges = phase_edges[phase_edges > FIRST_PHASE - SLOT]
    start = FIRST_PHASE + float(np.median(np.mod(phase_edges - FIRST_PHASE + SLOT, PHASE_PERIOD))) - SLOT
    mux4_delay = float(np.median(np.mod(even_q - start, SLOT)))

    rises = ck_rise[(ck_rise >= first) & (ck_rise < last)]
    if rises.size != COMPARED_SLOTS:
        raise BenchError(f"{rises.size} ck rising edges in the compared window, expected {COMPARED_SLOTS}")
    slots = np.floor((rises - start - mux4_delay) / SLOT).astype(int)
    falls = np.array([ck_fall[ck_fall > rise][0] for rise in rises])

    # sample each output half a UI after its clock-to-output delay
    main_edges = edges("main_q")
    clock_all = np.sort(np.concatenate((ck_rise, ck_fall)))
    since = main_edges - clock_all[np.clip(np.searchsorted(clock_all, main_edges) - 1, 0, None)]
    clock_to_q = float(np.median(since))
    instants = np.ravel(np.column_stack((rises, falls))) + clock_to_q + UI / 2
    main_bits = measure.sample(time, wave["main_q"], instants, level)
    post_bits = measure.sample(time, wave["post_q"], instants, level)

    expected = np.ravel(np.column_stack((bits[2 * slots], bits[2 * slots + 1])))
    previous = np.ravel(np.column_stack((bits[2 * slots - 1], bits[2 * slots])))
    errors_main = int(np.count_nonzero(main_bits != expected))
    errors_post = int(np.count_nonzero(post_bits != 1 - previous))

    # captures of the 8 Gb/s streams: even on ck rising, odd and post on ck falling
    main = [capture_margins(even_q, ck_rise, first, last),
            capture_margins(edges("odd_q"), ck_fall, first, last)]
    post = [capture_margins(edges("even_qb"), ck_fall, first, last),
            capture_margins(edges("odd_qb"), ckb_rise, first, last)]
    handoff = capture_margins(edges("post_de"), ck_rise, first, last)

    # each stream against the fall of its launching phase, which closes its tx_mux4 input latch
    launch = [launch_setup(edges(stream), edges(LAUNCH_PHASES[int(stream[-1])], 1),
                           edges(LAUNCH_PHASES[int(stream[-1])], -1), first, last)
              for stream in STREAMS]

    early, late = delay_range(main + post, TARGET_MARGIN)
    lag = float(np.median(np.mod(ck_rise - start, SLOT)))
    centre = (late + early) / 2

    figures = {
        "mux_errors_main": errors_main,
        "mux_errors_post": errors_post,
        "bits": expected.size,
        "margin_main_ps": worst_margin(main) * 1e12,
        "margin_post_ps": worst_margin(post) * 1e12,
        "handoff_hold_ps": handoff[1] * 1e12,
        "stream_setup_ps": min(launch) * 1e12,
        "mux4_delay_ps": mux4_delay * 1e12,
        "clock_lag_ps": lag * 1e12,
        "clock_centre_shift_ps": centre * 1e12,
        "clock_shift_min_ps": early * 1e12,
        "clock_shift_max_ps": late * 1e12,
    }
    for name, supplies in (("mux4_power_mw", ["vdd_even", "vdd_odd"]), ("mux2_power_mw", ["vdd_main"]),
                           ("mux2_post_power_mw", ["vdd_post", "vdd_latch"])):
        powers = [measure.power_mw(time, [vdd], [wave["i_" + supply]], first, last) for supply in supplies]
        figures[name] = max(powers) if name == "mux4_power_mw" else sum(powers)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shift", type=float, default=0.0, help="extra 8 GHz clock delay in ps")
    args = parser.parse_args()

    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    slots = SETTLE_SLOTS + COMPARED_SLOTS + TAIL_SLOTS
    bits = prbs7(2 * slots)
    clock_lag = CLOCK_LAG + args.shift * 1e-12
    text, _ = deck(header, netlist, bits, slots, clock_lag, vdd)
    directory = spice.work_dir()
    spice.run(text, "mux", directory)
    columns = PROBES + ["i_" + name for name in SUPPLIES]
    wave = spice.read_wrdata(os.path.join(directory, "mux.dat"), columns)
    figures = analyse(wave, bits, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if figures["mux_errors_main"] or figures["mux_errors_post"]:
        sys.exit("bit errors at the serialiser output")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (BenchError, spice.SimulationError, ValueError) as error:
        sys.exit(f"mux bench: {error}")
