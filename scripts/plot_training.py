#!/usr/bin/env python3
"""Draws the deskew training sweep on the model at each run folder's trained codes."""

import os
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from lugvane import lanemodel  # noqa: E402
from lugvane import model_params as mp  # noqa: E402
from plot_bathtub import FLOOR_LOG10, RunError, deskew_sweep, read_run  # noqa: E402


def quiet_params(params, directory):
    """Copy of a parameter file with the assumed noise and jitter set to zero."""
    with open(params) as handle:
        values = mp.parse_params(handle.read())
    values["noise_mv_rms"] = 0.0
    values["jitter_ps_rms"] = 0.0
    path = os.path.join(directory, "quiet.params")
    with open(path, "w") as handle:
        handle.write(mp.format_params(values, ["copy without noise or jitter"]))
    return path


def passing(ratios):
    """Codes whose estimate without noise or jitter sits at the floor, so every bit clears the slicer."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise ValueError("the ratios must be a non-empty 1-D array of finite values")
    if np.any(ratios < FLOOR_LOG10) or np.any(ratios > 0):
        raise ValueError(f"a log10 ratio lies outside {FLOOR_LOG10:g} to 0")
    return ratios <= FLOOR_LOG10


def chosen_window(passes):
    """The run of passing codes that deskew training keeps, as rtl/deskew_train.sv picks it.

    The longest run wins. Of two equally long runs, one that touches neither end code beats one
    that does, and otherwise the earlier stays. The centre is the lower middle, and a kept run
    that touches code 0 or the last code is cut off. Returns None when no code passes.
    """
    passes = [bool(value) for value in passes]
    if not passes:
        raise ValueError("no codes")
    best = None
    start = None
    for code, good in enumerate(passes + [False]):
        if good and start is None:
            start = code
        if not good and start is not None:
            first, last = start, code - 1
            cut = first == 0 or last == len(passes) - 1
            width = last - first + 1
            if best is None or width > best["width"] or (width == best["width"] and best["cut"] and not cut):
                best = {"first": first, "last": last, "width": width, "cut": cut}
            start = None
    if best is not None:
        best["centre"] = best["first"] + (best["width"] - 1) // 2
    return best


def draw(runs, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(runs), 1, figsize=(6, 1.2 + 1.5 * len(runs)), dpi=80, sharex=True,
                                squeeze=False)
    for axis, run in zip(axes[:, 0], runs):
        window, trained = run["window"], run["codes"]["code_deskew"]
        first = True
        for code in np.flatnonzero(run["passes"]):
            axis.axvspan(code - 0.5, code + 0.5, color="tab:green", alpha=0.2, lw=0,
                         label="passes without noise" if first else None)
            first = False
        axis.plot(run["deskew"], run["ratios"], ".-", ms=3, lw=1, color="tab:blue",
                  label="estimate, 0.5 mV and 1 ps rms")
        axis.axvline(window["centre"], color="k", ls="--", lw=0.8, label="centre of the kept run")
        axis.plot([trained], [FLOOR_LOG10], "v", color="tab:red", ms=8, label="code the controller chose")
        axis.set_ylim(FLOOR_LOG10 - 3, 2)
        axis.set_ylabel("log10 ratio")
        axis.set_title(f"{run['corner']}, post code {run['codes']['code_post']}: codes {window['first']} to "
                       f"{window['last']} pass, centre {window['centre']}, controller chose {trained}", fontsize=9)
        axis.grid(alpha=0.3)
    axes[len(runs) // 2, 0].legend(loc="lower right", fontsize=7)
    axes[-1, 0].set_xlabel("deskew code")
    axes[-1, 0].set_xlim(-1, 64)
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_training.py RUN_FOLDER [RUN_FOLDER ...] OUTPUT.png")
    folders, output = sys.argv[1:-1], sys.argv[-1]
    runs = []
    try:
        with tempfile.TemporaryDirectory() as directory:
            for folder in folders:
                run = read_run(folder)
                run["deskew"], _, run["ratios"] = deskew_sweep(run)
                _, _, quiet = deskew_sweep(run, quiet_params(run["params"], directory))
                run["passes"] = passing(quiet)
                run["window"] = chosen_window(run["passes"])
                if run["window"] is None:
                    raise RunError(f"{folder}: no deskew code passes on the model")
                runs.append(run)
    except (RunError, mp.ParamsError, lanemodel.ModelError, ValueError) as error:
        sys.exit(f"plot_training: {error}")

    for run in runs:
        window = run["window"]
        print(f"{run['corner']}: post {run['codes']['code_post']}, codes {window['first']} to {window['last']} "
              f"pass ({window['width']}), centre {window['centre']}, cut off {int(window['cut'])}, "
              f"controller chose {run['codes']['code_deskew']}")
    draw(runs, output)


if __name__ == "__main__":
    main()
