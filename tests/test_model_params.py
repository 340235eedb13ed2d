import math
import os

import numpy as np
import pytest

from lugvane import channel
from lugvane import model_params as mp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
UI = 62.5e-12


def ramp_edge(before, after, start, rise, stop=1e-9, step=0.1e-12):
    """A linear edge from `before` to `after` that starts at `start` and lasts `rise`."""
    time = np.arange(0.0, stop, step)
    fraction = np.clip((time - start) / rise, 0.0, 1.0)
    return time, before + fraction * (after - before)


# driver

@pytest.mark.parametrize("before, after", [(-0.1, 0.1), (0.1, -0.1)])
def test_edge_time_of_a_linear_edge_either_way(before, after):
    time, wave = ramp_edge(before, after, 200e-12, 20e-12)
    assert mp.edge_time(time, wave, 150e-12, 300e-12, before, after) == pytest.approx(12e-12, rel=1e-3)


def test_edge_time_doubles_with_the_rise():
    time, wave = ramp_edge(0.0, 0.2, 200e-12, 40e-12)
    assert mp.edge_time(time, wave, 150e-12, 300e-12, 0.0, 0.2) == pytest.approx(24e-12, rel=1e-3)


def test_edge_time_with_levels_swapped_fails():
    time, wave = ramp_edge(-0.1, 0.1, 200e-12, 20e-12)
    with pytest.raises(ValueError):
        mp.edge_time(time, wave, 150e-12, 300e-12, 0.1, -0.1)


def test_edge_time_without_an_edge_in_the_window_fails():
    time, wave = ramp_edge(-0.1, 0.1, 600e-12, 20e-12)
    with pytest.raises(ValueError):
        mp.edge_time(time, wave, 150e-12, 300e-12, -0.1, 0.1)


def long_runs_wave(high, low, runs=4, run_bits=16):
    time = np.arange(0.0, runs * run_bits * UI, 0.5e-12)
    run = np.floor(time / (run_bits * UI)).astype(int)
    wave = np.where(run % 2 == 1, high, low)
    ends = (np.arange(1, runs + 1) * run_bits - 0.001) * UI
    return time, wave, ends


def test_run_levels_and_swing_known_answer():
    time, wave, ends = long_runs_wave(0.13, -0.12)
    levels = mp.run_levels(time, wave, ends, 2 * UI)
    assert levels == pytest.approx([-0.12, 0.13, -0.12, 0.13], abs=1e-9)
    assert mp.settled_swing(levels[1::2], levels[0::2]) == pytest.approx(0.25)


def test_swing_of_a_flipped_output_fails():
    with pytest.raises(ValueError):
        mp.settled_swing([-0.13, -0.13], [0.12, 0.12])


def test_run_levels_outside_the_wave_fails():
    time, wave, ends = long_runs_wave(0.1, -0.1)
    with pytest.raises(ValueError):
        mp.run_levels(time, wave, ends + 10 * UI, 2 * UI)
    with pytest.raises(ValueError):
        mp.run_levels(time, wave[:-1], ends, 2 * UI)


# receive clock

def delayed_edges(delays, period=125e-12, hold=4, first=100e-12):
    """Input rising edges every period, each code held for `hold` periods, outputs one delay later."""
    inputs, outputs, windows = [], [], []
    for index, delay in enumerate(delays):
        start = first + index * hold * period
        edges = start + np.arange(hold) * period
        inputs.extend(edges)
        outputs.extend(edges + delay)
        windows.append((start + period / 2, start + hold * period))
    return np.array(inputs), np.array(outputs), windows


def test_tracked_delays_follow_past_one_period():
    delays = [80e-12, 105e-12, 130e-12, 155e-12, 185e-12]
    inputs, outputs, windows = delayed_edges(delays)
    found = mp.tracked_delays(inputs, outputs, windows, 40e-12, 125e-12)
    assert found == pytest.approx(delays, abs=1e-15)


def test_tracked_delays_known_short_delays_against_double():
    inputs, outputs, windows = delayed_edges([50e-12, 100e-12])
    found = mp.tracked_delays(inputs, outputs, windows, 40e-12, 125e-12)
    assert found[1] == pytest.approx(2 * found[0], rel=1e-9)


def test_tracked_delays_with_a_missing_output_fail():
    inputs, outputs, windows = delayed_edges([80e-12, 100e-12])
    with pytest.raises(ValueError):
        mp.tracked_delays(inputs, outputs[outputs < 500e-12], windows, 40e-12, 125e-12)
    with pytest.raises(ValueError):
        mp.tracked_delays(inputs, outputs, [(5e-9, 6e-9)], 40e-12, 125e-12)


# slicer

