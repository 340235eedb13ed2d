#!/usr/bin/env python3
"""Slicer offset calibration with the transmit driver running on the channel, then small data."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from lugvane import spice, stimulus  # noqa: E402
from lugvane import netlist as netlist_tools  # noqa: E402
import slicer  # noqa: E402

UI = 62.5e-12
CLOCK = 2 * UI
EDGE = 10e-12
SAMPLE_DELAY = 110e-12
MAX_STEP = "1p"

MISMATCH_SEED = 7101
CAL_CLOCKS = slicer.MAJORITY_CLOCKS
SENSE_BITS = 32
SENSE_SEED = 5

IREF = "20u"
VREF = 0.35
RAMP = 2e-9
POWER_UP = 40e-9
MAIN_SLICES = 4
FULL_CODE = 7
# Sense data comes from one extra slice with only its largest leg on, which leaves about
# 10 mV at the slicer input for isolated bits. The main tap stays on the line with every leg off.
SENSE_CODE = 4

# bit k leaves the data inverters at TX_START + k UI and reaches the slicers PATH_DELAY later
TX_START = 20e-12
LEAD_BITS = 4
PATH_DELAY = 95e-12
FIRST_EDGE = TX_START + (LEAD_BITS + 0.5) * UI + PATH_DELAY
TAIL_BITS = 2
SLICERS = ("rise", "fall")

# transmitter inputs in the power-up and in the transient
STATIC_NETS = {"dp": "vdd_tx", "dn": "0", "ck": "0", "high": "vdd_tx", "low": "0"}
DRIVEN_NETS = {"dp": "dp", "dn": "dn", "ck": "ckabs", "high": "high", "low": "low"}

# nodes held at the transmitter's power-up state while the transient's op is found
TX_NODES = ("iref", "vb2", "vb2_rep", "vbn", "vcm_tx", "isense_p", "isense_n", "txp", "txn")
TX_PREFIXES = ("xmain.", "xsmall.", "xbias.", "xabs.", "xtxterm.")


def pattern(kind, count, seed=SENSE_SEED):
    """Bits at 16 Gb/s from the first lead bit on, which is always 1."""
    if kind == "idle":
        return [1] * count
    if kind == "toggle":
        return [1 - index % 2 for index in range(count)]
    if kind == "random":
        rng = np.random.default_rng(seed)
        return [1] + [int(bit) for bit in rng.integers(0, 2, count - 1)]
    raise ValueError(f"unknown pattern {kind}")


def sampled_bit(which, index):
    """Index of the bit that a slicer decides at its clock edge `index`."""
    return LEAD_BITS + 2 * index + SLICERS.index(which)


def data_sources(bits, vdd):
    """Complementary data into kit inverters, so each PWL is written inverted."""
    true = stimulus.pwl_nrz(bits, UI, EDGE, vdd, 0.0, TX_START)
    complement = stimulus.pwl_nrz(bits, UI, EDGE, 0.0, vdd, TX_START)
    return [
        f"Vdatap datap_in 0 {true}",
        "xdatap 0 vdd datap_in dp INVx4_ASAP7_75t_L",
        f"Vdatan datan_in 0 {complement}",
        "xdatan 0 vdd datan_in dn INVx4_ASAP7_75t_L",
    ]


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


def code_rails(code, nets):
    return " ".join(nets["high"] if (code >> bit) & 1 else nets["low"] for bit in (2, 1, 0))


def transmitter(sense, nets, vref=f"{VREF}", iref=IREF):
    """Driver, channel and far-end termination, shared by the power-up and the transient."""
    main_code = 0 if sense else FULL_CODE
    inputs = f"{nets['dp']} {nets['dn']}"
    lines = [
        "* transmit driver",
        f"Iref vdd_tx iref {iref}",
        f"Vref vref 0 {vref}",
        f"xmain {inputs} {code_rails(main_code, nets)} vb2 vbn txp txn vdd_tx 0 drv_slice_x{MAIN_SLICES}",
    ]
    if sense:
        lines.append(f"xsmall {inputs} {code_rails(SENSE_CODE, nets)} vb2 vbn txp txn vdd_tx 0 drv_slice")
    lines += [
        "xbias iref vref vcm_tx vb2 vb2_rep vbn isense_p isense_n vdd_tx 0 drv_bias",
        f"xabs isense_p isense_n vb2 vb2_rep {nets['ck']} {nets['high']} vdd_tx 0 absorber",
        "xtxterm txp txn vcm_tx drv_term",
        "",
        "* channel with its pads",
        "xline txp txn inp inn channel",
        "xterm inp inn vcm 0 rx_term",
    ]
    return lines


def includes(header, cells, main_tap):
    return [f".include {header}", f".include {cells}", f".include {main_tap}",
            f".include {os.path.join(ROOT, 'spice', 'channel.sp')}"]


def bias_deck(header, cells, main_tap, sense, data_file):
    """Power-up of the transmitter and line with the first bit (1) on the line.

    A DC operating point of the driver does not converge at ff, so the supply and both
    references ramp up together and the state is read after POWER_UP. A 1 ns ramp under a
    fixed iref stops the sense deck at ff on a time step too small at iref, which a 2 ns ramp
    avoids. Inputs are tied to the rails here and start the transient at the same levels.
    """
    ramp = f"pwl(0 0 {RAMP * 1e9:.0f}n"
    return "\n".join([
        "* transmitter power-up",
        *includes(header, cells, main_tap),
        "",
        f"Vtx vdd_tx 0 {ramp} {{vdd}})",
        *transmitter(sense, STATIC_NETS, f"{ramp} {VREF})", f"{ramp} {IREF})"),
        "",
        "* the absorber's toggle starts with its first capacitor joined, as in the driver bench",
        ".ic v(xabs.slave)=0",
        ".option method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {POWER_UP * 1e9:.0f}n 0 20p uic",
        "linearize",
        f"wrdata {data_file} all",
        ".endc",
        ".end",
        "",
    ])


def initial_conditions(point):
    """.ic lines for the transmitter nodes of a power-up state, and for the nets that the
    power-up ties to a rail."""
    lines = []
    for key, net in DRIVEN_NETS.items():
        level = "{vdd}" if STATIC_NETS[key] == "vdd_tx" else "0"
        lines.append(f".ic v({net})={level}")
    for node, value in sorted(point.items()):
        if node in TX_NODES or (node.startswith(TX_PREFIXES) and "#" not in node):
            lines.append(f".ic v({node})={value:.6g}")
    if ".ic v(vb2)=" not in "\n".join(lines):
        raise slicer.BenchError("the transmitter power-up state holds no vb2")
    return lines


def build_deck(setup, point, codes, bits, sense, cal, clocks, title):
    header, cells, main_tap, subckts, vdd = setup
    stop = FIRST_EDGE + CLOCK / 2 + (clocks - 1) * CLOCK + SAMPLE_DELAY + 5e-12
    lines = [
        f"* {title}",
        *includes(header, cells, main_tap),
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vtx vdd_tx 0 {vdd}",
        "Vrx vdd_rx 0 {vdd}",
        "xhigh 0 vdd 0 high INVx4_ASAP7_75t_L",
        "xlow 0 vdd vdd low INVx4_ASAP7_75t_L",
        "",
        "* data and the absorber clock",
        *data_sources(bits, vdd),
        "Vckabs ckabs_in 0 " + stimulus.pwl_clock(CLOCK, 0.5, EDGE, vdd, 0.0, TX_START, stop),
        "xckabs 0 vdd ckabs_in ckabs INVx4_ASAP7_75t_L",
        "",
        *transmitter(sense, DRIVEN_NETS),
        "",
        "* slicers",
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

    window = f"from={FIRST_EDGE:.4e} to={stop - 5e-12:.4e}"
    measures = []
    for which in SLICERS:
        for index, time in enumerate(sample_times(which, clocks)):
            measures.append(f".meas tran q_{which}_{index} find v(q_{which}) at={time:.4e}")
            measures.append(f".meas tran qb_{which}_{index} find v(qb_{which}) at={time:.4e}")
        measures.append(f".meas tran inner_max_{which} max par('v(x{which}.sense_p)-v(x{which}.sense_n)') {window}")
        measures.append(f".meas tran inner_min_{which} min par('v(x{which}.sense_p)-v(x{which}.sense_n)') {window}")
    measures += [
        f".meas tran line_max max par('v(inp)-v(inn)') {window}",
        f".meas tran line_min min par('v(inp)-v(inn)') {window}",
        f".meas tran launch_max max par('v(txp)-v(txn)') {window}",
        f".meas tran launch_min min par('v(txp)-v(txn)') {window}",
        f".meas tran supply_rx avg i(Vrx) from={FIRST_EDGE:.4e} to={FIRST_EDGE + clocks * CLOCK:.4e}",
    ]

    # Transmitter nodes are held at their power-up state while the op is found. Channel nodes
    # stay free, because holding both ends of its delay line leaves a false wave on it when
    # the transient starts.
    lines += ["", "* transmitter power-up state", *initial_conditions(point), ".option method=gear",
              f".tran 0.5p {stop:.4e} 0 {MAX_STEP}", ""]
    lines += measures
    lines += ["", ".end", ""]
    return "\n".join(lines)


def peak_to_peak(found, name):
    """Span between the name_max and name_min measures."""
    top = slicer.measured(found, f"{name}_max")
    bottom = slicer.measured(found, f"{name}_min")
    if top < bottom:
        raise slicer.BenchError(f"{name}: maximum {top:.4g} below minimum {bottom:.4g}")
    return top - bottom


def read_decisions(found, clocks, vdd):
    """Per slicer, (bit, |q - qb|) at each decision."""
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
    return decisions


def count_errors(decisions, bits, vdd):
    """Decisions that differ from the bit sent, or whose outputs sit less than vdd/2 apart."""
    errors = 0
    for which in SLICERS:
        if not decisions.get(which):
            raise slicer.BenchError(f"no decision from the {which} slicer")
        for index, (bit, apart) in enumerate(decisions[which]):
            sent = sampled_bit(which, index)
            if sent >= len(bits):
                raise slicer.BenchError(f"{which} decision {index} lies past the pattern")
            if bit != bits[sent] or apart < 0.5 * vdd:
                errors += 1
    return errors


def operating_point(setup, sense):
    """Node voltages at the end of the transmitter's power-up."""
    header, cells, main_tap, _, _ = setup
    name = "bias_sense" if sense else "bias_cal"
    data_file = os.path.join(spice.work_dir(), name + ".txt")
    if os.path.exists(data_file):
        os.remove(data_file)
    spice.run(bias_deck(header, cells, main_tap, sense, data_file), name)
    return spice.final_state(data_file)


