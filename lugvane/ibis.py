"""Corner views of the transmitter's IBIS and AMI files, read through pyibis-ami."""

import os
import re

import numpy as np
from pyibisami.ami.parser import parse_ami_file_contents
from pyibisami.ibis.file import IBISModel
from pyibisami.ibis.parser import ParseError, number

from . import ibis_measure
from . import model_params as mp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNEL_DECK = os.path.join(ROOT, "spice", "channel.sp")

# IBIS columns: tt is typ, ss is min and ff is max
COLUMNS = {"tt": 0, "ss": 1, "ff": 2}
CORNER_NAMES = {"tt": "typ", "ss": "min", "ff": "max"}

WAVEFORM_KEYWORDS = {"rising waveform": "rising", "falling waveform": "falling"}
KEYWORD = re.compile(r"^\[([^\]]+)\](.*)$")
SUBPARAMETER = re.compile(r"^([A-Za-z_]+)\s*=\s*(\S+)\s*$")
CSCALE = re.compile(r"^\.param\s+cscale\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def _column(corner):
    if corner not in COLUMNS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(COLUMNS)}")
    return COLUMNS[corner]


def _number(text, where):
    try:
        return float(number.parse_strict(text))
    except (ParseError, ValueError, TypeError):
        raise ValueError(f"{where}: {text!r} is not an IBIS number") from None


def _parsed(ibs_path):
    """The file's one [Component] and one [Model], parsed by pyibis-ami, which raises on any syntax error."""
    ibis = IBISModel(ibs_path)
    found = {}
    for kind in ("components", "models"):
        items = ibis.model_dict[kind]
        if len(items) != 1:
            raise ValueError(f"{ibs_path} holds {len(items)} {kind}, expected one")
        found[kind] = next(iter(items.values()))
    return found["components"], found["models"]


def c_comp_corner(ibs_path):
    """C_comp of [C Comp Corner] (typ, min, max), or None when the file has none.

    pyibis-ami skips this keyword, so it is read here.
    """
    values = None
    inside = False
    with open(ibs_path) as handle:
        for line_number, raw in enumerate(handle, 1):
            match = KEYWORD.match(raw)
            if match:
                inside = " ".join(match.group(1).replace("_", " ").split()).lower() == "c comp corner"
                if inside and values is not None:
                    raise ValueError(f"{ibs_path}:{line_number}: a second [C Comp Corner]")
                continue
            text = raw.split("|", 1)[0].strip()
            if not inside or not text:
                continue
            fields = text.split()
            where = f"{ibs_path}:{line_number}"
            if fields[0].lower() != "c_comp" or len(fields) != 4 or values is not None:
                raise ValueError(f"{where}: [C Comp Corner] takes one C_comp row of typ, min and max, got {text!r}")
            values = [_number(field, where) for field in fields[1:]]
    return values


def package(ibs_path):
    """R_pkg, L_pkg and C_pkg of the component's [Package], each the largest magnitude of its columns."""
    component, _ = _parsed(ibs_path)
    return _package(component, ibs_path)


def _package(component, ibs_path):
    values = {}
    for name in ("r_pkg", "l_pkg", "c_pkg"):
        columns = component._pkg.get(name)
        if not isinstance(columns, (list, tuple)) or not columns:
            raise ValueError(f"{ibs_path}: [Package] has no {name.upper()}")
        values[name] = max(abs(float(value)) for value in columns)
    return values


def waveforms(ibs_path):
    """[Rising Waveform] and [Falling Waveform] tables, in file order.

    pyibis-ami skips these keywords, so they are read here. Each table is a dict of its fixture
    subparameters (lower case) and its rows (time, typ, min, max), NA left as nan.
    """
    tables = {"rising": [], "falling": []}
    current = None
    with open(ibs_path) as handle:
        for line_number, raw in enumerate(handle, 1):
            match = KEYWORD.match(raw)
            if match:
                name = " ".join(match.group(1).replace("_", " ").split()).lower()
                current = None
                if name in WAVEFORM_KEYWORDS:
                    current = {"parameters": {}, "rows": []}
                    tables[WAVEFORM_KEYWORDS[name]].append(current)
                continue
            if current is None:
                continue
            text = raw.split("|", 1)[0].strip()
            if not text:
                continue
            where = f"{ibs_path}:{line_number}"
            parameter = SUBPARAMETER.match(text)
            if parameter:
                current["parameters"][parameter.group(1).lower()] = _number(parameter.group(2), where)
                continue
            fields = text.split()
            if len(fields) != 4:
                raise ValueError(f"{where}: a waveform row needs time, typ, min and max, got {text!r}")
            row = [_number(fields[0], where)]
            row += [np.nan if field.upper() == "NA" else _number(field, where) for field in fields[1:]]
            current["rows"].append(row)

    for edge, found in tables.items():
        for table in found:
            if len(table["rows"]) < 2:
                raise ValueError(f"{ibs_path}: a {edge} waveform holds fewer than two rows")
            table["rows"] = np.array(table["rows"])
            if not np.all(np.diff(table["rows"][:, 0]) > 0):
                raise ValueError(f"{ibs_path}: a {edge} waveform's time does not increase")
    return tables


