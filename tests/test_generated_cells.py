import filecmp
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# generator -> the schematics it writes into its output folder
GENERATED = {
    "rx_cells_sch.py": (["--cells"], ["rx_div.sch", "rx_demux.sch"]),
    "deskew_sch.py": ([], ["deskew.sch"]),
}


@pytest.mark.parametrize("script", sorted(GENERATED))
def test_committed_schematics_equal_a_fresh_run(script, tmp_path):
    flags, cells = GENERATED[script]
    if flags:
        arguments = flags + [str(tmp_path)]
    else:
        arguments = [str(tmp_path / cells[0])]
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script)] + arguments, check=True)
    for cell in cells:
        fresh = tmp_path / cell
        assert fresh.is_file(), f"{script} wrote no {cell}"
        assert filecmp.cmp(fresh, os.path.join(ROOT, "cells", cell), shallow=False), \
            f"cells/{cell} differs from a fresh run of scripts/{script}"
