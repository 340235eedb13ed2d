"""Short block runs at the bench's corner that give the lane model its parameters."""

import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)
sys.path.insert(0, BENCHES)

import dcc  # noqa: E402
import driver  # noqa: E402
import rxclk  # noqa: E402
import slicer  # noqa: E402
from lugvane import measure, spice, stimulus  # noqa: E402
from lugvane import model_params as mp  # noqa: E402
from lugvane import netlist as netlist_tools  # noqa: E402

UI = 62.5e-12

# driver: one power-up with the full post tap, then long runs (low, high, low) at post 0 and 7
FULL_POST = 7
LEAD_BITS = 2
# A run of 12 bits outlasts the longest run of PRBS7 (7 bits). At tt the level still creeps
# by under 1% up to 16 bits, which we leave out to save a nanosecond a run.
RUN_BITS = 12
RUNS = 3
READ_BITS = 2
EDGE_BITS = 2

# final mux duty against corrector code, every code held for three periods
DCC_CODES = [0, 16, 31]
# At tt the duty at code 0 comes within 0.1% of its value at 1.5 ns (the dcc bench's start)
# by 0.75 ns.
DCC_START = 0.75e-9
# This deck and the deskew deck keep gear at 1 ps. At ss a 0.1 ps change in the deskew delays, or
# 0.05% in these duties, moves the post code that training picks, as a trapezoidal step of 1.5 ps
# does, so a cheaper step would change the model's codes.
DCC_MAX_STEP = "1p"
TRIP_HALVINGS = 3

# receive clock delay against deskew code, each code held and read as in the receive clock bench
# At tt linear interpolation between these five codes stays within 1.2 ps of a nine-code run.
DSK_FRACTIONS = [index / 4 for index in range(5)]
# The rxclk bench's step. With rx_div on the clock a 2 ps step stopped on a time step too small
# at ff (CI 605ea45), where 1 ps ran through.
DSK_MAX_STEP = "1p"
# On the first deskew at tt the path delay settled to 0.3 ps of its final value 2 ns after the
# clock started, where the receive clock bench waits 3.5 ns.
DSK_SETTLE = 2.0e-9
# Code 0's path delay lies between 40 and 165 ps at every corner, so the first output edge
# 40 ps or more after an input edge is its own.
DSK_FIRST_LOW = 40e-12

# slicer offset against trim code, by bisection to 0.75 mV
TRIM_CODES = [16, 32, 48]
TRIM_SPAN = 0.048
TRIM_STEPS = 7

# The slicer_cal bench checks decisions on a 10 mV input after calibration, and nothing below
# that is checked, so the model takes 10 mV as the smallest input that decides correctly.
SLICER_MIN_INPUT_MV = 10.0


def deskew_schedule(codes, settle=None):
    """Start and hold of every deskew code, held longer after a change of many bits.

    The receive clock bench's rule applies: five periods, and two more for every bit beyond
    two that changes.
    """
    settle = DSK_SETTLE if settle is None else settle
    starts, holds = [], []
    for index, code in enumerate(codes):
        changed = bin(code ^ codes[index - 1]).count("1") if index else 1
        starts.append(settle + sum(holds))
        holds.append(rxclk.HOLD + rxclk.CARRY_HOLD * max(0, changed - 2))
    return starts, holds


def code_ports(netlist_text, cell):
    """Code inputs of a cell in port order (MSB first)."""
    header = netlist_tools.subckt_text(netlist_text, cell).splitlines()[0].split()
    ports = [port for port in header[2:] if port.lower().startswith("code")]
    if not ports:
        raise spice.SimulationError(f"{cell} has no code port")
    return ports


# driver

def driver_case(name, corner, bits, post_code, conditions):
    header_line, netlist, main_tap, vdd, _ = corner
    stop = driver.QUIET - UI + bits.size * UI + UI / 2
    data_file = os.path.join(spice.work_dir(), name + ".dat")
    text = driver.deck(header_line, netlist, main_tap, vdd, bits, post_code, True, True, stop,
                       driver.TMAX, data_file, conditions, switches={})
    spice.run(text, name)
    return spice.read_wrdata(data_file, driver.COLUMNS)


def long_runs():
    runs = [np.ones(LEAD_BITS, dtype=int)]
    for index in range(RUNS):
        runs.append(np.full(RUN_BITS, index % 2, dtype=int))
    return np.concatenate(runs)


def driver_figures(data):
    """Swing, edge and common mode over the last high and low runs.

    The first run only settles the output, which starts from the full tap's power-up and
    from a bias that has not yet seen the data switching.
    """
    time = data["time"]
    vdiff = data["outp"] - data["outn"]
    first = driver.QUIET - UI
    ends = first + (LEAD_BITS + RUN_BITS * np.arange(1, RUNS + 1)) * UI
    levels = mp.run_levels(time, vdiff, ends, READ_BITS * UI)
    high, low = levels[1], levels[2]
    edges = [mp.edge_time(time, vdiff, ends[index - 1], ends[index - 1] + EDGE_BITS * UI,
                          levels[index - 1], levels[index]) for index in (1, 2)]
    return {
        "swing": mp.settled_swing([high], [low]),
        "edge": float(np.mean(edges)),
        "vcm": driver.settled_level(time, data["vcm"], ends[0], ends[-1]),
    }


