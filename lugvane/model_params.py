"""Lane model parameters: measurements on short characterisation runs and the params file."""

import math
import re

import numpy as np

from . import channel, measure

# keys in the order of the model's Params, each with the count of values it takes (0 for a list)
KEYS = [
    ("corner", 1), ("vdd_v", 1), ("rscale", 1), ("cscale", 1),
    ("line_length_m", 1), ("line_permittivity", 1), ("line_loss_tangent", 1),
    ("line_impedance_ohm", 1), ("line_dc_resistance_ohm", 1), ("line_skin_ohm_rootghz", 1),
    ("pad_cap_f", 1), ("term_ohm", 1),
    ("drv_swing_post0_mv", 1), ("drv_swing_post7_mv", 1), ("drv_edge_ps", 1), ("drv_vcm_mv", 1),
    ("dcc_codes", 0), ("dcc_duty_pct", 0), ("det_trip_pct", 1), ("det_polarity", 1),
    ("dsk_codes", 0), ("dsk_delay_ps", 0), ("dsk_glitch_ps", 1),
    ("trim_codes", 0), ("trim_offset_mv", 0), ("slicer_sigma_mv", 1), ("slicer_min_input_mv", 1),
    ("noise_mv_rms", 1), ("jitter_ps_rms", 1),
]
TABLES = [("dcc_codes", "dcc_duty_pct"), ("dsk_codes", "dsk_delay_ps"), ("trim_codes", "trim_offset_mv")]

# Assumed, not measured. The glitch is the worst carry glitch of a binary deskew step that
# the design review worked out by hand. Noise and jitter are the specification's figures for
# the estimated error ratio.
DSK_GLITCH_PS = 30.0
NOISE_MV_RMS = 0.5
JITTER_PS_RMS = 1.0


class ParamsError(ValueError):
    pass


# line constants, shared with the SPICE ladder

def line_constants():
    return {
        "line_length_m": channel.LENGTH,
        "line_permittivity": channel.PERMITTIVITY,
        "line_loss_tangent": channel.LOSS_TANGENT,
        "line_impedance_ohm": channel.IMPEDANCE,
        "line_dc_resistance_ohm": channel.DC_RESISTANCE,
        "line_skin_ohm_rootghz": channel.SKIN,
    }


def _scaled_value(text, pattern, what):
    matches = re.findall(pattern, text, re.IGNORECASE | re.MULTILINE)
    if len(matches) != 1:
        raise ParamsError(f"{len(matches)} {what} found, expected exactly one")
    number, suffix = matches[0]
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "k": 1e3}[suffix.lower()]
    return float(number) * scale


def pad_capacitance(channel_text):
    """Nominal pad capacitance of the channel deck's pad subckt, in farads."""
    match = re.search(r"(?ims)^\.subckt\s+pad\b.*?^\.ends", channel_text)
    if not match:
        raise ParamsError("the channel deck holds no pad subckt")
    return _scaled_value(match.group(0), r"^\s*c\S*\s+\S+\s+0\s+\{([0-9.]+)([fpn]?)\*cscale\}",
                         "pad capacitors")


def termination(netlist_text):
    """Nominal resistance of each arm of rx_term, in ohms; both arms must agree."""
    match = re.search(r"(?ims)^\.subckt\s+rx_term\b.*?^\.ends", netlist_text)
    if not match:
        raise ParamsError("the netlist holds no rx_term subckt")
    values = re.findall(r"^\s*r\S*\s+\S+\s+\S+\s+\{([0-9.]+)([k]?)\*rscale\}", match.group(0),
                        re.IGNORECASE | re.MULTILINE)
    if len(values) != 2:
        raise ParamsError(f"rx_term holds {len(values)} scaled resistors, expected 2")
    arms = [float(number) * (1e3 if suffix else 1.0) for number, suffix in values]
    if arms[0] != arms[1]:
        raise ParamsError(f"rx_term arms differ: {arms[0]} and {arms[1]} ohm")
    return arms[0]


# driver

