"""The lane's PRBS7 pattern and the eye on which the model and the transistor lane are compared."""

import numpy as np

from . import measure, prbs

UI = 62.5e-12
SETTLE_BITS = 50
PATTERN_BITS = 127
LATENCY_BITS = 24


def lane_sequence():
    """Settling, one whole pattern and the decision latency, rounded up to whole 8-bit words."""
    total = SETTLE_BITS + PATTERN_BITS + LATENCY_BITS + 8
    total += (-total) % 8
    return prbs.prbs7(total)


def compared_eye(time, vdiff, sequence, start):
    """Eye over the bits after settling, with bit 0 found within the latency after `start`."""
    t_first = measure.align(time, vdiff, sequence, UI, start, start + LATENCY_BITS * UI)
    opening = measure.eye(time, vdiff, sequence[SETTLE_BITS:], UI, t_first + SETTLE_BITS * UI)
    return {
        "eye_height_mv": round(opening["height"] * 1e3, 2),
        "eye_width_ui": round(opening["width_ui"], 3),
        "t_first": t_first,
    }


def opening_at(time, vdiff, bits, ui, t_first, fractions, parity=None):
    """Lowest one less highest zero at each fraction of the UI; bit k starts at t_first + k*ui.

    With a parity, only the bits of that parity count.
    """
    time, vdiff = measure._trace(time, vdiff, "vdiff")
    bits = measure._bits("bits", bits)
    index = np.arange(bits.size)
    inside = (t_first + index * ui >= time[0]) & (t_first + (index + 1) * ui <= time[-1])
    if parity is not None:
        inside &= index % 2 == parity
    ones = index[inside & (bits == 1)]
    zeros = index[inside & (bits == 0)]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("the waveform holds no whole UI of a one or of a zero")
    result = []
    for fraction in np.atleast_1d(fractions):
        high = np.interp(t_first + (ones + fraction) * ui, time, vdiff)
        low = np.interp(t_first + (zeros + fraction) * ui, time, vdiff)
        result.append(high.min() - low.max())
    return np.array(result)


def sampling_phase(edges, ui, t_first):
    """Mean position of the clock edges within the UI, as a fraction from 0 to 1.

    The mean is taken round the circle, so edges on both sides of a bit boundary do not
    average to the middle of the UI.
    """
    edges = measure._vector("edges", edges)
    angles = 2 * np.pi * np.mod(edges - t_first, ui) / ui
    vector = np.mean(np.exp(1j * angles))
    if abs(vector) < 0.5:
        raise ValueError("the clock edges are spread over the whole UI")
    return float(np.mod(np.angle(vector) / (2 * np.pi), 1.0))


def sampled_parity(edges, ui, t_first, phase):
    """Parity of the bits whose UI holds the clock edges; a clock that alternates fails."""
    edges = measure._vector("edges", edges)
    parities = np.unique(np.mod(np.round((edges - t_first) / ui - phase), 2))
    if parities.size != 1:
        raise ValueError("the clock edges fall on bits of both parities")
    return int(parities[0])


def sampling_margin(time, vdiff, bits, ui, t_first, phase, parity=None, resolution=128):
    """Eye height at one sampling phase and how far the instant can move either way.

    Returns (height, early, late) in volts and seconds. A margin runs to the first phase at
    which the eye is closed, found on a grid of `resolution` points a UI and interpolated.
    A closed eye at the phase has no margin. With a parity, only the bits of that parity
    count, as a slicer on one clock edge decides only those.
    """
    phase = measure._number("phase", phase)
    height = float(opening_at(time, vdiff, bits, ui, t_first, [phase], parity)[0])
    if height <= 0:
        return height, 0.0, 0.0
    offsets = np.arange(1, resolution + 1) / resolution
    margins = []
    for direction in (-1, 1):
        openings = opening_at(time, vdiff, bits, ui, t_first, phase + direction * offsets, parity)
        closed = np.flatnonzero(openings <= 0)
        if closed.size == 0:
            raise ValueError("the eye is open at every phase, so it has no edge")
        step = closed[0]
        inner = height if step == 0 else openings[step - 1]
        inner_offset = 0.0 if step == 0 else offsets[step - 1]
        fraction = inner / (inner - openings[step])
        margins.append((inner_offset + fraction * (offsets[step] - inner_offset)) * ui)
    return height, margins[0], margins[1]


def worst_sampling(results):
    """The lowest height and the smallest margin each way among several slicers."""
    if not results:
        raise ValueError("no slicer to judge")
    heights, early, late = zip(*results)
    return min(heights), min(early), min(late)


def error_pct(model, transistor):
    """Distance of the model's figure from the transistor's, in percent of the transistor's."""
    model = measure._number("model", model)
    transistor = measure._number("transistor", transistor)
    if transistor <= 0:
        raise ValueError(f"the transistor figure is {transistor}, so no ratio can be taken")
    return 100 * abs(model - transistor) / transistor
