#!/usr/bin/env python3
"""Lane model at one corner: block characterisation, training on the model, and the model eye."""

import os
import sys

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)
sys.path.insert(0, BENCHES)

import characterise  # noqa: E402
import dcc  # noqa: E402
import slicer  # noqa: E402
from lugvane import eye, lanemodel, prbs, spice  # noqa: E402
from lugvane import model_params as mp  # noqa: E402
from lugvane import netlist as netlist_tools  # noqa: E402

WAVE_STEP = 0.5e-12

# With this set to 1 the bench stops once model.params is written, for make model-params.
PARAMS_ONLY = "LUGVANE_PARAMS_ONLY"


def parameters(work):
    started = spice.cpu_seconds()
    params = characterise.characterise()
    path = os.path.join(work, "model.params")
    characterise.write_params(params, path, [f"lane model parameters at {params['corner']}, "
                                             "written by benches/model.py"])
    cpu = spice.cpu_seconds() - started
    return path, params, cpu


def model_steps(work, progress=None):
    """Characterisation, training and the model's eye; figures named as the model bench prints them.

    `progress`, where given, is called with the name of each step as it starts.
    """
    progress = progress or (lambda step: None)
    progress("block characterisation")
    path, params, cpu = parameters(work)
    figures = {"characterisation_cpu_s": round(cpu, 1)}
    for name in ("drv_swing_post0_mv", "drv_swing_post7_mv", "drv_edge_ps", "drv_vcm_mv", "det_trip_pct",
                 "slicer_sigma_mv"):
        figures[f"param_{name}"] = round(params[name], 3)
    if os.environ.get(PARAMS_ONLY) == "1":
        return figures, None, path

    progress("training on the model")
    codes = lanemodel.train(path, work)
    progress("model eye")
    sequence = eye.lane_sequence()
    bits_file = lanemodel.write_bits(sequence, os.path.join(work, "model_bits.txt"))
    time, vdiff = lanemodel.wave(path, codes, bits_file, WAVE_STEP, os.path.join(work, "model_wave.txt"), work)
    opening = eye.compared_eye(time, vdiff, sequence, 0.0)
    figures["eye_height_mv"] = opening["eye_height_mv"]
    figures["eye_width_ui"] = opening["eye_width_ui"]
    pattern = lanemodel.write_bits(prbs.prbs7(prbs.PRBS7_PERIOD), os.path.join(work, "model_pattern.txt"))
    figures.update(lanemodel.ber(path, codes, pattern, work))
    figures.update(lanemodel.loss(path, work))
    figures.update(lanemodel.offset(path, codes, work))
    figures.update(codes)
    return figures, codes, path


def main():
    work = spice.work_dir()
    figures, _, _ = model_steps(work)
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (spice.SimulationError, lanemodel.ModelError, mp.ParamsError, netlist_tools.NetlistError,
            slicer.BenchError, dcc.BenchError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
