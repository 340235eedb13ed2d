"""Figures before and after the benches' cuts."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import reference  # noqa: E402


def write(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def test_tolerances_by_name():
    assert reference.tolerance("eye_height_mv") == (1.0, "mV")
    assert reference.tolerance("setup_margin_ps") == (1.0, "ps")
    assert reference.tolerance("eye_width_ui")[0] == pytest.approx(0.016)
    assert reference.tolerance("prbs_errors") == (0.0, "exact")
    assert reference.tolerance("code_post") == (0.0, "exact")
    assert reference.tolerance("rx_div_phase") == (0.0, "exact")
    # a time that carries a code in its name is still a time
    assert reference.tolerance("delay_code_05_ps") == (1.0, "ps")
    assert reference.tolerance("duty_error_pct") is None
    assert reference.tolerance("cpu_minutes") is None


def test_figures_within_and_moved(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    write(old, "lane", "tt", "eye_height_mv = 138.3\nprbs_errors = 0\neye_width_ui = 0.922\nenergy_pj = 0.377\n")
    write(new, "lane", "tt", "eye_height_mv = 139.0\nprbs_errors = 1\neye_width_ui = 0.953\nenergy_pj = 0.380\n")
    rows = {row[2]: row for row in reference.compare(reference.runs(str(old)), reference.runs(str(new)))}
    assert rows["eye_height_mv"][7] == "within"
    assert rows["eye_height_mv"][5] == pytest.approx(0.7)
    assert rows["prbs_errors"][7] == "moved"
    # 0.031 UI is about 1.9 ps
    assert rows["eye_width_ui"][7] == "moved"
    assert rows["energy_pj"][6] == "shown"


def test_a_height_off_by_two_mv_is_caught_in_either_direction(tmp_path):
    for before, after in ((85.3, 87.3), (87.3, 85.3)):
        old, new = tmp_path / f"old{before}", tmp_path / f"new{before}"
        write(old, "lane", "ss", f"eye_height_mv = {before}\n")
        write(new, "lane", "ss", f"eye_height_mv = {after}\n")
        (row,) = reference.compare(reference.runs(str(old)), reference.runs(str(new)))
        assert row[7] == "moved"


def test_split_bench_is_found_through_moved(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    write(old, "driver", "ss", "absorber_ratio = 0.174\nheadroom_p_ps = 235.8\n")
    write(new, "driver", "ss", "absorber_ratio = 0.174\n")
    write(new, "drvlevels", "ss", "headroom_p_ps = 235.9\n")
    rows = reference.compare(reference.runs(str(old)), reference.runs(str(new)), {"drvlevels": "driver"})
    assert [row[6:] for row in rows] == [("shown", ""), ("1 ps", "within")]
    rows = reference.compare(reference.runs(str(old)), reference.runs(str(new)))
    assert rows[1][7] == "missing"


def test_missing_bench_or_log_fails(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    write(old, "mux", "tt", "mux_errors_main = 0\n")
    write(new, "rxclk", "tt", "step_ps_max = 2.4\n")
    with pytest.raises(reference.ReferenceError, match="no mux at tt"):
        reference.compare(reference.runs(str(old)), reference.runs(str(new)))
    (new / "spec" / "rxclk" / "tt" / "command.log").unlink()
    with pytest.raises(reference.ReferenceError, match="no log"):
        reference.runs(str(new))


def test_log_without_figures_fails(tmp_path):
    write(tmp_path, "mux", "tt", "ngspice said nothing useful\n")
    with pytest.raises(reference.ReferenceError, match="no figure"):
        reference.runs(str(tmp_path))


def test_main_exits_one_on_a_moved_figure(tmp_path, capsys):
    old, new = tmp_path / "old", tmp_path / "new"
    write(old, "mux", "tt", "margin_main_ps = 26.3\n")
    write(new, "mux", "tt", "margin_main_ps = 24.0\n")
    assert reference.main([str(old), str(new)]) == 1
    assert '"mux", "tt", "margin_main_ps", "26.3", "24", "-2.3", "1 ps", "moved"' in capsys.readouterr().out


def test_files_beside_the_benches_are_passed_over(tmp_path):
    write(tmp_path, "mux", "tt", "margin_main_ps = 26.3\n")
    (tmp_path / "spec" / "table.md").write_text("| row |\n")
    assert list(reference.runs(str(tmp_path))) == [("mux", "tt")]


def test_a_run_with_no_bench_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| row |\n")
    with pytest.raises(reference.ReferenceError, match="no bench run"):
        reference.runs(str(tmp_path))
