#!/usr/bin/env python3
"""Transmit driver bench: absorber on, off and frozen under PRBS7, and the common mode."""

import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import measure, prbs, spice, stimulus  # noqa: E402
from lugvane import netlist as netlist_tools  # noqa: E402

UI = 62.5e-12
CLOCK = 2 * UI
EDGE = 10e-12
QUIET = 1.0e-9
POWER_UP = 25e-9
RAMP = 2e-9
LEAD_BITS = 8
PATTERN_BITS = 127
MAIN_SLICES = 4
VCM_BITS = 48
MIN_TOGGLES = 3
TMAX = 2.5e-12

# The settle runs at the fine step through the supply ramp and a nanosecond after it, then at
# ngspice's coarse limit (a fiftieth of the written time), and at the fine step again for the
# last 2 ns. A coarse step through the ramp stopped at tt on a time step too small. Going fine
# only where the stimulus's own time begins left the common mode at ss up to 0.5 mV off through
# the quiet nanosecond before the pattern, and 0.2 mV off over it.
FINE_RAMP = RAMP + 1e-9
FINE_LEAD = 2e-9

# tt reference for the common-mode shift, written over the corner's own header lines
TT_MODELS = "7nm_TT.pm"
TT_TEMP = 25
TT_PARAMS = {"vdd": "0.7", "rscale": "1.0", "cscale": "1.0"}

PROBES = ["v(vdd)", "v(vb2)", "v(vcm)", "v(outp)", "v(outn)", "i(vdrv)", "i(vbias)"]
COLUMNS = ["vdd", "vb2", "vcm", "outp", "outn", "i_drv", "i_bias"]

# channel end of each absorber switch that is not the capacitor
SWITCH_ENDS = {"join": "vb2", "reset": "vb2_rep"}


def tt_header(text):
    """The corner's header rewritten for the typical corner, wire loads untouched."""
    out, count = re.subn(r"7nm_(TT|SS|FF)\.pm", TT_MODELS, text)
    if count != 1:
        raise spice.SimulationError(f"header names {count} model files, expected 1")
    out, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {TT_TEMP}", out)
    if count != 1:
        raise spice.SimulationError(f"header holds {count} .temp lines, expected 1")
    for name, value in TT_PARAMS.items():
        out, count = re.subn(rf"(?im)^(\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{value}", out)
        if count != 1:
            raise spice.SimulationError(f"header sets {name} {count} times, expected once")
    return out


# absorber switches

def absorber_switches(netlist_text):
    """Gate nets of each absorber capacitor's join switch (to vb2) and reset switch (to vb2_rep).

    Capacitors are named c1, c2 in the order of their node names.
    """
    body = netlist_tools.subckt_text(netlist_text, "absorber")
    found = {kind: {} for kind in SWITCH_ENDS}
    for line in body.splitlines():
        fields = line.lower().split()
        if len(fields) < 5 or fields[0][0] not in "mn":
            continue
        drain, gate, source = fields[1:4]
        for kind, end in SWITCH_ENDS.items():
            if end in (drain, source) and gate != end:
                node = source if drain == end else drain
                found[kind].setdefault(node, []).append(gate)
    nodes = sorted(found["join"])
    if len(nodes) < 2:
        raise netlist_tools.NetlistError(f"the absorber joins {len(nodes)} capacitors to vb2, "
                                         "expected at least two")
    if sorted(found["reset"]) != nodes:
        raise netlist_tools.NetlistError(f"capacitors joined to vb2 {nodes} and reset to vb2_rep "
                                         f"{sorted(found['reset'])} differ")
    switches = {}
    for index, node in enumerate(nodes, 1):
        gates = {}
        for kind in SWITCH_ENDS:
            if len(found[kind][node]) != 1:
                raise netlist_tools.NetlistError(f"{node} has {len(found[kind][node])} {kind} switches")
            gates[kind] = found[kind][node][0]
        switches[f"c{index}"] = gates
    return switches


