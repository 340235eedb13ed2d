import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def read(name):
    return (CASES / name).read_text()


def case_lines(text):
    return [line for line in text.splitlines() if bench.CASE.match(line)]


# cases run output

def test_known_output():
    text = read("logic_cases.txt")
    figures = bench.parse_figures(text, bench.CASES_FIGURES, bench.CASE)
    assert figures == {"failures": 1, "cases": 3, "impossible_cal_flagged": 0,
                       "prbs15_bits": 1048576, "prbs15_errors": 0}
    bench.check_cases(figures, case_lines(text))


def test_listed_miss_leaves_failures():
    text = read("logic_cases.txt")
    figures = bench.parse_figures(text, bench.CASES_FIGURES, bench.CASE)
    failed = [bench.CASE_NAME.match(line).group(1) for line in case_lines(text)
              if bench.CASE_NAME.match(line).group(2) == "FAIL"]
    misses = bench.read_misses(f"# comment\n\n{failed[0]}   fails for a reason\n")
    counted = bench.apply_misses(figures, case_lines(text), misses)
    assert counted["failures"] == figures["failures"] - 1
    assert counted["listed_misses"] == 1
    assert bench.apply_misses(figures, case_lines(text), {})["failures"] == figures["failures"]


def test_listed_miss_that_passes_or_is_absent_fails():
    text = read("logic_cases.txt")
    figures = bench.parse_figures(text, bench.CASES_FIGURES, bench.CASE)
    passed = [bench.CASE_NAME.match(line).group(1) for line in case_lines(text)
              if bench.CASE_NAME.match(line).group(2) == "pass"]
    with pytest.raises(bench.BenchError, match="passes"):
        bench.apply_misses(figures, case_lines(text), {passed[0]: "reason"})
    with pytest.raises(bench.BenchError, match="not a case"):
        bench.apply_misses(figures, case_lines(text), {"no_such_case": "reason"})


@pytest.mark.parametrize("text", ["post_choice\n", "Post_choice reason\n", "post_choice a\npost_choice b\n"])
def test_garbled_miss_list_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_misses(text)


def test_committed_miss_list_parses():
    misses = bench.read_misses((ROOT / bench.MISSES).read_text())
    assert all(reason for reason in misses.values())


def test_garbled_figure_fails():
    with pytest.raises(bench.BenchError, match="can't be parsed"):
        bench.parse_figures(read("logic_cases_garbled.txt"), bench.CASES_FIGURES, bench.CASE)


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="missing figures: cases"):
        bench.parse_figures(read("logic_cases_missing.txt"), bench.CASES_FIGURES, bench.CASE)


def test_failures_must_match_case_lines():
    text = read("logic_cases_miscounted.txt")
    figures = bench.parse_figures(text, bench.CASES_FIGURES, bench.CASE)
    with pytest.raises(bench.BenchError, match="failed case lines"):
        bench.check_cases(figures, case_lines(text))


def test_case_count_must_match_case_lines():
    text = read("logic_cases.txt")
    figures = bench.parse_figures(text, bench.CASES_FIGURES, bench.CASE)
    with pytest.raises(bench.BenchError, match="case lines"):
        bench.check_cases(figures, case_lines(text)[:-1])


def test_flag_outside_zero_one_fails():
    text = read("logic_cases.txt").replace("impossible_cal_flagged = 0", "impossible_cal_flagged = 2")
    figures = bench.parse_figures(text, bench.CASES_FIGURES, bench.CASE)
    with pytest.raises(bench.BenchError, match="not 0 or 1"):
        bench.check_cases(figures, case_lines(text))


@pytest.mark.parametrize("line", ["failures = 1.5", "failures =", "failures = 1 2", "Failures = 1"])
def test_malformed_figure_lines_fail(line):
    text = read("logic_cases.txt").replace("failures = 1", line)
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, bench.CASES_FIGURES, bench.CASE)


def test_repeated_figure_fails():
    text = read("logic_cases.txt") + "cases = 3\n"
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_figures(text, bench.CASES_FIGURES, bench.CASE)


def test_empty_output_fails():
    with pytest.raises(bench.BenchError, match="missing figures"):
        bench.parse_figures("", bench.CASES_FIGURES, bench.CASE)


# reset test output

def test_reset_figure_and_messages():
    text = "reset test: 74 outputs checked\nunknown_outputs = 3\n"
    figures = bench.parse_figures(text, bench.RESET_FIGURES, re.compile(r"^(?!.*=)"))
    assert figures == {"unknown_outputs": 3}


def test_reset_garbled_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_figures("unknown_outputs = x\n", bench.RESET_FIGURES, re.compile(r"^(?!.*=)"))


# runs

def test_failing_command_fails():
    with pytest.raises(bench.BenchError, match="exited with 3"):
        bench.run([sys.executable, "-c", "import sys; sys.exit(3)"], "stand-in")


def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", str(tmp_path))
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.main()


# the bench's pattern checks and model sweeps, in C++

SWEEP_TEST = ROOT / "build" / "logic" / "logic_sweep_test"


def run_sweep_test(params):
    assert SWEEP_TEST.is_file(), "build/logic/logic_sweep_test is not built (make logic)"
    return subprocess.run([str(SWEEP_TEST), str(params)], capture_output=True, text=True)


def test_sweep_known_answers():
    result = run_sweep_test(CASES / "model_example.params")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout
    assert result.stdout.rstrip().endswith("failures = 0")


def test_sweep_missing_params_fails(tmp_path):
    result = run_sweep_test(tmp_path / "none.params")
    assert result.returncode != 0


def test_sweep_garbled_params_fails(tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text((CASES / "model_example.params").read_text().replace("dsk_glitch_ps = 30", "dsk_glitch_ps = thirty"))
    result = run_sweep_test(garbled)
    assert result.returncode != 0