def run_deck(setup, point, codes, bits, sense, cal, clocks, name):
    deck = build_deck(setup, point, codes, bits, sense, cal, clocks, name.replace("_", " "))
    found = slicer.read_measures(spice.run(deck, name))
    return read_decisions(found, clocks, setup[-1]), found


def calibrate(setup, point, kind, start):
    """Trim search on both slicers with cal asserted; returns the searches and the peak figures."""
    searches = {which: slicer.TrimSearch(start=start[which]) for which in SLICERS}
    inner = line = launch = 0.0
    for step in range(slicer.TRIM_STEP_LIMIT):
        if all(search.done for search in searches.values()):
            break
        codes = {which: searches[which].code for which in SLICERS}
        bits = pattern(kind, LEAD_BITS + 2 * CAL_CLOCKS + TAIL_BITS)
        decisions, found = run_deck(setup, point, codes, bits, False, True, CAL_CLOCKS, f"cal_{kind}_{step}")
        for which in SLICERS:
            if not searches[which].done:
                searches[which].update([bit for bit, _ in decisions[which]])
            inner = max(inner, abs(slicer.measured(found, f"inner_max_{which}")),
                        abs(slicer.measured(found, f"inner_min_{which}")))
        line = max(line, peak_to_peak(found, "line"))
        launch = max(launch, peak_to_peak(found, "launch"))
    if not all(search.done for search in searches.values()):
        raise slicer.BenchError(f"calibration ({kind}) did not finish within its step limit")
    return searches, inner, line, launch


