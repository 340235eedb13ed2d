"""Icarus builds and runs of the controller's unit benches, and the figures they print."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
BENCHES = os.path.join(ROOT, "tests", "logic")

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?)(?:\s.*)?$")


class LogicError(RuntimeError):
    pass


def figures(text, names):
    """Figures `names` from a bench's output, each printed exactly once as "name = number".

    An assertion message (a line starting with ERROR or FATAL) fails the run, because the
    benches keep every assertion on.
    """
    if not isinstance(text, str):
        raise LogicError("bench output is missing")
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(("ERROR", "FATAL")):
            raise LogicError(f"assertion failed: {stripped}")
        match = FIGURE.match(stripped)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise LogicError(f"{match.group(1)} printed twice")
        number = float(match.group(2))
        found[match.group(1)] = int(number) if number.is_integer() else number
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"missing from the bench output: {', '.join(missing)}")
    return found


def rtl_sources():
    sources = sorted(os.path.join(RTL, name) for name in os.listdir(RTL) if name.endswith(".sv"))
    if not sources:
        raise LogicError(f"no SystemVerilog in {RTL}")
    return sources


def build(bench, out_dir):
    """Compile tests/logic/BENCH_tb.sv with the RTL into OUT_DIR/BENCH.vvp."""
    source = os.path.join(BENCHES, f"{bench}_tb.sv")
    if not os.path.isfile(source):
        raise LogicError(f"no bench {source}")
    os.makedirs(out_dir, exist_ok=True)
    target = os.path.join(out_dir, f"{bench}.vvp")
    command = ["iverilog", "-g2012", "-o", target, "-s", f"{bench}_tb", source] + rtl_sources()
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {bench}:\n{result.stderr}")
    return target


def run(image, plusargs=()):
    """Output of vvp on IMAGE; a non-zero exit or a missing $finish is a failure."""
    if not os.path.isfile(image):
        raise LogicError(f"no simulation image {image}")
    result = subprocess.run(["vvp", "-n", image, *plusargs], capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"vvp exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    if "$finish called" not in result.stdout:
        raise LogicError(f"{image} stopped before its end:\n{result.stdout}")
    return result.stdout
