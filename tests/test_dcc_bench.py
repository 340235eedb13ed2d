import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("dcc_bench", ROOT / "benches" / "dcc.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

PERIOD = 125e-12
VDD = 0.7


def square(duty, period=PERIOD, cycles=10, edge=4e-12, delay=0.0, points=400):
    """Clock with linear edges centred on its mid-swing instants."""
    time = np.linspace(0.0, cycles * period, cycles * points)
    phase = np.mod(time - delay, period)
    high = duty * period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    tail = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return time, VDD * np.maximum(np.minimum(rise, fall), tail)


# differential duty

@pytest.mark.parametrize("duty", [0.40, 0.45, 0.55])
def test_differential_duty_known(duty):
    time, plus = square(duty)
    _, minus = square(1 - duty, delay=duty * PERIOD)
    value = bench.differential_duty(time, plus, minus, 0.1e-9, 1.2e-9)
    assert value == pytest.approx(duty, abs=2e-3)


def test_differential_duty_swapped_outputs():
    time, plus = square(0.45)
    _, minus = square(0.55, delay=0.45 * PERIOD)
    assert bench.differential_duty(time, minus, plus, 0.1e-9, 1.2e-9) == pytest.approx(0.55, abs=2e-3)


def test_differential_duty_flat_fails():
    time = np.linspace(0.0, 1e-9, 200)
    with pytest.raises(bench.BenchError):
        bench.differential_duty(time, np.full(200, VDD), np.zeros(200), 0.1e-9, 0.9e-9)


def test_differential_duty_length_mismatch_fails():
    time, plus = square(0.5)
    with pytest.raises(bench.BenchError):
        bench.differential_duty(time, plus, plus[:-5], 0.1e-9, 1.2e-9)


# det decisions

def strobe_and_det(levels, period=500e-12):
    """Strobe rising every period; det holds levels[k] from strobe k + 0.1 period."""
    time = np.linspace(0.0, (len(levels) + 0.5) * period, 200 * (len(levels) + 1))
    strobe = np.where(np.mod(time, period) < 0.48 * period, VDD, 0.0)
    det = np.zeros_like(time)
    for index, level in enumerate(levels):
        det[time >= index * period + 0.1 * period] = VDD * level
    return time, det, strobe


def test_decisions_read_held_value():
    time, det, strobe = strobe_and_det([1, 0, 1, 1, 0])
    # each read sits just before the next rising edge, so it sees the value set at the previous one
    assert bench.decisions(time, det, strobe, VDD, 0.2e-9) == [1, 0, 1, 1, 0]


def test_decisions_mid_rail_fails():
    time, det, strobe = strobe_and_det([1, 1, 1])
    det = np.full_like(det, VDD / 2)
    with pytest.raises(bench.BenchError):
        bench.decisions(time, det, strobe, VDD, 0.2e-9)


def test_decisions_without_strobe_fails():
    time, det, _ = strobe_and_det([1, 0])
    with pytest.raises(bench.BenchError):
        bench.decisions(time, det, np.zeros_like(time), VDD, 0.0)


def test_settled_majority_of_last():
    assert bench.settled([0, 0, 1, 1, 0, 1]) == 1
    assert bench.settled([1, 1, 0, 0, 1, 0]) == 0


def test_settled_too_few_or_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.settled([1, 0])
    with pytest.raises(bench.BenchError):
        bench.settled([1, 2, 1])


# code search

@pytest.mark.parametrize("flip", [1, 7, 16, 23, 31])
def test_find_flip_rising(flip):
    calls = []

    def decide(code):
        calls.append(code)
        return int(code >= flip)

    code, seen = bench.find_flip(decide)
    assert code == flip
    assert len(calls) <= 7
    assert all(seen[c] == int(c >= flip) for c in seen)


@pytest.mark.parametrize("flip", [1, 12, 31])
def test_find_flip_falling(flip):
    code, _ = bench.find_flip(lambda c: int(c < flip))
    assert code == flip


def test_find_flip_no_flip_fails():
    with pytest.raises(bench.BenchError):
        bench.find_flip(lambda c: 1)


def test_find_flip_garbled_decision_fails():
    with pytest.raises(bench.BenchError):
        bench.find_flip(lambda c: 0.5)


# detector trip

@pytest.mark.parametrize("trip", [0.47, 0.50, 0.53])
def test_find_trip_positive(trip):
    value, polarity = bench.find_trip(lambda d: (d + 0.002, int(d > trip)))
    assert polarity == 1
    assert value == pytest.approx(trip + 0.002, abs=2e-3)


def test_find_trip_negative():
    value, polarity = bench.find_trip(lambda d: (d, int(d < 0.52)))
    assert polarity == -1
    assert value == pytest.approx(0.52, abs=2e-3)


def test_find_trip_stuck_fails():
    with pytest.raises(bench.BenchError):
        bench.find_trip(lambda d: (d, 0))


def test_find_trip_unordered_duty_fails():
    with pytest.raises(bench.BenchError):
        bench.find_trip(lambda d: (1 - d, int(d > 0.5)))


# code table

def test_largest_step_both_orders():
    duties = [0.40, 0.41, 0.425, 0.43]
    assert bench.largest_step(duties) == pytest.approx(0.015 * PERIOD)
    assert bench.largest_step(duties[::-1]) == pytest.approx(0.015 * PERIOD)


def test_largest_step_bad_input_fails():
    with pytest.raises(bench.BenchError):
        bench.largest_step([0.5])
    with pytest.raises(bench.BenchError):
        bench.largest_step([0.5, float("nan"), 0.52])


def test_code_levels_msb_first():
    assert bench.code_levels(19) == [1, 0, 0, 1, 1]
    with pytest.raises(bench.BenchError):
        bench.code_levels(32)


def analysis_lines(text):
    lines = text.splitlines()
    options = [line for line in lines if line.startswith(".option ")]
    analysis = [line.split() for line in lines if line.startswith(".tran ")]
    assert len(options) == 1 and len(analysis) == 1
    return options[0], analysis[0]


def test_loop_and_trip_runs_keep_the_loop_step():
    for text in (bench.loop_deck("h.spice", "c.spice", VDD, 18, "loop.txt"),
                 bench.trip_deck("h.spice", "c.spice", VDD, 0.5, "trip.txt")):
        option, analysis = analysis_lines(text)
        assert option == f".option method={bench.LOOP_METHOD}"
        assert analysis[4] == bench.LOOP_MAX_STEP


def test_sweep_runs_on_the_sweep_step():
    option, analysis = analysis_lines(bench.sweep_deck("h.spice", "c.spice", VDD, "sweep.txt"))
    assert option == f".option method={bench.SWEEP_METHOD}"
    assert analysis[4] == bench.SWEEP_MAX_STEP