def run_levels(time, wave, ends, span):
    """Mean of the wave over `span` before each run end."""
    ends = measure._vector("ends", ends)
    span = measure._number("span", span)
    if span <= 0:
        raise ValueError(f"span must be positive, got {span}")
    time, wave = measure._trace(time, wave)
    levels = []
    for end in ends:
        start, stop = measure._window(time, end - span, end)
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than two samples before {end:.6g}")
        levels.append(float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    return np.array(levels)


def settled_swing(high_levels, low_levels):
    """Peak-to-peak swing from the settled levels of high and low runs; a flipped output fails."""
    high = measure._vector("high_levels", high_levels)
    low = measure._vector("low_levels", low_levels)
    swing = float(np.mean(high) - np.mean(low))
    if swing <= 0:
        raise ValueError(f"the high runs sit {swing * 1e3:.1f} mV below the low runs")
    return swing


def edge_time(time, wave, t_start, t_stop, before, after, low=0.2, high=0.8):
    """Time between the 20% and 80% points of one edge from `before` to `after`, either way.

    The edge must cross both levels inside the window; the first crossing of each counts.
    """
    time, wave = measure._trace(time, wave)
    t_start, t_stop = measure._window(time, t_start, t_stop)
    before = measure._number("before", before)
    after = measure._number("after", after)
    if before == after:
        raise ValueError("an edge needs two different levels")
    direction = 1 if after > before else -1
    inside = (time >= t_start) & (time <= t_stop)
    instants = []
    for fraction in (low, high):
        level = before + fraction * (after - before)
        found = measure.crossings(time[inside], wave[inside], level, direction)
        if found.size == 0:
            raise ValueError(f"the edge does not cross {100 * fraction:.0f}% inside the window")
        instants.append(found[0])
    if instants[1] < instants[0]:
        raise ValueError("the edge crosses its far level before its near one")
    return float(instants[1] - instants[0])


# receive clock

def tracked_delays(input_edges, output_edges, windows, first_low, period):
    """Mean input-to-output delay of the edges in each window, followed from window to window.

    An output edge follows every input edge one delay later, and the delay may exceed a period.
    The first window pairs each input edge with the first output edge at least `first_low`
    after it. Each later window starts half a period below the delay before, so a code step
    under half a period is followed without a slip.
    """
    input_edges = measure._vector("input_edges", input_edges)
    output_edges = np.sort(measure._vector("output_edges", output_edges))
    period = measure._number("period", period)
    low = measure._number("first_low", first_low)
    delays = []
    for start, stop in windows:
        chosen = input_edges[(input_edges >= start) & (input_edges < stop)]
        if chosen.size == 0:
            raise ValueError(f"no input edge between {start:.6g} and {stop:.6g}")
        values = []
        for edge in chosen:
            later = output_edges[output_edges >= edge + low]
            if later.size == 0 or later[0] - edge - low > period:
                raise ValueError(f"no output edge within a period after {(edge + low) * 1e12:.1f} ps")
            values.append(later[0] - edge)
        delay = float(np.mean(values))
        delays.append(delay)
        low = delay - period / 2
    return np.array(delays)


# slicer

DEVICE = re.compile(r"^\s*[MN]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+[np]mos_\w+\b.*?\bnfin=([0-9]+)",
                    re.IGNORECASE | re.MULTILINE)


def input_pair_sigma(subckt, sigma_one_fin):
    """Offset spread of a comparator from its input pair alone, by the rule sigma/root(fins).

    The pair is the devices gated by inp and inn, or by the nets that one pass device joins
    to them. Each side adds its own threshold spread.
    """
    devices = [(drain, gate, source, int(fins)) for drain, gate, source, fins in DEVICE.findall(subckt)]
    if not devices:
        raise ParamsError("the subckt holds no transistor with a fin count")
    variance = 0.0
    for port in ("inp", "inn"):
        nets = {port}
        for drain, _, source, _ in devices:
            if port in (drain, source):
                nets.add(source if drain == port else drain)
        gated = [fins for _, gate, _, fins in devices if gate in nets]
        if len(gated) != 1:
            raise ParamsError(f"{len(gated)} devices are gated from {port}, expected one")
        variance += (sigma_one_fin / math.sqrt(gated[0])) ** 2
    return math.sqrt(variance)


def rms_spread(values, reference):
    """Root-mean-square distance of the values from a reference."""
    values = measure._vector("values", values)
    reference = measure._number("reference", reference)
    if values.size < 2:
        raise ValueError("a spread needs at least two values")
    return float(np.sqrt(np.mean((values - reference) ** 2)))


# params file

def _format_value(value):
    if isinstance(value, str):
        if not value or any(character.isspace() for character in value):
            raise ParamsError(f"text value {value!r} must be one word")
        return value
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    number = float(value)
    if not math.isfinite(number):
        raise ParamsError(f"value {value!r} is not finite")
    return f"{number:.6g}"


def check(params):
    """Every key present once with the right count of values, and each table in rising code order."""
    names = [name for name, _ in KEYS]
    unknown = sorted(set(params) - set(names))
    missing = [name for name in names if name not in params]
    if unknown or missing:
        raise ParamsError(f"unknown keys {unknown}, missing keys {missing}")
    for name, count in KEYS:
        value = params[name]
        if count == 0:
            if isinstance(value, (str, bytes)) or len(value) < 2:
                raise ParamsError(f"{name} needs a list of two values or more")
        elif isinstance(value, (list, tuple, np.ndarray)):
            raise ParamsError(f"{name} takes one value")
    for codes, values in TABLES:
        if len(params[codes]) != len(params[values]):
            raise ParamsError(f"{codes} and {values} differ in length")
        if np.any(np.diff(np.asarray(params[codes], dtype=float)) <= 0):
            raise ParamsError(f"{codes} must rise")
    if params["det_polarity"] not in (-1, 1):
        raise ParamsError(f"det_polarity must be +1 or -1, got {params['det_polarity']}")
    return params


def format_params(params, comments=()):
    check(params)
    lines = [f"# {comment}" for comment in comments]
    for name, count in KEYS:
        value = params[name]
        values = value if count == 0 else [value]
        lines.append(f"{name} = " + " ".join(_format_value(item) for item in values))
    return "\n".join(lines) + "\n"


def parse_params(text):
    """The inverse of format_params; comments and blank lines are skipped."""
    counts = dict(KEYS)
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = re.fullmatch(r"([a-z_0-9]+)\s*=\s*(\S.*)", stripped)
        if not match:
            raise ParamsError(f"line {number} is not 'name = value': {stripped}")
        name, fields = match.group(1), match.group(2).split()
        if name not in counts:
            raise ParamsError(f"line {number}: unknown key {name}")
        if name in params:
            raise ParamsError(f"line {number}: {name} is repeated")
        if name == "corner":
            params[name] = fields[0] if len(fields) == 1 else fields
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ParamsError(f"line {number}: {name} holds a value that is not a number") from None
        params[name] = values if counts[name] == 0 else (values[0] if len(values) == 1 else values)
    if isinstance(params.get("det_polarity"), float):
        params["det_polarity"] = int(params["det_polarity"])
    return check(params)
