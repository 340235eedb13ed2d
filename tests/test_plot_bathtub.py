"""Bathtub of the lane model: the run folder, the deskew sweep and the opening at a level."""

import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import plot_bathtub as bathtub  # noqa: E402

RUN = os.path.join(ROOT, "tests", "cases", "plot_run")


def tub(offsets, left=-10.0, right=15.0, left_slope=4.0, right_slope=3.0):
    """Floor between left and right, straight walls in log10 outside, capped at 0."""
    offsets = np.asarray(offsets, dtype=float)
    ratios = np.full(offsets.shape, bathtub.FLOOR_LOG10)
    ratios = np.where(offsets < left, bathtub.FLOOR_LOG10 + left_slope * (left - offsets), ratios)
    ratios = np.where(offsets > right, bathtub.FLOOR_LOG10 + right_slope * (offsets - right), ratios)
    return np.minimum(ratios, 0.0)


def copy_run(tmp_path, log_text=None):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    if log_text is not None:
        (folder / "command.log").write_text(log_text)
    return str(folder)


def edited_log(old, new):
    with open(os.path.join(RUN, "command.log")) as handle:
        text = handle.read()
    assert old in text
    return text.replace(old, new)


# opening at a level

def test_opening_known_answer():
    offsets = np.arange(-30.0, 31.0)
    # walls at -12: -10 - 28/4 = -17 early, 15 + 28/3 late
    early, late = bathtub.opening(offsets, tub(offsets), 4.0)
    assert early == pytest.approx(-17.0)
    assert late == pytest.approx(15.0 + 28.0 / 3.0)


def test_opening_at_another_level():
    offsets = np.arange(-30.0, 31.0)
    early, late = bathtub.opening(offsets, tub(offsets), 4.0, level=-6.0)
    assert early == pytest.approx(-10.0 - 34.0 / 4.0)
    assert late == pytest.approx(15.0 + 34.0 / 3.0)


@pytest.mark.parametrize("order", ["reversed", "shuffled"])
def test_opening_takes_samples_in_any_order(order):
    offsets = np.arange(-30.0, 31.0)
    ratios = tub(offsets)
    index = np.arange(offsets.size)[::-1] if order == "reversed" else np.random.default_rng(3).permutation(offsets.size)
    early, late = bathtub.opening(offsets[index], ratios[index], 4.0)
    assert (early, late) == pytest.approx((-17.0, 15.0 + 28.0 / 3.0))


def test_opening_keeps_each_wall_on_its_side():
    # the shallow wall is early here, so a swap of the two sides would show
    offsets = np.arange(-30.0, 31.0)
    early, late = bathtub.opening(offsets, tub(offsets, left_slope=2.0, right_slope=7.0), 0.0)
    assert early == pytest.approx(-24.0)
    assert late == pytest.approx(19.0)


def test_opening_on_a_closed_centre_fails():
    offsets = np.arange(-30.0, 31.0)
    with pytest.raises(ValueError, match="centre"):
        bathtub.opening(offsets, tub(offsets), -25.0)


def test_opening_without_a_wall_fails():
    offsets = np.arange(-30.0, 31.0)
    ratios = tub(offsets, right=40.0)
    with pytest.raises(ValueError, match="too short"):
        bathtub.opening(offsets, ratios, 0.0)


@pytest.mark.parametrize("case", ["nan", "lengths", "repeated", "outside", "short"])
def test_opening_of_garbled_samples_fails(case):
    offsets = np.arange(-30.0, 31.0)
    ratios = tub(offsets)
    centre = 0.0
    if case == "nan":
        ratios[20] = np.nan
    elif case == "lengths":
        ratios = ratios[:-1]
    elif case == "repeated":
        offsets[5] = offsets[4]
    elif case == "outside":
        centre = 40.0
    else:
        offsets, ratios = offsets[:2], ratios[:2]
    with pytest.raises(ValueError):
        bathtub.opening(offsets, ratios, centre)


# run folder

def test_read_run_known_answer():
    run = bathtub.read_run(RUN)
    assert run["corner"] == "tt"
    assert run["codes"] == {"code_dcc_data": 15, "code_dcc_clock": 15, "code_post": 3, "code_deskew": 26,
                            "code_trim_rise": 32, "code_trim_fall": 32}
    assert run["sample_offset_ps"] == pytest.approx(4.3909)


def test_read_run_takes_the_lane_bench_names(tmp_path):
    run = bathtub.read_run(copy_run(tmp_path, edited_log("sample_offset_ps", "model_sample_offset_ps")))
    assert run["sample_offset_ps"] == pytest.approx(4.3909)


@pytest.mark.parametrize("old, new", [
    ("code_deskew = 26\n", ""),
    ("code_deskew = 26", "code_deskew = 64"),
    ("code_deskew = 26", "code_deskew = 26.5"),
    ("code_post = 3", "code_post = -1"),
    ("sample_offset_ps = 4.3909\n", ""),
    ("code_trim_fall = 32", "code_trim_fall = thirty-two"),
    ("code_post = 3\n", "code_post = 3\ncode_post = 4\n"),
])
def test_read_run_of_a_garbled_log_fails(tmp_path, old, new):
    with pytest.raises(bathtub.RunError):
        bathtub.read_run(copy_run(tmp_path, edited_log(old, new)))


@pytest.mark.parametrize("name", ["model.params", "command.log", "model_pattern.txt"])
def test_read_run_without_a_file_fails(tmp_path, name):
    folder = copy_run(tmp_path)
    os.remove(os.path.join(folder, name))
    with pytest.raises(bathtub.RunError, match=name):
        bathtub.read_run(folder)


# sweep on the model

def test_sweep_on_the_model():
    codes, offsets, ratios = bathtub.deskew_sweep(bathtub.read_run(RUN))
    assert list(codes) == list(range(64))
    assert np.all(np.diff(offsets) > 0)
    assert ratios[26] == bathtub.FLOOR_LOG10
    # both ends sample a neighbouring bit, which matches its own about half the time
    assert ratios[0] == pytest.approx(np.log10(0.5), abs=0.02)
    assert ratios[63] == pytest.approx(np.log10(0.5), abs=0.02)
    early, late = bathtub.opening(offsets, ratios, offsets[26])
    assert -25 < early < -15 and 15 < late < 25


def test_sweep_with_another_deskew_table_fails(tmp_path):
    folder = copy_run(tmp_path, edited_log("sample_offset_ps = 4.3909", "sample_offset_ps = 6.3909"))
    with pytest.raises(bathtub.RunError, match="trained code"):
        bathtub.deskew_sweep(bathtub.read_run(folder))
