import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("rxclk_bench", os.path.join(ROOT, "benches", "rxclk.py"))
rxclk = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rxclk)

T = rxclk.PERIOD
PS = 1e-12
VDD = 0.7


# synthetic waveforms

def square(time, rises, falls, low=0.0, high=VDD, edge=4 * PS):
    """Clock with linear edges centred on the given instants, low before the first rise."""
    events = sorted([(t, high) for t in rises] + [(t, low) for t in falls])
    points_t, points_v = [time[0]], [low]
    for instant, value in events:
        points_t += [instant - edge / 2, instant + edge / 2]
        points_v += [points_v[-1], value]
    return np.interp(time, points_t, points_v)


def bench_data(delay_of_code, ck_high=T / 2, skew=0.0):
    """Waveforms as the bench would read them, for a path delay that follows the code.

    The input is a differential sine. Each chain net lags the input by its share of
    the delay, and the nets listed as falling carry the inverted clock.
    """
    time = np.arange(0.0, rxclk.STOP, 0.25 * PS)
    start = rxclk.FIRST_EDGE
    phase = 2 * np.pi * (time - start) / T
    data = {"time": time, "rxp": 0.35 + 0.035 * np.sin(phase), "rxn": 0.35 - 0.035 * np.sin(phase)}
    rises = start + T * np.arange(int(rxclk.STOP / T) + 2)
    lows = rises + T / 2

    starts = np.array([rxclk.start_of(code) for code in range(rxclk.CODES)])

    def code_at(instant):
        return int(np.clip(np.searchsorted(starts, instant, side="right") - 1, 0, rxclk.CODES - 1))

    for name, extra_skew in (("ck", 0.0), ("ckb", skew)):
        shares = [1 / len(rxclk.CHAINS[name])] * len(rxclk.CHAINS[name])
        source = rises if name == "ck" else lows
        for index, (net, rising) in enumerate(rxclk.CHAINS[name]):
            lag = np.array([delay_of_code(code_at(t)) * sum(shares[:index + 1]) for t in source])
            if index == len(rxclk.CHAINS[name]) - 1:
                lag = lag + extra_skew
            high = ck_high if net == "ck" else T / 2
            up = source + lag
            down = up + high
            if rising:
                data[net] = square(time, up, down)
            else:
                data[net] = square(time, up, down, low=VDD, high=0.0)
    for net in ("xdly.ck_2", "xdly.ck_4", "xdly.ckb_2", "xdly.ckb_4"):
        assert net in data
    data[rxclk.CURRENT] = np.full(time.size, -1e-3)
    return data


# edge pairing

def test_follow_adds_segments_past_one_period():
    starts = np.array([0.0, T])
    chain = [starts + 60 * PS, starts + 120 * PS, starts + 180 * PS]
    ends = rxclk.follow(starts, chain)
    assert np.allclose(ends - starts, 180 * PS)


def test_follow_refuses_a_segment_that_is_too_long():
    starts = np.array([0.0])
    with pytest.raises(rxclk.BenchError):
        rxclk.follow(starts, [starts + 0.9 * T])


def test_follow_refuses_a_missing_edge():
    with pytest.raises(rxclk.BenchError):
        rxclk.follow(np.array([0.0]), [np.array([-10 * PS])])
    with pytest.raises(rxclk.BenchError):
        rxclk.follow(np.array([]), [np.array([10 * PS])])


@pytest.mark.parametrize("highs", [(60 * PS, 66 * PS), (66 * PS, 60 * PS)])
def test_high_time_error_takes_the_worst_edge(highs):
    rises = np.array([0.0, T])
    falls = rises + np.array(highs)
    assert rxclk.high_time_error(rises, falls) == pytest.approx(3.5 * PS)


def test_spacing_error_reads_the_other_clock():
    rises = np.array([0.0, T])
    assert rxclk.spacing_error(rises, rises + T / 2 + 2 * PS) == pytest.approx(2 * PS)
    assert rxclk.spacing_error(rises, rises + T / 2 - 5 * PS) == pytest.approx(5 * PS)


# code table

def test_backward_codes_and_steps():
    assert rxclk.backward_codes([100e-12, 103e-12, 102e-12, 106e-12]) == [2]
    assert rxclk.backward_codes([100e-12, 103e-12, 103e-12, 106e-12]) == [2]
    assert rxclk.backward_codes([100e-12, 103e-12, 106e-12]) == []
    with pytest.raises(rxclk.BenchError):
        rxclk.steps([100e-12])
    with pytest.raises(rxclk.BenchError):
        rxclk.steps([100e-12, float("nan")])


@pytest.mark.parametrize("delays", [[100, 101, 104, 105], [100, 103, 104, 105], [100, 102, 103, 106]])
def test_step_extremes_take_the_worst_steps(delays):
    step_max, step_min = rxclk.step_extremes(np.array(delays) * PS)
    assert step_max == pytest.approx(3 * PS)
    assert step_min == pytest.approx(1 * PS)


def test_step_extremes_refuse_a_garbled_table():
    with pytest.raises(rxclk.BenchError):
        rxclk.step_extremes(np.array([100 * PS]))
    with pytest.raises(rxclk.BenchError):
        rxclk.step_extremes(np.array([100 * PS, float("inf"), 110 * PS]))
    with pytest.raises(rxclk.BenchError):
        rxclk.step_extremes(np.zeros((2, 2)))


def test_window_is_two_ui_with_half_a_ui_each_side():
    assert rxclk.TARGET - rxclk.EYE_HALF == pytest.approx(93.75 * PS)
    assert rxclk.TARGET + rxclk.EYE_HALF == pytest.approx(156.25 * PS)


