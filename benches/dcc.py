#!/usr/bin/env python3
"""Duty-cycle corrector testbench: dcc into the final muxes, with duty_det closing the loop."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import measure, spice  # noqa: E402
from lugvane.stimulus import pwl_clock, pwl_code_bit  # noqa: E402

PERIOD = 125e-12
INPUT_DUTY = 0.45
COMPARE_PERIOD = 500e-12
COMPARE_DUTY = 0.48
SOURCE_EDGE = 10e-12
TIME_STEP = "0.2p"

# The loop and trip runs keep gear at 1 ps. The loop's detector is still drifting at its last
# decisions, and near the flip a finer or trapezoidal step moves the code that it picks. The code
# sweep reads duty alone, and trapezoidal steps of 1.5 ps put every code's duty within 0.08% of
# a gear run at 0.25 ps, where gear at 1 ps comes within 0.1%, with 30% fewer time points.
LOOP_METHOD = "gear"
LOOP_MAX_STEP = "1p"
SWEEP_METHOD = "trap"
SWEEP_MAX_STEP = "1.5p"
CODES = 32
BITS = 5

FIRST_EDGE = 20e-12
SUPPLY_RAMP = 100e-12

# code sweep: every code held for a few clock periods, duty read over the last two
SWEEP_START = 1.5e-9
SWEEP_HOLD = 3 * PERIOD
SWEEP_READ = 2 * PERIOD

# short loop runs: duty read after start-up, det read at the last decisions
LOOP_STOP = 4.05e-9
LOOP_DUTY_FROM = 1.0e-9
FIRST_COMPARE = 1.0e-9
DECISIONS_USED = 3

# detector trip search on duty_det alone
TRIP_LOW = 0.45
TRIP_HIGH = 0.55
TRIP_HALVINGS = 6


class BenchError(RuntimeError):
    pass


# measurements

def differential_duty(time, plus, minus, t_start, t_stop):
    """High fraction of plus - minus, from its zero crossings over whole periods."""
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.shape != minus.shape:
        raise BenchError(f"the two outputs have {plus.size} and {minus.size} points")
    try:
        return measure.duty_cycle(time, plus - minus, 0.0, t_start, t_stop)
    except ValueError as error:
        raise BenchError(f"no duty: {error}") from None


def decisions(time, det, strobe, vdd, t_from):
    """det as 0 or 1, read just before each rising strobe edge after t_from.

    The comparator resets while the strobe is low, so the value held at the
    next rising edge is the last decision. A level between the rails is no
    decision and raises.
    """
    time = np.asarray(time, dtype=float)
    det = np.asarray(det, dtype=float)
    try:
        rises = measure.crossings(time, strobe, vdd / 2, 1)
    except ValueError as error:
        raise BenchError(f"no strobe: {error}") from None
    rises = rises[rises > t_from]
    if rises.size == 0:
        raise BenchError("no strobe edge after the settling time")
    levels = np.interp(rises - 2e-12, time, det)
    middle = np.abs(levels - vdd / 2) < 0.25 * vdd
    if np.any(middle):
        raise BenchError(f"det sits at {levels[middle][0]:.3f} V, between the rails")
    return (levels > vdd / 2).astype(int).tolist()


def settled(values, count=DECISIONS_USED):
    """Majority of the last `count` decisions (count must be odd)."""
    if count % 2 == 0:
        raise BenchError("the decision count must be odd")
    if len(values) < count:
        raise BenchError(f"{len(values)} decisions, {count} needed")
    last = list(values)[-count:]
    if any(value not in (0, 1) for value in last):
        raise BenchError(f"decisions must be 0 or 1, got {last}")
    return int(sum(last) * 2 > count)


def find_flip(decide, low=0, high=CODES - 1):
    """Code where the decision flips, by halving between two codes that disagree.

    decide(code) gives 0 or 1. The ends are read first, so the search works
    whichever way the code moves the duty. The answer is the first code, counted
    from `low`, whose decision equals the one at `high`; every decision is
    returned too.
    """
    seen = {}

    def ask(code):
        if code not in seen:
            value = decide(code)
            if value not in (0, 1):
                raise BenchError(f"decision at code {code} is {value!r}")
            seen[code] = value
        return seen[code]

    if ask(low) == ask(high):
        raise BenchError(f"det reads {seen[low]} at both code {low} and code {high}, "
                         "so the trim range does not reach the target")
    while high - low > 1:
        middle = (low + high) // 2
        if ask(middle) == seen[low]:
            low = middle
        else:
            high = middle
    return high, seen


def find_trip(decide, low=TRIP_LOW, high=TRIP_HIGH, halvings=TRIP_HALVINGS):
    """Input duty at which a detector flips, and its polarity.

    decide(duty) runs the detector at a set duty and returns (measured duty,
    decision). The trip is the mean of the measured duties of the last pair
    that disagrees. The polarity is +1 when det is high at the long high time.
    """
    low_duty, low_det = decide(low)
    high_duty, high_det = decide(high)
    if low_det == high_det:
        raise BenchError(f"det reads {low_det} at both {low:.3f} and {high:.3f} duty")
    if not low_duty < high_duty:
        raise BenchError(f"measured duties {low_duty:.4f} and {high_duty:.4f} are out of order")
    polarity = 1 if high_det == 1 else -1
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        duty, det = decide(middle)
        if det == low_det:
            low, low_duty = middle, duty
        else:
            high, high_duty = middle, duty
    return 0.5 * (low_duty + high_duty), polarity


def largest_step(duties, period=PERIOD):
    """Largest change of high time between adjacent codes, in seconds."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size < 2:
        raise BenchError("the step needs the duty at two codes or more")
    if not np.all(np.isfinite(duties)):
        raise BenchError("a duty in the code table is not finite")
    return float(np.max(np.abs(np.diff(duties))) * period)


