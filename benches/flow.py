#!/usr/bin/env python3
"""Flow bench: the controller through the kit's stock OpenROAD flow, then its timing one corner at a time.

The lane block is hardened first and its abstract placed eight times in the top. Each design is
timed in a session of its own at each corner, the lane with its own constraints and the top with
the lane's timing model, and every figure is the worse of the two or their sum. Where the lane
stops in global routing, no top is run and the controller's slacks are not printed.
"""

import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

REPORT_SCRIPT = "flow/report.tcl"
LANES = 8


class Design:
    """One run of the stock flow: its config, where it writes, and what its timing report holds."""

    def __init__(self, name, config, target, clocks, receive):
        self.name = name
        self.config = config
        self.target = target
        self.path = f"asap7/{name}/base"
        # the clocks read from its SDC, and the pattern of its receive stream clocks
        self.clocks = clocks
        self.receive = receive


# The lane has ck_word, the four phases and its ck2; the top has those with eight ck2.
LANE = Design("ctrl_lane", "flow/lane/config.mk", "generate_abstract", 6, "ck2")
TOP = Design("ctrl_top", "flow/config.mk", "all", 13, "ck2_*")

# Liberty of each corner, as the platform names them for LVT cells
LIBRARY = "platforms/asap7/lib/NLDM"
CORNER_LIBS = {
    "slow": ("AO_LVT_SS_nldm_211120.lib.gz", "INVBUF_LVT_SS_nldm_220122.lib.gz", "OA_LVT_SS_nldm_211120.lib.gz",
             "SEQ_LVT_SS_nldm_220123.lib", "SIMPLE_LVT_SS_nldm_211120.lib.gz"),
    "fast": ("AO_LVT_FF_nldm_211120.lib.gz", "INVBUF_LVT_FF_nldm_220122.lib.gz", "OA_LVT_FF_nldm_211120.lib.gz",
             "SEQ_LVT_FF_nldm_220123.lib", "SIMPLE_LVT_FF_nldm_211120.lib.gz"),
}

WORST = re.compile(r"^worst slack (max|min) (\S+)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")
COUNT = re.compile(r"^(clocks|cells) (\d+)$")
AREA = re.compile(r"^die area (\d+(?:\.\d+)?)$")
ANTENNA = re.compile(r"Found (\d+) net violations\.")
DRC = re.compile(r"^\s*violation type:", re.MULTILINE)
OVERFLOW = re.compile(r"^Total\s+\d+\s+\d+\s+[\d.]+%\s+\d+\s*/\s*\d+\s*/\s*(\d+)\s*$")
CONGESTED = "[ERROR GRT-0116]"
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.")
CPU = re.compile(r"\. CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")

# flow steps by the prefix of their logs, in flow order
STAGES = (("synthesis", "1_"), ("floorplan", "2_"), ("placement", "3_"), ("clock_tree", "4_"),
          ("global_route", "5_1_"), ("detailed_route", "5_2_"), ("fill", "5_3_"), ("final", "6_"),
          ("abstract", "generate_abstract"))


class BenchError(RuntimeError):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None


def parse_timing(text, clocks):
    """Worst setup and hold slack, the ck2 domains' worst setup slack, and the clock count.

    The receive section starts at the line 'receive clock paths' and holds the worst path of each
    path group there, so its lowest slack is the ck2 domains' worst. Each worst slack of the
    whole design must appear exactly once.
    """
    found = {}
    head, marker, receive = text.partition("\nreceive clock paths\n")
    if not marker:
        raise BenchError("timing report has no receive clock section")
    for line in head.splitlines():
        match = WORST.match(line.strip())
        if match:
            key = "setup" if match.group(1) == "max" else "hold"
            if key in found:
                raise BenchError(f"worst {key} slack printed twice")
            found[key] = number(match.group(2), f"worst {key} slack")
        match = COUNT.match(line.strip())
        if match and match.group(1) == "clocks":
            found["clocks"] = int(match.group(2))
    slacks = [float(match.group(1)) for match in map(SLACK.match, receive.splitlines()) if match]
    if slacks:
        found["receive"] = worst(slacks)
    for key in ("setup", "hold", "receive", "clocks"):
        if key not in found:
            raise BenchError(f"timing report has no {key} figure")
    if found["clocks"] != clocks:
        raise BenchError(f"{found['clocks']} clocks read from the SDC, {clocks} expected")
    return found


