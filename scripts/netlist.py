#!/usr/bin/env python3
"""Netlist one xschem leaf schematic and add a wire-load capacitor on every net."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

# driver cells carry their own wire-load parameter for the sensitivity report
DRIVER_CELLS = {"drv_slice", "drv_bias", "absorber", "drv_term"}

GROUND = {"0", "gnd"}


def device_nodes(line):
    """Nodes of one element line, or an empty list for lines that carry none."""
    fields = line.split()
    if not fields:
        return []
    kind = fields[0][0].upper()
    if kind == "M":
        return fields[1:5]
    if kind in "RCLDV":
        return fields[1:3]
    if kind == "X":
        plain = [field for field in fields[1:] if "=" not in field]
        return plain[:-1]
    raise ValueError(f"element kind {kind} is not expected in a leaf cell: {line}")


def add_wire_loads(text, cell):
    lines = text.splitlines()
    param = "cw_drv" if cell in DRIVER_CELLS else "cw"
    out = []
    nets = []
    ports = None
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("**.subckt"):
            line = line[2:]
            stripped = line
        if stripped.startswith("**.ends"):
            continue
        if stripped.lower() in (".end", ".ends"):
            continue
        if stripped.startswith(".subckt"):
            ports = stripped.split()[2:]
            nets.extend(ports)
            out.append(line)
            continue
        if not stripped or stripped.startswith("*") or stripped.startswith("."):
            out.append(line)
            continue
        for node in device_nodes(stripped):
            if node.lower() not in (net.lower() for net in nets):
                nets.append(node)
        out.append(line)
    if ports is None:
        raise ValueError(f"{cell}: no .subckt line in the netlist")
    devices = [l for l in out if l.strip() and l.strip()[0].upper() in "MRCX"]
    if not devices:
        raise ValueError(f"{cell}: the netlist holds no device")
    out.append("* wire load on every net")
    count = 0
    for net in nets:
        if net.lower() in GROUND:
            continue
        count += 1
        safe = re.sub(r"[^A-Za-z0-9_]", "_", net)
        out.append(f"Cwire_{safe} {net} 0 {{{param}}}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--rcfile", default="xschemrc")
    args = parser.parse_args()

    cell = os.path.splitext(os.path.basename(args.schematic))[0]
    outdir = os.path.dirname(os.path.abspath(args.output))
    os.makedirs(outdir, exist_ok=True)
    os.makedirs(os.path.join(os.environ.get("HOME", "/tmp"), ".xschem"), exist_ok=True)

    with tempfile.TemporaryDirectory(dir=outdir) as work:
        raw = f"{cell}.raw.spice"
        cmd = ["xschem", "--rcfile", args.rcfile, "-n", "-s", "-q", "-x",
               "--tcl", "set undo_type memory", "-o", work, "-N", raw, args.schematic]
        proc = subprocess.run(cmd, capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        if proc.returncode != 0:
            sys.exit(f"{cell}: xschem exited {proc.returncode}\n{log}")
        if "IS MISSING" in log:
            sys.exit(f"{cell}: xschem reports a missing symbol\n{log}")
        path = os.path.join(work, raw)
        if not os.path.exists(path):
            sys.exit(f"{cell}: xschem wrote no netlist\n{log}")
        with open(path) as handle:
            text = handle.read()
    if "IS MISSING" in text:
        sys.exit(f"{cell}: the netlist names a missing symbol")
    try:
        result = add_wire_loads(text, cell)
    except ValueError as error:
        sys.exit(str(error))
    with open(args.output, "w") as handle:
        handle.write(f"* {cell}: netlisted from cells/{cell}.sch by scripts/netlist.py, with wire loads\n")
        handle.write(result)


if __name__ == "__main__":
    main()