# decks

def code_levels(code):
    if not 0 <= code < CODES:
        raise BenchError(f"code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def code_pwl(bit, vdd, start, hold):
    codes = range(CODES)
    return pwl_code_bit(bit, vdd, codes, [start + code * hold for code in codes], SOURCE_EDGE)


def clock_sources(vdd, stop):
    # Sources swing from vdd to 0, so each rising edge after the kit inverter lands on the time asked.
    # ckcmp starts low because the operating point fails at ff with the comparator evaluating at time zero.
    ckin = pwl_clock(PERIOD, INPUT_DUTY, SOURCE_EDGE, vdd, 0, FIRST_EDGE, stop)
    compare = pwl_clock(COMPARE_PERIOD, COMPARE_DUTY, SOURCE_EDGE, vdd, 0, FIRST_COMPARE, stop)
    return [
        f"vckin ckin_src 0 {ckin}",
        "xckin 0 vdd ckin_src ckin INVx4_ASAP7_75t_L",
        f"vcmp ckcmp_src 0 {compare}",
        "xcmp 0 vdd ckcmp_src ckcmp INVx4_ASAP7_75t_L",
    ]


def mux_stage():
    return [
        "* main mux sends 1010, post mux loads the same clocks",
        "xmain vdd 0 ck ckb q qb vdd 0 tx_mux2",
        "xpost 0 vdd ck ckb pq pqb vdd 0 tx_mux2",
        "* four driver slices on each main output, one on each post output",
        "xload_q 0 vdd q q_load INVx3_ASAP7_75t_L",
        "xload_qb 0 vdd qb qb_load INVx3_ASAP7_75t_L",
        "xload_pq 0 vdd pq pq_load INVx1_ASAP7_75t_L",
        "xload_pqb 0 vdd pqb pqb_load INVx1_ASAP7_75t_L",
    ]


def detector_stage():
    return ["xdet q qb ckcmp det vdd 0 duty_det",
            "xsync 0 vdd det det_load INVx1_ASAP7_75t_L"]


def header_lines(header, netlist, title):
    # Supplies ramp from zero and the run starts with uic, because the operating point fails at
    # ss and -40 C in the input inverter.
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.6g} {{vdd}})"
    return [f"* {title}", f".include {header}", f".include {netlist}",
            f"vdd vdd 0 {ramp}", f"vdd_dcc vdd_dcc 0 {ramp}"]


