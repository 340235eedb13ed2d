"""Retiming margin and bit checks of the serialiser testbench."""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("mux_bench", os.path.join(ROOT, "benches", "mux.py"))
mux = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mux)

PS = 1e-12
VDD = 0.7


# capture margins

def test_margins_of_a_regular_stream():
    data = np.arange(0, 2000, 125) * PS
    clock = (np.arange(0, 2000, 125) + 30) * PS
    setup, hold = mux.capture_margins(data, clock, 200 * PS, 1700 * PS)
    assert setup == pytest.approx(30 * PS, abs=1e-15)
    assert hold == pytest.approx(95 * PS, abs=1e-15)


def test_margins_take_the_last_transition_before_each_edge():
    # a run of equal bits leaves gaps in the data edges
    data = np.array([0, 125, 500, 625, 750]) * PS
    clock = np.array([155, 280, 405, 530, 655]) * PS
    setup, hold = mux.capture_margins(data, clock, 100 * PS, 700 * PS)
    assert setup == pytest.approx(30 * PS, abs=1e-15)
    assert hold == pytest.approx(95 * PS, abs=1e-15)


@pytest.mark.parametrize("clock", [[45, 245], [120, 170]])
def test_margins_pick_the_worst_edge_in_either_order(clock):
    data = np.array([0, 125, 250, 375]) * PS
    setup, hold = mux.capture_margins(data, np.array(clock) * PS, 0, 400 * PS)
    assert setup == pytest.approx(45 * PS, abs=1e-15)
    assert hold == pytest.approx(5 * PS, abs=1e-15)


@pytest.mark.parametrize("pairs, worst", [([(30, 95), (80, 20)], 20), ([(20, 80), (95, 30)], 20),
                                           ([(40, 60), (35, 90)], 35)])
def test_worst_margin(pairs, worst):
    assert mux.worst_margin(pairs) == worst


def test_delay_range_signs():
    early, late = mux.delay_range([(30 * PS, 40 * PS), (50 * PS, 90 * PS)], 25 * PS)
    assert early == pytest.approx(-5 * PS)
    assert late == pytest.approx(15 * PS)


@pytest.mark.parametrize("data, clock", [
    ([], [100e-12]),
    ([0, 125e-12], []),
    ([0, 125e-12], [500e-12]),
    ([150e-12, 250e-12], [100e-12]),
    ([0, float("nan"), 250e-12], [100e-12]),
])
def test_margins_refuse_bad_edges(data, clock):
    with pytest.raises(mux.BenchError):
        mux.capture_margins(data, clock, 0, 400e-12)


def test_margins_refuse_text():
    with pytest.raises((mux.BenchError, ValueError)):
        mux.capture_margins(["a", "b"], [1e-10], 0, 4e-10)


def test_margins_refuse_an_empty_window():
    with pytest.raises(mux.BenchError):
        mux.capture_margins([0, 250e-12], [100e-12], 200e-12, 100e-12)


def test_worst_margin_needs_a_capture():
    with pytest.raises(mux.BenchError):
        mux.worst_margin([])


# stream mapping

def test_stream_bits_follow_the_output_order():
    bits = np.arange(64) % 2
    assert np.all(mux.stream_bits(bits, 0, 1, 32) == 0)
    assert np.all(mux.stream_bits(bits, 1, 2, 32) == 1)
    count = np.arange(64)
    assert list(mux.stream_bits(count, 1, 3, 16)) == [7, 15, 23, 31]


# whole analysis on drawn waveforms

def square(time, edges, first_level):
    """Rail-to-rail wave that toggles at the given instants, with 2 ps edges."""
    wave = np.full(time.size, first_level * VDD)
    level = first_level
    for edge in edges:
        level = 1 - level
        ramp = np.clip((time - edge) / (2 * PS) + 0.5, 0, 1)
        wave = np.where(time >= edge - PS, (1 - level) * VDD + (2 * level - 1) * VDD * ramp, wave)
    return wave


def nrz(time, starts, values):
    edges = [start for start, before, after in zip(starts[1:], values[:-1], values[1:]) if before != after]
    return square(time, edges, int(values[0]))