def switch_probes(switches):
    """wrdata vectors and column names of every absorber switch gate."""
    probes, columns = [], []
    for name, gates in switches.items():
        for kind, gate in gates.items():
            probes.append(f"v(xabs.{gate})")
            columns.append(f"{kind}_{name}")
    return probes, columns


def switch_counts(time, data, switches, level, t_start, t_stop):
    """Joins and resets of each capacitor, each counted on the gate of its own switch."""
    counts = {}
    for name, gates in switches.items():
        for kind in gates:
            counts[f"{kind}s_{name}"] = rising_edges(time, data[f"{kind}_{name}"], level, t_start, t_stop)
    return counts


# measurements

def settled_level(time, wave, t_start, t_stop):
    """Mean of a waveform over a quiet window."""
    time, wave = measure._trace(time, wave)
    t_start, t_stop = measure._window(time, t_start, t_stop)
    inside = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the window")
    grid = time[inside]
    return float(np.trapezoid(wave[inside], grid) / (grid[-1] - grid[0]))


def peak_excursion(time, wave, reference, t_start, t_stop):
    """Largest distance of the waveform from `reference`, either way, inside the window."""
    time, wave = measure._trace(time, wave)
    t_start, t_stop = measure._window(time, t_start, t_stop)
    reference = measure._number("reference", reference)
    inside = (time >= t_start) & (time <= t_stop)
    if not np.any(inside):
        raise ValueError("no sample in the window")
    return float(np.max(np.abs(wave[inside] - reference)))


def excursion_ratio(on, off):
    on = measure._number("on", on)
    off = measure._number("off", off)
    if off <= 0 or on < 0:
        raise ValueError(f"excursions must be positive, got {on} and {off}")
    return on / off


def rising_edges(time, wave, level, t_start, t_stop):
    """Count of rising crossings of `level` inside the window."""
    time, wave = measure._trace(time, wave)
    t_start, t_stop = measure._window(time, t_start, t_stop)
    edges = measure.crossings(time, wave, level, 1)
    return int(np.count_nonzero((edges >= t_start) & (edges <= t_stop)))


def output_delay(time, vdiff, edge_time, t_stop):
    """Time from a data edge to the first zero crossing of the differential output after it."""
    edges = measure.crossings(time, vdiff, 0.0, 0)
    edges = edges[(edges > edge_time) & (edges < t_stop)]
    if edges.size == 0:
        raise ValueError("the output does not cross zero after the data edge")
    return float(edges[0] - edge_time)


def first_edge(bits):
    """Index of the first bit that differs from the one before it."""
    bits = measure._bits("bits", bits)
    changes = np.flatnonzero(np.diff(bits)) + 1
    if changes.size == 0:
        raise ValueError("the pattern holds no edge")
    return int(changes[0])


def bit_levels(time, wave, first_bit, count, delay):
    """Wave at the centre of each of `count` bits from `first_bit`, shifted by the driver delay."""
    time, wave = measure._trace(time, wave)
    instants = first_bit + (np.arange(count) + 0.5) * UI + delay
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("a bit centre lies outside the waveform")
    return np.interp(instants, time, wave)


# stimulus and deck

def bits_prbs():
    pattern = prbs.prbs7(PATTERN_BITS)
    lead = prbs.prbs7(LEAD_BITS, seed=0x35)
    return np.concatenate((np.zeros(1, dtype=np.int8), lead, pattern, pattern[:1]))


def data_sources(name, bits, t0, vdd):
    """Two PWL sources into kit inverters, so the slice sees complementary CMOS with real edges."""
    true = stimulus.pwl_nrz(bits, UI, EDGE, vdd, 0.0, t0)
    complement = stimulus.pwl_nrz(bits, UI, EDGE, 0.0, vdd, t0)
    return [
        f"v{name}p {name}p_in 0 {true}",
        f"x{name}p 0 vdd_in {name}p_in {name}p INVx4_ASAP7_75t_L",
        f"v{name}n {name}n_in 0 {complement}",
        f"x{name}n 0 vdd_in {name}n_in {name}n INVx4_ASAP7_75t_L",
    ]


