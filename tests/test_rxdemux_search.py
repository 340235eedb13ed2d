import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import rxdemux  # noqa: E402
from lugvane.prbs import prbs7  # noqa: E402

VDD = 0.7
RAMP = 2e-12
CLOCK_DELAY = 12e-12
# measured data offsets after the launching clock edge, by side and edge kind
MEASURED = {"even": {"rise": 36e-12, "fall": 41e-12}, "odd": {"rise": 33e-12, "fall": 44e-12}}


def ramps(time, instants, levels, first):
    """A wave that steps through `levels` with a linear ramp centred on each instant."""
    points, values = [0.0], [first]
    for instant, level in zip(instants, levels):
        points += [instant - RAMP / 2, instant + RAMP / 2]
        values += [values[-1], level]
    points.append(time[-1] + 1.0)
    values.append(values[-1])
    return np.interp(time, points, values)


def run_and_waves(frames, read, end=None, drop=None):
    serial = prbs7(8 * frames)
    zero = {side: {"rise": 0.0, "fall": 0.0} for side in rxdemux.SIDES}
    offsets = {side: np.full(4 * frames, rxdemux.NOMINAL) for side in rxdemux.SIDES}
    run = rxdemux.Run("test", serial, offsets, zero, read=read)
    time = np.arange(0.0, run.stop if end is None else end, 0.5e-12)
    waves = {"time": time}
    for side, clock in (("even", "ck"), ("odd", "ckb")):
        bits, _ = run.streams[side]
        rises = rxdemux.launch_edges(side, 4 * frames + 1) + CLOCK_DELAY
        instants = np.sort(np.concatenate([rises, rises + rxdemux.PERIOD / 2]))
        levels = np.tile([VDD, 0.0], rises.size)
        waves[clock] = ramps(time, instants, levels, 0.0)
        changes = [index for index in run.intended[side] if index != drop]
        kinds = ["rise" if bits[index] else "fall" for index in changes]
        data = [rises[index] + MEASURED[side][kind] for index, kind in zip(changes, kinds)]
        waves[f"d_{side}"] = ramps(time, data, [VDD * bits[index] for index in changes], VDD * bits[0])
    return run, waves


# runs that stop after their read frames

def test_run_stops_one_period_after_its_read_frames():
    serial = prbs7(8 * 8)
    zero = {side: {"rise": 0.0, "fall": 0.0} for side in rxdemux.SIDES}
    offsets = {side: np.full(32, rxdemux.NOMINAL) for side in rxdemux.SIDES}
    run = rxdemux.Run("test", serial, offsets, zero, read=5)
    assert run.stop == pytest.approx(rxdemux.FIRST_EDGE + 5 * rxdemux.FRAME + rxdemux.PERIOD)
    assert run.edges == 20
    whole = rxdemux.Run("test", serial, offsets, zero)
    assert whole.stop == pytest.approx(rxdemux.FIRST_EDGE + 8 * rxdemux.FRAME + rxdemux.PERIOD)
    assert whole.edges == 32
    for read in (0, 9):
        with pytest.raises(rxdemux.BenchError):
            rxdemux.Run("test", serial, offsets, zero, read=read)


def test_data_offsets_measure_each_kind_on_each_side_up_to_the_stop():
    run, waves = run_and_waves(frames=4, read=3)
    delay = {side: CLOCK_DELAY for side in rxdemux.SIDES}
    found = rxdemux.data_offsets(waves, run, VDD, delay)
    for side in rxdemux.SIDES:
        bits, _ = run.streams[side]
        indices, offsets = found[side]
        expected = [index for index in run.intended[side] if index < 12]
        assert indices.tolist() == expected
        assert offsets.size == len(expected)
        for index, offset in zip(indices, offsets):
            kind = "rise" if bits[index] else "fall"
            assert offset == pytest.approx(MEASURED[side][kind], abs=0.05e-12)


def test_data_offsets_refuse_a_missing_edge_or_a_short_wave():
    delay = {side: CLOCK_DELAY for side in rxdemux.SIDES}
    run, waves = run_and_waves(frames=4, read=3)
    missing = int(run.intended["odd"][2])
    run, waves = run_and_waves(frames=4, read=3, drop=missing)
    with pytest.raises(rxdemux.BenchError):
        rxdemux.data_offsets(waves, run, VDD, delay)
    run, waves = run_and_waves(frames=4, read=3, end=rxdemux.FIRST_EDGE + 2 * rxdemux.FRAME)
    with pytest.raises(rxdemux.BenchError):
        rxdemux.data_offsets(waves, run, VDD, delay)


# searches in a window, widened when the window does not bracket the margin

def test_bracketed_needs_a_pass_and_a_fail_in_either_order():
    for outcomes in ([True, False], [False, True]):
        search = rxdemux.Search(0.0, 64e-12, 2)
        for passed in outcomes:
            search.update(search.trial(), passed, search.trial() if passed else None)
        assert search.bracketed()
    for passed in (True, False):
        search = rxdemux.Search(0.0, 64e-12, 2)
        for _ in range(2):
            search.update(search.trial(), passed, search.trial() if passed else None)
        assert not search.bracketed()


