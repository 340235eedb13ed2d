"""Crossed-corner report: signoff tables in, page out."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossed  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FIXTURES = os.path.join(ROOT, "tests", "fixtures")


def test_table_read():
    rows = crossed.read_table(os.path.join(FIXTURES, "signoff_table.md"))
    assert len(rows) == 1
    assert rows[0]["worst"] == "0.838"
    assert rows[0]["limit"] == "at most 3"
    assert rows[0]["status"] == "met on the schematic"


def test_short_row_fails():
    with pytest.raises(crossed.ReportError):
        crossed.read_table(os.path.join(CASES, "table_short_row.md"))


def test_headerless_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("duty | 0.8\n")
    with pytest.raises(crossed.ReportError):
        crossed.read_table(str(path))


def fake_out(tmp_path, missing=None, crash=None):
    for case, _, _, _ in crossed.CASES:
        for bench, _ in crossed.BENCHES:
            if (case, bench) == missing:
                continue
            folder = tmp_path / case / bench
            (folder / "spec").mkdir(parents=True)
            code = 1 if (case, bench) == crash else 0
            (tmp_path / case / f"{bench}.log").write_text(f"commit abc1234\nsignoff sim\nsome error here\nexit {code}\n")
            if code == 0:
                with open(os.path.join(FIXTURES, "signoff_table.md")) as handle:
                    (folder / "spec" / "table.md").write_text(handle.read())
    return str(tmp_path)


def test_page_names_run_and_failure(tmp_path):
    out = fake_out(tmp_path, crash=("ss_cold", "driver"))
    text = crossed.page(crossed.results(out))
    assert "(abc1234)" in text
    assert "the run failed" in text
    assert text.count("met on the schematic") == len(crossed.CASES) * len(crossed.BENCHES) - 1


def test_missing_run_fails(tmp_path):
    out = fake_out(tmp_path, missing=("ff_hot_low", "rxclk"))
    with pytest.raises(crossed.ReportError):
        crossed.results(out)


def test_log_without_commit_fails(tmp_path):
    out = fake_out(tmp_path)
    log = os.path.join(out, "ss_cold", "dcc.log")
    with open(log) as handle:
        text = handle.read()
    with open(log, "w") as handle:
        handle.write(text.split("\n", 1)[1])
    with pytest.raises(crossed.ReportError):
        crossed.results(out)


def test_commands_cross_the_corner():
    line = crossed.command("ff_hot_low", "dcc")
    assert line[line.index("--corner") + 1] == "ff"
    assert ["--at", "temp=125"] == line[line.index("--at"):line.index("--at") + 2]
    assert "vdd=0.665" in line
