import numpy as np
import pytest

from lugvane import measure
from lugvane.prbs import prbs7
from lugvane.stimulus import pwl_nrz

UI = 62.5e-12


def nrz_wave(bits, t_first, amplitude, edge=10e-12, points=40):
    """Bipolar NRZ of the bits with linear edges, sampled finely."""
    text = pwl_nrz(bits, UI, edge, -amplitude, amplitude, t0=t_first)
    numbers = np.array([float(field) for field in text[4:-1].split()])
    time = np.linspace(0.0, t_first + len(bits) * UI, points * (len(bits) + 4))
    return time, np.interp(time, numbers[0::2], numbers[1::2])


def bit_wave(bits, t_first, shape, points=256):
    """Waveform built bit by bit: value = shape(bit, index, fraction of the UI)."""
    fractions = np.linspace(0.0, 1.0 - 1e-6, points)
    times = []
    values = []
    for index, bit in enumerate(bits):
        times.append(t_first + (index + fractions) * UI)
        values.append(shape(bit, index, fractions))
    return np.concatenate(times), np.concatenate(values)


# crossings

def test_crossings_exact_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert np.allclose(measure.crossings(time, wave, 1.5, 1), [0.75, 2.75])
    assert np.allclose(measure.crossings(time, wave, 1.5, -1), [1.25, 3.25])
    assert np.allclose(measure.crossings(time, wave, 1.5, 0), [0.75, 1.25, 2.75, 3.25])


def test_crossings_sine():
    frequency = 8e9
    time = np.linspace(0, 1e-9, 20001)
    wave = 0.35 + 0.3 * np.sin(2 * np.pi * frequency * time)
    rising = measure.crossings(time, wave, 0.5, 1)
    falling = measure.crossings(time, wave, 0.5, -1)
    first_rise = np.arcsin(0.5) / (2 * np.pi * frequency)
    first_fall = (np.pi - np.arcsin(0.5)) / (2 * np.pi * frequency)
    assert rising.size == 8 and falling.size == 8
    assert np.allclose(rising, first_rise + np.arange(8) / frequency, atol=0.05e-12)
    assert np.allclose(falling, first_fall + np.arange(8) / frequency, atol=0.05e-12)


def test_crossings_sample_on_level_counts_high():
    time = np.arange(5.0)
    wave = np.array([0.0, 1.0, 1.0, 0.5, 0.0])
    assert np.allclose(measure.crossings(time, wave, 1.0, 1), [1.0])
    assert np.allclose(measure.crossings(time, wave, 1.0, -1), [2.0])


@pytest.mark.parametrize("time, wave, level, direction", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 1),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, 1),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, 1),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5, 1),
    ([], [], 0.5, 1),
    (None, [0.0, 1.0], 0.5, 1),
    ([0.0, 1.0], ["a", "b"], 0.5, 1),
    ([0.0, 1.0], [0.0, 1.0], np.inf, 1),
    ([0.0, 1.0], [0.0, 1.0], 0.5, 2),
    ([[0.0, 1.0]], [[0.0, 1.0]], 0.5, 1),
    ([0.0, 1.0], [0.0, 1.0 + 1.0j], 0.5, 1),
])
def test_crossings_bad_input_fails(time, wave, level, direction):
    with pytest.raises(ValueError):
        measure.crossings(time, wave, level, direction)


# duty cycle

def clock_wave(duty, period=125e-12, cycles=12, edge=5e-12):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = 20e-12 + cycle * period
        fall = rise + duty * period
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, 0.7),
                   (fall - edge / 2, 0.7), (fall + edge / 2, 0.0)]
    time = np.array([point[0] for point in points])
    wave = np.array([point[1] for point in points])
    return time, wave


@pytest.mark.parametrize("duty", [0.3, 0.45, 0.55, 0.7])
def test_duty_cycle_known(duty):
    time, wave = clock_wave(duty)
    assert measure.duty_cycle(time, wave, 0.35, 0.0, time[-1]) == pytest.approx(duty, abs=1e-9)


def test_duty_cycle_uses_whole_periods_in_window():
    time, wave = clock_wave(0.45)
    # the window opens and closes mid-period
    value = measure.duty_cycle(time, wave, 0.35, 100e-12, 1000e-12)
    assert value == pytest.approx(0.45, abs=1e-9)


