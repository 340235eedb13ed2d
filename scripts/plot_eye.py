#!/usr/bin/env python3
"""Draws the eye at the slicer input from a lane run folder, such as doc/img/eye_tt.png."""

import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402
from lugvane import measure, spice  # noqa: E402
from lugvane import model_params as mp  # noqa: E402

# The translucent traces give thousands of shades, so the image is cut to a palette to stay small.
PALETTE_COLOURS = 48


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_eye.py RUN_FOLDER OUTPUT.png")
    folder, output = sys.argv[1:]
    with open(os.path.join(folder, "model.params")) as handle:
        corner = mp.parse_params(handle.read())["corner"]
    waves = spice.read_named(os.path.join(folder, "lane_waves.txt"), lane.WAVE_ROWS)
    time = waves["time"]
    vdiff = waves["v(rxdp)"] - waves["v(rxdn)"]
    sequence = lane.eye.lane_sequence()
    t_first = measure.align(time, vdiff, sequence, lane.UI, lane.START, lane.START + lane.LATENCY_BITS * lane.UI)
    start = t_first + lane.SETTLE_BITS * lane.UI
    eye = measure.eye(time, vdiff, sequence[lane.SETTLE_BITS:], lane.UI, start)

    # two UI a trace, centred on the phase where the eye is tallest (measure.eye's phase),
    # which need not sit midway between the crossings
    centre = start + eye["phase"] * lane.UI
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    traces = int((time[-1] - centre) / lane.UI) - 2
    for index in range(traces):
        t0 = centre + (index - 1) * lane.UI
        keep = (time >= t0) & (time <= t0 + 2 * lane.UI)
        axis.plot((time[keep] - t0) / lane.UI - 1, vdiff[keep] * 1e3, color="tab:blue", alpha=0.25, lw=0.7)
    axis.axvline(0, color="k", lw=0.6, ls="--")
    axis.set_xlabel("time from the tallest phase (UI)")
    axis.set_ylabel("slicer input (mV, differential)")
    axis.set_title(f"Lane at {corner}, {traces} UI: height {eye['height'] * 1e3:.0f} mV, width {eye['width_ui']:.2f} UI")
    axis.set_xlim(-1, 1)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(PALETTE_COLOURS).save(output, optimize=True)


if __name__ == "__main__":
    main()
