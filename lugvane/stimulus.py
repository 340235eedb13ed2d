"""PWL source values for bench data and clocks."""

import math

import numpy as np

from .measure import _bits, _number


def _format(points):
    return "PWL(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def pwl_nrz(bits, ui, edge, low, high, t0=0.0):
    """NRZ data as an ngspice PWL value; bit k occupies t0 + k*ui to t0 + (k+1)*ui.

    Each edge is linear, lasts `edge` and is centred on its bit boundary. The
    source holds bit 0 from time zero and the last bit to the end of the run.
    """
    levels = _bits("bits", bits)
    ui = _number("ui", ui)
    edge = _number("edge", edge)
    low = _number("low", low)
    high = _number("high", high)
    t0 = _number("t0", t0)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if not 0 < edge < ui:
        raise ValueError(f"edge must lie between 0 and one UI, got {edge}")
    if low == high:
        raise ValueError("low and high levels are equal")
    if t0 + ui - edge / 2 < 0:
        raise ValueError("the first edge would start before time zero")

    volts = np.where(levels == 1, high, low)
    points = []
    for index in range(1, levels.size):
        if levels[index] == levels[index - 1]:
            continue
        boundary = t0 + index * ui
        points.append((boundary - edge / 2, volts[index - 1]))
        points.append((boundary + edge / 2, volts[index]))
    if not points:
        points.append((0.0, volts[0]))
    return _format(points)


def pwl_code_bit(bit, vdd, codes, starts, edge):
    """One code bit through a kit inverter, so the source carries its complement.

    Code codes[k] is in place from starts[k], its edges finishing 10 ps before.
    """
    if len(starts) != len(codes):
        raise ValueError("every code needs its start")
    points = [(0.0, 0.0 if (codes[0] >> bit) & 1 else vdd)]
    level = points[0][1]
    for code, start in zip(codes[1:], starts[1:]):
        wanted = 0.0 if (code >> bit) & 1 else vdd
        if wanted != level:
            change = start - edge - 10e-12
            points += [(change, level), (change + edge, wanted)]
            level = wanted
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def pwl_clock(period, duty, edge, low, high, t0, stop):
    """Clock as an ngspice PWL value, rising at t0 + k*period until `stop`.

    Edges are linear and centred on their mid-swing instants, so the high time
    at mid-swing is exactly duty*period. The source is low before t0.
    """
    period = _number("period", period)
    duty = _number("duty", duty)
    edge = _number("edge", edge)
    low = _number("low", low)
    high = _number("high", high)
    t0 = _number("t0", t0)
    stop = _number("stop", stop)
    if period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    if not 0 < duty < 1:
        raise ValueError(f"duty must lie between 0 and 1, got {duty}")
    if not 0 < edge < min(duty, 1 - duty) * period:
        raise ValueError(f"edge {edge} does not fit in the high or low time")
    if low == high:
        raise ValueError("low and high levels are equal")
    if t0 - edge / 2 < 0:
        raise ValueError("the first edge would start before time zero")
    if stop <= t0:
        raise ValueError(f"stop {stop} is not after t0 {t0}")

    # every edge that starts before stop, so the source is right up to stop
    points = []
    cycles = int(math.ceil((stop - t0 + edge / 2) / period)) + 1
    for cycle in range(cycles):
        rise = t0 + cycle * period
        fall = rise + duty * period
        for centre, before, after in ((rise, low, high), (fall, high, low)):
            if centre - edge / 2 >= stop:
                return _format(points)
            points.append((centre - edge / 2, before))
            points.append((centre + edge / 2, after))
    return _format(points)
