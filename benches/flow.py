#!/usr/bin/env python3
"""Flow bench: the controller through the kit's stock OpenROAD flow, then its timing one corner at a time."""

import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CONFIG = "flow/config.mk"
REPORT_SCRIPT = "flow/report.tcl"
DESIGN_PATH = "asap7/ctrl_top/base"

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

# 4 phases, ck_word, and ck2 of each of eight lanes
CLOCKS = 13


class BenchError(RuntimeError):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None


def parse_timing(text):
    """Worst setup and hold slack, the 8 GHz stage's worst setup slack, and the clock count.

    The receive section starts at the line 'receive clock paths' and holds the worst path of each
    path group there, so its lowest slack is the 8 GHz stage's worst. Each worst slack of the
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
    if found["clocks"] != CLOCKS:
        raise BenchError(f"{found['clocks']} clocks read from the SDC, {CLOCKS} expected")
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


def worst(values):
    return min(values)


def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def run(command, log, env=None):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=env)
        except OSError as error:
            raise BenchError(f"{command[0]} can't start: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:3])} exited with {result.returncode}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise BenchError("FLOW_HOME does not name the stock flow")
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/flow"))
    os.makedirs(work, exist_ok=True)
    cores = os.environ.get("FLOW_CORES") or "4"
    start = time.time()

    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/{CONFIG}", f"LUGVANE_ROOT={ROOT}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}"], os.path.join(work, "flow.log"))

    results = os.path.join(work, "results", DESIGN_PATH)
    reports = os.path.join(work, "reports", DESIGN_PATH)
    timing = {}
    for corner, names in CORNER_LIBS.items():
        env = dict(os.environ, RESULTS_DIR=results,
                   REPORT_LIBS=" ".join(os.path.join(flow_home, LIBRARY, f"asap7sc7p5t_{name}") for name in names))
        log = os.path.join(work, f"timing_{corner}.log")
        run(["openroad", "-no_init", "-exit", "-threads", "1", os.path.join(ROOT, REPORT_SCRIPT)], log, env)
        timing[corner] = parse_timing(read(log))

    # both sessions read the same layout
    size = parse_size(read(os.path.join(work, "timing_slow.log")))
    drc = count_drc(read(os.path.join(reports, "5_route_drc.rpt")))
    antennas = count_antennas(read(os.path.join(work, "logs", DESIGN_PATH, "5_2_route.log")))

    figures = {
        "setup_slack_ps": worst(t["setup"] for t in timing.values()),
        "hold_slack_ps": worst(t["hold"] for t in timing.values()),
        "route_violations": drc + antennas,
        "setup_slack_slow_ps": timing["slow"]["setup"],
        "setup_slack_fast_ps": timing["fast"]["setup"],
        "hold_slack_slow_ps": timing["slow"]["hold"],
        "hold_slack_fast_ps": timing["fast"]["hold"],
        "receive_setup_slack_ps": worst(t["receive"] for t in timing.values()),
        "drc_markers": drc,
        "antenna_nets": antennas,
        "cells": size["cells"],
        "die_area_um2": size["die_area_um2"],
        "wall_minutes": round((time.time() - start) / 60, 1),
    }
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"flow: {error}")
