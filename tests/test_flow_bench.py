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
    timing = flow.parse_timing(case("timing.log"), 13)
    assert timing["setup"] == -12.34
    assert timing["hold"] == 5.07
    assert timing["clocks"] == 13


def test_receive_slack_is_the_worst_path_after_its_marker():
    assert flow.parse_timing(case("timing.log"), 13)["receive"] == -1.5


def test_receive_slack_is_the_worst_in_either_order():
    text = case("timing.log").replace("8.25   slack (MET)", "X").replace("-1.50   slack (VIOLATED)", "8.25   slack (MET)")
    text = text.replace("X", "-1.50   slack (VIOLATED)")
    assert flow.parse_timing(text, 13)["receive"] == -1.5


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
        flow.parse_timing(case(name), 13)


def test_refuses_a_worst_slack_printed_twice():
    text = case("timing.log").replace("worst slack max -12.34\n", "worst slack max -12.34\nworst slack max 3.00\n")
    with pytest.raises(flow.BenchError):
        flow.parse_timing(text, 13)


def test_refuses_a_report_without_size():
    with pytest.raises(flow.BenchError):
        flow.parse_size(case("timing_no_area.log"))


def test_refuses_a_route_log_without_an_antenna_summary():
    with pytest.raises(flow.BenchError):
        flow.count_antennas(case("antennas_no_summary.log"))


def test_refuses_a_missing_report(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read(str(tmp_path / "5_route_drc.rpt"))


# global routing

def test_reads_the_overflow_that_stopped_global_routing():
    text = case("grt_congested.log")
    assert flow.global_route_overflow(text) == 336
    assert flow.stopped_on_congestion(text)


def test_a_clean_global_route_has_no_overflow_and_did_not_stop():
    text = case("grt_clean.log")
    assert flow.global_route_overflow(text) == 0
    assert not flow.stopped_on_congestion(text)


@pytest.mark.parametrize("first, last", [(7, 0), (0, 7)])
def test_takes_the_last_congestion_report_in_either_order(first, last):
    text = case("grt_clean.log").replace("0 /  0 /  0\n\n[INFO GRT-0018]", f"0 /  0 /  {first}\n\n[INFO GRT-0018]")
    text = text.replace("34.05%             0 /  0 /  0", f"34.05%             0 /  0 /  {last}")
    assert flow.global_route_overflow(text) == last


@pytest.mark.parametrize("text", ["[INFO GRT-0018] Total wirelength: 251390 um\n",
                                  "[INFO GRT-0096] Final congestion report:\nTotal  833263  283700  34.05%  0 / 0 / many\n",
                                  "[INFO GRT-0096] Final congestion report:\nM2  350232  132600  37.86%  0 / 0 / 0\n"])
def test_refuses_a_route_log_without_a_readable_total(text):
    with pytest.raises(flow.BenchError):
        flow.global_route_overflow(text)


# stage times

def test_reads_minutes_with_and_without_hours():
    assert flow.elapsed_minutes(case("grt_congested.log"), "grt") == pytest.approx(9 + 4.52 / 60)
    assert flow.elapsed_minutes(case("grt_clean.log"), "grt") == pytest.approx(67 + 57.25 / 60)


def test_adds_the_steps_of_a_stage_and_skips_stages_not_reached():
    line = "Elapsed time: {}[h:]min:sec. CPU time: user 1.0 sys 0.1 (99%). Peak memory: 1KB.\n"
    logs = {"1_1_yosys_canonicalize.log": line.format("0:30.00"), "1_2_yosys.log": line.format("1:30.00"),
            "2_1_floorplan.log": line.format("2:00.00"), "5_1_grt.log": line.format("1:02:00.00")}
    assert flow.stage_minutes(logs) == {"synthesis": 2.0, "floorplan": 2.0, "global_route": 62.0}


@pytest.mark.parametrize("text", ["", "Elapsed time: soon[h:]min:sec.\n",
                                  "Elapsed time: 0:30.00[h:]min:sec.\nElapsed time: 0:31.00[h:]min:sec.\n"])
def test_refuses_a_log_without_exactly_one_readable_time(text):
    with pytest.raises(flow.BenchError):
        flow.elapsed_minutes(text, "step")


def test_refuses_stage_times_without_synthesis():
    with pytest.raises(flow.BenchError):
        flow.stage_minutes({"2_1_floorplan.log": "Elapsed time: 2:00.00[h:]min:sec.\n"})


def test_refuses_a_missing_log_folder(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read_logs(str(tmp_path / "logs"))


# where the flow stopped

def test_a_clean_run_goes_through_global_routing():
    assert flow.route_outcome(0, {"5_1_grt.log": case("grt_clean.log"), "5_2_route.log": ""}) == (0, False)


def test_a_run_stopped_on_overflow_counts_it():
    assert flow.route_outcome(2, {"5_1_grt.log": case("grt_congested.log")}) == (336, True)


@pytest.mark.parametrize("status, logs", [
    (2, {"4_1_cts.log": ""}),
    (2, {"5_1_grt.log": case("grt_clean.log")}),
    (2, {"5_1_grt.log": case("grt_congested.log"), "5_2_route.log": ""}),
    (0, {}),
])
def test_any_other_stop_is_a_crash(status, logs):
    with pytest.raises(flow.BenchError):
        flow.route_outcome(status, logs)


# the lane block and the top read their own clock counts

def test_refuses_the_top_clock_count_for_the_lane_block():
    with pytest.raises(flow.BenchError):
        flow.parse_timing(case("timing.log"), flow.LANE.clocks)


def test_lane_and_top_expect_their_own_clocks():
    assert (flow.LANE.clocks, flow.TOP.clocks) == (6, 13)
    assert flow.parse_timing(case("timing.log"), flow.TOP.clocks)["clocks"] == 13