def detector_start(vdd, instance):
    # start the averaging nodes at mid-rail so the short runs need not wait for them
    nodes = [f"{instance}.{net}{side}" for net in ("first", "mid", "avg") for side in "pn"]
    return ".ic " + " ".join(f"v({node})={vdd / 2:.6g}" for node in nodes)


def sweep_deck(header, netlist, vdd, data):
    stop = SWEEP_START + CODES * SWEEP_HOLD + 20e-12
    lines = header_lines(header, netlist, "dcc code sweep")
    lines += clock_sources(vdd, stop)
    for bit in range(BITS):
        lines.append(f"vcode{bit} code{bit}_src 0 {code_pwl(bit, vdd, SWEEP_START, SWEEP_HOLD)}")
        lines.append(f"xcode{bit} 0 vdd code{bit}_src code{bit} INVx4_ASAP7_75t_L")
    lines.append("xdcc ckin code4 code3 code2 code1 code0 ck ckb vdd_dcc 0 dcc")
    lines += mux_stage()
    lines += detector_stage()
    lines += [f".option method={SWEEP_METHOD}",
              f".tran {TIME_STEP} {stop:.6g} 0 {SWEEP_MAX_STEP} uic",
              ".control", "run",
              f"wrdata {data} v(ckin) v(ck) v(ckb) v(q) v(qb)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(header, netlist, vdd, code, data):
    lines = header_lines(header, netlist, f"dcc loop run at code {code}")
    lines += clock_sources(vdd, LOOP_STOP)
    # the code is static here, so each pin is tied to a rail as the register's output would hold it
    rails = ["vdd" if level else "0" for level in code_levels(code)]
    lines.append(f"xdcc ckin {' '.join(rails)} ck ckb vdd_dcc 0 dcc")
    lines += mux_stage()
    lines += detector_stage()
    lines += [detector_start(vdd, "xdet"),
              f".option method={LOOP_METHOD}",
              f".tran {TIME_STEP} {LOOP_STOP:.6g} 0 {LOOP_MAX_STEP} uic",
              ".control", "run",
              f"wrdata {data} v(ckin) v(ck) v(ckb) v(q) v(qb) v(det) v(ckcmp) i(vdd_dcc)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_deck(header, netlist, vdd, duty, data):
    lines = header_lines(header, netlist, f"duty_det alone at {100 * duty:.3f}% duty")
    # complementary inputs from two matched kit inverters, so their own skew cancels
    inp = pwl_clock(PERIOD, duty, SOURCE_EDGE, vdd, 0, FIRST_EDGE, LOOP_STOP)
    inn = pwl_clock(PERIOD, 1 - duty, SOURCE_EDGE, vdd, 0, FIRST_EDGE + duty * PERIOD, LOOP_STOP)
    compare = pwl_clock(COMPARE_PERIOD, COMPARE_DUTY, SOURCE_EDGE, vdd, 0, FIRST_COMPARE, LOOP_STOP)
    lines += [f"vinp inp_src 0 {inp}", "xinp 0 vdd inp_src inp INVx4_ASAP7_75t_L",
              f"vinn inn_src 0 {inn}", "xinn 0 vdd inn_src inn INVx4_ASAP7_75t_L",
              f"vcmp ckcmp_src 0 {compare}", "xcmp 0 vdd ckcmp_src ckcmp INVx4_ASAP7_75t_L",
              "xdet inp inn ckcmp det vdd 0 duty_det",
              "xsync 0 vdd det det_load INVx1_ASAP7_75t_L",
              detector_start(vdd, "xdet"),
              f".option method={LOOP_METHOD}",
              f".tran {TIME_STEP} {LOOP_STOP:.6g} 0 {LOOP_MAX_STEP} uic",
              ".control", "run",
              f"wrdata {data} v(inp) v(inn) v(det) v(ckcmp)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def run_sweep(header, netlist, vdd, folder):
    data = os.path.join(folder, "sweep.txt")
    spice.run(sweep_deck(header, netlist, vdd, data), "sweep", folder)
    wave = spice.read_wrdata(data, ["ckin", "ck", "ckb", "q", "qb"])
    duties = []
    for code in range(CODES):
        stop = SWEEP_START + (code + 1) * SWEEP_HOLD
        duties.append(differential_duty(wave["time"], wave["q"], wave["qb"], stop - SWEEP_READ - 1e-12, stop))
    return np.array(duties)


def run_loop(header, netlist, vdd, code, folder):
    name = f"loop_{code:02d}"
    data = os.path.join(folder, name + ".txt")
    spice.run(loop_deck(header, netlist, vdd, code, data), name, folder)
    wave = spice.read_wrdata(data, ["ckin", "ck", "ckb", "q", "qb", "det", "ckcmp", "idd"])
    time = wave["time"]
    result = {
        "det": settled(decisions(time, wave["det"], wave["ckcmp"], vdd, LOOP_DUTY_FROM)),
        "duty": differential_duty(time, wave["q"], wave["qb"], LOOP_DUTY_FROM, LOOP_STOP),
    }
    try:
        result["input"] = measure.duty_cycle(time, wave["ckin"], vdd / 2, LOOP_DUTY_FROM, LOOP_STOP)
        result["duty_q"] = measure.duty_cycle(time, wave["q"], vdd / 2, LOOP_DUTY_FROM, LOOP_STOP)
        result["duty_qb"] = 1 - measure.duty_cycle(time, wave["qb"], vdd / 2, LOOP_DUTY_FROM, LOOP_STOP)
        result["power_mw"] = measure.power_mw(time, [vdd], [wave["idd"]], LOOP_DUTY_FROM, LOOP_STOP)
    except ValueError as error:
        raise BenchError(f"code {code}: {error}") from None
    return result


def run_trip(header, netlist, vdd, duty, folder, index):
    name = f"trip_{index:02d}"
    data = os.path.join(folder, name + ".txt")
    spice.run(trip_deck(header, netlist, vdd, duty, data), name, folder)
    wave = spice.read_wrdata(data, ["inp", "inn", "det", "ckcmp"])
    time = wave["time"]
    measured = differential_duty(time, wave["inp"], wave["inn"], LOOP_DUTY_FROM, LOOP_STOP)
    return measured, settled(decisions(time, wave["det"], wave["ckcmp"], vdd, LOOP_DUTY_FROM))


def main():
    header, netlist = spice.corner_files()
    vdd = float(spice.corner_param("vdd"))
    folder = spice.work_dir()

    duties = run_sweep(header, netlist, vdd, folder)

    loops = {}

    def decide(code):
        loops[code] = run_loop(header, netlist, vdd, code, folder)
        return loops[code]["det"]

    chosen, seen = find_flip(decide)

    trips = []

    def decide_duty(duty):
        trips.append(run_trip(header, netlist, vdd, duty, folder, len(trips)))
        return trips[-1]

    trip, polarity = find_trip(decide_duty)

    final = loops[chosen]
    for code in sorted(seen):
        print(f"note: code {code} det {seen[code]} duty {100 * loops[code]['duty']:.2f}%")
    print(f"duty_in_pct = {100 * final['input']:.3f}")
    print(f"chosen_code = {chosen}")
    print(f"duty_out_pct = {100 * final['duty']:.3f}")
    print(f"duty_q_pct = {100 * final['duty_q']:.3f}")
    print(f"duty_qb_pct = {100 * final['duty_qb']:.3f}")
    print(f"duty_error_pct = {100 * abs(final['duty'] - 0.5):.3f}")
    print(f"duty_range_low_pct = {100 * duties.min():.3f}")
    print(f"duty_range_high_pct = {100 * duties.max():.3f}")
    print(f"step_ps_max = {1e12 * largest_step(duties):.3f}")
    print(f"det_polarity = {polarity}")
    print(f"det_trip_pct = {100 * trip:.3f}")
    print(f"dcc_power_mw = {final['power_mw']:.4f}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (BenchError, spice.SimulationError, ValueError) as error:
        sys.exit(f"dcc bench: {error}")