@pytest.mark.parametrize("low, high, margin", [(90, 160, 3.75), (85, 158, 1.75), (92, 170, 1.75), (100, 170, -6.25)])
def test_window_margin_takes_the_shorter_side(low, high, margin):
    delays = np.linspace(low, high, rxclk.CODES) * PS
    assert rxclk.window_margin(delays) == pytest.approx(margin * PS)


@pytest.mark.parametrize("code, periods", [(0, 5), (1, 5), (2, 5), (3, 5), (4, 7), (8, 9), (16, 11), (32, 13), (48, 11)])
def test_carries_are_held_longer(code, periods):
    assert rxclk.hold_of(code) == pytest.approx(periods * T)


def test_codes_follow_one_another():
    assert rxclk.start_of(0) == pytest.approx(rxclk.SETTLE)
    assert rxclk.start_of(5) - rxclk.start_of(4) == pytest.approx(7 * T)
    assert rxclk.STOP == pytest.approx(rxclk.start_of(rxclk.CODES) + T / 2)


def test_code_sources_carry_the_complement():
    text = rxclk.code_pwl(5, VDD)
    numbers = np.array([float(field) for field in text[4:-1].split()])
    times, values = numbers[0::2], numbers[1::2]
    for code in (0, 31, 32, 63):
        middle = rxclk.start_of(code) + rxclk.hold_of(code) / 2
        expected = 0.0 if code >= 32 else VDD
        assert np.interp(middle, times, values) == pytest.approx(expected)


# whole analysis on synthetic waveforms

def test_analyse_recovers_delay_above_one_period():
    data = bench_data(lambda code: (100 + 1.5 * code) * PS)
    result = rxclk.analyse(data, VDD)
    assert result["delays"][0] == pytest.approx(100 * PS, abs=0.2 * PS)
    assert result["delays"][-1] == pytest.approx(194.5 * PS, abs=0.2 * PS)
    assert result["duty"] < 0.2 * PS
    assert result["input_swing"] == pytest.approx(0.14, rel=0.01)
    assert result["power"][0] == pytest.approx(0.7, rel=1e-3)


def test_analyse_sees_short_high_time_and_skew():
    short = rxclk.analyse(bench_data(lambda code: 120 * PS, ck_high=T / 2 - 4 * PS), VDD)
    assert short["duty"] == pytest.approx(4 * PS, abs=0.2 * PS)
    skewed = rxclk.analyse(bench_data(lambda code: 120 * PS, skew=3 * PS), VDD)
    assert skewed["duty"] == pytest.approx(3 * PS, abs=0.2 * PS)


def test_analyse_flags_a_backward_step():
    delays = rxclk.analyse(bench_data(lambda code: (100 + 1.5 * code - (4 if code == 32 else 0)) * PS), VDD)["delays"]
    assert rxclk.backward_codes(delays) == [32]


def test_analyse_refuses_a_missing_waveform():
    data = bench_data(lambda code: 120 * PS)
    del data["xdly.ck_4"]
    with pytest.raises(rxclk.BenchError):
        rxclk.analyse(data, VDD)


# deck and stimulus

def deck_text():
    with open(rxclk.DECK) as handle:
        return handle.read()


def test_deck_matches_the_schedule_and_the_probes():
    rxclk.check_deck(deck_text())


@pytest.mark.parametrize("old, new", [
    (".tran 0.5p 50.0625n", ".tran 0.5p 27.5625n"),
    (".tran 0.5p 50.0625n", ".tran 0.5p 50.0625"),
    (".tran 0.5p 50.0625n", ".tran 0.5p stop"),
    (".include cells.spice", "* no cells"),
    (".include rxclk_stimulus.sp", "* no stimulus"),
    ("v(xdly.ck_4) v(xdly.ckb_2)", "v(xdly.ckb_2) v(xdly.ck_4)"),
    (" i(vrx)", ""),
    ("wrdata rxclk.dat", "wrdata other.dat"),
    (".control", ".tran 1p 1n\n.control"),
    ("run\n", "tran 1p 1n\nrun\n"),
])
def test_deck_check_refuses_a_garbled_deck(old, new):
    text = deck_text()
    assert old in text
    with pytest.raises(rxclk.BenchError):
        rxclk.check_deck(text.replace(old, new))


def test_deck_starts_both_deskew_chains_in_one_clock_state():
    state = {}
    for line in deck_text().splitlines():
        if line.startswith(".ic"):
            for item in line.split()[1:]:
                node, value = item.split("=")
                state[node] = value
    for section in range(1, 6):
        ck, ckb = ("0", "{vdd}") if section % 2 else ("{vdd}", "0")
        for net in (f"ck_d{section}", f"ck_{section}"):
            assert state[f"v(xdly.{net})"] == ck
        for net in (f"ckb_d{section}", f"ckb_{section}"):
            assert state[f"v(xdly.{net})"] == ckb
    assert state["v(ck)"] == "{vdd}" and state["v(ckb)"] == "0"
    assert state["v(cmos)"] == "{vdd}" and state["v(cmosb)"] == "0"


def test_stimulus_drives_every_code_bit_and_both_clock_sides():
    text = rxclk.stimulus_text(VDD)
    for bit in range(rxclk.BITS):
        assert f"vcode{bit} code{bit}_src 0 PWL(" in text
        assert f"xcode{bit} 0 vdd code{bit}_src code{bit} INVx4_ASAP7_75t_L" in text
    assert "vclkp clkp_src 0 PWL(" in text and "vclkn clkn_src 0 PWL(" in text
    last = max(float(field) for field in text.split("vclkp clkp_src 0 PWL(")[1].split(")")[0].split()[0::2])
    assert last > rxclk.STOP - T