def test_margin_offsets_leave_a_finished_segment_at_mid_window():
    frames = rxdemux.SEARCH_SETTLE_FRAMES + 2 * rxdemux.SEGMENT_FRAMES + 1 + rxdemux.SEARCH_TAIL_FRAMES
    offsets, late, early, _ = rxdemux.margin_offsets(None, 20e-12, frames)
    assert np.all(offsets[late] == pytest.approx(rxdemux.NOMINAL))
    assert np.all(offsets[early] == pytest.approx(rxdemux.EARLY - 20e-12))
    offsets, late, early, _ = rxdemux.margin_offsets(10e-12, None, frames)
    assert np.all(offsets[late] == pytest.approx(rxdemux.LATE + 10e-12))
    assert np.all(offsets[early] == pytest.approx(rxdemux.NOMINAL))


def test_windows_lie_on_the_grid_of_the_whole_range():
    grid = (rxdemux.SEARCH_HIGH - rxdemux.SEARCH_LOW) / 2 ** rxdemux.SEARCH_STEPS
    for low, high in (rxdemux.SETUP_WINDOW, rxdemux.HOLD_WINDOW):
        assert (high - low) / 2 ** rxdemux.WINDOW_STEPS == pytest.approx(grid)
        assert (low - rxdemux.SEARCH_LOW) / grid == pytest.approx(round((low - rxdemux.SEARCH_LOW) / grid))
        assert rxdemux.SEARCH_LOW <= low and high <= rxdemux.SEARCH_HIGH


PLACEMENT_ERROR = 0.02e-12


def whole_range(threshold):
    """Trial that a bisection over the whole range ends on, for a margin that passes up to `threshold`."""
    search = rxdemux.Search(rxdemux.SEARCH_LOW, rxdemux.SEARCH_HIGH, rxdemux.SEARCH_STEPS)
    while search.left:
        trial = search.trial()
        search.update(trial, trial <= threshold, trial)
    return search.result()


def searched(monkeypatch, setup_threshold, hold_threshold, middle_fails=False):
    """Margins and run count of search_margins on a demux that fails past the given margins."""
    runs = []

    def simulate(run, vdd, directory, setting):
        runs.append(run)
        return None

    def compare(wave, run, vdd, first_frame, words, trusted=None):
        offsets = runs[-1].offsets["even"]
        _, late, early, hold_bits = rxdemux.margin_offsets(0.0, 0.0, runs[-1].frames)
        wrong = np.zeros(8 * words, dtype=bool)
        setup = offsets[late.start] - rxdemux.LATE
        hold = rxdemux.EARLY - offsets[early.start]
        if setup > setup_threshold or (middle_fails and offsets[late.start] == rxdemux.NOMINAL):
            wrong[2 * late.start + 1] = True
        if hold > hold_threshold:
            wrong[2 * hold_bits.start] = True
        return 0, int(wrong.sum()), wrong, None

    def data_offsets(wave, run, vdd, delay):
        return {side: (np.arange(run.edges), run.offsets[side][:run.edges] + PLACEMENT_ERROR)
                for side in rxdemux.SIDES}

    monkeypatch.setattr(rxdemux.Run, "simulate", simulate)
    monkeypatch.setattr(rxdemux, "compare", compare)
    monkeypatch.setattr(rxdemux, "data_offsets", data_offsets)
    zero = {side: {"rise": 0.0, "fall": 0.0} for side in rxdemux.SIDES}
    setup, hold = rxdemux.search_margins(0.7, ".", prbs7(400), zero, None, None)
    return setup, hold, len(runs)


@pytest.mark.parametrize("setup_threshold, hold_threshold", [
    (30.4e-12, 56.6e-12), (36.2e-12, 45.1e-12), (26.9e-12, 63.3e-12), (45.5e-12, 41.3e-12)])
def test_search_in_windows_ends_where_the_whole_range_does(monkeypatch, setup_threshold, hold_threshold):
    setup, hold, runs = searched(monkeypatch, setup_threshold, hold_threshold)
    assert runs == rxdemux.WINDOW_STEPS
    assert setup == pytest.approx(whole_range(setup_threshold) + PLACEMENT_ERROR)
    assert hold == pytest.approx(whole_range(hold_threshold) - PLACEMENT_ERROR)
    assert setup != pytest.approx(hold)


@pytest.mark.parametrize("setup_threshold, hold_threshold", [
    (10.5e-12, 56.6e-12), (30.4e-12, 80.2e-12), (60.3e-12, 20.7e-12)])
def test_search_outside_its_window_goes_on_over_the_whole_range(monkeypatch, setup_threshold, hold_threshold):
    setup, hold, runs = searched(monkeypatch, setup_threshold, hold_threshold)
    assert runs == rxdemux.WINDOW_STEPS + rxdemux.SEARCH_STEPS
    assert setup == pytest.approx(whole_range(setup_threshold) + PLACEMENT_ERROR)
    assert hold == pytest.approx(whole_range(hold_threshold) - PLACEMENT_ERROR)


def test_search_refuses_a_margin_off_the_range_or_a_failure_at_mid_window(monkeypatch):
    with pytest.raises(rxdemux.BenchError, match="below"):
        searched(monkeypatch, -40e-12, 56.6e-12)
    with pytest.raises(rxdemux.BenchError, match="beyond"):
        searched(monkeypatch, 30.4e-12, 120e-12)
    with pytest.raises(rxdemux.BenchError, match="mid window"):
        searched(monkeypatch, 26.9e-12, 80.2e-12, middle_fails=True)