def step_control(offset):
    """Control lines of a settled run: fine through the ramp, coarse through the settle, and fine
    again FINE_LEAD before `offset`, where the stimulus's own time begins.

    With no tmax on its .tran line ngspice limits the step to tstep, or to a fiftieth of the
    written time while nostepsizelimit is set, and reads the limit again at every resume.
    """
    if not FINE_RAMP < offset - FINE_LEAD:
        raise ValueError(f"a settle of {offset:g} s leaves no time between the ramp and the stimulus")
    return [f"stop when time > {FINE_RAMP * 1e9:.9g}n",
            "run",
            "set nostepsizelimit",
            "delete all",
            f"stop when time > {(offset - FINE_LEAD) * 1e9:.9g}n",
            "resume",
            "unset nostepsizelimit",
            "delete all",
            "resume"]


class Settle:
    """A run that powers up and settles in its own transient before the stimulus starts."""


SETTLE = Settle()


def deck(header_line, netlist, main_tap, vdd, bits, post_code, enable, clock, stop, tmax, data_file,
         conditions=None, switches=None):
    """A bench run that settles in its own transient (SETTLE), one from the .ic lines in
    conditions, or the power-up run alone when conditions is None. A settled run takes `tmax`
    as its fine step."""
    settle = conditions is SETTLE
    ramp = conditions is None or settle
    supply = f"pwl(0 0 {RAMP * 1e9:.0f}n {{vdd}})" if ramp else "{vdd}"
    offset = POWER_UP if settle else 0.0
    t0 = offset + QUIET - UI
    post_bits = 1 - np.concatenate((bits[:1], bits[:-1]))
    lines = [
        "* driver bench",
        header_line,
        f".include {netlist}",
        f".include {main_tap}",
        f".include {os.path.join(ROOT, 'spice', 'channel.sp')}",
        "",
        "* supplies and references",
        f"vdrv vdd 0 {supply}",
        f"vbias vdd_bias 0 {supply}",
        f"vin vdd_in 0 {supply}",
        "iref vdd_bias iref " + (f"pwl(0 0 {RAMP * 1e9:.0f}n 20u)" if ramp else "20u"),
        "vref vref_src 0 " + (f"pwl(0 0 {RAMP * 1e9:.0f}n 0.35)" if ramp else "0.35"),
        # a source straight onto vref stopped the hold run on a time step too small at its branch
        "rref vref_src vref 1k",
        "",
        "* data, post tap and clock through kit inverters",
    ]
    lines += data_sources("main", bits, t0, vdd)
    lines += data_sources("post", post_bits, t0, vdd)
    if clock:
        lines.append("vck ck_in 0 " + stimulus.pwl_clock(CLOCK, 0.5, EDGE, vdd, 0.0, offset + QUIET,
                                                         offset + stop))
    else:
        lines.append("vck ck_in 0 {vdd}")
    lines.append("xck 0 vdd_in ck_in ck INVx4_ASAP7_75t_L")
    code = ["vdd" if (post_code >> bit) & 1 else "0" for bit in (2, 1, 0)]
    en = "vdd_bias" if enable else "0"
    lines += [
        "",
        "* main tap of four slices, post tap of one",
        f"xmain mainp mainn vdd vdd vdd vb2 vbn outp outn vdd 0 drv_slice_x{MAIN_SLICES}",
        f"xpost postp postn {' '.join(code)} vb2 vbn outp outn vdd 0 drv_slice",
        "xbias iref vref vcm vb2 vb2_rep vbn isense_p isense_n vdd_bias 0 drv_bias",
        f"xabs isense_p isense_n vb2 vb2_rep ck {en} vdd_bias 0 absorber",
        "xterm outp outn vcm drv_term",
        "",
        "* channel and far-end termination",
        "xline outp outn farp farn channel",
        "rfarp farp farcm {50*rscale}",
        "rfarn farn farcm {50*rscale}",
        "cfarcm farcm 0 {200f*cscale}",
        "",
        ".option method=gear",
    ]
    if settle:
        # The stimulus starts POWER_UP later and the written time is shifted back, so the run
        # reads like one that started settled. Handing the state on through .ic lines left the
        # devices' internal nodes at zero, and the step that this put on vb2 took nanoseconds to
        # decay, well into the pattern. The run keeps its settle (tstart 0), because ngspice
        # checks a stop condition only on a kept point.
        lines += [
            f".tran {tmax:.3g} {(offset + stop) * 1e9:.9g}n 0 uic",
            ".control",
            *step_control(offset),
            f"let shifted = time - {offset:.6g}",
            "setscale shifted",
            f"wrdata {data_file} {' '.join(PROBES + switch_probes(switches)[0])}",
            ".endc",
            ".end",
        ]
    elif ramp:
        # A DC operating point does not converge at ff, so the supplies ramp up instead. iref
        # ramps with them, because a fixed iref under a 1 ns ramp stops on a time step too small
        # at iref at ss and -40 C.
        lines += [
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 1n {stop * 1e9:.0f}n 0 20p uic",
            "linearize",
            f"wrdata {data_file} all",
            ".endc",
            ".end",
        ]
    else:
        lines += [
            "* bias, absorber and channel start from the power-up state",
            *conditions,
            f".tran 1p {stop:.6g} 0 {tmax:.3g} uic",
            ".control",
            "run",
            f"wrdata {data_file} {' '.join(PROBES + switch_probes(switches)[0])}",
            ".endc",
            ".end",
        ]
    return "\n".join(lines) + "\n"


