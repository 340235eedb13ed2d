"""Fits the package channel's RLGC ladder to the line in lugvane/channel.py and writes spice/channel.sp."""

import math
import os
import sys
import textwrap
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import channel  # noqa: E402

SERIES_ARMS = 8
SHUNT_ARMS = 4
BRANCHES = 6
BAND = (0.1e9, 20e9)
POINTS = 121
ITERATIONS = 50

# Edges of the data carry content well above the band, so we also follow the
# line from 20 MHz to 60 GHz at a quarter weight.
GUARD = (0.02e9, 60e9)
GUARD_WEIGHT = 0.25

# Several branch sets match the band equally well, so a light pull towards the
# starting corners keeps the fit unique and the written file stable.
PULL = 0.003

# flight time may differ from BULK_DELAY by its rounding, no more
DELAY_TOLERANCE = 0.02


@dataclass(frozen=True)
class Ladder:
    dc_resistance: float
    resistance: tuple
    inductance: tuple
    shunt_resistance: tuple
    shunt_capacitance: tuple


def check_definition():
    """Refuse a line that no ladder can stand for."""
    names = ["LENGTH", "PERMITTIVITY", "LOSS_TANGENT", "IMPEDANCE", "DC_RESISTANCE", "SKIN", "BULK_DELAY",
             "PAD_CAPACITANCE"]
    values = {}
    for name in names:
        value = getattr(channel, name, None)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
        values[name] = float(value)

    for name in ["LENGTH", "IMPEDANCE", "DC_RESISTANCE", "SKIN", "BULK_DELAY", "PAD_CAPACITANCE"]:
        if values[name] <= 0:
            raise ValueError(f"{name} must be positive, not {values[name]:g}")
    if values["PERMITTIVITY"] < 1:
        raise ValueError(f"PERMITTIVITY must be at least 1, not {values['PERMITTIVITY']:g}")
    if not 0 <= values["LOSS_TANGENT"] < 1:
        raise ValueError(f"LOSS_TANGENT must lie in [0, 1), not {values['LOSS_TANGENT']:g}")

    flight = values["LENGTH"] * math.sqrt(values["PERMITTIVITY"]) / channel.LIGHT
    if abs(values["BULK_DELAY"] - flight) > DELAY_TOLERANCE * flight:
        raise ValueError(f"BULK_DELAY {values['BULK_DELAY']:g} s is not the line's flight time {flight:g} s")


def round4(value):
    return float(f"{value:.4g}")


def spice_number(value, unit=1.0, suffix=""):
    """Four significant digits, without an exponent, in the given unit."""
    scaled = round4(value / unit)
    text = f"{scaled:.4g}" if abs(scaled) < 1e4 else f"{scaled:.0f}"
    return text + suffix


def series_impedance(dc_resistance, resistance, inductance, freq):
    omega = 2j * np.pi * np.asarray(freq, dtype=float)[:, None]
    resistance = np.asarray(resistance, dtype=float)
    inductance = np.asarray(inductance, dtype=float)
    return dc_resistance + np.sum(resistance * omega * inductance / (resistance + omega * inductance), axis=1)


def shunt_admittance(shunt_resistance, shunt_capacitance, freq):
    omega = 2j * np.pi * np.asarray(freq, dtype=float)[:, None]
    return np.sum(1 / (np.asarray(shunt_resistance) + 1 / (omega * np.asarray(shunt_capacitance))), axis=1)


def cascade_s21(series, shunt, impedance):
    """S21 between ports of the given impedance, for SHUNT_ARMS T sections."""
    one = np.ones_like(series)
    zero = np.zeros_like(series)
    arm = np.stack([np.stack([one, series], -1), np.stack([zero, one], -1)], -2)
    leg = np.stack([np.stack([one, zero], -1), np.stack([shunt, one], -1)], -2)
    section = arm @ leg @ arm

    chain = np.broadcast_to(np.eye(2, dtype=complex), section.shape)
    for _ in range(SHUNT_ARMS):
        chain = chain @ section
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return 2 / (a + b / impedance + c * impedance + d)


