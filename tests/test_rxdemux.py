import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import rxdemux  # noqa: E402
from lugvane.prbs import prbs7  # noqa: E402

VDD = 0.7
STEP = 1e-12
CLOCK_TO_Q = 60e-12


# waves of a clean divider and demux

def synthetic(serial, shift, flip=None, late=None):
    """ck2 and q0..q7 as a clean receive demux gives them: the frame read at ck2 fall n holds
    serial bits 8 n + shift onwards, each output changing CLOCK_TO_Q after ck2 rises (or `late`
    after it for the output named in `late`)."""
    serial = np.array(serial, dtype=np.int8)
    if flip is not None:
        serial[flip] ^= 1
    frames = (serial.size - shift) // 8
    time = np.arange(0.0, rxdemux.FIRST_EDGE + (frames + 1) * rxdemux.FRAME, STEP)
    rises = rxdemux.FIRST_EDGE + rxdemux.FRAME * np.arange(frames + 1)
    phase = np.mod(time - rxdemux.FIRST_EDGE, rxdemux.FRAME)
    waves = {"time": time, "ck2": np.where((time >= rxdemux.FIRST_EDGE) & (phase < rxdemux.FRAME / 2), VDD, 0.0)}
    for stream, output in enumerate(rxdemux.OUTPUTS):
        position = 2 * (stream % 4) + stream // 4
        delay = late[1] if late and late[0] == output else CLOCK_TO_Q
        level = np.zeros_like(time)
        for frame in range(frames):
            start = rises[frame] - rxdemux.FRAME + delay
            level[time >= start] = VDD * serial[shift + 8 * frame + position]
        waves[output] = level
    return waves, rises