def test_duty_cycle_off_mid_swing():
    # with 5 ps edges a level at 25% of the swing lengthens the high time by 2.5 ps
    time, wave = clock_wave(0.45)
    value = measure.duty_cycle(time, wave, 0.175, 0.0, time[-1])
    assert value == pytest.approx(0.45 + 2.5e-12 / 125e-12, abs=1e-9)


def test_duty_cycle_glitch_fails():
    time, wave = clock_wave(0.5, cycles=4)
    # a dip to zero in the middle of the second high phase
    glitch_time = 20e-12 + 125e-12 + 30e-12
    index = np.searchsorted(time, glitch_time)
    time = np.insert(time, index, [glitch_time - 1e-12, glitch_time, glitch_time + 1e-12])
    wave = np.insert(wave, index, [0.7, 0.0, 0.7])
    with pytest.raises(ValueError):
        measure.duty_cycle(time, wave, 0.35, 0.0, time[-1])


def test_duty_cycle_too_short_fails():
    time, wave = clock_wave(0.5)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, wave, 0.35, 0.0, 140e-12)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, np.zeros_like(wave), 0.35, 0.0, time[-1])


@pytest.mark.parametrize("t_start, t_stop", [(-1e-9, 1e-9), (0.0, 1e-6), (1e-9, 0.5e-9), (np.nan, 1e-9)])
def test_duty_cycle_bad_window_fails(t_start, t_stop):
    time, wave = clock_wave(0.5)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, wave, 0.35, t_start, t_stop)


# sampling

def test_sample_decisions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    decisions = measure.sample(time, wave, [0.2, 0.8, 1.4, 1.6, 2.9], 0.5)
    assert list(decisions) == [0, 1, 1, 0, 1]
    assert list(measure.sample(time, -wave, [0.2, 0.8], -0.5)) == [1, 0]


def test_sample_nrz_recovers_bits():
    bits = prbs7(40)
    time, wave = nrz_wave(bits, 100e-12, 0.1)
    centres = 100e-12 + (np.arange(40) + 0.5) * UI
    assert np.array_equal(measure.sample(time, wave, centres, 0.0), bits)


@pytest.mark.parametrize("instants", [[-0.1], [3.5], [], [np.nan], None])
def test_sample_bad_instants_fail(instants):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        measure.sample(time, time, instants, 0.5)


# bit comparison

def delayed(sent, shift, flips=()):
    received = np.concatenate((np.zeros(shift, dtype=np.int8), sent))
    for position in flips:
        received[position] ^= 1
    return received


@pytest.mark.parametrize("shift, max_shift", [(0, 6), (6, 6), (3, 6)])
def test_compare_bits_finds_shift(shift, max_shift):
    sent = prbs7(140)
    received = delayed(sent, shift, flips=(20, 50, 90))
    result = measure.compare_bits(sent, received, max_shift)
    assert result["shift"] == shift
    assert result["errors"] == 3
    assert result["compared"] == min(sent.size, received.size - max_shift)


def test_compare_bits_clean_lane():
    sent = prbs7(254)
    result = measure.compare_bits(sent, delayed(sent, 2), 4)
    assert result == {"errors": 0, "compared": 252, "shift": 2}


def test_compare_bits_tie_takes_smallest_shift():
    sent = np.array([0, 1] * 20)
    result = measure.compare_bits(sent, sent, 4)
    assert result["shift"] == 0 and result["errors"] == 0


def test_compare_bits_stuck_lane_counts_errors():
    sent = prbs7(127)
    for level in (0, 1):
        result = measure.compare_bits(sent, np.full(130, level), 3)
        assert result["errors"] > 50


@pytest.mark.parametrize("sent, received, max_shift", [
    ([], [0, 1], 0),
    ([0, 1], [], 0),
    ([0, 1, 2], [0, 1, 1], 0),
    ([0, 1, 1], [0, 1, 0.5], 0),
    ([0, 1, 1], [0, 1, 1], -1),
    ([0, 1, 1], [0, 1, 1], 3),
    ([0, 1, 1], [0, 1, 1], 1.5),
    (None, [0, 1, 1], 0),
])
def test_compare_bits_bad_input_fails(sent, received, max_shift):
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received, max_shift)


# alignment

@pytest.mark.parametrize("t_first", [137.3e-12, 171.9e-12])
def test_align_clean_nrz(t_first):
    bits = prbs7(127)
    time, wave = nrz_wave(bits, t_first, 0.13, points=64)
    found = measure.align(time, wave, bits, UI, 100e-12, 100e-12 + 2 * UI)
    assert found == pytest.approx(t_first, abs=0.1e-12)


