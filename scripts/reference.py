#!/usr/bin/env python3
"""Figures of the benches before and after their cuts, side by side.

Usage: reference.py OLD NEW [--moved BENCH=OLD_BENCH ...] [--out FILE]

OLD and NEW are signoff output folders whose spec/BENCH/CORNER/command.log hold the figures that
each bench printed. A figure that a bench now prints under another bench (a split bench) is found
through --moved. Exits 1 where a held figure moved past its tolerance or went missing.
"""

import argparse
import os
import re
import sys

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
UI_PS = 62.5
# figures that say what a run cost, not what the circuit did
COST = ("cpu_minutes",)
EXACT = re.compile(r"(errors|bits|code|phase|seeds|failures|cases|flagged|outputs)(_|$)")


class ReferenceError(RuntimeError):
    pass


def tolerance(name):
    """(limit, unit) that a figure is held to, or None for a figure that is only shown."""
    if name in COST:
        return None
    if name.endswith("_ps"):
        return 1.0, "ps"
    if name.endswith("_ui"):
        return 1.0 / UI_PS, "UI (1 ps)"
    if name.endswith("_mv") and ("height" in name or "eye" in name):
        return 1.0, "mV"
    if EXACT.search(name):
        return 0.0, "exact"
    return None


def read_figures(path):
    """Figures that a bench printed, by name; the last value stands where one repeats."""
    if not os.path.isfile(path):
        raise ReferenceError(f"no log {path}")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise ReferenceError(f"{path} holds no figure")
    return figures


def runs(root):
    """(bench, corner) to the folder's figures."""
    spec = os.path.join(root, "spec")
    if not os.path.isdir(spec):
        raise ReferenceError(f"no folder {spec}")
    found = {}
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for corner in sorted(os.listdir(os.path.join(spec, bench))):
            found[(bench, corner)] = read_figures(os.path.join(spec, bench, corner, "command.log"))
    if not found:
        raise ReferenceError(f"no bench run in {spec}")
    return found


def compare(old, new, moved=None):
    """Rows of (bench, corner, figure, old, new, difference, tolerance text, verdict)."""
    moved = moved or {}
    rows = []
    for (bench, corner), figures in sorted(old.items()):
        sources = [new.get((bench, corner))] + [new.get((split, corner)) for split, origin in sorted(moved.items())
                                                 if origin == bench]
        sources = [source for source in sources if source is not None]
        if not sources:
            raise ReferenceError(f"the new run has no {bench} at {corner}")
        for name, before in sorted(figures.items()):
            held = tolerance(name)
            after = next((source[name] for source in sources if name in source), None)
            if after is None:
                rows.append((bench, corner, name, before, None, None, "", "missing" if held else "not printed"))
                continue
            difference = after - before
            if held is None:
                rows.append((bench, corner, name, before, after, difference, "shown", ""))
                continue
            limit, unit = held
            verdict = "within" if abs(difference) <= limit + 1e-9 else "moved"
            text = "exact" if unit == "exact" else f"{limit:.3g} {unit}"
            rows.append((bench, corner, name, before, after, difference, text, verdict))
    return rows


def table(rows, title="Figures before and after the cuts"):
    """An rst page: the figures as a csv table."""
    lines = [title, "=" * len(title), "",
             ".. csv-table::",
             '   :header: "Bench", "Corner", "Figure", "Old", "New", "New less old", "Held to", "Verdict"',
             ""]
    for bench, corner, name, before, after, difference, held, verdict in rows:
        after_text = "" if after is None else f"{after:.6g}"
        difference_text = "" if difference is None else f"{difference:+.4g}"
        lines.append(f'   "{bench}", "{corner}", "{name}", "{before:.6g}", "{after_text}", "{difference_text}", '
                     f'"{held}", "{verdict}"')
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--moved", action="append", default=[], help="NEW_BENCH=OLD_BENCH")
    parser.add_argument("--out")
    parser.add_argument("--note", default="", help="a paragraph under the title")
    args = parser.parse_args(argv)
    try:
        moved = dict(item.split("=", 1) for item in args.moved)
        rows = compare(runs(args.old), runs(args.new), moved)
    except (ReferenceError, ValueError, OSError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    text = table(rows)
    if args.note:
        head, _, body = text.partition("\n\n")
        text = head + "\n\n" + args.note.strip() + "\n\n" + body
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    bad = [row for row in rows if row[7] in ("moved", "missing")]
    for row in bad:
        print(f"reference: {row[0]} {row[1]} {row[2]} {row[7]}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
