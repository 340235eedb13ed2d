"""Channel model: pulse response against the FFT of its own S21, and loss at 8 GHz."""

import os

import numpy as np
import pytest

from lugvane.channel import BULK_DELAY, filter_response, loss_db_at, read_ac, simulate, target_loss_db
from lugvane.spice import read_wrdata

UI = 62.5e-12
EDGE = 10e-12
START = 40e-12

# 50 MHz steps make a 20 ns FFT window, long enough for the skin tail to die out
STEP = 50e6
TOP = 200e9
SAMPLE = 0.25e-12
WINDOW = 1 / STEP
TRAN_STOP = 2e-9


def trapezoid(time, start, width, edge):
    """Unit pulse with linear edges, width taken at half height."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return rise - fall


@pytest.fixture(scope="module")
def channel_run(tmp_path_factory):
    directory = str(tmp_path_factory.mktemp("channel"))
    points = int(round(TOP / STEP))
    stimulus = f"dc 0 ac 2 pulse(0 1 {START} {EDGE} {EDGE} {UI - EDGE} 1)"
    simulate([
        f"ac lin {points} {STEP} {TOP}",
        "wrdata s21.txt v(far)",
        f"tran {SAMPLE} {TRAN_STOP} 0 {SAMPLE}",
        "wrdata pulse.txt v(far)",
    ], directory, stimulus)
    freq, s21 = read_ac(os.path.join(directory, "s21.txt"))
    pulse = read_wrdata(os.path.join(directory, "pulse.txt"), ["far"])
    return freq, s21, pulse["time"], pulse["far"]


def test_line_loss_at_8ghz(channel_run):
    freq, s21, _, _ = channel_run
    assert 5.8 <= loss_db_at(freq, s21, 8e9) <= 6.2


def test_line_follows_fitted_loss(channel_run):
    freq, s21, _, _ = channel_run
    band = (freq >= 0.1e9) & (freq <= 20e9)
    loss = -20 * np.log10(np.abs(s21[band]))
    assert np.max(np.abs(loss - target_loss_db(freq[band]))) <= 0.1


def test_pulse_matches_s21(channel_run):
    freq, s21, tran_time, tran_far = channel_run
    time = np.arange(int(round(WINDOW / SAMPLE))) * SAMPLE
    # a matched 50 ohm source launches half of its open-circuit pulse
    incident = 0.5 * trapezoid(time, START, UI, EDGE)
    expected = filter_response(time, incident, freq, s21, delay=BULK_DELAY)

    shown = time <= TRAN_STOP
    simulated = np.interp(time[shown], tran_time, tran_far)
    expected = expected[shown]

    peak = expected.max()
    assert peak > 0.1
    assert simulated.max() == pytest.approx(peak, rel=0.01)
    assert abs(time[simulated.argmax()] - time[expected.argmax()]) <= 1e-12
    assert np.max(np.abs(simulated - expected)) <= 0.01 * peak

    # nothing may arrive before the bulk delay
    early = time[shown] < START - EDGE + BULK_DELAY
    assert np.max(np.abs(simulated[early])) <= 0.01 * peak
