import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import slicer  # noqa: E402

CELL = """* two cells
.subckt other a b
NM1 a b 0 0 nmos_lvt l=20n nfin=2 m=1
.ends other
.subckt sa_slicer inp inn q vdd vss
NM1 q inp vss vss nmos_lvt l=20n nfin=1 m=1
NM2 q inn vdd vdd pmos_lvt l=20n nfin=4 m=1
R1 inp inn {50*rscale} m=1
Cwire_q q 0 {cw}
.ends sa_slicer
"""


# netlist handling

def test_subckt_text_picks_the_named_block():
    text = slicer.subckt_text(CELL, "sa_slicer")
    assert text.startswith(".subckt sa_slicer")
    assert "NM2" in text and "other" not in text
    assert text.strip().endswith(".ends sa_slicer")


def test_subckt_text_missing_or_unclosed_fails():
    with pytest.raises(slicer.BenchError):
        slicer.subckt_text(CELL, "sa_latch")
    with pytest.raises(slicer.BenchError):
        slicer.subckt_text(".subckt sa_slicer a b\nNM1 a b 0 0 nmos_lvt nfin=1\n", "sa_slicer")


def test_mismatch_scales_with_fins_and_renames():
    body = slicer.subckt_text(CELL, "sa_slicer")
    text, shifts = slicer.with_mismatch(body, "sa_slicer_s00", np.random.default_rng(3), sigma_one_fin=0.01)
    expected = np.random.default_rng(3).normal(0.0, 1.0, 2) * [0.01, 0.01 / math.sqrt(4)]
    assert np.allclose(shifts, expected)
    lines = text.splitlines()
    assert lines[0].split()[1] == "sa_slicer_s00"
    assert lines[-1] == ".ends sa_slicer_s00"
    assert lines[1].endswith(f"delvtrand={shifts[0]:.6e}")
    assert lines[2].endswith(f"delvtrand={shifts[1]:.6e}")
    assert "delvtrand" not in lines[3] and "delvtrand" not in lines[4]


def test_mismatch_sigma_over_many_draws():
    body = ".subckt c a\n" + "".join(f"NM{i} a a 0 0 nmos_lvt nfin=4\n" for i in range(4000)) + ".ends c\n"
    _, shifts = slicer.with_mismatch(body, "c1", np.random.default_rng(1), sigma_one_fin=0.01)
    assert abs(np.std(shifts) - 0.005) < 0.0003


def test_mismatch_refuses_bad_devices():
    rng = np.random.default_rng(0)
    with pytest.raises(slicer.BenchError):
        slicer.with_mismatch(".subckt c a\nNM1 a a 0 0 nmos_lvt l=20n\n.ends c\n", "c1", rng)
    with pytest.raises(slicer.BenchError):
        slicer.with_mismatch(".subckt c a\nNM1 a a 0 0 nmos_lvt nfin=2 delvtrand=0.01\n.ends c\n", "c1", rng)
    with pytest.raises(slicer.BenchError):
        slicer.with_mismatch(".subckt c a\nR1 a 0 1k\n.ends c\n", "c1", rng)
    with pytest.raises(slicer.BenchError):
        slicer.with_mismatch(".subckt c a\nNM1 a a nmos_lvt nfin=2\n.ends c\n", "c1", rng)


# searches

def comparator(trip):
    return lambda value: 1 if value > trip else 0


@pytest.mark.parametrize("trip", [-0.0173, -0.0021, 0.0, 0.0049, 0.0262])
def test_bisection_finds_trip(trip):
    search = slicer.Bisection(-0.03, 0.03, 7)
    decide = comparator(trip)
    while not search.done:
        value = search.next_input()
        search.update(value, decide(value))
    assert abs(search.result() - trip) <= 0.06 / 2 ** 7


def test_bisection_uses_applied_value():
    search = slicer.Bisection(-0.03, 0.03, 1)
    search.update(0.004, 1)
    assert search.high == 0.004


def test_bisection_out_of_range_fails():
    for trip in (0.05, -0.05):
        search = slicer.Bisection(-0.03, 0.03, 6)
        decide = comparator(trip)
        while not search.done:
            value = search.next_input()
            search.update(value, decide(value))
        with pytest.raises(slicer.BenchError):
            search.result()