def test_rms_spread_known_answer_and_reference():
    assert mp.rms_spread([3.0, -3.0, 3.0, -3.0], 0.0) == pytest.approx(3.0)
    assert mp.rms_spread([4.0, -2.0], 1.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        mp.rms_spread([1.0], 0.0)


SLICER = """.subckt sa_slicer inp inn vcm ck cal q qb vdd vss
M3 sense_p cal_b inp vss nmos_lvt w=0 l=20n nfin=8 m=1
M5 sense_n cal_b inn vss nmos_lvt w=0 l=20n nfin=8 m=1
M11 tail ck vss vss nmos_lvt w=0 l=20n nfin=8 m=1
M12 int_p sense_p tail vss nmos_lvt w=0 l=20n nfin=8 m=1
M13 int_n sense_n tail vss nmos_lvt w=0 l=20n nfin={fins} m=1
M14 latch_p latch_n int_p vss nmos_lvt w=0 l=20n nfin=4 m=1
.ends sa_slicer
"""


def test_input_pair_sigma_by_the_rule():
    assert mp.input_pair_sigma(SLICER.format(fins=8), 0.010) == pytest.approx(0.005)
    # a pair of one fin each doubles the spread of four fins each
    assert mp.input_pair_sigma(SLICER.format(fins=2).replace("nfin=8", "nfin=2"), 0.010) == pytest.approx(0.010)


def test_input_pair_sides_differ_in_either_order():
    one = mp.input_pair_sigma(SLICER.format(fins=2), 0.010)
    other = mp.input_pair_sigma(SLICER.format(fins=2).replace("sense_p", "x").replace("sense_n", "sense_p")
                                .replace("x", "sense_n"), 0.010)
    assert one == pytest.approx(other) == pytest.approx(0.010 * math.sqrt(1 / 8 + 1 / 2))


def test_input_pair_sigma_without_a_pair_fails():
    with pytest.raises(mp.ParamsError):
        mp.input_pair_sigma(SLICER.format(fins=8).replace("int_n sense_n", "int_n vcm"), 0.010)
    with pytest.raises(mp.ParamsError):
        mp.input_pair_sigma(".subckt sa_slicer inp inn\n.ends\n", 0.010)


# constants from the decks

def test_pad_capacitance_and_termination_from_the_design_files():
    with open(os.path.join(ROOT, "spice", "channel.sp")) as handle:
        assert mp.pad_capacitance(handle.read()) == pytest.approx(120e-15)
    text = ".subckt rx_term inp inn vcm vss\nR1 inp vcm {50*rscale} m=1\nR2 inn vcm {50*rscale} m=1\n.ends rx_term\n"
    assert mp.termination(text) == 50.0


def test_unequal_or_missing_termination_fails():
    text = ".subckt rx_term inp inn vcm vss\nR1 inp vcm {50*rscale} m=1\nR2 inn vcm {100*rscale} m=1\n.ends\n"
    with pytest.raises(mp.ParamsError):
        mp.termination(text)
    with pytest.raises(mp.ParamsError):
        mp.termination(".subckt drv_term a b c\n.ends\n")
    with pytest.raises(mp.ParamsError):
        mp.pad_capacitance(".subckt pad p\n.ends pad\n")


def test_line_constants_come_from_the_channel():
    constants = mp.line_constants()
    assert constants["line_skin_ohm_rootghz"] == channel.SKIN
    assert constants["line_length_m"] == channel.LENGTH


# params file

def complete():
    params = {"corner": "tt", "vdd_v": 0.7, "rscale": 1.0, "cscale": 1.0, **mp.line_constants(),
              "pad_cap_f": 120e-15, "term_ohm": 50.0, "drv_swing_post0_mv": 250.0, "drv_swing_post7_mv": 150.0,
              "drv_edge_ps": 14.0, "drv_vcm_mv": 350.0, "dcc_codes": [0, 16, 31], "dcc_duty_pct": [45.0, 50.0, 55.0],
              "det_trip_pct": 50.1, "det_polarity": 1, "dsk_codes": [0, 63], "dsk_delay_ps": [77.0, 169.0],
              "dsk_glitch_ps": 30.0, "trim_codes": [0, 32, 63], "trim_offset_mv": [30.0, 0.0, -30.0],
              "slicer_sigma_mv": 5.0, "slicer_min_input_mv": 10.0, "noise_mv_rms": 0.5, "jitter_ps_rms": 1.0}
    return params


def test_params_round_trip():
    text = mp.format_params(complete(), ["made by a test"])
    assert text.startswith("# made by a test\n")
    assert "dsk_delay_ps = 77 169\n" in text
    again = mp.parse_params(text)
    assert again["dcc_duty_pct"] == [45.0, 50.0, 55.0]
    assert again["corner"] == "tt" and again["det_polarity"] == 1


def test_params_missing_or_unknown_key_fails():
    params = complete()
    del params["drv_edge_ps"]
    with pytest.raises(mp.ParamsError):
        mp.format_params(params)
    params = complete()
    params["drv_rise_ps"] = 1.0
    with pytest.raises(mp.ParamsError):
        mp.format_params(params)


def test_params_tables_must_match_and_rise():
    params = complete()
    params["dsk_delay_ps"] = [77.0]
    with pytest.raises(mp.ParamsError):
        mp.check(params)
    params = complete()
    params["trim_codes"] = [63, 32, 0]
    with pytest.raises(mp.ParamsError):
        mp.check(params)


@pytest.mark.parametrize("line", ["drv_edge_ps = fast", "drv_edge_ps 14", "drv_edge_ps = 14\ndrv_edge_ps = 14"])
def test_params_garbled_line_fails(line):
    text = mp.format_params(complete()).replace("drv_edge_ps = 14", line)
    with pytest.raises(mp.ParamsError):
        mp.parse_params(text)


def test_committed_tt_params_parse():
    with open(os.path.join(CASES, "model_tt.params")) as handle:
        text = handle.read()
    assert text.startswith("# ")
    params = mp.parse_params(text)
    assert params["corner"] == "tt"
