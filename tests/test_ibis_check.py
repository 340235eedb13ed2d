import importlib.util
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ibis_check")
IBS = os.path.join(ROOT, "tests", "cases", "ibis_small.ibs")
AMI = os.path.join(ROOT, "tests", "cases", "ibis_small.ami")

spec = importlib.util.spec_from_file_location("ibis_check", os.path.join(ROOT, "scripts", "ibis_check.py"))
ibis_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ibis_check)


def check(folder, capsys):
    status = ibis_check.main([folder, IBS, AMI])
    return status, capsys.readouterr().err


def copy_of_agree(tmp_path):
    folder = str(tmp_path / "run")
    shutil.copytree(os.path.join(CASES, "agree"), folder)
    return folder


def edit_log(folder, corner, old, new):
    path = os.path.join(folder, "spec", "drvlevels", corner, "command.log")
    text = open(path).read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))


def test_agreeing_run_passes(capsys):
    status, errors = check(os.path.join(CASES, "agree"), capsys)
    assert status == 0 and errors == ""


@pytest.mark.parametrize("case, corner, words", [
    ("swing_ss", "ss", "swing 150.0 mV"),
    ("edge_ff", "ff", "rising edge 8.40 ps"),
    ("no_edge", "tt", "lacks ibis_edge_ps"),
])
def test_a_miss_names_its_corner(capsys, case, corner, words):
    status, errors = check(os.path.join(CASES, case), capsys)
    assert status == 1
    assert f"ibis-check: {corner}: " in errors and words in errors
    assert errors.strip().endswith(f"failed at {corner}")


def test_bounds_hold_either_way(tmp_path, capsys):
    # ss reads 150 mV and 18 ps in the IBIS file; the swing's 2% is of the bench's figure
    folder = copy_of_agree(tmp_path)
    for swing, edge, status in [("147.1", "18.9", 0), ("147.0", "18.9", 1), ("153.0", "17.1", 0),
                                ("153.0", "16.9", 1), ("153.1", "17.1", 1)]:
        log = os.path.join(folder, "spec", "drvlevels", "ss", "command.log")
        lines = [line for line in open(log) if not line.startswith(("ibis_swing_mv", "ibis_edge_ps"))]
        with open(log, "w") as handle:
            handle.writelines(lines + [f"ibis_swing_mv = {swing}\n", f"ibis_edge_ps = {edge}\n"])
        assert check(folder, capsys)[0] == status, (swing, edge)


def test_a_stale_post_weight_fails(tmp_path, capsys):
    folder = copy_of_agree(tmp_path)
    edit_log(folder, "ff", "ibis_post_weight = 0.2830", "ibis_post_weight = 0.2500")
    status, errors = check(folder, capsys)
    assert status == 1 and "ff: post_weight" in errors


@pytest.mark.parametrize("old, new, words", [
    ("ibis_swing_mv = 191.5", "ibis_swing_mv = abc", "not a number"),
    ("ibis_swing_mv = 191.5", "ibis_swing_mv = nan", "nan"),
    ("ibis_edge_ps = 12.4", "ibis_edge_ps = 12.4\nibis_edge_ps = 12.5", "twice"),
])
def test_a_garbled_figure_fails(tmp_path, capsys, old, new, words):
    folder = copy_of_agree(tmp_path)
    edit_log(folder, "tt", old, new)
    status, errors = check(folder, capsys)
    assert status == 1 and "tt: " in errors and words in errors


def test_a_missing_run_folder_fails(tmp_path, capsys):
    folder = copy_of_agree(tmp_path)
    shutil.rmtree(os.path.join(folder, "spec", "drvlevels", "ff"))
    status, errors = check(folder, capsys)
    assert status == 1 and "ff: no drvlevels bench log" in errors


def edit_tables(folder, corner, c_comp):
    path = os.path.join(folder, "spec", "drvlevels", corner, "ibis_figures.txt")
    text = open(path).read()
    lines = [line for line in text.splitlines() if not line.startswith("c_comp_f")]
    with open(path, "w") as handle:
        handle.write("\n".join(lines + [f"c_comp_f = {c_comp}"]) + "\n")


def test_c_comp_bounds_hold_either_way(tmp_path, capsys):
    # ss reads 150 fF in the IBIS file; the bench's 18 fF driver and the 132 fF pad agree, within 2% of theirs
    folder = copy_of_agree(tmp_path)
    for driver, status in [("20.9e-15", 0), ("21.1e-15", 1), ("15.1e-15", 0), ("14.9e-15", 1)]:
        edit_tables(folder, "ss", driver)
        status_found, errors = check(folder, capsys)
        assert status_found == status, driver
        assert status == 0 or ("ss: C_comp 150.00 fF" in errors and errors.strip().endswith("failed at ss"))


def test_c_comp_follows_the_corners_cscale(tmp_path, capsys):
    # with tt's cscale at ss the pad is 120 fF, so the bench gives 138 fF against the file's 150 fF
    folder = copy_of_agree(tmp_path)
    path = os.path.join(folder, "spec", "drvlevels", "ss", "header.spice")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("cscale=1.1", "cscale=1.0"))
    status, errors = check(folder, capsys)
    assert status == 1 and "ss: C_comp 150.00 fF in the IBIS file against 138.00 fF" in errors


def test_a_pad_in_the_package_fails(tmp_path, capsys):
    text = open(IBS).read()
    assert "C_pkg            0.0          0.0          0.0" in text
    ibs = tmp_path / "package.ibs"
    ibs.write_text(text.replace("C_pkg            0.0          0.0          0.0", "C_pkg            120f  108f  132f"))
    status = ibis_check.main([os.path.join(CASES, "agree"), str(ibs), AMI])
    errors = capsys.readouterr().err
    assert status == 1 and "[Package] C_pkg is 1.32e-13, not 0" in errors and "failed at tt, ss, ff" in errors


@pytest.mark.parametrize("name, old, new, words", [
    ("ibis_figures.txt", "c_comp_f = 22e-15\n", "", "lacks c_comp_f"),
    ("ibis_figures.txt", "corner = ff", "corner = ss", "IBIS tables of the ss corner"),
    ("header.spice", ".param cscale=0.9\n", "", "sets cscale 0 times"),
])
def test_garbled_tables_or_header_fail(tmp_path, capsys, name, old, new, words):
    folder = copy_of_agree(tmp_path)
    path = os.path.join(folder, "spec", "drvlevels", "ff", name)
    text = open(path).read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    status, errors = check(folder, capsys)
    assert status == 1 and "ff: " in errors and words in errors and errors.strip().endswith("failed at ff")


def test_another_bench_folder(tmp_path, capsys):
    folder = str(tmp_path / "run")
    shutil.copytree(os.path.join(CASES, "agree", "spec", "drvlevels"), os.path.join(folder, "spec", "ibis"))
    assert ibis_check.main([folder, IBS, AMI, "--bench", "ibis"]) == 0
    assert ibis_check.main([folder, IBS, AMI]) == 1
    assert "no drvlevels bench log" in capsys.readouterr().err


def test_a_missing_ibis_file_fails(tmp_path, capsys):
    status = ibis_check.main([os.path.join(CASES, "agree"), str(tmp_path / "none.ibs"), AMI])
    assert status == 1 and "failed at tt, ss, ff" in capsys.readouterr().err
