"""Run ngspice decks for command benches and refuse any run that went wrong."""

import os
import re
import resource
import subprocess
import time

import numpy as np

# ngspice can abort a transient and still exit 0, so the log is read too
FATAL = [
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"run simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"fatal", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
]


class SimulationError(RuntimeError):
    pass


def corner_files():
    """Header and cell netlist that signoff wrote for this corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not os.path.isfile(header):
        raise SimulationError("SIGNOFF_HEADER is not set or names no file")
    if not netlist or not os.path.isfile(netlist):
        raise SimulationError("SIGNOFF_NETLIST is not set or names no file")
    return header, netlist


def work_dir():
    path = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "bench")
    os.makedirs(path, exist_ok=True)
    return os.path.abspath(path)


def corner_param(name, default=None):
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None or value == "":
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return value


def check_log(text):
    for pattern in FATAL:
        match = pattern.search(text)
        if match:
            line_start = text.rfind("\n", 0, match.start()) + 1
            line_end = text.find("\n", match.end())
            raise SimulationError("ngspice: " + text[line_start:line_end if line_end > 0 else None].strip())


def with_usage(deck_text):
    """The deck with ngspice's run statistics printed at the end of its control block.

    A deck with no control block is returned as it is, and its run records CPU time alone.
    """
    ends = [match.start() for match in re.finditer(r"^\.endc\b", deck_text, re.IGNORECASE | re.MULTILINE)]
    if not ends:
        return deck_text
    return deck_text[:ends[-1]] + "rusage all\n" + deck_text[ends[-1]:]


STOP = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
USAGE = {
    "accepted_points": re.compile(r"^Accepted timepoints\s*=\s*(\d+)", re.MULTILINE),
    "rejected_points": re.compile(r"^Rejected timepoints\s*=\s*(\d+)", re.MULTILINE),
    "analysis_s": re.compile(r"^Transient analysis time\s*=\s*([-+0-9.eE]+)", re.MULTILINE),
}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise SimulationError(f"not a number: {text}")
    unit = match.group(2)
    if unit.startswith("meg"):
        return float(match.group(1)) * 1e6
    return float(match.group(1)) * SUFFIX.get(unit[:1], 1.0)


def stop_time(deck_text):
    """Simulated time of every transient in a deck, added up."""
    return sum(spice_number(match.group(2)) for match in STOP.finditer(deck_text))


def usage(log_text):
    """Run statistics that 'rusage all' printed, added up over the deck's analyses."""
    found = {}
    for name, pattern in USAGE.items():
        values = [float(value) for value in pattern.findall(log_text)]
        if values:
            found[name] = sum(values)
    return found


def write_cost(path, deck_text, log_text, cpu, wall):
    """One run's cost beside its log: CPU and wall seconds, simulated time, time points."""
    figures = {"cpu_s": cpu, "wall_s": wall, "stop_s": stop_time(deck_text)}
    figures.update(usage(log_text))
    with open(path, "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.6g}\n")


def child_cpu():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def run(deck_text, name, directory=None, timeout=3600):
    """Write the deck, run ngspice in batch on one thread and return its log.

    The run's cost goes to NAME.cost beside the log.
    """
    directory = directory or work_dir()
    deck = os.path.join(directory, name + ".sp")
    log = os.path.join(directory, name + ".log")
    deck_text = with_usage(deck_text)
    with open(deck, "w") as handle:
        handle.write(deck_text)
    cpu_before, wall_before = child_cpu(), time.monotonic()
    proc = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True,
                          text=True, timeout=timeout)
    cpu, wall = child_cpu() - cpu_before, time.monotonic() - wall_before
    text = proc.stdout + proc.stderr
    with open(log, "w") as handle:
        handle.write(text)
    write_cost(os.path.join(directory, name + ".cost"), deck_text, text, cpu, wall)
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited {proc.returncode}; see {log}")
    check_log(text)
    return text


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file: time followed by one value each.

    wrdata writes a scale column before every vector, so a file of n vectors has 2n columns.
    """
    if not os.path.isfile(path):
        raise SimulationError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    result = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        result[column] = data[:, 2 * index + 1]
    return result


def drop_repeated_times(columns):
    """Columns without the samples whose time does not rise past the sample before.

    When ngspice cuts its step to the last bit of a double, several rows print the same time.
    A time that falls back is an error, not a repeat.
    """
    time = np.asarray(columns["time"], dtype=float)
    if time.size == 0:
        raise SimulationError("no samples")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise SimulationError("time falls back")
    keep = np.concatenate(([True], steps > 0))
    return {name: np.asarray(values)[keep] for name, values in columns.items()}


def read_named(path, min_rows=2):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, as columns by name."""
    if not os.path.isfile(path):
        raise SimulationError(f"no data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < min_rows:
        raise SimulationError(f"{path}: {data.shape} does not match its header {names}")
    return {name: data[:, index] for index, name in enumerate(names)}


def final_state(path):
    """Node voltages at the last row of a power-up run, without branch currents or device nodes."""
    columns = read_named(path)
    return {name.lower(): float(values[-1]) for name, values in columns.items()
            if name != "time" and "#" not in name and "(" not in name}


def measures(text):
    """Values that the deck printed as 'name = number'."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def cpu_seconds():
    """CPU time of this process and of every child it has waited for, ngspice runs included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_cpu():
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