def ladder_s21(ladder, freq, impedance=None):
    impedance = channel.IMPEDANCE if impedance is None else impedance
    series = series_impedance(ladder.dc_resistance, ladder.resistance, ladder.inductance, freq)
    shunt = shunt_admittance(ladder.shunt_resistance, ladder.shunt_capacitance, freq)
    return cascade_s21(series, shunt, impedance)


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def dual_scale():
    """Impedance squared over the series arms that one shunt arm serves."""
    return channel.IMPEDANCE ** 2 * SHUNT_ARMS / SERIES_ARMS


def dual_loss_db(dc_resistance, resistance, inductance, freq):
    series = series_impedance(dc_resistance, resistance, inductance, freq)
    shunt = (series - dc_resistance) / dual_scale()
    return loss_db(cascade_s21(series, shunt, channel.IMPEDANCE))


def starting_branches(freq, target):
    """Corners spaced evenly in log f over the guard band.

    Each eighth of the line carries, in the real part of its branches, its share of
    the loss above the DC resistance's own, since the dual shunt branch doubles it.
    """
    corner = np.geomspace(GUARD[0], GUARD[1], BRANCHES)
    nepers = target * np.log(10) / 20
    share = channel.IMPEDANCE / SERIES_ARMS * (nepers - channel.DC_RESISTANCE / (2 * channel.IMPEDANCE))
    ratio = (freq[:, None] / corner) ** 2
    resistance, _ = nnls(ratio / (1 + ratio), share)
    if np.any(resistance <= 0):
        raise ValueError("the line's loss leaves a branch with no resistance")
    return resistance, resistance / (2 * np.pi * corner)


def fit():
    """Branch values of the ladder, rounded as written."""
    check_definition()
    freq = np.geomspace(GUARD[0], GUARD[1], POINTS)
    target = channel.target_loss_db(freq)
    weight = np.where((freq >= BAND[0]) & (freq <= BAND[1]), 1.0, GUARD_WEIGHT)
    dc_resistance = channel.DC_RESISTANCE / SERIES_ARMS
    resistance, inductance = starting_branches(freq, target)

    # Levenberg-Marquardt on log R and log L, fixed count
    start = np.log(np.concatenate([resistance, inductance]))

    def residual(point):
        values = np.exp(point)
        error = dual_loss_db(dc_resistance, values[:BRANCHES], values[BRANCHES:], freq) - target
        return np.concatenate([weight * error, PULL * (point - start)])

    point = start.copy()
    damping = 1e-3
    step = 1e-6
    for _ in range(ITERATIONS):
        current = residual(point)
        jacobian = np.empty((current.size, point.size))
        for index in range(point.size):
            nudge = np.zeros_like(point)
            nudge[index] = step
            jacobian[:, index] = (residual(point + nudge) - residual(point - nudge)) / (2 * step)
        normal = jacobian.T @ jacobian

        # The small floor keeps the solve regular where a branch barely moves the loss.
        scale = np.diag(np.diag(normal)) + 1e-12 * np.trace(normal) * np.eye(point.size)
        move = np.linalg.solve(normal + damping * scale, -jacobian.T @ current)
        trial = residual(point + move)
        if trial @ trial < current @ current:
            point = point + move
            damping /= 3
        else:
            damping *= 3

    values = np.exp(point)
    resistance = tuple(round4(value) for value in values[:BRANCHES])
    inductance = tuple(round4(value) for value in values[BRANCHES:])
    scale = dual_scale()
    return Ladder(
        dc_resistance=round4(dc_resistance),
        resistance=resistance,
        inductance=inductance,
        shunt_resistance=tuple(round4(scale / value) for value in resistance),
        shunt_capacitance=tuple(round4(value / scale) for value in inductance),
    )


def group_delay(ladder, freq):
    """Group delay of the ladder at freq, from its phase 1 MHz either side."""
    points = np.array([freq - 1e6, freq + 1e6])
    phase = np.unwrap(np.angle(ladder_s21(ladder, points)))
    return -(phase[1] - phase[0]) / (2 * np.pi * 2e6)