def sense(setup, codes):
    """Random data at 16 Gb/s and about 10 mV at the slicers, with the trims found."""
    vdd = setup[-1]
    clocks = SENSE_BITS // 2
    bits = pattern("random", LEAD_BITS + SENSE_BITS + TAIL_BITS)
    point = operating_point(setup, True)
    decisions, found = run_deck(setup, point, codes, bits, True, False, clocks, "sense")
    errors = count_errors(decisions, bits, vdd)
    power = -slicer.measured(found, "supply_rx") * vdd / len(SLICERS)
    return errors, peak_to_peak(found, "line"), power


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    with open(netlist) as handle:
        text = handle.read()
    work = spice.work_dir()

    # slicers with their own mismatch
    nominal = slicer.subckt_text(text, "sa_slicer")
    rng = np.random.default_rng(MISMATCH_SEED)
    parts = [text]
    subckts = {}
    for which in SLICERS:
        body, _ = slicer.with_mismatch(nominal, f"sa_slicer_{which}", rng)
        parts.append(body)
        subckts[which] = f"sa_slicer_{which}"
    cells = os.path.join(work, "cells_mismatch.spice")
    with open(cells, "w") as handle:
        handle.write("\n".join(parts))

    main_tap = os.path.join(work, f"drv_slice_x{MAIN_SLICES}.sp")
    with open(main_tap, "w") as handle:
        handle.write(netlist_tools.parallel_cell(text, "drv_slice", MAIN_SLICES))
    setup = (header, cells, main_tap, subckts, vdd)

    # The driven search starts from the idle codes, as a controller that recalibrates would.
    point = operating_point(setup, False)
    start = {which: slicer.TRIM_START for which in SLICERS}
    idle, kickback, _, _ = calibrate(setup, point, "idle", start)
    start = {which: idle[which].code for which in SLICERS}
    driven, inner, line, launch = calibrate(setup, point, "toggle", start)
    codes = {which: driven[which].code for which in SLICERS}
    errors, swing, power = sense(setup, codes)

    for which in SLICERS:
        for label, search in (("idle", idle[which]), ("driven", driven[which])):
            if search.pinned:
                print(f"# {which} slicer: code pinned at {search.code} with the line {label}")
        print(f"code_{which}_idle = {idle[which].code}")
        print(f"code_{which}_driven = {driven[which].code}")
    shift = max(abs(idle[which].code - driven[which].code) for which in SLICERS)
    print(f"cal_launch_mv = {launch * 1e3:.1f}")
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
        spice.print_cpu()
    except (slicer.BenchError, spice.SimulationError, netlist_tools.NetlistError, ValueError) as error:
        sys.exit(f"slicer_cal: {error}")
