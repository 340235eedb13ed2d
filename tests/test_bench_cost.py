"""Run cost records and the table of where each bench's time goes."""

import os
import sys

import pytest

from lugvane import spice

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import bench_cost  # noqa: E402

RUSAGE_LOG = """No. of Data Rows : 2125
Total iterations = 4251
Transient iterations = 4248
Transient timepoints = 2125
Accepted timepoints = 2125
Rejected timepoints = 3
Total analysis time (seconds) = 0.0154965
Transient analysis time = 0.0152938
"""


# the deck and its log

def test_usage_goes_before_the_last_endc():
    deck = "* t\n.control\nrun\n.endc\n.control\nwrdata x v(a)\n.endc\n.end\n"
    text = spice.with_usage(deck)
    assert text.count("rusage all") == 1
    assert text.index("rusage all") > text.index("wrdata")
    assert text.index("rusage all") < text.rindex(".endc")


def test_deck_without_control_is_left_alone():
    deck = "* t\n.tran 1p 2n\n.end\n"
    assert spice.with_usage(deck) == deck


def test_stop_time_of_dot_and_control_transients():
    assert spice.stop_time("* t\n.tran 1p 2n\n") == pytest.approx(2e-9)
    assert spice.stop_time(".control\ntran 1n 25n 0 20p uic\n.endc\n") == pytest.approx(25e-9)
    assert spice.stop_time(".tran 0.5p 53.125e-9 0 1e-12 uic\n") == pytest.approx(53.125e-9)
    assert spice.stop_time(".tran 1p 4300.0p 0 2.0p uic\n") == pytest.approx(4.3e-9)


def test_spice_number_refuses_garble():
    with pytest.raises(spice.SimulationError):
        spice.spice_number("2nn5")
    assert spice.spice_number("3meg") == pytest.approx(3e6)
    assert spice.spice_number("3m") == pytest.approx(3e-3)


def test_usage_reads_points_and_time():
    found = spice.usage(RUSAGE_LOG)
    assert found["accepted_points"] == 2125
    assert found["rejected_points"] == 3
    assert found["analysis_s"] == pytest.approx(0.0152938)


def test_usage_of_a_log_without_statistics_is_empty():
    assert spice.usage("No. of Data Rows : 10\n") == {}


def test_written_cost_reads_back(tmp_path):
    path = tmp_path / "run.cost"
    spice.write_cost(str(path), ".control\ntran 1p 4n\n.endc\n", RUSAGE_LOG, 12.5, 13.0)
    record = bench_cost.read_cost(str(path))
    assert record["cpu_s"] == 12.5
    assert record["stop_s"] == pytest.approx(4e-9)
    assert record["accepted_points"] == 2125


# the table

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_missing_field_fails(tmp_path):
    write(tmp_path / "a.cost", "cpu_s = 1\nwall_s = 1\n")
    with pytest.raises(bench_cost.CostError, match="stop_s"):
        bench_cost.read_cost(str(tmp_path / "a.cost"))


def test_garbled_line_fails(tmp_path):
    write(tmp_path / "a.cost", "cpu_s = 1\nwall_s = one\nstop_s = 1e-9\n")
    with pytest.raises(bench_cost.CostError, match="can't read"):
        bench_cost.read_cost(str(tmp_path / "a.cost"))


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_largest_run_in_either_order(order):
    records = {"small": {"cpu_s": 10.0, "stop_s": 1e-9, "accepted_points": 100},
               "large": {"cpu_s": 30.0, "stop_s": 3e-9, "accepted_points": 700}}
    runs = {name: records[name] for name in order}
    summary = bench_cost.summarise(runs)
    assert summary["largest"] == "large"
    assert summary["share"] == pytest.approx(0.75)
    assert summary["cpu_s"] == pytest.approx(40.0)
    assert summary["stop_ns"] == pytest.approx(4.0)
    assert summary["points"] == 800


def test_collect_groups_by_folder_and_reads_printed_minutes(tmp_path):
    write(tmp_path / "spec/lane/tt/lane.cost", "cpu_s = 600\nwall_s = 610\nstop_s = 2e-8\naccepted_points = 5000\n")
    write(tmp_path / "spec/lane/tt/bias.cost", "cpu_s = 60\nwall_s = 61\nstop_s = 4e-8\n")
    write(tmp_path / "spec/lane/tt/command.log", "eye_height_mv = 1\ncpu_minutes = 11.50\n")
    write(tmp_path / "spec/mux/ss/mux.cost", "cpu_s = 120\nwall_s = 121\nstop_s = 1e-8\n")
    found = bench_cost.collect(str(tmp_path))
    assert set(found) == {"spec/lane/tt", "spec/mux/ss"}
    lane = found["spec/lane/tt"]
    assert lane["runs"] == 2 and lane["largest"] == "lane"
    assert lane["cpu_s"] == pytest.approx(660.0)
    assert lane["printed_min"] == pytest.approx(11.5)
    assert found["spec/mux/ss"]["printed_min"] is None
    text = bench_cost.table(found)
    assert "| spec/lane/tt | 2 | 60.0 | 5000 | 11.00 | 11.50 | lane | 91% |" in text


def test_flow_step_logs_count(tmp_path):
    write(tmp_path / "flow/lane/5_2_route.log",
          "x\nElapsed time: 4:24.00[h:]min:sec. CPU time: user 1500.50 sys 19.50 (575%). Peak memory: 1KB.\n")
    write(tmp_path / "flow/lane/2_1_floorplan.log", "no time line here\n")
    found = bench_cost.collect(str(tmp_path))
    assert found["flow/lane"]["cpu_s"] == pytest.approx(1520.0)
    assert found["flow/lane"]["runs"] == 1


def test_garbled_step_time_fails(tmp_path):
    write(tmp_path / "flow/5_2_route.log", "Elapsed time: soon\n")
    with pytest.raises(bench_cost.CostError):
        bench_cost.collect(str(tmp_path))


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(bench_cost.CostError):
        bench_cost.collect(str(tmp_path))
    with pytest.raises(bench_cost.CostError):
        bench_cost.collect(str(tmp_path / "nothing"))
    assert bench_cost.main([str(tmp_path)]) == 1
