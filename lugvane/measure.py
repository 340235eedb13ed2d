"""Measurements on lane waveforms: crossings, duty, bit decisions, eye, energy and loss."""

import math

import numpy as np

# lowest correlation coefficient that align() accepts as a lock
MIN_CORRELATION = 0.3

# largest spread of clock periods that duty_cycle() accepts, as a fraction
PERIOD_TOLERANCE = 0.25


# input checks

def _number(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _vector(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    if np.iscomplexobj(values):
        raise ValueError(f"{name} is complex")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _trace(time, wave, wave_name="wave"):
    time = _vector("time", time)
    wave = _vector(wave_name, wave)
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if wave.size != time.size:
        raise ValueError(f"time has {time.size} points but {wave_name} has {wave.size}")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time is not strictly increasing")
    return time, wave


def _bits(name, bits):
    if bits is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array of bits")
    if array.dtype == bool:
        return array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.number) or not np.all(np.isin(array, (0, 1))):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.int8)


def _window(time, t_start, t_stop):
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if t_stop <= t_start:
        raise ValueError(f"window {t_start} to {t_stop} is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"window {t_start} to {t_stop} runs outside the waveform "
                         f"({time[0]} to {time[-1]})")
    return t_start, t_stop


# edges and duty

def crossings(time, wave, level, direction):
    """Times at which `wave` crosses `level`, interpolated linearly.

    direction is +1 for rising, -1 for falling and 0 for both. A sample exactly
    at the level counts as high.
    """
    time, wave = _trace(time, wave)
    level = _number("level", level)
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, got {direction!r}")

    high = wave >= level
    before, after = high[:-1], high[1:]
    if direction == 1:
        index = np.flatnonzero(~before & after)
    elif direction == -1:
        index = np.flatnonzero(before & ~after)
    else:
        index = np.flatnonzero(before != after)
    start, stop = wave[index], wave[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def duty_cycle(time, wave, level, t_start, t_stop):
    """High fraction over the whole periods (rising edge to rising edge) inside the window."""
    time, wave = _trace(time, wave)
    t_start, t_stop = _window(time, t_start, t_stop)
    rises = crossings(time, wave, level, 1)
    falls = crossings(time, wave, level, -1)
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size < 2:
        raise ValueError("fewer than two rising edges in the window, so no whole period")

    # A glitch that crosses the level twice splits a period in two and would
    # still give a plausible duty, so we refuse uneven periods.
    periods = np.diff(rises)
    if np.any(np.abs(periods - np.median(periods)) > PERIOD_TOLERANCE * np.median(periods)):
        raise ValueError(f"uneven clock periods from {periods.min():.6g} to {periods.max():.6g}")

    high_time = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling edges between rising edges at "
                             f"{first:.6g} and {last:.6g}")
        high_time += inside[0] - first
    return high_time / (rises[-1] - rises[0])


# bits

def sample(time, wave, instants, level):
    """0/1 decisions of `wave` against `level` at the instants (1 when above)."""
    time, wave = _trace(time, wave)
    instants = _vector("instants", instants)
    level = _number("level", level)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("a sampling instant lies outside the waveform")
    return (np.interp(instants, time, wave) > level).astype(np.int8)


