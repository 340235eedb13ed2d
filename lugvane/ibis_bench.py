"""IBIS runs of the transmit driver into the reference fixture."""

import os
import re

import numpy as np

from . import ibis_measure, spice

UI = 62.5e-12
CLOCK = 2 * UI
QUIET = 1.0e-9

R_FIXTURE = 50.0
V_FIXTURE = 0.35

# V-t: a short lead-in at the power-up level, then 16 UI low and 16 UI high
LEAD_BITS = 2
RUN_BITS = 16
TMAX_WAVE = 2e-12
TMAX_LEVELS = 2.5e-12
WAVE_STEP = 0.5e-12

# V-I: the pin source holds the pin where the power-up left it, then ramps it up in one run and
# down in another; the upward run first adds a tone for C_comp
TONE = 6e9
TONE_AMPLITUDE = 0.02
TONE_POINTS = 16
TONE_START = 1.25e-9
TONE_STOP = 1.75e-9
RAMP_RATE = 4e9
SWEEP = (-1.25, 2.25)
TABLE = (-1.2, 2.2)
TABLE_STEP = 0.01
TMAX_IV = 2.5e-12
POWER_UP_STEP = 20e-12

# absorber clock and its ping-pong half rate, which ride on the pin current
RIPPLE = (1 / CLOCK, 1 / (2 * CLOCK))

PINS = ("outp", "outn")
STATES = ("high", "low")
IV_COLUMNS = ["v_pin"] + [f"{pin}_{state}" for pin in PINS for state in STATES]
WAVE_COLUMNS = ["time", "outp", "outn"]
FIGURES = ["corner", "vdd", "temp", "swing_mv", "edge_ps", "edge_fall_ps", "post_weight",
           "c_comp_f", "r_out_ohm", "r_fixture_ohm", "v_fixture_v"]

FILES = {"rising": "ibis_vt_rising.txt", "falling": "ibis_vt_falling.txt", "iv": "ibis_vi.txt",
         "figures": "ibis_figures.txt"}

CHANNEL_COMMENT = "* channel and far-end termination"


# deck

def fixture_deck(deck_text, load_lines, tail_lines):
    """The bench's deck with its channel and far-end termination swapped for `load_lines`.

    Everything from the analysis (.tran or .control) on is replaced by `tail_lines`. .ic lines on
    nodes that only the channel held are dropped, because the channel's instance is gone.
    """
    lines = deck_text.splitlines()
    if lines.count(CHANNEL_COMMENT) != 1:
        raise spice.SimulationError("the driver deck holds no single channel block to replace")
    start = lines.index(CHANNEL_COMMENT)
    stop = start + 1
    while stop < len(lines) and lines[stop].strip():
        stop += 1
    block = lines[start + 1:stop]
    if not block:
        raise spice.SimulationError("the driver deck's channel block is empty")
    includes = [index for index, line in enumerate(lines)
                if line.lower().startswith(".include") and line.rstrip().endswith("channel.sp")]
    if len(includes) != 1:
        raise spice.SimulationError(f"the driver deck includes the channel {len(includes)} times, expected once")
    tail = [index for index, line in enumerate(lines) if line.lower().startswith((".tran", ".control"))]
    if not tail or tail[0] < stop:
        raise spice.SimulationError("the driver deck holds no analysis after its channel block")

    kept = [line for index, line in enumerate(lines[:tail[0]])
            if index not in includes and not start <= index < stop]
    instances = {line.split()[0].lower() for line in block}
    used = {token.lower() for line in kept if not line.startswith((".ic", "*"))
            for token in line.split()[1:]}
    channel_nodes = {token.lower() for line in block for token in line.split()[1:3]} - used
    channel_nodes |= {token.lower() for line in block if line.lower().startswith("x")
                      for token in line.split()[1:-1]} - used

    def channel_only(line):
        match = re.match(r"\.ic\s+v\(([^)]+)\)", line, re.IGNORECASE)
        if not match:
            return False
        node = match.group(1).lower()
        return node in channel_nodes or node.split(".")[0] in instances

    body = [line for line in kept if not channel_only(line)]
    insert_at = start - sum(1 for index in includes if index < start)
    body[insert_at:insert_at] = ["* reference fixture"] + list(load_lines)
    return "\n".join(body + list(tail_lines)) + "\n"


def fixture(pin):
    return [f"rfix{pin[-1]} {pin} fix{pin[-1]} {R_FIXTURE:g}",
            f"vfix{pin[-1]} fix{pin[-1]} 0 {V_FIXTURE:g}"]


def control(stop, tmax, data_file, probes):
    return [
        f".tran 1p {stop:.9g} 0 {tmax:.3g} uic",
        ".control",
        "run",
        f"wrdata {data_file} {' '.join(probes)}",
        ".endc",
        ".end",
    ]