def _fixture(table, corner):
    parameters = table["parameters"]
    if "r_fixture" not in parameters or "v_fixture" not in parameters:
        raise ValueError("a waveform lacks R_fixture or V_fixture")
    voltage = parameters["v_fixture"]
    if corner != "tt":
        voltage = parameters.get(f"v_fixture_{CORNER_NAMES[corner]}", voltage)
    return parameters["r_fixture"], voltage


def _wave(table, corner):
    rows = table["rows"]
    values = rows[:, 1 + _column(corner)]
    if np.any(np.isnan(values)):
        raise ValueError(f"a waveform has no {CORNER_NAMES[corner]} column")
    return rows[:, 0], values


def _difference(first, second, corner):
    """first - second on the union of their time points; they must span the same time."""
    time_a, wave_a = _wave(first, corner)
    time_b, wave_b = _wave(second, corner)
    if abs(time_a[0] - time_b[0]) > 1e-15 or abs(time_a[-1] - time_b[-1]) > 1e-15:
        raise ValueError("paired rising and falling waveforms span different times")
    grid = np.union1d(time_a, time_b)
    return grid, np.interp(grid, time_a, wave_a) - np.interp(grid, time_b, wave_b)


def _pin_curve(curve, corner, reference):
    """Pin voltages and currents into the pin of one I-V table at one corner."""
    current = curve.current(CORNER_NAMES[corner])
    if curve.vdd_relative:
        return reference - curve.v, current
    return curve.v + reference, current


def corner_view(ibs_path, corner):
    """Swing, edges, output resistance and fixture of the IBIS model at one corner.

    The n-th [Rising Waveform] and the n-th [Falling Waveform] come from one bench run, one from each
    pin, so their difference is the differential edge. The first pair is the rising edge of outp
    against outn and the second the falling one.
    """
    column = _column(corner)
    component, model = _parsed(ibs_path)
    tables = waveforms(ibs_path)
    if len(tables["rising"]) != 2 or len(tables["falling"]) != 2:
        raise ValueError(f"{ibs_path} holds {len(tables['rising'])} rising and {len(tables['falling'])} "
                         "falling waveforms, expected two of each")

    fixtures = {_fixture(table, corner) for edge in tables.values() for table in edge}
    if len(fixtures) != 1:
        raise ValueError(f"{ibs_path}: the waveforms use different fixtures {sorted(fixtures)}")
    r_fixture, v_fixture = fixtures.pop()

    rise_time, rise = _difference(tables["rising"][0], tables["falling"][0], corner)
    fall_time, fall = _difference(tables["falling"][1], tables["rising"][1], corner)
    _, high = ibis_measure.edge_levels(rise_time, rise, rise_time[0], rise_time[-1])
    _, low = ibis_measure.edge_levels(fall_time, fall, fall_time[0], fall_time[-1])

    iv = model.iv_data
    if iv is None or "pulldown" not in iv.curves or "pullup" not in iv.curves:
        raise ValueError(f"{ibs_path} lacks [Pulldown] or [Pullup]")
    voltage_range = model.vrange
    if not isinstance(voltage_range, (list, tuple)) or len(voltage_range) <= column:
        raise ValueError(f"{ibs_path}: [Voltage Range] has no {CORNER_NAMES[corner]} value")
    resistances = {}
    for keyword in ("pulldown", "pullup"):
        reference = iv.refs.given.get(keyword)
        if reference is None:
            reference = voltage_range[column] if keyword == "pullup" else 0.0
        resistances[keyword] = float(ibis_measure.output_resistance(
            *_pin_curve(iv.curves[keyword], corner, reference)))

    return {
        "swing_mv": ibis_measure.swing(high, low) * 1e3,
        "edge_ps": ibis_measure.edge_time(rise_time, rise, rise_time[0], rise_time[-1], True) * 1e12,
        "edge_fall_ps": ibis_measure.edge_time(fall_time, fall, fall_time[0], fall_time[-1], False) * 1e12,
        "r_out_ohm": (resistances["pulldown"] + resistances["pullup"]) / 2,
        "r_out_pulldown_ohm": resistances["pulldown"],
        "r_out_pullup_ohm": resistances["pullup"],
        "r_fixture_ohm": r_fixture,
        "v_fixture_v": v_fixture,
        "c_comp_f": _c_comp(ibs_path, model, column),
        "vdd_v": voltage_range[column],
        **{f"{name}_max": value for name, value in _package(component, ibs_path).items()},
    }


