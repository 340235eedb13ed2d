#!/usr/bin/env python3
"""Logic bench: the Verilated controller on the lane model, and the reset test in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import spice  # noqa: E402

CASES_BINARY = "build/logic/ctrl_bench"
CASES_PARAMS = "tests/cases/model_tt.params"
MISSES = "tests/cases/logic_misses.txt"
RESET_IMAGE = "build/logic/reset.vvp"
RESET_COMMAND = [sys.executable, "scripts/logic_reset.py", "build/logic"]

# figures of each run, in the order they are printed here
CASES_FIGURES = ("failures", "cases", "impossible_cal_flagged", "prbs15_bits", "prbs15_errors")
RESET_FIGURES = ("unknown_outputs",)

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+)$")
CASE = re.compile(r"^case \S+ +(pass|FAIL)\b")
CASE_NAME = re.compile(r"^case (\S+) +(pass|FAIL)\b")
MISS = re.compile(r"^([a-z][a-z0-9_]*)\s+(\S.*)$")


class BenchError(RuntimeError):
    pass


def parse_figures(text, wanted, allow_other=None):
    """Integer figures printed as 'name = number', each exactly once.

    Every line must be a figure or match allow_other, so a garbled or stray line
    fails instead of being skipped.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1), int(match.group(2))
            if name in figures:
                raise BenchError(f"line {number}: {name} printed twice")
            figures[name] = value
        elif allow_other is None or not allow_other.match(line):
            raise BenchError(f"line {number} can't be parsed: {line!r}")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return {name: figures[name] for name in wanted}


def check_cases(figures, case_lines):
    """The counts must agree with the case lines printed above them."""
    failed = sum(1 for line in case_lines if CASE.match(line).group(1) == "FAIL")
    if figures["cases"] != len(case_lines):
        raise BenchError(f"cases = {figures['cases']} but {len(case_lines)} case lines")
    if figures["failures"] != failed:
        raise BenchError(f"failures = {figures['failures']} but {failed} failed case lines")
    if figures["impossible_cal_flagged"] not in (0, 1):
        raise BenchError(f"impossible_cal_flagged = {figures['impossible_cal_flagged']}, not 0 or 1")


def read_misses(text):
    """Listed misses: case name to reason. Comments and blank lines aside, every line must parse."""
    misses = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = MISS.match(line)
        if not match:
            raise BenchError(f"{MISSES} line {number} can't be parsed: {line!r}")
        if match.group(1) in misses:
            raise BenchError(f"{MISSES} lists {match.group(1)} twice")
        misses[match.group(1)] = match.group(2)
    return misses


def apply_misses(figures, case_lines, misses):
    """Failures without the listed misses, and the listed misses seen failing.

    A listed case that passes or is not run at all fails the bench, so the list can't go stale.
    """
    results = {}
    for line in case_lines:
        name, verdict = CASE_NAME.match(line).groups()
        results[name] = verdict
    for name in misses:
        if name not in results:
            raise BenchError(f"listed miss {name} is not a case of the bench")
        if results[name] == "pass":
            raise BenchError(f"listed miss {name} passes, so it must leave {MISSES}")
    figures = dict(figures)
    figures["failures"] -= len(misses)
    figures["listed_misses"] = len(misses)
    return figures


def run(command, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what} can't start: {error}") from None
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        raise BenchError(f"{what} exited with {result.returncode}")
    return result.stdout


def main():
    for path in (CASES_BINARY, RESET_IMAGE):
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise BenchError(f"{path} is missing (make logic builds it)")
    if not os.path.isfile(os.path.join(ROOT, CASES_PARAMS)):
        raise BenchError(f"{CASES_PARAMS} is missing (the model bench's parameter step writes it)")

    output = run([CASES_BINARY, "cases", "--params", CASES_PARAMS], "ctrl_bench cases")
    case_lines = [line for line in output.splitlines() if CASE.match(line)]
    sys.stderr.write("".join(line + "\n" for line in case_lines))
    cases = parse_figures(output, CASES_FIGURES, CASE)
    check_cases(cases, case_lines)
    with open(os.path.join(ROOT, MISSES)) as handle:
        misses = read_misses(handle.read())
    cases = apply_misses(cases, case_lines, misses)
    for name, reason in misses.items():
        sys.stderr.write(f"listed miss {name}: {reason}\n")

    reset = parse_figures(run(RESET_COMMAND, "reset test"), RESET_FIGURES, re.compile(r"^(?!.*=)"))

    for name, value in {**cases, **reset}.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except BenchError as error:
        sys.exit(f"logic: {error}")
