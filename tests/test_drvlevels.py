import importlib.util
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("drvlevels_bench", os.path.join(ROOT, "benches", "drvlevels.py"))
drvlevels = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drvlevels)


def test_hold_pattern_holds_dp_high_for_the_whole_stretch():
    bits = drvlevels.bits_hold()
    hold_bits = int(round(drvlevels.HOLD / drvlevels.UI))
    start = 1 + 2 * drvlevels.RUN_BITS
    assert np.all(bits[start:start + hold_bits] == 1)
    assert bits[start - 1] == 0 and bits[start + hold_bits] == 0
    assert np.all(bits[start + hold_bits:start + hold_bits + drvlevels.RUN_BITS] == 0)