def drawn_waves(flip_main=None, flip_post=None):
    slots = mux.SETTLE_SLOTS + mux.COMPARED_SLOTS + mux.TAIL_SLOTS
    bits = mux.prbs7(2 * slots)
    stop = mux.FIRST_PHASE + (slots + 1) * mux.SLOT
    time = np.arange(0, stop, 0.5 * PS)
    slot = np.arange(slots)
    data_start = mux.FIRST_PHASE + slot * mux.SLOT + 30 * PS
    rise = mux.FIRST_PHASE + slot * mux.SLOT + 60 * PS
    fall = rise + mux.UI
    even, odd = bits[0::2], bits[1::2]

    main = np.ravel(np.column_stack((even, odd)))
    post = 1 - np.concatenate(([0], main[:-1]))
    if flip_main is not None:
        main[flip_main] ^= 1
    if flip_post is not None:
        post[flip_post] ^= 1
    out_starts = np.ravel(np.column_stack((rise, fall))) + 15 * PS

    phases = np.sort(np.concatenate((mux.FIRST_PHASE + np.arange(slots // 4 + 1) * mux.PHASE_PERIOD,
                                     mux.FIRST_PHASE + np.arange(slots // 4 + 1) * mux.PHASE_PERIOD + 240 * PS)))
    clock = np.sort(np.concatenate((rise, fall)))
    wave = {
        "time": time,
        "ph0": square(time, phases, 0),
        "ck": square(time, clock, 0),
        "ckb": square(time, clock, 1),
        "even_q": nrz(time, data_start, even),
        "even_qb": nrz(time, data_start, 1 - even),
        "odd_q": nrz(time, data_start, odd),
        "odd_qb": nrz(time, data_start, 1 - odd),
        "post_de": nrz(time, fall + 20 * PS, 1 - odd),
        "main_q": nrz(time, out_starts, main),
        "main_qb": nrz(time, out_starts, 1 - main),
        "post_q": nrz(time, out_starts, post),
        "post_qb": nrz(time, out_starts, 1 - post),
    }
    for index, supply in enumerate(mux.SUPPLIES):
        wave["i_" + supply] = np.full(time.size, -(index + 1) * 1e-4)
    return wave, bits


def test_analysis_of_a_clean_serialiser():
    wave, bits = drawn_waves()
    figures = mux.analyse(wave, bits, VDD)
    assert figures["mux_errors_main"] == 0
    assert figures["mux_errors_post"] == 0
    assert figures["bits"] == 2 * mux.COMPARED_SLOTS
    # even data moves 30 ps before ck rises and 32.5 ps after ck falls
    assert figures["margin_main_ps"] == pytest.approx(30, abs=0.5)
    assert figures["margin_post_ps"] == pytest.approx(32.5, abs=0.5)
    assert figures["mux4_delay_ps"] == pytest.approx(30, abs=0.5)
    assert figures["clock_shift_min_ps"] == pytest.approx(-5, abs=0.5)
    assert figures["clock_shift_max_ps"] == pytest.approx(7.5, abs=0.5)
    assert figures["mux4_power_mw"] == pytest.approx(0.14, rel=1e-3)
    assert figures["mux2_power_mw"] == pytest.approx(0.21, rel=1e-3)


def test_analysis_counts_single_errors():
    wave, bits = drawn_waves(flip_main=2 * mux.SETTLE_SLOTS + 5, flip_post=2 * mux.SETTLE_SLOTS + 9)
    figures = mux.analyse(wave, bits, VDD)
    assert figures["mux_errors_main"] == 1
    assert figures["mux_errors_post"] == 1


def test_analysis_sees_a_post_tap_that_is_not_late():
    wave, bits = drawn_waves()
    wave["post_q"] = 1 - wave["main_q"] / VDD
    wave["post_q"] *= VDD
    figures = mux.analyse(wave, bits, VDD)
    assert figures["mux_errors_post"] > 20


def test_analysis_fails_on_a_dead_output():
    wave, bits = drawn_waves()
    wave["even_q"] = np.zeros(wave["time"].size)
    with pytest.raises(mux.BenchError):
        mux.analyse(wave, bits, VDD)
