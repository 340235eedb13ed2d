"""Deskew training trace: passing codes, the run that training keeps, and the sweep on the model."""

import os
import sys

import numpy as np
import pytest

from lugvane import model_params as mp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plot_bathtub as bathtub  # noqa: E402
import plot_training as training  # noqa: E402

RUN = os.path.join(ROOT, "tests", "cases", "plot_run")


def codes(*spans, count=64):
    passes = [False] * count
    for first, last in spans:
        for code in range(first, last + 1):
            passes[code] = True
    return passes


# the run that training keeps

def test_window_of_the_controller_notes_example():
    # passes at codes 20 to 40 and 58 to 63 give code 30 and no flag
    window = training.chosen_window(codes((20, 40), (58, 63)))
    assert window == {"first": 20, "last": 40, "width": 21, "cut": False, "centre": 30}


def test_window_cut_off_at_code_zero():
    # passes at codes 0 to 13 give cause 4
    window = training.chosen_window(codes((0, 13)))
    assert window["cut"] and window["centre"] == 6


def test_window_cut_off_at_the_top_code():
    window = training.chosen_window(codes((50, 63)))
    assert window["cut"] and (window["first"], window["last"]) == (50, 63)


def test_even_run_takes_the_lower_middle():
    assert training.chosen_window(codes((10, 43)))["centre"] == 26
    assert training.chosen_window(codes((10, 44)))["centre"] == 27


@pytest.mark.parametrize("spans, kept", [
    (((5, 9), (20, 30)), (20, 30)),
    (((5, 15), (30, 33)), (5, 15)),
])
def test_longer_run_wins_in_either_order(spans, kept):
    window = training.chosen_window(codes(*spans))
    assert (window["first"], window["last"]) == kept


@pytest.mark.parametrize("spans, kept", [
    (((0, 9), (20, 29)), (20, 29)),
    (((10, 19), (54, 63)), (10, 19)),
    (((10, 19), (30, 39)), (10, 19)),
])
def test_ties_go_to_a_run_clear_of_the_ends_then_to_the_earlier(spans, kept):
    window = training.chosen_window(codes(*spans))
    assert (window["first"], window["last"]) == kept
    assert not window["cut"]


def test_no_passing_code_keeps_nothing():
    assert training.chosen_window(codes()) is None


def test_window_of_no_codes_fails():
    with pytest.raises(ValueError):
        training.chosen_window([])


# passing codes

def test_only_the_floor_passes():
    ratios = [-0.3, -12.0, -39.9, -40.0, -40.0, -2.0]
    assert list(training.passing(ratios)) == [False, False, False, True, True, False]


@pytest.mark.parametrize("ratios", [[], [-40.0, np.nan], [-40.0, 0.5], [-40.0, -41.0], [[-40.0], [-40.0]]])
def test_passing_of_garbled_ratios_fails(ratios):
    with pytest.raises(ValueError):
        training.passing(ratios)


# parameter copy without noise

def test_quiet_copy_drops_noise_and_jitter_alone(tmp_path):
    path = training.quiet_params(os.path.join(RUN, "model.params"), str(tmp_path))
    with open(os.path.join(RUN, "model.params")) as handle:
        original = mp.parse_params(handle.read())
    with open(path) as handle:
        quiet = mp.parse_params(handle.read())
    assert quiet["noise_mv_rms"] == 0 and quiet["jitter_ps_rms"] == 0
    assert original["noise_mv_rms"] == 0.5 and original["jitter_ps_rms"] == 1.0
    for name in ("dsk_delay_ps", "drv_swing_post0_mv", "trim_offset_mv"):
        assert quiet[name] == pytest.approx(original[name], rel=1e-5)


def test_quiet_copy_of_a_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.params"
    with open(os.path.join(RUN, "model.params")) as handle:
        garbled.write_text(handle.read().replace("dsk_glitch_ps = 30\n", ""))
    with pytest.raises(mp.ParamsError):
        training.quiet_params(str(garbled), str(tmp_path))


# sweep on the model

def test_model_sweep_centres_on_the_trained_code(tmp_path):
    run = bathtub.read_run(RUN)
    _, _, noisy = bathtub.deskew_sweep(run)
    _, _, quiet = bathtub.deskew_sweep(run, training.quiet_params(run["params"], str(tmp_path)))
    passes = training.passing(quiet)
    window = training.chosen_window(passes)
    assert window["centre"] == run["codes"]["code_deskew"] == 26
    assert not window["cut"]
    # noise and jitter only shrink the codes at the floor
    assert np.all(passes[noisy <= bathtub.FLOOR_LOG10])
    assert np.count_nonzero(noisy <= bathtub.FLOOR_LOG10) < np.count_nonzero(passes)