# nodes held by sources; every other node starts where the power-up left it
SOURCES = ("vdd", "vdd_bias", "vdd_in", "ck_in")


def ic_lines(data_file):
    """The last row of a power-up run as .ic lines, without the nodes that sources hold."""
    lines = [f".ic v({node})={value:.6g}" for node, value in spice.final_state(data_file).items()
             if node not in SOURCES and not node.endswith("_src")]
    if not any(line.startswith(".ic v(vb2)=") for line in lines):
        raise spice.SimulationError("the power-up run holds no vb2")
    return lines


def power_up_run(corner, post_code, name):
    """Node voltages after the supplies ramp up, as .ic lines, for benches that share one power-up."""
    header_line, netlist, main_tap, vdd, _ = corner
    data_file = os.path.join(spice.work_dir(), name + ".txt")
    text = deck(header_line, netlist, main_tap, vdd, np.ones(2, dtype=int), post_code, True, False,
                POWER_UP, 5e-12, data_file)
    spice.run(text, name)
    return ic_lines(data_file)


def simulate(name, corner, bits, post_code, enable, clock, tmax):
    header_line, netlist, main_tap, vdd, switches = corner
    stop = QUIET - UI + bits.size * UI + UI / 2
    data_file = os.path.join(spice.work_dir(), name + ".dat")
    text = deck(header_line, netlist, main_tap, vdd, bits, post_code, enable, clock, stop, tmax, data_file,
                SETTLE, switches)
    spice.run(text, name)
    data = spice.drop_repeated_times(spice.read_wrdata(data_file, COLUMNS + switch_probes(switches)[1]))
    return settled_part(data)


def settled_part(data):
    """The rows of a settled run from the end of its settle on, which the written time puts at zero."""
    kept = data["time"] >= -1e-15
    if np.count_nonzero(kept) < 2 or np.all(kept):
        raise spice.SimulationError("the run holds no settle before its stimulus, or nothing after it")
    return {name: values[kept] for name, values in data.items()}


