import re

import numpy as np
import pytest

from lugvane.measure import crossings, duty_cycle
from lugvane.stimulus import pwl_clock, pwl_code_bit, pwl_nrz

UI = 62.5e-12
EDGE = 10e-12


def parse(text):
    match = re.fullmatch(r"PWL\(([^()]*)\)", text)
    assert match, text
    numbers = np.array([float(field) for field in match.group(1).split()])
    assert numbers.size % 2 == 0
    return numbers[0::2], numbers[1::2]


def evaluate(text, instants):
    times, values = parse(text)
    return np.interp(instants, times, values)


def test_nrz_levels_and_edges():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    text = pwl_nrz(bits, UI, EDGE, 0.0, 0.7, t0=100e-12)
    times, values = parse(text)

    # one pair of points per transition, none elsewhere
    assert times.size == 2 * 4
    assert np.all(np.diff(times) > 0)

    centres = 100e-12 + (np.arange(len(bits)) + 0.5) * UI
    assert np.allclose(evaluate(text, centres), 0.7 * np.array(bits), atol=1e-12)

    # mid-swing on the bit boundaries, in the right direction
    grid = np.linspace(0, 100e-12 + 9 * UI, 20001)
    wave = evaluate(text, grid)
    rising = crossings(grid, wave, 0.35, 1)
    falling = crossings(grid, wave, 0.35, -1)
    assert np.allclose(rising, 100e-12 + np.array([3, 7]) * UI, atol=1e-15)
    assert np.allclose(falling, 100e-12 + np.array([1, 6]) * UI, atol=1e-15)

    # each edge lasts exactly EDGE
    assert np.allclose(np.diff(times)[0::2], EDGE)


def test_nrz_inverted_levels():
    text = pwl_nrz([0, 1], UI, EDGE, 0.7, 0.0)
    assert np.allclose(evaluate(text, [0.5 * UI, 1.5 * UI]), [0.7, 0.0])


def test_nrz_constant_bits():
    text = pwl_nrz([1, 1, 1], UI, EDGE, 0.0, 0.7)
    times, values = parse(text)
    assert times.size == 1 and values[0] == pytest.approx(0.7)


@pytest.mark.parametrize("kwargs", [
    dict(bits=[]),
    dict(bits=[0, 2, 1]),
    dict(bits=[0, float("nan")]),
    dict(bits="0101"),
    dict(ui=0.0),
    dict(ui=-UI),
    dict(edge=0.0),
    dict(edge=UI),
    dict(edge=float("inf")),
    dict(high=0.0),
    dict(t0=-UI),
    dict(low=None),
])
def test_nrz_bad_input_fails(kwargs):
    args = dict(bits=[0, 1, 0], ui=UI, edge=EDGE, low=0.0, high=0.7)
    args.update(kwargs)
    with pytest.raises(ValueError):
        pwl_nrz(**args)


def test_clock_duty_and_phase():
    period = 125e-12
    text = pwl_clock(period, 0.45, 8e-12, 0.0, 0.7, 20e-12, 2e-9)
    times, values = parse(text)
    assert np.all(np.diff(times) > 0)
    assert values[0] == 0.0

    grid = np.linspace(0, times[-1], 400001)
    wave = evaluate(text, grid)
    rising = crossings(grid, wave, 0.35, 1)
    falling = crossings(grid, wave, 0.35, -1)
    assert np.allclose(rising, 20e-12 + np.arange(rising.size) * period, atol=1e-15)
    assert np.allclose(falling - rising[:falling.size], 0.45 * period, atol=1e-15)
    assert duty_cycle(grid, wave, 0.35, 0.0, times[-1]) == pytest.approx(0.45, abs=1e-6)

    # edges up to stop only, the next rise (2.02 ns) is left out
    assert rising.size == 16 and falling.size == 16
    assert rising[-1] == pytest.approx(1.895e-9, abs=1e-15)


def test_clock_duty_above_half():
    text = pwl_clock(500e-12, 0.52, 20e-12, 0.0, 0.7, 50e-12, 5e-9)
    times, _ = parse(text)
    grid = np.linspace(0, times[-1], 200001)
    wave = evaluate(text, grid)
    assert duty_cycle(grid, wave, 0.35, 0.0, times[-1]) == pytest.approx(0.52, abs=1e-5)


@pytest.mark.parametrize("kwargs", [
    dict(period=0.0),
    dict(duty=0.0),
    dict(duty=1.0),
    dict(duty=45),
    dict(edge=0.0),
    dict(edge=60e-12),
    dict(high=0.0),
    dict(t0=0.0),
    dict(stop=10e-12),
    dict(stop=float("nan")),
    dict(period="125p"),
])
def test_clock_bad_input_fails(kwargs):
    args = dict(period=125e-12, duty=0.45, edge=8e-12, low=0.0, high=0.7, t0=20e-12, stop=1e-9)
    args.update(kwargs)
    with pytest.raises(ValueError):
        pwl_clock(**args)


# code bits through a kit inverter

VDD = 0.7


def source_at(pwl, instant):
    times, values = parse(pwl)
    return float(np.interp(instant, times, values))


@pytest.mark.parametrize("bit", [0, 1, 4])
def test_code_steps_carry_the_complement_of_each_code(bit):
    codes = [0, 18, 31]
    pwl = pwl_code_bit(bit, VDD, codes, [0.0, 1.5e-9, 2e-9], 10e-12)
    for index, code in enumerate(codes):
        middle = 1e-9 + (index + 0.5) * 0.5e-9
        expected = 0.0 if (code >> bit) & 1 else VDD
        assert source_at(pwl, middle) == pytest.approx(expected)


def test_code_steps_settle_before_each_hold():
    pwl = pwl_code_bit(4, VDD, [0, 16], [0.0, 1.5e-9], 10e-12)
    times, _ = parse(pwl)
    assert times[-1] == pytest.approx(1.5e-9 - 10e-12)
    assert source_at(pwl, 1.5e-9 - 12e-12) == pytest.approx(0.0, abs=0.2 * VDD)


def test_code_steps_need_a_start_for_every_code():
    with pytest.raises(ValueError):
        pwl_code_bit(0, VDD, [0, 16, 31], [0.0, 1e-9], 10e-12)
