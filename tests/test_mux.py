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


@pytest.mark.parametrize("data, worst", [([540, 1070], 170), ([1070, 540], 170), ([560, 1030], 180),
                                         ([1030, 560], 180), ([520, 790], -50)])
def test_launch_setup_runs_from_each_change_to_the_next_fall(data, worst):
    rises = np.array([0, 500, 1000, 1500]) * PS
    falls = rises + 240 * PS
    setup = mux.launch_setup(np.array(data) * PS, rises, falls, 0, 2000 * PS)
    assert setup == pytest.approx(worst * PS, abs=1e-15)


@pytest.mark.parametrize("data, rises", [([], [0, 500]), ([100], [200, 700]), ([900], [0, 500, 800]),
                                         ([540, float("nan")], [0, 500])])
def test_launch_setup_refuses_bad_edges(data, rises):
    rises = np.array(rises) * PS
    falls = rises[:2] + 240 * PS
    with pytest.raises(mux.BenchError):
        mux.launch_setup(np.array(data) * PS, rises, falls, 0, 2000 * PS)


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


# streams launched by kit flops

def pwl_value(line, time):
    """Value of a deck's PWL source at `time`, holding its first and last points outside them."""
    numbers = [float(value) for value in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def flop_deck():
    slots = mux.SETTLE_SLOTS + mux.COMPARED_SLOTS + mux.TAIL_SLOTS
    bits = mux.prbs7(2 * slots)
    text, _ = mux.deck("header.spice", "cells.spice", bits, slots, mux.CLOCK_LAG, VDD)
    return text.splitlines(), bits, slots


@pytest.mark.parametrize("index, phase", [(0, "ph180"), (1, "ph270"), (2, "ph0"), (3, "ph90")])
def test_each_stream_is_launched_on_the_phase_opposite_its_window(index, phase):
    lines, _, _ = flop_deck()
    for side in ("even", "odd"):
        flops = [line.split() for line in lines if line.startswith(f"xflop_{side}_d{index} ")]
        assert len(flops) == 1
        assert flops[0][1:] == ["vss", "vbench", phase, f"{side}_d{index}_dn", f"{side}_d{index}",
                                "DFFHQNx1_ASAP7_75t_L"]
        drive = [line.split() for line in lines if line.startswith(f"xdrive_{side}_d{index} ")]
        assert drive[0][3:5] == [f"{side}_d{index}_src", f"{side}_d{index}_dn"]


def test_each_window_gets_the_bit_launched_half_a_period_before_it():
    # Slot s's window opens as phase s mod 4 rises. The flop's QN and the source's inverter
    # cancel, so the source must hold the slot's own bit at the launching edge.
    lines, bits, slots = flop_deck()
    sources = {line.split()[0]: line for line in lines if line.startswith("v") and "_d" in line.split()[0]}
    for parity, side in ((0, "even"), (1, "odd")):
        for slot in range(2, slots):
            window = mux.FIRST_PHASE + slot * mux.SLOT
            launch = window - mux.PHASE_PERIOD / 2
            value = pwl_value(sources[f"v{side}_d{slot % 4}"], launch)
            assert value == pytest.approx(VDD * bits[2 * slot + parity]), (side, slot)
            # the source is settled a quarter period either side of the edge
            for offset in (-1, 1):
                near = pwl_value(sources[f"v{side}_d{slot % 4}"], launch + offset * mux.PHASE_PERIOD / 4)
                assert near == pytest.approx(value)


def test_launched_bits_drop_the_unsent_first_bit_of_d0_and_d1():
    count = np.arange(64)
    assert list(mux.launched_bits(count, 0, 0, 16)) == [8, 16, 24]
    assert list(mux.launched_bits(count, 1, 1, 16)) == [11, 19, 27]
    assert list(mux.launched_bits(count, 0, 2, 16)) == [4, 12, 20, 28]
    assert list(mux.launched_bits(count, 1, 3, 16)) == [7, 15, 23, 31]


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


def drawn_waves(flip_main=None, flip_post=None, launch_delays=None):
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

    periods = np.arange(slots // 4 + 1) * mux.PHASE_PERIOD
    clock = np.sort(np.concatenate((rise, fall)))
    wave = {"time": time}
    for index, phase in enumerate(mux.PHASES):
        phase_rise = mux.FIRST_PHASE + index * mux.SLOT + periods
        wave[phase] = square(time, np.sort(np.concatenate((phase_rise, phase_rise + 240 * PS))), 0)

    # streams leave their flops 40 ps after the launching phase rises, unless told otherwise
    delays = launch_delays or {}
    for parity, side in ((0, "even"), (1, "odd")):
        for index in range(4):
            name = f"{side}_d{index}"
            launched = mux.launched_bits(bits, parity, index, slots)
            phase_rise = mux.FIRST_PHASE + mux.PHASES.index(mux.LAUNCH_PHASES[index]) * mux.SLOT
            starts = phase_rise + np.arange(launched.size) * mux.PHASE_PERIOD + delays.get(name, 40) * PS
            wave[name] = nrz(time, np.concatenate(([0.0], starts)), np.concatenate(([0], launched)))
    wave.update({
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
    })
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


@pytest.mark.parametrize("delays, setup", [({}, 200), ({"odd_d1": 70, "even_d2": 55}, 170),
                                           ({"even_d2": 70, "odd_d1": 55}, 170), ({"odd_d3": 150}, 90)])
def test_stream_setup_is_the_worst_stream(delays, setup):
    wave, bits = drawn_waves(launch_delays=delays)
    figures = mux.analyse(wave, bits, VDD)
    assert figures["stream_setup_ps"] == pytest.approx(setup, abs=0.5)


def test_stream_setup_needs_every_stream():
    wave, bits = drawn_waves()
    del wave["odd_d2"]
    with pytest.raises(KeyError):
        mux.analyse(wave, bits, VDD)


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


# analysis settings

def test_deck_runs_on_the_bench_step():
    lines, _, _ = flop_deck()
    assert f".option method={mux.METHOD} {mux.SOLVER}" in lines
    analysis = [line.split() for line in lines if line.startswith(".tran ")]
    assert len(analysis) == 1
    assert analysis[0][1] == mux.TIME_STEP and analysis[0][4] == mux.MAX_STEP and analysis[0][5] == "uic"