def test_align_filtered_nrz_centres_the_eye():
    bits = prbs7(127)
    t_first = 150e-12
    time, wave = nrz_wave(bits, t_first, 0.13, points=64)
    # first-order low-pass with a 15 ps time constant delays the eye by about that much
    tau = 15e-12
    step = time[1] - time[0]
    filtered = np.empty_like(wave)
    filtered[0] = wave[0]
    for index in range(1, wave.size):
        filtered[index] = filtered[index - 1] + step / tau * (wave[index] - filtered[index - 1])
    found = measure.align(time, filtered, bits, UI, 120e-12, 120e-12 + 2 * UI)
    assert t_first + 5e-12 < found < t_first + 25e-12
    # a lone one after a long run of zeros settles to within 2 exp(-UI/tau) of the swing
    result = measure.eye(time, filtered, bits, UI, found)
    assert 0.2 < result["height"] < 0.26
    assert result["width_ui"] > 0.6


def test_align_inverted_lane_fails():
    bits = prbs7(127)
    time, wave = nrz_wave(bits, 140e-12, 0.13)
    with pytest.raises(ValueError):
        measure.align(time, -wave, bits, UI, 100e-12, 100e-12 + 2 * UI)


def test_align_dead_lane_fails():
    bits = prbs7(127)
    time, wave = nrz_wave(bits, 140e-12, 0.13)
    with pytest.raises(ValueError):
        measure.align(time, np.full_like(wave, 0.02), bits, UI, 100e-12, 100e-12 + 2 * UI)


def test_align_peak_outside_range_fails():
    bits = prbs7(127)
    time, wave = nrz_wave(bits, 200e-12, 0.13)
    with pytest.raises(ValueError):
        measure.align(time, wave, bits, UI, 100e-12, 150e-12)


@pytest.mark.parametrize("kwargs", [
    dict(bits=[]),
    dict(bits=[1] * 127),
    dict(ui=0.0),
    dict(t_min=200e-12, t_max=100e-12),
    dict(steps=1),
    dict(t_max=1e-6),
])
def test_align_bad_input_fails(kwargs):
    bits = prbs7(127)
    time, wave = nrz_wave(bits, 140e-12, 0.13)
    args = dict(time=time, vdiff=wave, bits=bits, ui=UI, t_min=100e-12, t_max=100e-12 + 2 * UI)
    args.update(kwargs)
    with pytest.raises(ValueError):
        measure.align(**args)


# eye

def sine_eye(weak_index, amplitude=0.1, penalty=0.1):
    # opening at fraction f is 2*amplitude*sin(pi f) - penalty
    def shape(bit, index, fraction):
        value = (2 * bit - 1) * amplitude * np.sin(np.pi * fraction)
        if index == weak_index:
            value = value - penalty if bit else value + penalty
        return value
    return shape


@pytest.mark.parametrize("weak_index", [3, 34])
def test_eye_height_width_phase(weak_index):
    bits = prbs7(40)
    assert bits[3] == 1 and bits[34] == 1
    time, wave = bit_wave(bits, 50e-12, sine_eye(weak_index))
    result = measure.eye(time, wave, bits, UI, 50e-12)
    assert result["height"] == pytest.approx(0.1, abs=1e-4)
    assert result["phase"] == pytest.approx(0.5)
    # open where sin(pi f) > 1/2, phases 11 to 53 of 64
    assert result["width_ui"] == pytest.approx(43 / 64)


@pytest.mark.parametrize("weak_index", [7, 30])
def test_eye_weak_zero_in_both_orders(weak_index):
    bits = prbs7(40)
    assert bits[7] == 0 and bits[30] == 0
    time, wave = bit_wave(bits, 50e-12, sine_eye(weak_index, penalty=0.05))
    result = measure.eye(time, wave, bits, UI, 50e-12)
    assert result["height"] == pytest.approx(0.15, abs=1e-4)


def test_eye_open_run_wraps_round_the_ui():
    bits = prbs7(40)

    def shape(bit, index, fraction):
        value = (2 * bit - 1) * 0.1 * np.abs(np.cos(np.pi * fraction))
        return value - 0.1 if index == 5 and bit else value

    time, wave = bit_wave(bits, 50e-12, shape)
    result = measure.eye(time, wave, bits, UI, 50e-12)
    assert result["phase"] == 0.0
    assert result["height"] == pytest.approx(0.1, abs=1e-4)
    # open below 1/3 and above 2/3 of the UI, phases 0 to 21 and 43 to 63
    assert result["width_ui"] == pytest.approx(43 / 64)


