import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_reads_worst_slacks_and_the_receive_section():
    timing = flow.parse_timing(case("timing.log"))
    assert timing["setup"] == -12.34
    assert timing["hold"] == 5.07
    assert timing["clocks"] == 21


def test_receive_slack_is_the_worst_path_after_its_marker():
    assert flow.parse_timing(case("timing.log"))["receive"] == -1.5


def test_receive_slack_is_the_worst_in_either_order():
    text = case("timing.log").replace("8.25   slack (MET)", "X").replace("-1.50   slack (VIOLATED)", "8.25   slack (MET)")
    text = text.replace("X", "-1.50   slack (VIOLATED)")
    assert flow.parse_timing(text)["receive"] == -1.5


def test_reads_die_area_and_cells():
    assert flow.parse_size(case("timing.log")) == {"die_area_um2": 14520.25, "cells": 51234}


@pytest.mark.parametrize("values", [(-3.5, 12.0), (12.0, -3.5)])
def test_worst_slack_is_the_lower_in_either_order(values):
    assert flow.worst(iter(values)) == -3.5


def test_counts_router_markers():
    assert flow.count_drc(case("route_drc.rpt")) == 3
    assert flow.count_drc("") == 0


def test_counts_antenna_nets_not_pins():
    assert flow.count_antennas(case("antennas.log")) == 2


@pytest.mark.parametrize("first, last", [(3, 2), (2, 3)])
def test_takes_the_last_antenna_summary_in_either_order(first, last):
    lines = case("route.log").splitlines()
    lines[1] = f"[INFO ANT-0002] Found {first} net violations."
    lines[4] = f"[INFO ANT-0002] Found {last} net violations."
    assert flow.count_antennas("\n".join(lines)) == last


@pytest.mark.parametrize("name", ["timing_no_receive.log", "timing_garbled.log", "timing_clocks_missing.log"])
def test_refuses_a_bad_timing_report(name):
    with pytest.raises(flow.BenchError):
        flow.parse_timing(case(name))


def test_refuses_a_worst_slack_printed_twice():
    text = case("timing.log").replace("worst slack max -12.34\n", "worst slack max -12.34\nworst slack max 3.00\n")
    with pytest.raises(flow.BenchError):
        flow.parse_timing(text)


def test_refuses_a_report_without_size():
    with pytest.raises(flow.BenchError):
        flow.parse_size(case("timing_no_area.log"))


def test_refuses_a_route_log_without_an_antenna_summary():
    with pytest.raises(flow.BenchError):
        flow.count_antennas(case("antennas_no_summary.log"))


def test_refuses_a_missing_report(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read(str(tmp_path / "5_route_drc.rpt"))