def _c_comp(ibs_path, model, column):
    """The corner's C_comp: its [C Comp Corner] value, which C_comp's range must hold, or C_comp's column."""
    corner_values = c_comp_corner(ibs_path)
    if corner_values is None:
        return _corner_value(model.c_comp, column, "C_comp")
    span = [_corner_value(model.c_comp, index, "C_comp") for index in (1, 2)]
    for value in corner_values:
        if not span[0] * (1 - 1e-6) <= value <= span[1] * (1 + 1e-6):
            raise ValueError(f"{ibs_path}: [C Comp Corner] holds {value:.4g} F, outside C_comp's "
                             f"{span[0]:.4g} to {span[1]:.4g} F")
    return corner_values[column]


def _corner_value(value, column, name):
    if isinstance(value, (list, tuple)):
        if len(value) <= column:
            raise ValueError(f"{name} has no value at column {column}")
        return float(value[column])
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    raise ValueError(f"{name} is missing")


def ami_parameters(ami_path, corner):
    """The AMI file's post tap parameters at one corner, read by pyibis-ami's parser."""
    _column(corner)
    with open(ami_path) as handle:
        text = handle.read()
    try:
        errors, warnings, root, _, _, specific = parse_ami_file_contents(text)
    except RuntimeError as error:
        raise ValueError(f"{ami_path}: {error}") from None
    if errors or warnings:
        raise ValueError(f"{ami_path}: {'; '.join(errors + warnings)}")
    if root != "lugvane_tx":
        raise ValueError(f"{ami_path}: root {root!r}, expected lugvane_tx")
    for name in ("post_code", "post_weight"):
        if name not in specific:
            raise ValueError(f"{ami_path} has no {name}")
    weight = specific["post_weight"]
    if weight.pformat != "Corner":
        raise ValueError(f"{ami_path}: post_weight is Format {weight.pformat}, expected Corner")
    code = specific["post_code"]
    return {
        "post_weight": float(weight.pcorners[CORNER_NAMES[corner]]),
        "post_code": int(code.pdefault if code.pdefault is not None else code.pvalue),
        "post_code_max": int(code.pmax),
    }


# die capacitance
# The pad and ESD capacitance sits on every pin of the die, so it belongs in C_comp. The driver
# bench's fixture runs leave it off, and their tone gives the driver's own capacitance alone.

def pad_capacitance(channel_deck=CHANNEL_DECK):
    """Nominal pad and ESD capacitance of one pin, from the channel deck's pad subckt."""
    with open(channel_deck) as handle:
        return mp.pad_capacitance(handle.read())


def run_cscale(folder):
    """Capacitor scale of a bench run, from the corner header that signoff wrote into its folder."""
    path = os.path.join(folder, "header.spice")
    if not os.path.isfile(path):
        raise ValueError(f"{folder} holds no header.spice")
    with open(path) as handle:
        found = CSCALE.findall(handle.read())
    if len(found) != 1:
        raise ValueError(f"{path} sets cscale {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: cscale = {found[0]!r} is not a number") from None
    if not value > 0:
        raise ValueError(f"{path}: cscale = {value:g}")
    return value


def die_capacitance(driver_f, cscale, pad_f):
    """C_comp of one corner: the driver's own output capacitance and the pad at the corner's cscale.

    A driver capacitance of half the pad or more means that the runs already held the pad.
    """
    if not 0 < driver_f < pad_f / 2:
        raise ValueError(f"a driver C_comp of {driver_f * 1e15:.2f} fF is not the driver's own capacitance, "
                         f"which must lie between 0 and half the {pad_f * 1e15:.0f} fF pad")
    return driver_f + pad_f * cscale