@pytest.mark.parametrize("tall, wide, phase, width", [
    ((0.24, 0.35), (0.49, 0.90), 16 / 64, 7 / 64),
    ((0.635, 0.74), (0.09, 0.49), 41 / 64, 7 / 64),
])
def test_eye_width_is_the_run_round_the_best_phase(tall, wide, phase, width):
    bits = prbs7(40)

    def shape(bit, index, fraction):
        level = np.where((fraction >= tall[0]) & (fraction < tall[1]), 1.0, 0.0)
        level = np.where((fraction >= wide[0]) & (fraction < wide[1]), 0.6, level)
        value = (2 * bit - 1) * 0.1 * level
        return value - 0.02 if index == 3 and bit else value

    time, wave = bit_wave(bits, 50e-12, shape)
    result = measure.eye(time, wave, bits, UI, 50e-12)
    assert result["height"] == pytest.approx(0.18, abs=1e-6)
    assert result["phase"] == pytest.approx(phase)
    assert result["width_ui"] == pytest.approx(width)


def test_eye_closed():
    bits = prbs7(40)
    time, wave = bit_wave(bits, 50e-12, sine_eye(3, penalty=0.3))
    result = measure.eye(time, wave, bits, UI, 50e-12)
    assert result["height"] == pytest.approx(-0.1, abs=1e-4)
    assert result["width_ui"] == 0.0


def test_eye_swapped_polarity_is_closed():
    bits = prbs7(40)
    time, wave = bit_wave(bits, 50e-12, sine_eye(None))
    result = measure.eye(time, -wave, bits, UI, 50e-12)
    assert result["height"] <= 0
    assert result["width_ui"] == 0.0


def test_eye_ignores_bits_cut_by_the_waveform():
    bits = prbs7(40)
    time, wave = bit_wave(bits, 50e-12, sine_eye(None))
    # bit 0 and the last bit are cut, and both carry the wrong level
    keep = (time > 50e-12 + 0.4 * UI) & (time < 50e-12 + 39.6 * UI)
    time, wave = time[keep], wave[keep]
    wave[time < 50e-12 + UI] = -0.5 if bits[0] else 0.5
    wave[time >= 50e-12 + 39 * UI] = -0.5 if bits[39] else 0.5
    result = measure.eye(time, wave, bits, UI, 50e-12)
    assert result["height"] == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("kwargs", [
    dict(bits=[]),
    dict(bits=[1] * 40),
    dict(bits=[0, 1, 2] + [0] * 37),
    dict(ui=-UI),
    dict(t_first=np.nan),
    dict(t_first=1e-6),
    dict(phases=0),
    dict(vdiff=None),
])
def test_eye_bad_input_fails(kwargs):
    bits = prbs7(40)
    time, wave = bit_wave(bits, 50e-12, sine_eye(None))
    args = dict(time=time, vdiff=wave, bits=bits, ui=UI, t_first=50e-12)
    args.update(kwargs)
    with pytest.raises(ValueError):
        measure.eye(**args)


def test_eye_rejects_garbled_waveform():
    bits = prbs7(40)
    time, wave = bit_wave(bits, 50e-12, sine_eye(None))
    wave[100] = np.nan
    with pytest.raises(ValueError):
        measure.eye(time, wave, bits, UI, 50e-12)
    with pytest.raises(ValueError):
        measure.eye(time[::-1], wave[::-1], bits, UI, 50e-12)


# energy and power

def test_energy_constant_supply():
    time = np.linspace(0, 10e-9, 101)
    # 0.7 V at 2 mA is 1.4 mW; at 16 Gb/s that is 0.0875 pJ a bit
    energy = measure.energy_pj_per_bit(time, [0.7], [-2e-3], 2e-9, 8e-9, 16e9)
    assert energy == pytest.approx(0.0875, rel=1e-9)
    assert measure.power_mw(time, [0.7], [np.full(101, -2e-3)], 2e-9, 8e-9) == pytest.approx(1.4, rel=1e-9)


