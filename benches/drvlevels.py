#!/usr/bin/env python3
"""Transmit driver levels: leg headroom, swing around a long hold, and the IBIS tables."""

import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)
sys.path.insert(0, BENCHES)

import driver  # noqa: E402
from lugvane import ibis_bench, spice  # noqa: E402

UI = driver.UI
HOLD = 20e-9
RUN_BITS = 8
TMAX_HOLD = 5e-12


def bits_hold():
    hold_bits = int(round(HOLD / UI))
    runs = [(0, 1), (1, RUN_BITS), (0, RUN_BITS), (1, hold_bits), (0, RUN_BITS), (1, RUN_BITS)]
    return np.concatenate([np.full(length, level, dtype=np.int8) for level, length in runs])


def hold_case(corner):
    """Main tap alone: 8-bit runs, a long hold with dp high, then 8-bit runs again."""
    bits = bits_hold()
    data = driver.simulate("hold", corner, bits, 0, True, False, TMAX_HOLD)
    time = data["time"]
    vdiff = data["outp"] - data["outn"]
    first = driver.QUIET - UI
    hold_bits = int(round(HOLD / UI))

    def run_end(bit_index):
        # mean over the last two bits of a run, after the edge has settled
        end = first + (bit_index + 1) * UI
        return driver.settled_level(time, vdiff, end - 2 * UI, end)

    before_high = run_end(RUN_BITS)
    before_low = run_end(2 * RUN_BITS)
    hold_high = run_end(2 * RUN_BITS + hold_bits)
    after_low = run_end(3 * RUN_BITS + hold_bits)
    after_high = run_end(4 * RUN_BITS + hold_bits)
    return {
        "swing": before_high - before_low,
        "hold_swing": hold_high - after_low,
        "after_swing": after_high - after_low,
    }


def main():
    _, corner = driver.bench_corner()
    levels = driver.prbs_case("headroom", corner, True, True)
    hold = hold_case(corner)
    ibis = ibis_bench.run(corner, driver)
    figures = {
        "headroom_p_mv": levels["headroom_p"] * 1e3,
        "headroom_n_mv": levels["headroom_n"] * 1e3,
        "swing_mv": hold["swing"] * 1e3,
        "hold_swing_mv": hold["hold_swing"] * 1e3,
        "after_hold_swing_mv": hold["after_swing"] * 1e3,
        "ibis_swing_mv": ibis["swing"] * 1e3,
        "ibis_edge_ps": ibis["edge"] * 1e12,
        "ibis_edge_fall_ps": ibis["edge_fall"] * 1e12,
        "ibis_post_weight": ibis["post_weight"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        status = main()
        spice.print_cpu()
        sys.exit(status)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"drvlevels bench failed: {error}", file=sys.stderr)
        sys.exit(1)