def run_of(serial):
    zero = {side: {"rise": 0.0, "fall": 0.0} for side in rxdemux.SIDES}
    offsets = {side: np.full(serial.size // 2, rxdemux.NOMINAL) for side in rxdemux.SIDES}
    return rxdemux.Run("test", serial, offsets, zero)


# serial order and alignment

def test_interleave_puts_even_demux_bits_first():
    even = [[1, 0, 0, 1]]
    odd = [[0, 0, 1, 1]]
    assert rxdemux.interleave(even, odd).tolist() == [1, 0, 0, 0, 0, 1, 1, 1]
    assert rxdemux.interleave(odd, even).tolist() == [0, 1, 0, 0, 1, 0, 1, 1]


@pytest.mark.parametrize("even, odd", [
    ([[1, 0, 1]], [[0, 0, 1]]),
    ([[1, 0, 1, 0]], [[0, 0, 1, 0], [1, 1, 1, 1]]),
    ([[1, 0, 2, 0]], [[0, 0, 1, 0]]),
    (np.zeros((0, 4)), np.zeros((0, 4))),
])
def test_interleave_refuses_bad_words(even, odd):
    with pytest.raises(rxdemux.BenchError):
        rxdemux.interleave(even, odd)


def test_align_finds_the_even_shift_and_counts_errors():
    sent = prbs7(200)
    received = sent[6:6 + 64].copy()
    assert rxdemux.align(received, sent, range(0, 40)) == (6, 0)
    received[10] ^= 1
    received[30] ^= 1
    assert rxdemux.align(received, sent, range(0, 40)) == (6, 2)


def test_align_skips_odd_shifts():
    sent = prbs7(200)
    shift, errors = rxdemux.align(sent[7:7 + 64], sent, range(0, 40))
    assert shift != 7 and errors > 10


def test_align_refuses_a_shift_past_the_bits_sent():
    sent = prbs7(100)
    with pytest.raises(rxdemux.BenchError):
        rxdemux.align(sent[:64], sent, range(0, 60, 2))
    with pytest.raises(rxdemux.BenchError):
        rxdemux.align([], sent, range(0, 10, 2))


def test_align_on_trusted_bits_ignores_bits_failing_on_purpose():
    sent = np.concatenate((prbs7(40), np.tile([1, 1, 0, 0], 20), prbs7(60)[20:]))
    received = sent[4:4 + 120].copy()
    # The stressed middle fails throughout. Each slicer's bits alternate there, so the failed
    # bits match the pattern two serial bits off.
    received[36:116] ^= 1
    trusted = np.ones(sent.size, dtype=bool)
    trusted[40:120] = False
    shift, errors = rxdemux.align(received, sent, range(0, 20), trusted)
    assert (shift, errors) == (4, 0)
    assert rxdemux.align(received, sent, range(0, 20))[0] != 4
    with pytest.raises(rxdemux.BenchError):
        rxdemux.align(received, sent, range(0, 20), trusted[:-1])


def test_unstressed_marks_bits_whose_window_is_untouched():
    nominal = rxdemux.NOMINAL
    offsets = {"even": np.array([nominal, nominal, 60e-12, nominal, nominal]),
               "odd": np.array([nominal, 10e-12, nominal, nominal, nominal])}
    trusted = rxdemux.unstressed(offsets)
    assert trusted[0::2].tolist() == [True, False, False, True, True]
    assert trusted[1::2].tolist() == [False, False, True, True, True]


def test_start_phase():
    assert rxdemux.start_phase(0) == 0
    assert rxdemux.start_phase(6) == 3
    assert rxdemux.start_phase(10) == 1
    with pytest.raises(rxdemux.BenchError):
        rxdemux.start_phase(3)


# output skew

def test_output_skew_takes_the_latest_change_after_its_ck2_edge():
    rises = np.array([0.0, 500e-12, 1000e-12])
    early = np.array([60e-12, 560e-12])
    late = np.array([1090e-12])
    assert rxdemux.output_skew(rises, [early, late]) == pytest.approx(90e-12)
    assert rxdemux.output_skew(rises, [late, early]) == pytest.approx(90e-12)
    assert rxdemux.output_skew(rises[::-1], [early, late]) == pytest.approx(90e-12)


def test_output_skew_refuses_a_change_before_ck2_or_no_change():
    with pytest.raises(rxdemux.BenchError):
        rxdemux.output_skew([100e-12, 600e-12], [np.array([50e-12])])
    with pytest.raises(rxdemux.BenchError):
        rxdemux.output_skew([100e-12], [np.array([]), np.array([])])


# edge placement

def test_placed_offsets_measures_each_edge_after_its_clock():
    clock = 100e-12 + 125e-12 * np.arange(4)
    crossings = np.array([clock[1] + 30e-12, clock[3] + 45e-12])
    intended = [(1, clock[1] + 28e-12), (3, clock[3] + 50e-12)]
    offsets = rxdemux.placed_offsets(crossings, intended, clock)
    assert offsets == pytest.approx([30e-12, 45e-12])


def test_placed_offsets_refuses_a_missing_edge():
    clock = 100e-12 + 125e-12 * np.arange(4)
    with pytest.raises(rxdemux.BenchError):
        rxdemux.placed_offsets([clock[1] + 30e-12], [(1, clock[1] + 30e-12), (2, clock[2] + 30e-12)], clock)
    with pytest.raises(rxdemux.BenchError):
        rxdemux.placed_offsets([], [(1, 0.0)], clock)
    with pytest.raises(rxdemux.BenchError):
        rxdemux.placed_offsets([clock[1]], [(7, clock[1])], clock)


def test_pwl_edges_places_each_change_and_refuses_overlaps():
    wave = rxdemux.pwl_edges([0, 1, 1, 0], [0.0, 100e-12, 225e-12, 350e-12], 0.0, 0.7)
    assert wave.startswith("PWL(0 0 ")
    assert "9.5e-11 0 1.05e-10 0.7" in wave
    assert "3.45e-10 0.7 3.55e-10 0" in wave
    with pytest.raises(rxdemux.BenchError):
        rxdemux.pwl_edges([0, 1, 0], [0.0, 100e-12, 104e-12], 0.0, 0.7)
    with pytest.raises(rxdemux.BenchError):
        rxdemux.pwl_edges([0, 1], [0.0], 0.0, 0.7)


# search

@pytest.mark.parametrize("threshold", [17.3e-12, 61.9e-12, -5.2e-12])
def test_search_converges_on_the_last_passing_margin(threshold):
    search = rxdemux.Search(rxdemux.SEARCH_LOW, rxdemux.SEARCH_HIGH, rxdemux.SEARCH_STEPS)
    for _ in range(rxdemux.SEARCH_STEPS):
        trial = search.trial()
        search.update(trial, trial <= threshold, trial)
    assert search.result() <= threshold
    assert threshold - search.result() <= 1.01e-12


def test_search_refuses_an_early_result_and_an_extra_step():
    search = rxdemux.Search(0.0, 64e-12, 2)
    search.update(search.trial(), True, 32e-12)
    with pytest.raises(rxdemux.BenchError):
        search.result()
    search.update(search.trial(), False, None)
    assert search.result() == pytest.approx(32e-12)
    with pytest.raises(rxdemux.BenchError):
        search.update(10e-12, True, 10e-12)


def test_search_that_never_fails_reports_the_range_end():
    search = rxdemux.Search(0.0, 64e-12, 3)
    for _ in range(3):
        search.update(search.trial(), True, search.trial())
    assert search.result() == pytest.approx(56e-12)
    assert search.saturated()


def test_segment_bits_toggle_and_give_each_slot_both_directions():
    bits = rxdemux.segment_bits(4)
    assert bits.size == 16
    assert np.all(bits[1:] != bits[:-1]) or np.count_nonzero(bits[1:] == bits[:-1]) == 1
    for slot in range(4):
        directions = set()
        for index in range(slot, bits.size, 4):
            if index and bits[index] != bits[index - 1]:
                directions.add(int(bits[index]))
        assert directions == {0, 1}
    with pytest.raises(rxdemux.BenchError):
        rxdemux.segment_bits(3)


def test_margin_offsets_stress_only_their_segments():
    frames = rxdemux.SEARCH_SETTLE_FRAMES + 2 * rxdemux.SEGMENT_FRAMES + 1 + rxdemux.SEARCH_TAIL_FRAMES
    offsets, late, early, hold_bits = rxdemux.margin_offsets(10e-12, 20e-12, frames)
    assert offsets.size == 4 * frames
    assert np.all(offsets[late] == pytest.approx(rxdemux.LATE + 10e-12))
    assert np.all(offsets[early] == pytest.approx(rxdemux.EARLY - 20e-12))
    assert early.start >= late.stop + 1
    assert hold_bits.start == early.start - 1 and hold_bits.stop == early.stop - 1
    rest = np.ones(offsets.size, dtype=bool)
    rest[late] = rest[early] = False
    assert np.all(offsets[rest] == pytest.approx(rxdemux.NOMINAL))


def test_search_pattern_fills_its_frames():
    frames = rxdemux.SEARCH_SETTLE_FRAMES + 2 * rxdemux.SEGMENT_FRAMES + 1 + rxdemux.SEARCH_TAIL_FRAMES
    serial = rxdemux.search_pattern(prbs7(400))
    assert serial.size == 8 * frames


def test_launch_indices_and_extreme():
    wrong = np.zeros(20, dtype=bool)
    wrong[[3, 8]] = True
    assert rxdemux.launch_indices(wrong, 4).tolist() == [3, 6]
    measured = (np.array([2, 5, 9]), np.array([40e-12, 55e-12, 30e-12]))
    assert rxdemux.extreme(measured, slice(0, 8), True) == pytest.approx(55e-12)
    assert rxdemux.extreme(measured, slice(0, 8), False) == pytest.approx(40e-12)
    with pytest.raises(rxdemux.BenchError):
        rxdemux.extreme(measured, slice(10, 12), True)


# reading the outputs

@pytest.mark.parametrize("shift", [0, 4, 6])
def test_compare_reads_a_clean_demux(shift):
    serial = prbs7(8 * 12)
    waves, _ = synthetic(serial, shift)
    found, errors, wrong, _ = rxdemux.compare(waves, run_of(serial), VDD, 0, 9)
    assert (found, errors) == (shift + 8, 0)
    assert not wrong.any()


def test_compare_counts_a_flipped_bit_where_it_is():
    serial = prbs7(8 * 12)
    waves, _ = synthetic(serial, 2, flip=2 + 8 * 3 + 5)
    found, errors, wrong, _ = rxdemux.compare(waves, run_of(serial), VDD, 0, 9)
    assert (found, errors) == (10, 1)
    assert np.flatnonzero(wrong).tolist() == [8 * 2 + 5]


def test_compare_refuses_a_missing_output():
    serial = prbs7(8 * 12)
    waves, _ = synthetic(serial, 0)
    del waves["q5"]
    with pytest.raises(KeyError):
        rxdemux.compare(waves, run_of(serial), VDD, 0, 9)
    waves, _ = synthetic(serial, 0)
    with pytest.raises(rxdemux.BenchError):
        rxdemux.compare(waves, run_of(serial), VDD, 0, 40)


# deck and run files

def test_sources_give_the_run_its_stop_step_and_sources():
    serial = prbs7(8 * 4)
    run = run_of(serial)
    text = rxdemux.sources(run.streams, VDD, run.stop, rxdemux.Setting("3p", "reltol=1e-2"))
    lines = text.splitlines()
    assert lines[0] == f".param stop={run.stop:.9g} tmax=3p"
    assert lines[1] == ".option reltol=1e-2"
    assert [line.split()[0] for line in lines[2:]] == ["vck", "vckb", "vd_even", "vd_odd"]
    assert all(line.split()[2] == "0" for line in lines[2:])
    plain = rxdemux.sources(run.streams, VDD, run.stop, rxdemux.Setting("1p"))
    assert not any(line.startswith(".option") for line in plain.splitlines())


def test_deck_writes_the_waves_that_the_bench_reads(tmp_path):
    text = rxdemux.deck_text()
    assert ".include stimulus.spice" in text and ".include cells.spice" in text
    swapped = text.replace("v(q0) v(q1)", "v(q1) v(q0)")
    short = text.replace(" i(vdemux)", "")
    fixed = text.replace("{stop}", "66n")
    for garbled in (swapped, short, fixed, text.replace("wrdata rxdemux.dat", "wrdata other.dat")):
        path = tmp_path / "garbled.sp"
        path.write_text(garbled)
        with pytest.raises(rxdemux.BenchError):
            rxdemux.deck_text(str(path))


def test_run_folder_refuses_a_header_outside_it(tmp_path, monkeypatch):
    work = tmp_path / "work"
    work.mkdir()
    for name in ("header.spice", "cells.spice"):
        (work / name).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_HEADER", str(work / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(work / "cells.spice"))
    assert rxdemux.run_folder() == str(work)
    elsewhere = tmp_path / "header.spice"
    elsewhere.write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(elsewhere))
    with pytest.raises(rxdemux.BenchError):
        rxdemux.run_folder()