def parse_size(text):
    """Die area in square micrometres and the count of placed cells other than fill and taps."""
    size = {}
    for line in text.splitlines():
        match = AREA.match(line.strip())
        if match:
            size["die_area_um2"] = float(match.group(1))
        match = COUNT.match(line.strip())
        if match and match.group(1) == "cells":
            size["cells"] = int(match.group(2))
    for key in ("die_area_um2", "cells"):
        if key not in size:
            raise BenchError(f"report has no {key}")
    return size


def count_drc(text):
    """Markers left by the detailed router."""
    return len(DRC.findall(text))


def count_antennas(text):
    """Nets that break the antenna rule, from the last check_antennas summary in the route log.

    The router checks after each antenna repair and once more at the end, and the report file
    lists only the nets that fail, so the log's last summary is the routed design's count.
    """
    counts = ANTENNA.findall(text)
    if not counts:
        raise BenchError("route log has no antenna summary")
    return int(counts[-1])


def global_route_overflow(text):
    """Total overflow of the global router's last congestion report.

    The router prints a report after each congestion pass and a final one, and stops the flow
    with GRT-0116 when overflow is left, so the last report is the one that counts.
    """
    blocks = text.split("Final congestion report:")
    if len(blocks) < 2:
        raise BenchError("global route log has no final congestion report")
    for line in blocks[-1].splitlines():
        if line.startswith("Total"):
            match = OVERFLOW.match(line.strip())
            if not match:
                raise BenchError(f"congestion total can't be parsed: {line!r}")
            return int(match.group(1))
    raise BenchError("final congestion report has no total")


def stopped_on_congestion(text):
    """True where the global router itself stopped the flow with overflow left."""
    return CONGESTED in text


def time_line(text, name):
    """The time line that the flow writes at the end of a step's log."""
    times = [line for line in text.splitlines() if line.startswith("Elapsed time:")]
    if len(times) != 1:
        raise BenchError(f"{name} has {len(times)} time lines")
    return times[0]


def elapsed_minutes(text, name):
    """Wall minutes of one flow step."""
    match = ELAPSED.match(time_line(text, name))
    if not match:
        raise BenchError(f"{name} has a wall time that can't be parsed")
    hours, minutes, seconds = match.groups()
    return (int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)) / 60


def cpu_minutes(text, name):
    """CPU minutes of one flow step, user and system."""
    match = CPU.search(time_line(text, name))
    if not match:
        raise BenchError(f"{name} has a CPU time that can't be parsed")
    return (float(match.group(1)) + float(match.group(2))) / 60


def stage_minutes(logs, measure=elapsed_minutes):
    """Minutes of each stage that ran, wall or CPU, summed over its steps' logs (name to text)."""
    minutes = {}
    for stage, prefix in STAGES:
        steps = [name for name in logs if name.startswith(prefix)]
        if steps:
            minutes[stage] = sum(measure(logs[name], name) for name in steps)
    if "synthesis" not in minutes:
        raise BenchError("no synthesis log")
    return minutes


def read_logs(folder):
    """Every finished step log of the flow, by file name."""
    if not os.path.isdir(folder):
        raise BenchError(f"{folder} is missing")
    return {name: read(os.path.join(folder, name)) for name in sorted(os.listdir(folder))
            if name.endswith(".log") and not name.endswith(".tmp.log")}