def ic_voltage(conditions, node):
    for line in conditions:
        match = re.fullmatch(rf"\.ic\s+v\({node}\)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise spice.SimulationError(f"the power-up state holds no {node}")


# runs

def wave_run(corner, bench, conditions, post_code, tmax):
    """Both pins into the fixture over a short lead-in, 16 UI low and 16 UI high."""
    header_line, netlist, main_tap, vdd, switches = corner
    bits = np.concatenate([np.ones(LEAD_BITS), np.zeros(RUN_BITS), np.ones(RUN_BITS)]).astype(np.int8)
    t0 = QUIET - UI
    stop = t0 + bits.size * UI
    name = f"ibis_wave_post{post_code}"
    data_file = os.path.join(spice.work_dir(), name + ".dat")
    if os.path.exists(data_file):
        os.remove(data_file)
    text = bench.deck(header_line, netlist, main_tap, vdd, bits, post_code, True, True, stop, tmax,
                      data_file, conditions, switches)
    loads = fixture("outp") + fixture("outn")
    text = fixture_deck(text, loads, control(stop, tmax, data_file, ["v(outp)", "v(outn)"]))
    spice.run(text, name)
    data = spice.read_wrdata(data_file, ["outp", "outn"])
    fall = t0 + LEAD_BITS * UI - ibis_measure.START_WINDOW
    rise = fall + RUN_BITS * UI
    return data, {"falling": (fall, fall + RUN_BITS * UI), "rising": (rise, rise + RUN_BITS * UI)}


def wave_figures(data, windows):
    time = data["time"]
    vdiff = data["outp"] - data["outn"]
    high = ibis_measure.mean_level(time, vdiff, windows["rising"][1] - ibis_measure.END_WINDOW,
                                   windows["rising"][1])
    low = ibis_measure.mean_level(time, vdiff, windows["falling"][1] - ibis_measure.END_WINDOW,
                                  windows["falling"][1])
    return {
        "swing": ibis_measure.swing(high, low),
        "edge": ibis_measure.edge_time(time, vdiff, *windows["rising"], True),
        "edge_fall": ibis_measure.edge_time(time, vdiff, *windows["falling"], False),
    }


def wave_table(data, window):
    """Both pins on a uniform grid from the window's start."""
    start, stop = window
    grid = np.arange(0.0, stop - start + WAVE_STEP / 2, WAVE_STEP)
    return {
        "time": grid,
        "outp": np.interp(start + grid, data["time"], data["outp"]),
        "outn": np.interp(start + grid, data["time"], data["outn"]),
    }


def tone_points(center):
    points = []
    step = 1 / (TONE * TONE_POINTS)
    for index in range(int(round((TONE_STOP - TONE_START) * TONE * TONE_POINTS)) + 1):
        instant = TONE_START + index * step
        points.append((instant, center + TONE_AMPLITUDE * np.sin(2 * np.pi * TONE * (instant - TONE_START))))
    return points


def ramp(vdd, center, upward):
    """Start and end of the pin ramp, as (instant, voltage) pairs.

    The upward ramp follows the tone. We ramp at 4 V/ns from where the power-up left the pin, because
    the common-mode loop answers a pin moved on its own within a nanosecond, and during operation the
    two pins move apart and leave the common mode alone.
    """
    start = TONE_STOP if upward else TONE_START
    end = SWEEP[1] * vdd if upward else SWEEP[0] * vdd
    stop = start + abs(end - center) / RAMP_RATE
    return (start, center), (np.round(stop / 1e-13) * 1e-13, end)


def pin_source(pin, center, vdd, upward):
    points = [(0.0, center)]
    if upward:
        points += tone_points(center)
    points += list(ramp(vdd, center, upward))
    text = " ".join(f"{instant:.12g} {value:.12g}" for instant, value in points)
    return f"vpin {pin} 0 pwl({text})"


def power_up(corner, bench, data_high, post_code):
    """Node voltages after the bench's supply ramp into the fixture, with the main data held, as .ic
    lines.

    We hand the state on through .ic lines, because a run that also settled in its own transient
    would spend the whole ramp at these runs' fine time steps. The step is held to 20 ps through the
    ramp and lifted after it, as in the driver bench's settle.
    """
    header_line, netlist, main_tap, vdd, _ = corner
    name = f"ibis_power_up_{'high' if data_high else 'low'}_post{post_code}"
    data_file = os.path.join(spice.work_dir(), name + ".txt")
    bits = np.full(2, 1 if data_high else 0, dtype=int)
    text = bench.deck(header_line, netlist, main_tap, vdd, bits, post_code, True, False, bench.POWER_UP,
                      5e-12, data_file)
    text = fixture_deck(text, fixture("outp") + fixture("outn"), [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when time > {bench.FINE_RAMP * 1e9:.6g}n",
        f"tran {POWER_UP_STEP * 1e12:g}p {bench.POWER_UP * 1e9:.6g}n 0 uic",
        "set nostepsizelimit",
        "delete all",
        "resume",
        f"wrdata {data_file} all",
        ".endc",
        ".end",
    ])
    spice.run(text, name)
    return bench.ic_lines(data_file)


def iv_run(corner, bench, conditions, pin, state, upward):
    """One pin on a ramped source, the other on the fixture, the output held high or low.

    `conditions` is the power-up state with the data that holds the pin in `state`, and the source
    starts where that state left the pin, so the common-mode loop starts settled. Returns time, pin
    voltage, current into the pin and the ramp's start and end instants.
    """
    header_line, netlist, main_tap, vdd, switches = corner
    data_high = (pin == "outp") == (state == "high")
    bits = np.full(2, 1 if data_high else 0, dtype=np.int8)
    center = ic_voltage(conditions, pin)
    (start, _), (end, _) = ramp(vdd, center, upward)
    stop = end + 10e-12
    name = f"ibis_iv_{pin}_{state}_{'up' if upward else 'down'}"
    data_file = os.path.join(spice.work_dir(), name + ".dat")
    if os.path.exists(data_file):
        os.remove(data_file)
    other = "outn" if pin == "outp" else "outp"
    text = bench.deck(header_line, netlist, main_tap, vdd, bits, 0, True, True, stop, TMAX_IV, data_file,
                      conditions, switches)
    loads = [pin_source(pin, center, vdd, upward)] + fixture(other)
    text = fixture_deck(text, loads, control(stop, TMAX_IV, data_file, [f"v({pin})", "i(vpin)"]))
    spice.run(text, name)
    data = spice.read_wrdata(data_file, ["v", "i"])

    # ngspice counts a source's current from its positive node through it, so into the pin is minus that
    return data["time"], data["v"], -data["i"], (start, end), center


def iv_curve(corner, bench, conditions, pin, state, voltages):
    """Current into the pin at each voltage, from the upward and downward runs, and C_comp."""
    time, volts, into, (start, end), center = iv_run(corner, bench, conditions, pin, state, True)
    _, capacitance = ibis_measure.admittance(time, volts, into, TONE_START, TONE_STOP, RIPPLE)
    above = voltages >= center
    current = np.empty(voltages.size)
    current[above] = ibis_measure.ramp_iv(time, volts, into, start, end, voltages[above], capacitance)
    time, volts, into, (start, end), _ = iv_run(corner, bench, conditions, pin, state, False)
    current[~above] = ibis_measure.ramp_iv(time, volts, into, start, end, voltages[~above], capacitance)
    return current, capacitance


def table_voltages(vdd):
    first = np.ceil(TABLE[0] * vdd / TABLE_STEP)
    last = np.floor(TABLE[1] * vdd / TABLE_STEP)
    return np.arange(first, last + 1) * TABLE_STEP


# figures and files

def run(corner, bench):
    """V-t, V-I and post weight at this corner; writes the run folder's IBIS tables and returns figures.

    `bench` is the driver bench's module, whose deck and supply ramp these runs share.
    """
    vdd = corner[3]
    folder = spice.work_dir()
    powered = {data_high: power_up(corner, bench, data_high, 0) for data_high in (True, False)}

    data, windows = wave_run(corner, bench, powered[True], 0, TMAX_WAVE)
    main = wave_figures(data, windows)
    for edge in ("rising", "falling"):
        ibis_measure.write_table(os.path.join(folder, FILES[edge]), wave_table(data, windows[edge]),
                                 f"{edge} edge into {R_FIXTURE:g} ohm to {V_FIXTURE:g} V, post tap off: "
                                 "time from 20 ps before the data edge (s), pin voltages (V)")
    data, windows = wave_run(corner, bench, power_up(corner, bench, True, 7), 7, TMAX_LEVELS)
    full_post = wave_figures(data, windows)
    weight = ibis_measure.post_weight(main["swing"], full_post["swing"])

    voltages = table_voltages(vdd)
    columns = {"v_pin": voltages}
    capacitances, resistances = [], []
    for pin in PINS:
        for state in STATES:
            conditions = powered[(pin == "outp") == (state == "high")]
            columns[f"{pin}_{state}"], capacitance = iv_curve(corner, bench, conditions, pin, state, voltages)
            capacitances.append(capacitance)
            resistances.append(ibis_measure.output_resistance(voltages, columns[f"{pin}_{state}"]))
    ibis_measure.write_table(os.path.join(folder, FILES["iv"]), columns,
                             "pin voltage (V) and current into the pin (A), each pin held high and low "
                             f"with the other on {R_FIXTURE:g} ohm to {V_FIXTURE:g} V")

    figures = {
        "corner": spice.corner_param("corner"),
        "vdd": vdd,
        "temp": float(spice.corner_param("temp")),
        "swing_mv": main["swing"] * 1e3,
        "edge_ps": main["edge"] * 1e12,
        "edge_fall_ps": main["edge_fall"] * 1e12,
        "post_weight": weight,
        "c_comp_f": float(np.mean(capacitances)),
        "r_out_ohm": float(np.mean(resistances)),
        "r_fixture_ohm": R_FIXTURE,
        "v_fixture_v": V_FIXTURE,
    }
    ibis_measure.write_figures(os.path.join(folder, FILES["figures"]), figures,
                               "driver bench figures for the IBIS file")
    return {"swing": main["swing"], "edge": main["edge"], "edge_fall": main["edge_fall"], "post_weight": weight}