def compare_bits(sent, received, max_shift):
    """Errors of `received` against `sent` at the lag (0..max_shift bits) that fits best.

    Every lag is scored on the same number of bits so that a long lag, which
    leaves fewer bits to compare, is not favoured. Ties go to the smallest lag.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    if isinstance(max_shift, bool) or not isinstance(max_shift, (int, np.integer)) or max_shift < 0:
        raise ValueError(f"max_shift must be a non-negative integer, got {max_shift!r}")
    compared = min(sent.size, received.size - int(max_shift))
    if compared < 1:
        raise ValueError(f"{received.size} received bits leave nothing to compare "
                         f"at a lag of {max_shift}")

    best = None
    for shift in range(int(max_shift) + 1):
        errors = int(np.count_nonzero(received[shift:shift + compared] != sent[:compared]))
        if best is None or errors < best["errors"]:
            best = {"errors": errors, "compared": compared, "shift": shift}
    return best


def _running_integral(time, wave):
    """Integral of the piecewise-linear wave from time[0], as a function of time."""
    slopes = np.diff(wave) / np.diff(time)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time))))

    def integral(instants):
        index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, time.size - 2)
        step = instants - time[index]
        return cumulative[index] + wave[index] * step + 0.5 * slopes[index] * step ** 2

    return integral


def _nrz_correlation(integral, polarity, ui, starts, first_bit):
    # mean of vdiff times the bipolar NRZ, integrated exactly over each bit
    edges = (first_bit + np.arange(polarity.size + 1)) * ui
    scores = np.empty(starts.size)
    for index, start in enumerate(starts):
        areas = np.diff(integral(start + edges))
        scores[index] = np.dot(areas, polarity) / (polarity.size * ui)
    return scores


def align(time, vdiff, bits, ui, t_min, t_max, steps=200):
    """Start time of bit 0 of `bits` in vdiff, searched between t_min and t_max.

    The score is the integral of vdiff times the bipolar NRZ of the bits, over
    the bits that lie inside the waveform for every candidate, so every
    candidate sees the same bits. Its peak puts the bit boundaries on the mean
    zero crossing of vdiff. A coarse grid of `steps` points is refined once
    around its best point, which must lie inside the range, not on an end.
    """
    time, vdiff = _trace(time, vdiff, "vdiff")
    bits = _bits("bits", bits)
    ui = _number("ui", ui)
    t_min = _number("t_min", t_min)
    t_max = _number("t_max", t_max)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if t_max < t_min:
        raise ValueError(f"search range {t_min} to {t_max} is reversed")
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 2:
        raise ValueError(f"steps must be an integer of at least 2, got {steps!r}")

    # bits that fit for every candidate start
    index = np.arange(bits.size)
    fits = (t_min + index * ui >= time[0]) & (t_max + (index + 1) * ui <= time[-1])
    if not np.any(fits):
        raise ValueError("no bit lies inside the waveform over the whole search range")
    first_bit = int(np.flatnonzero(fits)[0])
    last_bit = int(np.flatnonzero(fits)[-1])
    polarity = 2.0 * bits[first_bit:last_bit + 1] - 1.0
    if np.all(polarity == polarity[0]):
        raise ValueError("the bits inside the waveform hold no transition to align on")

    # coarse grid, then a fine grid around its best point
    integral = _running_integral(time, vdiff)
    starts = np.linspace(t_min, t_max, int(steps))
    scores = _nrz_correlation(integral, polarity, ui, starts, first_bit)
    best = int(np.argmax(scores))
    if t_max > t_min:
        if best in (0, starts.size - 1):
            raise ValueError("the best start lies on an end of the search range, "
                             "so the range does not bracket it")
        span = (t_max - t_min) / (int(steps) - 1)
        starts = np.linspace(starts[best] - span, starts[best] + span, int(steps))
        scores = _nrz_correlation(integral, polarity, ui, starts, first_bit)
        best = int(np.argmax(scores))

    # An inverted or dead lane still has a best candidate, so we also demand
    # a real correlation coefficient there before trusting it.
    points = 16
    offsets = (np.arange(points) + 0.5) / points
    instants = (first_bit + np.arange(polarity.size)[:, None] + offsets[None, :]) * ui
    values = np.interp(starts[best] + instants.ravel(), time, vdiff)
    template = np.repeat(polarity, points)
    if np.std(values) == 0 or np.corrcoef(values, template)[0, 1] < MIN_CORRELATION:
        raise ValueError("vdiff does not follow the bits anywhere in the search range")
    return float(starts[best])


def eye(time, vdiff, bits, ui, t_first, phases=64):
    """Eye height and width of vdiff, with bit k in [t_first + k*ui, t_first + (k+1)*ui).

    Phases sit at j/phases of the UI. The opening at a phase is the lowest
    sample among ones less the highest among zeros. Width is the run of open
    phases around the best one, wrapping round the UI. Only bits whose whole
    UI lies inside the waveform count.
    """
    time, vdiff = _trace(time, vdiff, "vdiff")
    bits = _bits("bits", bits)
    ui = _number("ui", ui)
    t_first = _number("t_first", t_first)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if isinstance(phases, bool) or not isinstance(phases, (int, np.integer)) or phases < 1:
        raise ValueError(f"phases must be a positive integer, got {phases!r}")

    index = np.arange(bits.size)
    inside = (t_first + index * ui >= time[0]) & (t_first + (index + 1) * ui <= time[-1])
    ones = index[inside & (bits == 1)]
    zeros = index[inside & (bits == 0)]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("the waveform holds no whole UI of a one or of a zero")

    fractions = np.arange(int(phases)) / int(phases)
    opening = np.empty(fractions.size)
    for phase, fraction in enumerate(fractions):
        high = np.interp(t_first + (ones + fraction) * ui, time, vdiff)
        low = np.interp(t_first + (zeros + fraction) * ui, time, vdiff)
        opening[phase] = high.min() - low.max()

    best = int(np.argmax(opening))
    height = float(opening[best])
    if height <= 0:
        return {"height": height, "width_ui": 0.0, "phase": float(fractions[best])}
    is_open = opening > 0
    if np.all(is_open):
        run = fractions.size
    else:
        run = 1
        for step in (1, -1):
            phase = (best + step) % fractions.size
            while is_open[phase]:
                run += 1
                phase = (phase + step) % fractions.size
    return {"height": height, "width_ui": run / fractions.size, "phase": float(fractions[best])}


# supply energy

def _supply_power(time, volts, branch_currents):
    if volts is None or branch_currents is None:
        raise ValueError("supply voltages or branch currents are missing")
    if isinstance(volts, (str, bytes)) or isinstance(branch_currents, (str, bytes)):
        raise ValueError("supply voltages and branch currents must be lists")
    volts = list(volts)
    branch_currents = list(branch_currents)
    if not volts:
        raise ValueError("no supply given")
    if len(volts) != len(branch_currents):
        raise ValueError(f"{len(volts)} supply voltages but {len(branch_currents)} branch currents")

    power = np.zeros(time.size)
    for number, (volt, current) in enumerate(zip(volts, branch_currents)):
        pair = []
        for name, value in ((f"supply {number} voltage", volt), (f"supply {number} current", current)):
            if value is None:
                raise ValueError(f"{name} is missing")
            if np.ndim(value) == 0:
                pair.append(np.full(time.size, _number(name, value)))
            else:
                array = _vector(name, value)
                if array.size != time.size:
                    raise ValueError(f"{name} has {array.size} points, time has {time.size}")
                pair.append(array)
        # a source delivering power carries a negative branch current in ngspice
        power -= pair[0] * pair[1]
    return power


def _window_energy(time, volts, branch_currents, t_start, t_stop):
    time = _vector("time", time)
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise ValueError("time needs at least two strictly increasing points")
    power = _supply_power(time, volts, branch_currents)
    t_start, t_stop = _window(time, t_start, t_stop)

    # trapezoid over the window, with its ends interpolated
    inner = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inner], [t_stop]))
    values = np.interp(grid, time, power)
    energy = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    if energy <= 0:
        raise ValueError("the supplies deliver no net energy in the window; "
                         "check the sign of the branch currents")
    return energy, t_stop - t_start


def energy_pj_per_bit(time, volts, branch_currents, t_start, t_stop, bit_rate):
    """Energy drawn from the supplies in the window, in pJ per bit at `bit_rate`."""
    bit_rate = _number("bit_rate", bit_rate)
    if bit_rate <= 0:
        raise ValueError(f"bit_rate must be positive, got {bit_rate}")
    energy, duration = _window_energy(time, volts, branch_currents, t_start, t_stop)
    return energy / (bit_rate * duration) * 1e12


def power_mw(time, volts, branch_currents, t_start, t_stop):
    """Mean power drawn from the supplies in the window, in mW."""
    energy, duration = _window_energy(time, volts, branch_currents, t_start, t_stop)
    return energy / duration * 1e3


# channel

def loss_db(freq, s21, f0):
    """Insertion loss -20 log10 |S21| at f0, interpolated linearly in dB against frequency."""
    freq = _vector("freq", freq)
    if s21 is None:
        raise ValueError("s21 is missing")
    s21 = np.asarray(s21)
    if s21.ndim != 1 or s21.size == 0 or not np.issubdtype(s21.dtype, np.number):
        raise ValueError("s21 must be a non-empty 1-D numeric array")
    if not np.all(np.isfinite(s21)):
        raise ValueError("s21 holds a non-finite value")
    if s21.size != freq.size:
        raise ValueError(f"freq has {freq.size} points but s21 has {s21.size}")
    if not np.iscomplexobj(s21) and np.any(s21 < 0):
        raise ValueError("a real s21 is taken as a magnitude and must not be negative")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("freq is not strictly increasing")
    magnitude = np.abs(s21).astype(float)
    if np.any(magnitude == 0):
        raise ValueError("s21 is zero at some frequency, so its loss is unbounded")
    f0 = _number("f0", f0)
    if not freq[0] <= f0 <= freq[-1]:
        raise ValueError(f"f0 {f0} lies outside the frequency range {freq[0]} to {freq[-1]}")
    return float(-np.interp(f0, freq, 20 * np.log10(magnitude)))