def route_outcome(status, logs):
    """Global routing's overflow, and whether the flow stopped there.

    The flow may stop early only in global routing, on overflow that it counted itself. Any other
    failure, or a run that never reached global routing, is a crash of the bench.
    """
    route_log = logs.get("5_1_grt.log")
    if route_log is None:
        raise BenchError(f"the flow stopped before global routing (exit {status})")
    overflow = global_route_overflow(route_log)
    if status == 0:
        return overflow, False
    if stopped_on_congestion(route_log) and overflow > 0 and "5_2_route.log" not in logs:
        return overflow, True
    raise BenchError(f"the flow exited with {status} outside global routing's overflow")


def worst(values):
    return min(values)


def bench_cpu_minutes():
    """CPU minutes of the bench and of every process it has waited for, the flow's included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def stage_figures(prefix, logs):
    """Wall and CPU minutes of each stage, as printed figures."""
    return {**{f"minutes_{prefix}{stage}": round(minutes, 1) for stage, minutes in stage_minutes(logs).items()},
            **{f"cpu_minutes_{prefix}{stage}": round(minutes, 1)
               for stage, minutes in stage_minutes(logs, cpu_minutes).items()}}


def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def run(command, log, env=None, may_fail=False):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            raise BenchError(f"{command[0]} can't start: {error}") from None
    if result.returncode != 0 and not may_fail:
        raise BenchError(f"{' '.join(command[:3])} exited with {result.returncode}, see {log}")
    return result.returncode


def run_flow(design, flow_home, work, cores):
    """One design through the flow; its exit status and its step logs."""
    # OpenROAD's threads wait at every barrier of a parallel loop, and by default they spin there.
    # Beside the benches they outnumber the cores, so a descheduled thread kept the others
    # spinning: global placement took 25 times the CPU time under load. Waiting threads sleep.
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    status = run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/{design.config}", f"LUGVANE_ROOT={ROOT}",
                  f"WORK_HOME={work}", f"NUM_CORES={cores}", design.target],
                 os.path.join(work, f"flow_{design.name}.log"), env=env, may_fail=True)
    return status, read_logs(os.path.join(work, "logs", design.path))


def time_design(design, flow_home, work, stopped, extra_libs):
    """Timing of one design at each corner, in a session of its own."""
    results = os.path.join(work, "results", design.path)
    timing = {}
    for corner, names in CORNER_LIBS.items():
        libs = [os.path.join(flow_home, LIBRARY, f"asap7sc7p5t_{name}") for name in names] + extra_libs(corner)
        env = dict(os.environ, RESULTS_DIR=results, PLATFORM_DIR=os.path.join(flow_home, "platforms/asap7"),
                   REPORT_STAGE="4_cts" if stopped else "6_final", REPORT_LIBS=" ".join(libs),
                   RECEIVE_CLOCKS=design.receive)
        log = os.path.join(work, f"timing_{design.name}_{corner}.log")
        run(["openroad", "-no_init", "-exit", "-threads", "1", os.path.join(ROOT, REPORT_SCRIPT)], log, env)
        timing[corner] = parse_timing(read(log), design.clocks)
    # both sessions read the same layout
    return timing, parse_size(read(os.path.join(work, f"timing_{design.name}_slow.log")))


def violations_of(design, work, logs, overflow, stopped):
    """Route violations of one design: overflow, and where it routed, markers and antennas."""
    found = {"global_route_overflow": overflow}
    if not stopped:
        reports = os.path.join(work, "reports", design.path)
        found["drc_markers"] = count_drc(read(os.path.join(reports, "5_route_drc.rpt")))
        found["antenna_nets"] = count_antennas(logs["5_2_route.log"])
    return found


def lane_stop_figures(overflow, timing, size, logs, start):
    """Figures of a run whose lane block stopped in global routing, so no top was run.

    The overflow is the only routing count. The lane is timed as its clock tree step left it,
    and the controller's own setup and hold slacks are left out, because the top was never
    timed and a slack of the lane alone would read as the whole controller's.
    """
    return {
        "route_violations": overflow,
        "lane_global_route_overflow": overflow,
        **{f"lane_{kind}_slack_{corner}_ps": timing[corner][kind] for kind in ("setup", "hold") for corner in CORNER_LIBS},
        "lane_receive_setup_slack_ps": worst(t["receive"] for t in timing.values()),
        "timed_after_step": 4,
        "top_flow_ran": 0,
        "lane_cells": size["cells"],
        "lane_area_um2": size["die_area_um2"],
        **stage_figures("lane_", logs),
        "wall_minutes": round((time.time() - start) / 60, 1),
        "cpu_minutes": round(bench_cpu_minutes(), 1),
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise BenchError("FLOW_HOME does not name the stock flow")
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/flow"))
    os.makedirs(work, exist_ok=True)
    # Detailed routing takes most of the flow's CPU time and scales with threads, so the flow
    # takes every core that it may run on unless FLOW_CORES says otherwise. A run pinned with
    # taskset sees its own cores here, where os.cpu_count() would give the machine's.
    cores = os.environ.get("FLOW_CORES") or str(len(os.sched_getaffinity(0)) or 1)
    start = time.time()

    # A run that stopped in global routing is timed as the clock tree step left it, with
    # placement parasitics.
    lane_status, lane_logs = run_flow(LANE, flow_home, work, cores)
    lane_overflow, lane_stopped = route_outcome(lane_status, lane_logs)
    if lane_stopped:
        figures = lane_stop_figures(lane_overflow, *time_design(LANE, flow_home, work, True, lambda corner: []),
                                    lane_logs, start)
        print_figures(figures)
        print(f"flow: the lane block stopped in global routing with {lane_overflow} overflow, so the top was not run "
              "and the controller's setup and hold slacks are not printed", file=sys.stderr)
        return
    top_status, top_logs = run_flow(TOP, flow_home, work, cores)
    top_overflow, top_stopped = route_outcome(top_status, top_logs)

    lane_results = os.path.join(work, "results", LANE.path)
    lane_timing, lane_size = time_design(LANE, flow_home, work, False, lambda corner: [])
    top_timing, top_size = time_design(TOP, flow_home, work, top_stopped,
                                       lambda corner: [os.path.join(lane_results, f"ctrl_lane_{corner}.lib")])

    violations = {}
    for prefix, found in (("lane", violations_of(LANE, work, lane_logs, lane_overflow, False)),
                          ("top", violations_of(TOP, work, top_logs, top_overflow, top_stopped))):
        violations.update({f"{prefix}_{key}": value for key, value in found.items()})

    timing = list(lane_timing.values()) + list(top_timing.values())
    figures = {
        "setup_slack_ps": worst(t["setup"] for t in timing),
        "hold_slack_ps": worst(t["hold"] for t in timing),
        "route_violations": sum(violations.values()),
        **{f"{prefix}_{kind}_slack_{corner}_ps": found[corner][kind]
           for prefix, found in (("lane", lane_timing), ("top", top_timing))
           for kind in ("setup", "hold") for corner in CORNER_LIBS},
        "receive_setup_slack_ps": worst(t["receive"] for t in timing),
        **violations,
        "timed_after_step": 4 if top_stopped else 6,
        # the top counts each lane block as one cell
        "cells": top_size["cells"] - LANES + LANES * lane_size["cells"],
        "lane_cells": lane_size["cells"],
        "die_area_um2": top_size["die_area_um2"],
        "lane_area_um2": lane_size["die_area_um2"],
        **stage_figures("lane_", lane_logs),
        **stage_figures("", top_logs),
        "wall_minutes": round((time.time() - start) / 60, 1),
        "cpu_minutes": round(bench_cpu_minutes(), 1),
    }
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"flow: {error}")
