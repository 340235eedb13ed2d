"""Loss interpolation, S21 files and the FFT pulse response."""

import numpy as np
import pytest

from lugvane.channel import filter_response, loss_db_at, read_ac
from lugvane.spice import SimulationError

FREQ = np.array([1e9, 8e9, 10e9])
LOSS_DB = np.array([1.0, 6.0, 8.0])


def s21_with_loss(loss_db, freq, delay=50e-12):
    return 10 ** (-loss_db / 20) * np.exp(-2j * np.pi * freq * delay)


def write_ac(path, freq, s21):
    rows = [f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(freq, s21)]
    path.write_text("\n".join(rows) + "\n")


# loss at a frequency

def test_loss_known_answer():
    s21 = s21_with_loss(LOSS_DB, FREQ)
    assert loss_db_at(FREQ, s21, 8e9) == pytest.approx(6.0, abs=1e-9)
    assert loss_db_at(FREQ, s21, 9e9) == pytest.approx(7.0, abs=1e-9)
    assert loss_db_at(FREQ, s21, 1e9) == pytest.approx(1.0, abs=1e-9)


def test_loss_halved_s21_adds_6db():
    s21 = s21_with_loss(LOSS_DB, FREQ)
    base = loss_db_at(FREQ, s21, 8e9)
    assert loss_db_at(FREQ, s21 / 2, 8e9) - base == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_gain_reads_as_negative_loss():
    assert loss_db_at(FREQ, s21_with_loss(-LOSS_DB, FREQ), 8e9) == pytest.approx(-6.0, abs=1e-9)


@pytest.mark.parametrize("target", [0.5e9, 12e9])
def test_loss_outside_sweep_fails(target):
    with pytest.raises(ValueError):
        loss_db_at(FREQ, s21_with_loss(LOSS_DB, FREQ), target)


def test_loss_bad_input_fails():
    with pytest.raises(ValueError):
        loss_db_at(FREQ, np.array([0.5, 0.0, 0.25]), 8e9)
    with pytest.raises(ValueError):
        loss_db_at(FREQ, np.array([0.5, np.nan, 0.25]), 8e9)
    with pytest.raises(ValueError):
        loss_db_at(FREQ[::-1], s21_with_loss(LOSS_DB, FREQ), 8e9)
    with pytest.raises(ValueError):
        loss_db_at(FREQ, s21_with_loss(LOSS_DB, FREQ)[:2], 8e9)


# S21 files

def test_read_ac_round_trip(tmp_path):
    s21 = s21_with_loss(LOSS_DB, FREQ)
    path = tmp_path / "s21.txt"
    write_ac(path, FREQ, s21)
    freq, read = read_ac(str(path))
    assert np.allclose(freq, FREQ)
    assert np.allclose(read, s21, atol=1e-7)
    assert loss_db_at(freq, read, 8e9) == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    " 1.0e9 0.5 -0.1\n 8.0e9 garbled -0.2\n",
    " 1.0e9 0.5\n 8.0e9 0.25\n",
    " 1.0e9 0.5 -0.1 7\n 8.0e9 0.25 0.1 7\n",
    " 1.0e9 0.5 -0.1\n",
    " 8.0e9 0.5 -0.1\n 1.0e9 0.25 0.1\n",
    " 1.0e9 0.5 -0.1\n 8.0e9 nan 0.1\n",
])
def test_read_ac_garbled_fails(tmp_path, text):
    path = tmp_path / "s21.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_ac(str(path))


def test_read_ac_missing_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_ac(str(tmp_path / "absent.txt"))


# FFT response

STEP = 0.25e-12
TIME = np.arange(40000) * STEP
# synthetic sweeps reach 1 THz, so cutting them off adds no ringing to a 10 ps edge
SWEEP = np.arange(1, 20001) * 50e6


def pulse(start=100e-12, width=62.5e-12, edge=10e-12):
    return np.clip((TIME - start) / edge, 0, 1) - np.clip((TIME - start - width) / edge, 0, 1)


def test_delay_moves_pulse_later():
    delay = 100e-12
    shifted = filter_response(TIME, pulse(), SWEEP, np.exp(-2j * np.pi * SWEEP * delay))
    assert np.max(np.abs(shifted - pulse(start=200e-12))) < 1e-2
    assert TIME[shifted.argmax()] > TIME[pulse().argmax()] + 90e-12


def test_gain_scales_pulse():
    halved = filter_response(TIME, pulse(), SWEEP, np.full(SWEEP.size, 0.5 + 0j))
    assert halved.max() == pytest.approx(0.5, abs=2e-3)


def test_removed_delay_gives_same_answer():
    s21 = np.exp(-2j * np.pi * SWEEP * 300e-12) / (1 + 1j * SWEEP / 5e9)
    plain = filter_response(TIME, pulse(), SWEEP, s21)
    shifted = filter_response(TIME, pulse(), SWEEP, s21, delay=300e-12)
    assert np.max(np.abs(plain - shifted)) < 2e-3


def test_single_pole_is_causal_with_known_rise():
    corner = 5e9
    tau = 1 / (2 * np.pi * corner)
    start = 100e-12
    step = pulse(start=start, width=2e-9, edge=STEP)
    out = filter_response(TIME, step, SWEEP, 1 / (1 + 1j * SWEEP / corner))
    assert np.max(np.abs(out[TIME < start - 5e-12])) < 5e-3
    for multiple in (1, 3):
        index = int(round((start + STEP / 2 + multiple * tau) / STEP))
        assert out[index] == pytest.approx(1 - np.exp(-multiple), abs=0.01)


def test_uneven_time_fails():
    time = TIME.copy()
    time[10] += STEP / 3
    with pytest.raises(ValueError):
        filter_response(time, pulse(), SWEEP, np.ones(SWEEP.size, dtype=complex))
