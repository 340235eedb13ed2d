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


def test_reads_cpu_minutes_as_user_and_system():
    assert flow.cpu_minutes(case("grt_congested.log"), "grt") == pytest.approx((1602.10 + 31.95) / 60)


def test_adds_cpu_minutes_of_a_stage_apart_from_its_wall_minutes():
    line = "Elapsed time: {}[h:]min:sec. CPU time: user {} sys {} (99%). Peak memory: 1KB.\n"
    logs = {"1_2_yosys.log": line.format("1:00.00", "90.0", "30.0"),
            "5_2_route.log": line.format("10:00.00", "2340.0", "60.0"), "5_3_fillcell.log": line.format("0:06.00", "3.0", "3.0")}
    assert flow.stage_minutes(logs, flow.cpu_minutes) == {"synthesis": 2.0, "detailed_route": 40.0, "fill": 0.1}
    assert flow.stage_minutes(logs) == {"synthesis": 1.0, "detailed_route": 10.0, "fill": 0.1}


@pytest.mark.parametrize("text", ["Elapsed time: 0:30.00[h:]min:sec.\n",
                                  "Elapsed time: 0:30.00[h:]min:sec. CPU time: user lots sys 0.1 (9%).\n"])
def test_refuses_a_log_without_a_readable_cpu_time(text):
    with pytest.raises(flow.BenchError):
        flow.cpu_minutes(text, "step")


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


# a lane block that stops in global routing

LANE_TIMING = {"slow": {"setup": 12.5, "hold": 3.0, "receive": 20.0, "clocks": 6},
               "fast": {"setup": 40.0, "hold": 1.5, "receive": 30.0, "clocks": 6}}
ELAPSED_LINE = "Elapsed time: 0:30.00[h:]min:sec. CPU time: user 54.0 sys 6.0 (200%). Peak memory: 1KB.\n"


def stopped_lane_logs():
    return {"1_2_yosys.log": ELAPSED_LINE, "5_1_grt.log": case("grt_congested.log")}


def run_bench(monkeypatch, tmp_path, lane_status, lane_logs, cores=None):
    """The bench's main with the flow and the timing sessions replaced; the designs it ran and its figures.

    The thread counts that the flow was given go into cores when it is a list.
    """
    ran, timed = [], []

    def run_flow(design, flow_home, work, count):
        ran.append(design.name)
        if cores is not None:
            cores.append(count)
        return (lane_status, lane_logs) if design is flow.LANE else (0, {})

    def time_design(design, flow_home, work, stopped, extra_libs):
        timed.append((design.name, stopped))
        return LANE_TIMING, {"die_area_um2": 2116.0, "cells": 5059}

    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(flow, "run_flow", run_flow)
    monkeypatch.setattr(flow, "time_design", time_design)
    flow.main()
    return ran, timed


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_a_lane_stopped_on_overflow_counts_it_and_runs_no_top(monkeypatch, tmp_path, capsys):
    ran, timed = run_bench(monkeypatch, tmp_path, 2, stopped_lane_logs())
    figures = printed(capsys.readouterr().out)
    assert ran == ["ctrl_lane"]
    assert timed == [("ctrl_lane", True)]
    assert figures["route_violations"] == "336"
    assert figures["lane_global_route_overflow"] == "336"
    assert figures["top_flow_ran"] == "0"
    assert figures["timed_after_step"] == "4"
    assert (figures["minutes_lane_synthesis"], figures["cpu_minutes_lane_synthesis"]) == ("0.5", "1")
    assert float(figures["minutes_lane_global_route"]) == pytest.approx(9.1)
    assert "cpu_minutes" in figures


def test_a_lane_stop_prints_no_slack_of_the_whole_controller(monkeypatch, tmp_path, capsys):
    run_bench(monkeypatch, tmp_path, 2, stopped_lane_logs())
    figures = printed(capsys.readouterr().out)
    for name in ("setup_slack_ps", "hold_slack_ps", "receive_setup_slack_ps", "cells", "die_area_um2"):
        assert name not in figures


def test_a_lane_stop_prints_the_lane_slacks_by_corner(monkeypatch, tmp_path, capsys):
    run_bench(monkeypatch, tmp_path, 2, stopped_lane_logs())
    figures = printed(capsys.readouterr().out)
    assert (figures["lane_setup_slack_slow_ps"], figures["lane_setup_slack_fast_ps"]) == ("12.5", "40")
    assert (figures["lane_hold_slack_slow_ps"], figures["lane_hold_slack_fast_ps"]) == ("3", "1.5")
    assert figures["lane_receive_setup_slack_ps"] == "20"


@pytest.mark.parametrize("slow, fast", [(20.0, 30.0), (30.0, 20.0)])
def test_a_lane_stop_takes_the_worse_receive_slack_in_either_order(slow, fast):
    timing = {"slow": dict(LANE_TIMING["slow"], receive=slow), "fast": dict(LANE_TIMING["fast"], receive=fast)}
    figures = flow.lane_stop_figures(336, timing, {"die_area_um2": 2116.0, "cells": 5059}, stopped_lane_logs(), 0)
    assert figures["lane_receive_setup_slack_ps"] == 20.0


def test_a_lane_stop_without_a_synthesis_log_is_refused():
    logs = {"5_1_grt.log": case("grt_congested.log")}
    with pytest.raises(flow.BenchError):
        flow.lane_stop_figures(336, LANE_TIMING, {"die_area_um2": 2116.0, "cells": 5059}, logs, 0)


@pytest.mark.parametrize("status, logs", [
    (2, {"1_2_yosys.log": ELAPSED_LINE, "4_1_cts.log": ELAPSED_LINE}),
    (2, {"1_2_yosys.log": ELAPSED_LINE, "5_1_grt.log": case("grt_clean.log")}),
])
def test_any_other_stop_of_the_lane_is_a_crash(monkeypatch, tmp_path, status, logs):
    with pytest.raises(flow.BenchError):
        run_bench(monkeypatch, tmp_path, status, logs)


# threads of the flow

def test_the_flow_threads_sleep_at_their_barriers(monkeypatch, tmp_path):
    seen = {}

    def run(command, log, env=None, may_fail=False):
        seen["env"], seen["command"] = env, command
        return 0

    monkeypatch.setattr(flow, "run", run)
    monkeypatch.setattr(flow, "read_logs", lambda folder: {})
    flow.run_flow(flow.LANE, str(tmp_path), str(tmp_path), "3")
    assert seen["env"]["OMP_WAIT_POLICY"] == "PASSIVE"
    assert "NUM_CORES=3" in seen["command"]


def test_a_pinned_run_takes_only_its_own_cores(monkeypatch, tmp_path):
    cores = []
    monkeypatch.delenv("FLOW_CORES", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    run_bench(monkeypatch, tmp_path, 2, stopped_lane_logs(), cores)
    assert cores == ["2"]