def prbs_case(name, corner, enable, clock, pattern_bits=PATTERN_BITS):
    """One PRBS7 run with the full post tap; figures over the pattern after its lead-in."""
    bits = bits_prbs()[:1 + LEAD_BITS + pattern_bits]
    data = simulate(name, corner, bits, 7, enable, clock, TMAX)
    time = data["time"]
    first = QUIET - UI
    start = first + (1 + LEAD_BITS) * UI
    stop = start + pattern_bits * UI
    settled = settled_level(time, data["vb2"], QUIET - 0.3e-9, QUIET - 0.05e-9)
    vdiff = data["outp"] - data["outn"]
    edge = first + first_edge(bits) * UI
    delay = output_delay(time, vdiff, edge, edge + 2 * UI)
    outp = bit_levels(time, data["outp"], start, pattern_bits - 1, delay)
    outn = bit_levels(time, data["outn"], start, pattern_bits - 1, delay)
    vdd = settled_level(time, data["vdd"], start, stop)
    return {
        "excursion": peak_excursion(time, data["vb2"], settled, start, stop),
        "vb2": settled,
        "switches": switch_counts(time, data, corner[4], vdd / 2, start, stop),
        "vcm": settled_level(time, data["vcm"], start, start + VCM_BITS * UI),
        "headroom_p": vdd - float(np.max(np.maximum(outp, outn))),
        "headroom_n": float(np.min(np.minimum(outp, outn))),
        "power": measure.power_mw(time, [data["vdd"], data["vdd"]], [data["i_drv"], data["i_bias"]],
                                  start, stop),
        "bias_power": measure.power_mw(time, [data["vdd"]], [data["i_bias"]], start, stop),
        "delay": delay,
    }


def bench_corner():
    """The corner's header text and the (header line, netlist, main tap, vdd, switches) tuple
    that every run of the driver takes."""
    header, netlist = spice.corner_files()
    with open(header) as handle:
        header_text = handle.read()
    with open(netlist) as handle:
        cells_text = handle.read()
    main_tap = os.path.join(spice.work_dir(), "drv_slice_main.spice")
    with open(main_tap, "w") as out:
        out.write(netlist_tools.parallel_cell(cells_text, "drv_slice", MAIN_SLICES))
    switches = absorber_switches(cells_text)
    return header_text, (f".include {header}", netlist, main_tap, float(spice.corner_param("vdd")), switches)


def main():
    header_text, corner = bench_corner()
    on = prbs_case("absorber_on", corner, True, True)
    off = prbs_case("absorber_off", corner, False, True)
    frozen = prbs_case("absorber_frozen", corner, True, False)

    if spice.corner_param("corner") == "tt":
        reference = on["vcm"]
    else:
        tt_path = os.path.join(spice.work_dir(), "header_tt.spice")
        with open(tt_path, "w") as handle:
            handle.write(tt_header(header_text))
        typical = (f".include {tt_path}", *corner[1:3], float(TT_PARAMS["vdd"]), corner[4])
        reference = prbs_case("reference_tt", typical, True, True, VCM_BITS)["vcm"]

    ratio = excursion_ratio(on["excursion"], off["excursion"])
    ratio_frozen = excursion_ratio(frozen["excursion"], off["excursion"])
    figures = {
        "absorber_ratio": ratio,
        "absorber_ratio_frozen": ratio_frozen,
        "absorber_gain": ratio_frozen - ratio,
        **{f"absorber_{name}": count for name, count in on["switches"].items()},
        "vb2_excursion_on_mv": on["excursion"] * 1e3,
        "vb2_excursion_off_mv": off["excursion"] * 1e3,
        "vb2_excursion_frozen_mv": frozen["excursion"] * 1e3,
        "vb2_mv": on["vb2"] * 1e3,
        "vcm_mv": on["vcm"] * 1e3,
        "vcm_shift_mv": abs(on["vcm"] - reference) * 1e3,
        "driver_power_mw": on["power"],
        "bias_power_mw": on["bias_power"],
        "driver_delay_ps": on["delay"] * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    rare = {name: count for name, count in on["switches"].items() if count < MIN_TOGGLES}
    if rare:
        print(f"absorber toggled too rarely: {rare}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        status = main()
        spice.print_cpu()
        sys.exit(status)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