def test_majority():
    assert slicer.majority([1, 0, 1]) == 1
    assert slicer.majority([0, 0, 1]) == 0
    with pytest.raises(slicer.BenchError):
        slicer.majority([1, 0])
    with pytest.raises(slicer.BenchError):
        slicer.majority([])


def run_trim(offset_codes, start=32):
    """q is high (offset leans positive) while the code is above the balance point."""
    search = slicer.TrimSearch(start=start)
    while not search.done:
        bit = 1 if search.code > offset_codes else 0
        search.update([bit, bit, 1 - bit if search.code == 40 else bit])
    return search


@pytest.mark.parametrize("balance", [20.5, 31.5, 44.5])
def test_trim_stops_next_to_balance(balance):
    search = run_trim(balance)
    assert search.dithered and not search.pinned
    assert abs(search.code - balance) <= 0.5


def test_trim_direction():
    up = run_trim(35.5)
    down = run_trim(28.5)
    assert up.code > 32 > down.code


def test_trim_pins_at_either_end():
    low = run_trim(-3.0)
    high = run_trim(70.0)
    assert low.pinned and low.code == 0
    assert high.pinned and high.code == 63


def test_trim_refuses_update_after_done():
    search = run_trim(31.5)
    with pytest.raises(slicer.BenchError):
        search.update([1, 1, 1])


def test_code_bits_msb_first():
    assert slicer.code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert slicer.code_bits(5) == [0, 0, 0, 1, 0, 1]
    with pytest.raises(slicer.BenchError):
        slicer.code_bits(64)
    with pytest.raises(slicer.BenchError):
        slicer.code_bits(-1)


def test_push_pull_sets_differential():
    for target in (0.001, 0.01, -0.025):
        resistor, raised = slicer.push_pull(target)
        current = (2 * slicer.VREF - slicer.VREF) / (resistor + slicer.SIDE_OHMS)
        assert math.isclose(2 * slicer.SIDE_OHMS * current, abs(target), rel_tol=1e-9)
        assert raised == ("inp" if target > 0 else "inn")
    assert slicer.push_pull(0.0)[0] >= 1e9


# measures

def test_read_measures_with_times():
    log = """q_s00_0             =  6.998e-01
inner_max_rise      =  4.794171e-03 at=  1.690000e-10
supply_rx           =  -4.6e-05 from=  1.0e-10 to=  4.7e-10
Warning: something = odd text
"""
    found = slicer.read_measures(log)
    assert found["q_s00_0"] == pytest.approx(0.6998)
    assert found["inner_max_rise"] == pytest.approx(4.794171e-3)
    assert found["supply_rx"] == pytest.approx(-4.6e-5)
    assert "something" not in found


def test_decisions_from_outputs():
    instances = [dict(name="a"), dict(name="b")]
    found = {"q_a_0": 0.69, "qb_a_0": 0.01, "q_b_0": 0.02, "qb_b_0": 0.68,
             "inp_a": 0.36, "inn_a": 0.34, "inp_b": 0.34, "inn_b": 0.36}
    result = slicer.read_decisions(found, instances, 1, 0.7)
    assert result["a"][0] == [1] and result["b"][0] == [0]
    assert result["a"][1] == pytest.approx(0.02) and result["b"][1] == pytest.approx(-0.02)


def test_decisions_missing_or_garbled_fail():
    instances = [dict(name="a")]
    found = {"q_a_0": 0.69, "inp_a": 0.36, "inn_a": 0.34}
    with pytest.raises(slicer.BenchError):
        slicer.read_decisions(found, instances, 1, 0.7)
    found["qb_a_0"] = 3.5
    with pytest.raises(slicer.BenchError):
        slicer.read_decisions(found, instances, 1, 0.7)


# calibration bench with the driver on the line

import slicer_cal  # noqa: E402


def sense_case(bits, flip=None, weak=None):
    """Decisions that copy the sent bits, with one flipped or one weak if asked."""
    decisions = {}
    for which in slicer_cal.SLICERS:
        decisions[which] = []
        for index in range(4):
            bit = bits[slicer_cal.sampled_bit(which, index)]
            if flip == (which, index):
                bit = 1 - bit
            apart = 0.2 if weak == (which, index) else 0.7
            decisions[which].append((bit, apart))
    return decisions


