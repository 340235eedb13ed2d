#!/usr/bin/env python3
"""Where each bench's CPU time goes, from the run folders of a signoff run.

Usage: bench_cost.py FOLDER [--out FILE]

FOLDER is a signoff output folder (build/signoff/lane, or a --out folder of signoff sim). Every
folder below it that holds ngspice cost records (NAME.cost, written by lugvane.spice.run) or flow
step logs (lines 'Elapsed time: ... CPU time: user U sys S') is one bench run: a bench at a corner,
or a fault's rerun. Each gets a row with its runs, simulated time, accepted time points, CPU
seconds, and its largest run with that run's share.
"""

import argparse
import os
import re
import sys

COST_LINE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)$")
COST_FIELDS = ("cpu_s", "wall_s", "stop_s")
STEP_CPU = re.compile(r"^Elapsed time: \S+\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+)")
BENCH_CPU = re.compile(r"^cpu_minutes = ([0-9.]+)\s*$", re.MULTILINE)


class CostError(RuntimeError):
    pass


def read_cost(path):
    """One run's record: every line 'name = number', with CPU, wall and simulated time required."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line:
                continue
            match = COST_LINE.match(line)
            if not match:
                raise CostError(f"{path}: can't read '{line}'")
            figures[match.group(1)] = float(match.group(2))
    missing = [field for field in COST_FIELDS if field not in figures]
    if missing:
        raise CostError(f"{path}: no {', '.join(missing)}")
    return figures


def step_cpu(path):
    """CPU seconds of a flow step from its log, or None where the log has no time line."""
    with open(path, errors="replace") as handle:
        for line in handle:
            if line.startswith("Elapsed time:"):
                match = STEP_CPU.match(line)
                if not match:
                    raise CostError(f"{path}: can't read '{line.strip()}'")
                return float(match.group(1)) + float(match.group(2))
    return None


def summarise(runs):
    """Totals of one bench run from its runs (name to record), and the largest run's share."""
    if not runs:
        raise CostError("no runs")
    cpu = sum(record["cpu_s"] for record in runs.values())
    largest = max(sorted(runs), key=lambda name: runs[name]["cpu_s"])
    return {
        "runs": len(runs),
        "stop_ns": sum(record.get("stop_s", 0.0) for record in runs.values()) * 1e9,
        "points": sum(record.get("accepted_points", 0.0) for record in runs.values()),
        "cpu_s": cpu,
        "largest": largest,
        "share": runs[largest]["cpu_s"] / cpu if cpu > 0 else 0.0,
    }


def bench_minutes(folder):
    """CPU minutes that the bench printed in its own log, or None."""
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        return None
    with open(path, errors="replace") as handle:
        found = BENCH_CPU.findall(handle.read())
    return float(found[-1]) if found else None


def collect(root):
    """Bench runs below root: relative folder to its summary."""
    if not os.path.isdir(root):
        raise CostError(f"no folder {root}")
    found = {}
    for folder, _, files in os.walk(root):
        runs = {}
        for name in sorted(files):
            path = os.path.join(folder, name)
            if name.endswith(".cost"):
                runs[name[:-5]] = read_cost(path)
            elif name.endswith(".log") and name[:1].isdigit():
                cpu = step_cpu(path)
                if cpu is not None:
                    runs[name[:-4]] = {"cpu_s": cpu, "wall_s": 0.0, "stop_s": 0.0}
        if runs:
            summary = summarise(runs)
            summary["printed_min"] = bench_minutes(folder)
            found[os.path.relpath(folder, root)] = summary
    if not found:
        raise CostError(f"no cost records or flow step logs below {root}")
    return found


def table(found):
    lines = ["| Run | Runs | Simulated ns | Accepted points | CPU min of runs | CPU min printed | Largest run | Its share |",
             "|---|---|---|---|---|---|---|---|"]
    for folder in sorted(found):
        row = found[folder]
        printed = "" if row["printed_min"] is None else f"{row['printed_min']:.2f}"
        lines.append(f"| {folder} | {row['runs']} | {row['stop_ns']:.1f} | {row['points']:.0f} | "
                     f"{row['cpu_s'] / 60:.2f} | {printed} | {row['largest']} | {100 * row['share']:.0f}% |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        text = table(collect(args.folder))
    except CostError as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 1
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