def note(text):
    return ["* " + line for line in textwrap.wrap(text, 84)]


def render(ladder):
    scale = dual_scale()
    dispersion = group_delay(ladder, 8e9)
    flight = spice_number(channel.BULK_DELAY, 1e-12)

    lines = [
        "* Generated by scripts/fit_channel.py from lugvane/channel.py. Do not edit by hand.",
        "* Package channel: pads and one substrate stripline pair",
        "",
        "* pad and ESD capacitance",
        ".subckt pad p",
        f"cpad p 0 {{{spice_number(channel.PAD_CAPACITANCE, 1e-15, 'f')}*cscale}}",
        ".ends pad",
        "",
        f"* series arm, 1/{SERIES_ARMS} of the line",
    ]
    lines += note(
        f"The R-L branches fit target_loss_db in lugvane/channel.py from {spice_number(BAND[0], 1e9)} "
        f"to {spice_number(BAND[1], 1e9)} GHz, and at a lower weight from {spice_number(GUARD[0], 1e6)} MHz "
        f"to {spice_number(GUARD[1], 1e9)} GHz, with the delay taken out. Each has a dual R-C branch "
        f"in the shunt arm (R' = {spice_number(scale)}/R, C' = L/{spice_number(scale)}, as one shunt arm "
        f"serves two series arms), so the ladder stays at {spice_number(channel.IMPEDANCE)} ohm at every "
        "frequency. The DC resistance has no dual, because a shunt conductance would pull down "
        "the common mode."
    )
    lines += [
        ".subckt skin a b",
        f"rdc a n0 {spice_number(ladder.dc_resistance)}",
    ]
    for index, (resistance, inductance) in enumerate(zip(ladder.resistance, ladder.inductance), 1):
        left = f"n{index - 1}"
        right = "b" if index == BRANCHES else f"n{index}"
        lines.append(f"r{index} {left} {right} {spice_number(resistance)}")
        lines.append(f"l{index} {left} {right} {spice_number(inductance, 1e-12, 'p')}")
    lines += [".ends skin", "", f"* shunt arm, 1/{SHUNT_ARMS} of the line", ".subckt dielectric a"]
    for index, (resistance, capacitance) in enumerate(zip(ladder.shunt_resistance, ladder.shunt_capacitance), 1):
        lines.append(f"r{index} a n{index} {spice_number(resistance)}")
        lines.append(f"c{index} n{index} 0 {spice_number(capacitance, 1e-15, 'f')}")
    lines += [
        ".ends dielectric",
        "",
        f"* one line, {spice_number(channel.LENGTH, 1e-3)} mm of fine-line stripline "
        f"at er {spice_number(channel.PERMITTIVITY)}",
    ]
    lines += note(
        f"The ladder adds only the dispersion that goes with its loss ({dispersion * 1e12:.0f} ps "
        f"of group delay at 8 GHz), so the lossless T line carries the {flight} ps of flight time."
    )
    lines.append(".subckt line a b")

    node = "a"
    for arm in range(1, SHUNT_ARMS + 1):
        middle = f"m{arm}"
        after = "lossless" if arm == SHUNT_ARMS else f"k{arm}"
        lines.append(f"xs{2 * arm - 1} {node} {middle} skin")
        lines.append(f"xg{arm} {middle} dielectric")
        lines.append(f"xs{2 * arm} {middle} {after} skin")
        node = after
    lines += [
        f"tdelay lossless 0 b 0 z0={spice_number(channel.IMPEDANCE)} td={flight}p rel=10",
        ".ends line",
        "",
        "* differential channel, two uncoupled lines with a pad at each end",
        ".subckt channel inp inn outp outn",
        "xpadtp inp pad",
        "xlinep inp outp line",
        "xpadrp outp pad",
        "xpadtn inn pad",
        "xlinen inn outn line",
        "xpadrn outn pad",
        ".ends channel",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: fit_channel.py [output]")
    target = argv[1] if len(argv) > 1 else os.path.join(ROOT, "spice", "channel.sp")
    text = render(fit())
    with open(target, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