def test_sampled_bits_interleave():
    assert slicer_cal.sampled_bit("rise", 0) == slicer_cal.LEAD_BITS
    assert slicer_cal.sampled_bit("fall", 0) == slicer_cal.LEAD_BITS + 1
    assert slicer_cal.sampled_bit("rise", 3) == slicer_cal.LEAD_BITS + 6


def test_patterns_start_high():
    for kind in ("idle", "toggle", "random"):
        assert slicer_cal.pattern(kind, 12)[0] == 1
    assert slicer_cal.pattern("toggle", 4) == [1, 0, 1, 0]
    assert slicer_cal.pattern("random", 40) == slicer_cal.pattern("random", 40)
    with pytest.raises(ValueError):
        slicer_cal.pattern("prbs", 4)


def test_count_errors_known_answer():
    bits = slicer_cal.pattern("random", slicer_cal.LEAD_BITS + 10)
    assert slicer_cal.count_errors(sense_case(bits), bits, 0.7) == 0
    assert slicer_cal.count_errors(sense_case(bits, flip=("fall", 2)), bits, 0.7) == 1
    assert slicer_cal.count_errors(sense_case(bits, flip=("rise", 1), weak=("fall", 3)), bits, 0.7) == 2


def test_count_errors_catches_swapped_slicers():
    bits = [1, 0] * 10
    decisions = sense_case(bits)
    swapped = {"rise": decisions["fall"], "fall": decisions["rise"]}
    assert slicer_cal.count_errors(swapped, bits, 0.7) == 8


def test_count_errors_missing_or_short_fails():
    bits = slicer_cal.pattern("random", slicer_cal.LEAD_BITS + 10)
    decisions = sense_case(bits)
    with pytest.raises(slicer.BenchError):
        slicer_cal.count_errors({"rise": decisions["rise"]}, bits, 0.7)
    with pytest.raises(slicer.BenchError):
        slicer_cal.count_errors(decisions, bits[:slicer_cal.LEAD_BITS + 5], 0.7)


def test_peak_to_peak():
    found = {"line_max": 0.061, "line_min": -0.043, "launch_max": 0.01, "launch_min": 0.03}
    assert slicer_cal.peak_to_peak(found, "line") == pytest.approx(0.104)
    with pytest.raises(slicer.BenchError):
        slicer_cal.peak_to_peak(found, "launch")
    with pytest.raises(slicer.BenchError):
        slicer_cal.peak_to_peak({"line_max": 0.061}, "line")


def test_initial_conditions_keep_the_channel_free():
    point = {"vb2": 0.278, "txp": 0.421, "inp": 0.414, "vcm": 0.358, "xmain.gatep4": 0.278,
             "xline.xlinep.m1": 0.42, "xbias.vb2_set": 0.3, "vtx#branch": -0.003}
    text = "\n".join(slicer_cal.initial_conditions(point))
    assert ".ic v(vb2)=0.278" in text and ".ic v(txp)=0.421" in text
    assert ".ic v(xmain.gatep4)=0.278" in text and ".ic v(xbias.vb2_set)=0.3" in text
    assert ".ic v(dp)={vdd}" in text and ".ic v(dn)=0" in text
    for absent in ("v(inp)", "v(vcm)", "xline", "#"):
        assert absent not in text
    with pytest.raises(slicer.BenchError):
        slicer_cal.initial_conditions({"txp": 0.42})


def test_power_up_ramps_supply_and_references_together():
    text = slicer_cal.bias_deck("header.spice", "cells.spice", "main.spice", True, "state.txt")
    lines = text.splitlines()
    assert "Vtx vdd_tx 0 pwl(0 0 2n {vdd})" in lines
    assert "Iref vdd_tx iref pwl(0 0 2n 20u)" in lines
    assert "Vref vref 0 pwl(0 0 2n 0.35)" in lines
    assert "tran 1n 40n 0 20p uic" in lines and "wrdata state.txt all" in lines
    assert "op" not in lines
    assert any(line.startswith("xsmall ") for line in lines)
    assert not any(line.startswith("xsmall ") for line in
                   slicer_cal.bias_deck("h", "c", "m", False, "s.txt").splitlines())


def test_transient_keeps_fixed_references():
    lines = slicer_cal.transmitter(False, slicer_cal.DRIVEN_NETS)
    assert "Iref vdd_tx iref 20u" in lines and "Vref vref 0 0.35" in lines
