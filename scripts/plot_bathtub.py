#!/usr/bin/env python3
"""Draws the model's bathtub, estimated error ratio against sampling instant, from model run folders."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import lanemodel  # noqa: E402
from lugvane import model_params as mp  # noqa: E402

DESKEW_CODES = 64
UI_PS = 62.5
LEVEL_LOG10 = -12.0

# ber_log10() never reports below this, so a flat bottom means "at most"
FLOOR_LOG10 = -40.0

# the run prints the trained instant with four decimals
OFFSET_TOLERANCE_PS = 1e-3


class RunError(ValueError):
    pass


def read_run(folder):
    """Corner, parameter file, pattern file and trained codes of a model or lane bench run folder."""
    params = os.path.join(folder, "model.params")
    pattern = os.path.join(folder, "model_pattern.txt")
    log = os.path.join(folder, "command.log")
    for path in (params, pattern, log):
        if not os.path.isfile(path):
            raise RunError(f"{folder} holds no {os.path.basename(path)}")
    with open(params) as handle:
        corner = mp.parse_params(handle.read())["corner"]
    with open(log) as handle:
        text = handle.read()
    try:
        figures = lanemodel.parse_figures(text, lanemodel.CODE_FIGURES)
    except lanemodel.ModelError as error:
        raise RunError(f"{log}: {error}") from None

    codes = {}
    for name in lanemodel.CODE_FIGURES:
        value = figures[name]
        if value != int(value) or not 0 <= value < lanemodel.CODE_RANGES[name]:
            raise RunError(f"{log}: {name} = {value:g} is not a code")
        codes[name] = int(value)

    # the model bench prints its own names, the lane bench adds model_ in front
    offset = figures.get("sample_offset_ps", figures.get("model_sample_offset_ps"))
    if offset is None:
        raise RunError(f"{log}: no sample_offset_ps of the trained codes")
    return {"folder": folder, "corner": corner, "params": params, "pattern": pattern, "codes": codes,
            "sample_offset_ps": offset}


def deskew_sweep(run, params=None):
    """Sampling instant and estimated log10 error ratio at every deskew code, the other codes as trained.

    The instant is the model's own sample_offset_ps, its deskew delay less two UI. With params
    the model reads that file in place of the run's.
    """
    params = params or run["params"]
    offsets, ratios = [], []
    for code in range(DESKEW_CODES):
        codes = dict(run["codes"], code_deskew=code)
        offsets.append(lanemodel.offset(params, codes)["sample_offset_ps"])
        ratios.append(lanemodel.ber(params, codes, run["pattern"])["ber_log10"])
    offsets, ratios = np.array(offsets), np.array(ratios)

    # The model here must be the one that the run trained on.
    trained = offsets[run["codes"]["code_deskew"]]
    if abs(trained - run["sample_offset_ps"]) > OFFSET_TOLERANCE_PS:
        raise RunError(f"the model puts the trained code at {trained:.4f} ps, the run printed "
                       f"{run['sample_offset_ps']:.4f} ps")
    return np.arange(DESKEW_CODES), offsets, ratios


def opening(offsets, ratios, centre, level=LEVEL_LOG10):
    """Earliest and latest instants round centre at which log10 of the ratio is still at most level.

    Each wall is interpolated linearly in log10 between the last sample inside and the first
    outside. Samples may come in any order. A sweep that is above level at centre, or that
    stays below it on one side, has no opening.
    """
    offsets = np.asarray(offsets, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if offsets.ndim != 1 or offsets.shape != ratios.shape or offsets.size < 3:
        raise ValueError("offsets and ratios must be 1-D and of one length, three or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(ratios)) and np.isfinite(centre)):
        raise ValueError("offsets, ratios and centre must be finite")
    order = np.argsort(offsets)
    offsets, ratios = offsets[order], ratios[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("two samples share one instant")
    if not offsets[0] < centre < offsets[-1]:
        raise ValueError(f"the centre {centre:g} lies outside the sweep")

    at_centre = float(np.interp(centre, offsets, ratios))
    if at_centre > level:
        raise ValueError(f"the ratio at the centre is 1e{at_centre:.1f}, above 1e{level:g}")

    walls = []
    early, late = offsets < centre, offsets > centre
    for xs, ys in ((offsets[early][::-1], ratios[early][::-1]), (offsets[late], ratios[late])):
        inner_x, inner_y = centre, at_centre
        for x, y in zip(xs, ys):
            if y > level:
                walls.append(inner_x + (level - inner_y) / (y - inner_y) * (x - inner_x))
                break
            inner_x, inner_y = x, y
        else:
            raise ValueError("the ratio never rises above the level on one side, so the sweep is too short")
    return walls[0], walls[1]


def draw(runs, sweeps, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for run, (_, offsets, ratios) in zip(runs, sweeps):
        early, late = run["walls"]
        line, = axis.plot(offsets, ratios, ".-", ms=3, lw=1,
                          label=f"{run['corner']}: {late - early:.1f} ps open at 1e-12")
        axis.plot([run["sample_offset_ps"]], [FLOOR_LOG10], "v", color=line.get_color(), ms=7)
    axis.plot([], [], "v", color="gray", ms=7, label="trained instant")
    axis.axhline(LEVEL_LOG10, color="k", lw=0.6, ls="--")
    axis.text(0, FLOOR_LOG10 + 1, "floor of the estimate", ha="center", va="bottom", fontsize=8)
    axis.set_ylim(FLOOR_LOG10 - 2, 1)
    axis.set_xlabel("sampling instant from the eye centre (ps)")
    axis.set_ylabel("log10 estimated error ratio")
    axis.set_title("Lane model, 0.5 mV rms noise and 1 ps rms jitter", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(loc="center", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_bathtub.py RUN_FOLDER [RUN_FOLDER ...] OUTPUT.png")
    folders, output = sys.argv[1:-1], sys.argv[-1]
    try:
        runs = [read_run(folder) for folder in folders]
        sweeps = []
        for run in runs:
            sweep = deskew_sweep(run)
            run["walls"] = opening(sweep[1], sweep[2], run["sample_offset_ps"])
            sweeps.append(sweep)
    except (RunError, mp.ParamsError, lanemodel.ModelError, ValueError) as error:
        sys.exit(f"plot_bathtub: {error}")

    for run in runs:
        early, late = run["walls"]
        instant = run["sample_offset_ps"]
        print(f"{run['corner']}: open at 1e-12 from {early:.1f} to {late:.1f} ps, {late - early:.1f} ps "
              f"({(late - early) / UI_PS:.3f} UI); trained instant {instant:.2f} ps, "
              f"{instant - early:.1f} ps after the early wall and {late - instant:.1f} ps before the late one")
    draw(runs, sweeps, output)


if __name__ == "__main__":
    main()
