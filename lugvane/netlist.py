"""Transformations of the cell netlist that signoff hands a bench."""

import re


class NetlistError(ValueError):
    pass


def subckt_text(netlist_text, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise NetlistError(f"the netlist holds no {cell} subckt")
    return match.group(0)


def parallel_cell(netlist_text, cell, copies):
    """Subckt CELL_xN: N copies of CELL in parallel, sharing every net.

    ngspice ignores m on an X line for the kit's OSDI devices, so each element is multiplied.
    Copies that share every net, internal ones too, are the same circuit as long as they see no
    mismatch, which holds in every bench that uses this.
    """
    if copies < 1:
        raise NetlistError("copies must be at least 1")
    name = f"{cell}_x{copies}"
    lines = []
    elements = 0
    for line in subckt_text(netlist_text, cell).splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            line = re.sub(rf"(?i)(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", line, count=1)
        elif lower.startswith(".ends"):
            line = f".ends {name}"
        elif stripped and stripped[0].upper() in "MNCR":
            if re.search(r"\sm=", line):
                line, count = re.subn(r"(\s)m=1\b", rf"\g<1>m={copies}", line)
                if count != 1:
                    raise NetlistError(f"unexpected multiplier in: {stripped}")
            else:
                line = f"{line} m={copies}"
            elements += 1
        elif stripped and not stripped.startswith("*"):
            raise NetlistError(f"unexpected line in {cell}: {stripped}")
        lines.append(line)
    if elements == 0:
        raise NetlistError(f"{cell} holds no element")
    return "\n".join(lines) + "\n"


def operating_point(log_text):
    """Node voltages that ngspice printed as 'name = value' after an op."""
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise NetlistError("no node voltage in the operating-point log")
    return values