def test_energy_sums_supplies_and_interpolates_window_ends():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    vdd_current = np.array([-1e-3, -3e-3, -1e-3, -1e-3])
    # a reference source that takes back 0.1 mA at 0.35 V
    vref_current = np.full(4, 0.1e-3)
    power = measure.power_mw(time, [0.7, np.full(4, 0.35)], [vdd_current, vref_current], 0.5e-9, 1.5e-9)
    # vdd current averages 2.5 mA over 0.5 to 1.5 ns
    assert power == pytest.approx(0.7 * 2.5 - 0.35 * 0.1, rel=1e-9)
    energy = measure.energy_pj_per_bit(time, [0.7, 0.35], [vdd_current, vref_current],
                                       0.5e-9, 1.5e-9, 16e9)
    assert energy == pytest.approx(power * 1e-3 / 16e9 * 1e12, rel=1e-9)


def test_energy_wrong_current_sign_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, [0.7], [2e-3], 2e-9, 8e-9, 16e9)
    with pytest.raises(ValueError):
        measure.power_mw(time, [0.7], [0.0], 2e-9, 8e-9)


@pytest.mark.parametrize("volts, currents, t_start, t_stop, bit_rate", [
    ([], [], 2e-9, 8e-9, 16e9),
    ([0.7, 0.7], [-1e-3], 2e-9, 8e-9, 16e9),
    ([0.7], [np.full(5, -1e-3)], 2e-9, 8e-9, 16e9),
    ([0.7], [np.nan], 2e-9, 8e-9, 16e9),
    ([None], [-1e-3], 2e-9, 8e-9, 16e9),
    (None, [-1e-3], 2e-9, 8e-9, 16e9),
    ([0.7], [-1e-3], 8e-9, 2e-9, 16e9),
    ([0.7], [-1e-3], 2e-9, 20e-9, 16e9),
    ([0.7], [-1e-3], 2e-9, 8e-9, 0.0),
    ([0.7], [-1e-3], 2e-9, 8e-9, np.inf),
])
def test_energy_bad_input_fails(volts, currents, t_start, t_stop, bit_rate):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, volts, currents, t_start, t_stop, bit_rate)


def test_power_bad_time_fails():
    with pytest.raises(ValueError):
        measure.power_mw([0.0, 2e-9, 1e-9], [0.7], [-1e-3], 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.power_mw([0.0], [0.7], [-1e-3], 0.0, 1e-9)


# channel loss

def test_loss_complex_and_magnitude():
    freq = np.linspace(0, 20e9, 201)
    magnitude = 10 ** (-(6.0 / 8e9) * freq / 20)
    s21 = magnitude * np.exp(-2j * np.pi * freq * 50e-12)
    assert measure.loss_db(freq, s21, 8e9) == pytest.approx(6.0, abs=1e-9)
    assert measure.loss_db(freq, magnitude, 8e9) == pytest.approx(6.0, abs=1e-9)
    assert measure.loss_db(freq, magnitude, 4.05e9) == pytest.approx(6.0 * 4.05 / 8, abs=1e-9)


def test_loss_interpolates_in_db():
    # halfway between 0 dB and -12 dB is 6 dB; linear magnitude would give 4.07 dB
    freq = np.array([0.0, 16e9])
    s21 = np.array([1.0, 10 ** (-12 / 20)])
    assert measure.loss_db(freq, s21, 8e9) == pytest.approx(6.0, abs=1e-9)


def test_loss_of_gain_is_negative():
    assert measure.loss_db([1e9, 2e9], [2.0, 2.0], 1.5e9) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("freq, s21, f0", [
    ([1e9, 2e9], [0.5, 0.5], 3e9),
    ([1e9, 2e9], [0.5, 0.5], 0.5e9),
    ([2e9, 1e9], [0.5, 0.5], 1.5e9),
    ([1e9, 2e9, 3e9], [0.5, 0.5], 1.5e9),
    ([1e9, 2e9], [0.5, 0.0], 1.5e9),
    ([1e9, 2e9], [0.5, -0.5], 1.5e9),
    ([1e9, 2e9], [0.5, np.nan], 1.5e9),
    ([1e9, 2e9], ["a", "b"], 1.5e9),
    ([], [], 1.5e9),
    ([1e9, 2e9], None, 1.5e9),
    ([1e9, 2e9], [0.5, 0.5], np.nan),
])
def test_loss_bad_input_fails(freq, s21, f0):
    with pytest.raises(ValueError):
        measure.loss_db(freq, s21, f0)
