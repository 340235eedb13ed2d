import numpy as np
import pytest

from lugvane import eye, prbs

UI = eye.UI
AMPLITUDE = 0.1
EDGE = 24e-12
POST = 0.5
T_FIRST = 200e-12


def nrz(bits, post=POST, edge=EDGE, t_first=T_FIRST, step=0.25e-12):
    """NRZ with one post-cursor and linear edges centred on the bit boundaries.

    After a boundary into a new bit the worst eye stays shut for post*edge/2 (6 ps here),
    before the next boundary it shuts only at the boundary itself.
    """
    symbols = 2.0 * np.asarray(bits) - 1.0
    levels = AMPLITUDE * (symbols + post * np.concatenate(([symbols[0]], symbols[:-1])))
    time = np.arange(0.0, t_first + (len(bits) + 1) * UI, step)
    boundaries = t_first + np.arange(len(bits) + 1) * UI
    points_t = [0.0]
    points_v = [levels[0]]
    for index in range(1, len(bits)):
        points_t += [boundaries[index] - edge / 2, boundaries[index] + edge / 2]
        points_v += [levels[index - 1], levels[index]]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    return time, np.interp(time, points_t, points_v)


def test_sampling_margin_known_answer_at_the_centre():
    bits = prbs.prbs7(127)
    time, wave = nrz(bits)
    height, early, late = eye.sampling_margin(time, wave, bits, UI, T_FIRST, 0.5)
    assert height == pytest.approx(2 * AMPLITUDE * (1 - POST), rel=1e-3)
    assert early == pytest.approx(UI / 2 - POST * EDGE / 2, abs=0.5e-12)
    assert late == pytest.approx(UI / 2, abs=0.5e-12)


def test_sampling_margin_moves_with_the_phase():
    bits = prbs.prbs7(127)
    time, wave = nrz(bits)
    _, early, late = eye.sampling_margin(time, wave, bits, UI, T_FIRST, 0.75)
    assert early == pytest.approx(0.75 * UI - POST * EDGE / 2, abs=0.5e-12)
    assert late == pytest.approx(0.25 * UI, abs=0.5e-12)


def test_sampling_in_the_closed_part_has_no_margin():
    bits = prbs.prbs7(127)
    time, wave = nrz(bits)
    height, early, late = eye.sampling_margin(time, wave, bits, UI, T_FIRST, 2e-12 / UI)
    assert height < 0
    assert early == late == 0.0


def test_sampling_phase_of_edges_and_round_the_boundary():
    edges = T_FIRST + (np.arange(20) * 2 + 0.3) * UI
    assert eye.sampling_phase(edges, UI, T_FIRST) == pytest.approx(0.3)
    # edges either side of a boundary average to the boundary, not to mid-UI
    wrapped = T_FIRST + np.array([10 - 0.02, 12 + 0.02, 14 - 0.02, 16 + 0.02]) * UI
    assert min(eye.sampling_phase(wrapped, UI, T_FIRST), 1 - eye.sampling_phase(wrapped, UI, T_FIRST)) < 1e-9


def test_sampled_parity_of_each_clock():
    rising = T_FIRST + (np.arange(10) * 2 + 0.4) * UI
    assert eye.sampled_parity(rising, UI, T_FIRST, 0.4) == 0
    assert eye.sampled_parity(rising + UI, UI, T_FIRST, 0.4) == 1
    # near a boundary the edges still count in the bit of the mean phase
    assert eye.sampled_parity(rising - 0.39 * UI, UI, T_FIRST, 0.01) == 0


def test_edges_on_both_parities_fail():
    edges = T_FIRST + (np.arange(10) + 0.5) * UI
    with pytest.raises(ValueError):
        eye.sampled_parity(edges, UI, T_FIRST, 0.5)


def test_one_parity_sees_its_own_eye():
    # odd bits carry a post-cursor of 0.3 and even bits none, so only the odd eye shrinks
    bits = prbs.prbs7(127)
    time, wave = nrz(bits, post=0.0)
    symbols = 2.0 * bits - 1.0
    previous = np.concatenate(([1.0], symbols[:-1]))
    extra = np.where(np.arange(bits.size) % 2 == 1, 0.3 * AMPLITUDE * previous, 0.0)
    wave = wave + extra[np.clip(np.floor((time - T_FIRST) / UI).astype(int), 0, bits.size - 1)]
    even = eye.sampling_margin(time, wave, bits, UI, T_FIRST, 0.5, parity=0)[0]
    odd = eye.sampling_margin(time, wave, bits, UI, T_FIRST, 0.5, parity=1)[0]
    assert even == pytest.approx(2 * AMPLITUDE, rel=1e-3)
    assert odd == pytest.approx(2 * AMPLITUDE * 0.7, rel=1e-3)


def test_sampling_phase_of_scattered_edges_fails():
    edges = T_FIRST + np.array([0.0, 0.25, 0.5, 0.75]) * UI
    with pytest.raises(ValueError):
        eye.sampling_phase(edges, UI, T_FIRST)
    with pytest.raises(ValueError):
        eye.sampling_phase([], UI, T_FIRST)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sampling_takes_each_worst_in_either_order(order):
    results = [(0.08, 20e-12, 9e-12), (0.05, 25e-12, 12e-12)][::order]
    assert eye.worst_sampling(results) == (0.05, 20e-12, 9e-12)


def test_worst_sampling_of_nothing_fails():
    with pytest.raises(ValueError):
        eye.worst_sampling([])


def test_error_pct_known_answer_and_sign():
    assert eye.error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert eye.error_pct(80.0, 100.0) == pytest.approx(20.0)
    # the transistor figure is the reference, so swapping the two changes the answer
    assert eye.error_pct(100.0, 80.0) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistor", [(50.0, 0.0), (50.0, -3.0), (None, 60.0), ("x", 60.0)])
def test_error_pct_without_a_reference_fails(model, transistor):
    with pytest.raises(ValueError):
        eye.error_pct(model, transistor)


def test_compared_eye_matches_the_pattern():
    sequence = eye.lane_sequence()
    assert sequence.size % 8 == 0
    assert sequence.size >= eye.SETTLE_BITS + eye.PATTERN_BITS + eye.LATENCY_BITS
    time, wave = nrz(sequence, post=0.0, t_first=300e-12)
    figures = eye.compared_eye(time, wave, sequence, 0.0)
    assert figures["t_first"] == pytest.approx(300e-12, abs=1e-12)
    assert figures["eye_height_mv"] == pytest.approx(2e3 * AMPLITUDE, rel=0.01)


def test_compared_eye_of_another_pattern_fails():
    sequence = eye.lane_sequence()
    time, wave = nrz(1 - sequence, post=0.0, t_first=300e-12)
    with pytest.raises(ValueError):
        eye.compared_eye(time, wave, sequence, 0.0)