def characterise_driver(header, netlist, vdd):
    with open(netlist) as handle:
        main_tap = os.path.join(spice.work_dir(), "char_drv_slice_main.spice")
        with open(main_tap, "w") as out:
            out.write(netlist_tools.parallel_cell(handle.read(), "drv_slice", driver.MAIN_SLICES))
    # no absorber switch counts here, so the corner carries none
    corner = (f".include {header}", netlist, main_tap, vdd, {})

    # Both runs start from the full-tap power-up, because a second ramp would double
    # the step's cost. The quiet nanosecond and the lead bits let post 0 settle from it.
    conditions = driver.power_up_run(corner, FULL_POST, "char_power_up")
    bits = long_runs()
    plain = driver_figures(driver_case("char_post0", corner, bits, 0, conditions))
    full = driver_figures(driver_case("char_post7", corner, bits, FULL_POST, conditions))
    return {
        "drv_swing_post0_mv": plain["swing"] * 1e3,
        "drv_swing_post7_mv": full["swing"] * 1e3,
        "drv_edge_ps": plain["edge"] * 1e12,
        "drv_vcm_mv": full["vcm"] * 1e3,
    }


# duty corrector and detector

def dcc_deck(header, netlist, vdd, codes, ports, data):
    stop = DCC_START + len(codes) * dcc.SWEEP_HOLD + 20e-12
    lines = dcc.header_lines(header, netlist, "dcc duty at a few codes")
    lines += dcc.clock_sources(vdd, stop)
    for port in ports:
        bit = len(ports) - 1 - ports.index(port)
        starts = [DCC_START + index * dcc.SWEEP_HOLD for index in range(len(codes))]
        pwl = stimulus.pwl_code_bit(bit, vdd, codes, starts, dcc.SOURCE_EDGE)
        lines.append(f"v{port} {port}_src 0 {pwl}")
        lines.append(f"x{port} 0 vdd {port}_src {port} INVx4_ASAP7_75t_L")
    lines.append(f"xdcc ckin {' '.join(ports)} ck ckb vdd_dcc 0 dcc")
    lines += dcc.mux_stage()
    lines += dcc.detector_stage()
    lines += [".option method=gear",
              f".tran 0.2p {stop:.6g} 0 {DCC_MAX_STEP}",
              ".control", "run",
              f"wrdata {data} v(q) v(qb)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterise_dcc(header, netlist, vdd):
    folder = spice.work_dir()
    with open(netlist) as handle:
        ports = code_ports(handle.read(), "dcc")
    data = os.path.join(folder, "char_dcc.txt")
    spice.run(dcc_deck(header, netlist, vdd, DCC_CODES, ports, data), "char_dcc", folder)
    wave = spice.read_wrdata(data, ["q", "qb"])
    duties = []
    for index in range(len(DCC_CODES)):
        stop = DCC_START + (index + 1) * dcc.SWEEP_HOLD
        duties.append(dcc.differential_duty(wave["time"], wave["q"], wave["qb"],
                                            stop - dcc.SWEEP_READ - 1e-12, stop))

    runs = []

    def decide(duty):
        runs.append(dcc.run_trip(header, netlist, vdd, duty, folder, len(runs)))
        return runs[-1]

    trip, polarity = dcc.find_trip(decide, halvings=TRIP_HALVINGS)
    return {
        "dcc_codes": list(DCC_CODES),
        "dcc_duty_pct": [100 * duty for duty in duties],
        "det_trip_pct": 100 * trip,
        "det_polarity": polarity,
    }


# receive clock

def deskew_deck(header, netlist, vdd, codes, ports, data):
    period = rxclk.PERIOD
    starts, holds = deskew_schedule(codes)
    stop = starts[-1] + holds[-1] + period / 2
    lines = [
        "* receive clock delay at a few deskew codes",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'channel.sp')}",
        "vbench vdd 0 {vdd}",
        "vrx vdd_rx 0 {vdd}",
        f"vref vref 0 {rxclk.VREF}",
    ]
    lines += rxclk.far_end_clock(vdd, stop)
    lines += [
        "xline txp txn rxp rxn channel",
        "xterm rxp rxn rxcm 0 rx_term",
        "xbuf rxp rxn cmos cmosb vdd_rx 0 cml2cmos",
        f"xdly cmos cmosb {' '.join(ports)} ck ckb vdd_rx 0 deskew",
    ]
    for port in ports:
        bit = len(ports) - 1 - ports.index(port)
        pwl = stimulus.pwl_code_bit(bit, vdd, codes, starts, rxclk.CODE_EDGE)
        lines += [f"v{port} {port}_src 0 {pwl}", f"x{port} 0 vdd {port}_src {port} INVx4_ASAP7_75t_L"]
    lines += [
        "xrise vref vref vref ck 0 0 0 0 0 0 0 qrise qriseb vdd 0 sa_slicer",
        "xfall vref vref vref ckb 0 0 0 0 0 0 0 qfall qfallb vdd 0 sa_slicer",
        "* the divider on the slicer clocks as in the lane, without the demuxes behind it",
        "xdiv ck ckb ck2 ck2b even0 even0b even1 even1b odd0 odd0b odd1 odd1b vdd_rx 0 rx_div",
        ".ic v(cmos)={vdd} v(cmosb)=0 v(xbuf.zp)={vdd} v(xbuf.zn)=0",
        # At ss the operating point's first iteration leaves the loads' input nodes floating and
        # needs gmin stepping, which the log check refuses, so they start at the reference.
        ".nodeset " + " ".join(f"v({slicer_load}.{node})={rxclk.VREF}" for slicer_load in ("xrise", "xfall")
                               for node in ("sense_p", "sense_n")),
        ".option method=gear",
        f".tran 0.5p {stop:.6g} 0 {DSK_MAX_STEP}",
        ".control",
        "run",
        f"wrdata {data} v(rxp) v(rxn) v(ck) v(ckb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def characterise_deskew(header, netlist, vdd):
    folder = spice.work_dir()
    with open(netlist) as handle:
        ports = code_ports(handle.read(), "deskew")
    top = (1 << len(ports)) - 1
    codes = [int(round(fraction * top)) for fraction in DSK_FRACTIONS]
    data = os.path.join(folder, "char_deskew.txt")
    spice.run(deskew_deck(header, netlist, vdd, codes, ports, data), "char_deskew", folder)
    wave = spice.read_wrdata(data, ["rxp", "rxn", "ck", "ckb"])
    time = wave["time"]
    vdiff = wave["rxp"] - wave["rxn"]
    starts, holds = deskew_schedule(codes)
    windows = [(start + hold - rxclk.READ_BACK, start + hold - rxclk.READ_BACK + rxclk.READ)
               for start, hold in zip(starts, holds)]
    rising = mp.tracked_delays(measure.crossings(time, vdiff, 0.0, 1),
                               measure.crossings(time, wave["ck"], vdd / 2, 1), windows, DSK_FIRST_LOW,
                               rxclk.PERIOD)
    falling = mp.tracked_delays(measure.crossings(time, vdiff, 0.0, -1),
                                measure.crossings(time, wave["ckb"], vdd / 2, 1), windows, DSK_FIRST_LOW,
                                rxclk.PERIOD)
    delays = 0.5 * (rising + falling)
    return {
        "dsk_codes": codes,
        "dsk_delay_ps": [delay * 1e12 for delay in delays],
        "dsk_glitch_ps": mp.DSK_GLITCH_PS,
    }


# slicer

def characterise_slicer(header, netlist, vdd):
    with open(netlist) as handle:
        text = handle.read()
    names = {f"c{code:02d}": "sa_slicer" for code in TRIM_CODES}
    codes = {f"c{code:02d}": code for code in TRIM_CODES}
    trips = slicer.offsets(header, netlist, names, codes, TRIM_SPAN, TRIM_STEPS, "char_slicer", vdd)

    # The model adds the offset to the input, so it is the negative of the input at which the
    # decision flips.

    # The spread follows the slicer bench's mismatch rule applied to the input pair alone,
    # which spares a run of seeds but leaves out the load and the latch.
    sigma = mp.input_pair_sigma(slicer.subckt_text(text, "sa_slicer"), slicer.SIGMA_ONE_FIN)
    return {
        "trim_codes": list(TRIM_CODES),
        "trim_offset_mv": [-trips[f"c{code:02d}"] * 1e3 for code in TRIM_CODES],
        "slicer_sigma_mv": sigma * 1e3,
        "slicer_min_input_mv": SLICER_MIN_INPUT_MV,
    }


def characterise():
    """Every parameter of the model at this corner, as a dict for model_params.format_params."""
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    with open(netlist) as handle:
        netlist_text = handle.read()
    with open(os.path.join(ROOT, "spice", "channel.sp")) as handle:
        channel_text = handle.read()

    params = {
        "corner": spice.corner_param("corner"),
        "vdd_v": vdd,
        "rscale": float(spice.corner_param("rscale")),
        "cscale": float(spice.corner_param("cscale")),
        **mp.line_constants(),
        "pad_cap_f": mp.pad_capacitance(channel_text),
        "term_ohm": mp.termination(netlist_text),
    }
    params.update(characterise_driver(header, netlist, vdd))
    params.update(characterise_dcc(header, netlist, vdd))
    params.update(characterise_deskew(header, netlist, vdd))
    params.update(characterise_slicer(header, netlist, vdd))
    params["noise_mv_rms"] = mp.NOISE_MV_RMS
    params["jitter_ps_rms"] = mp.JITTER_PS_RMS
    return mp.check(params)


def write_params(params, path, comments=()):
    with open(path, "w") as handle:
        handle.write(mp.format_params(params, comments))
    return path
