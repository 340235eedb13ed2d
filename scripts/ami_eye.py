#!/usr/bin/env python3
"""Model eye and AMI eye from one parameter file and its trained codes, without the transistor lane."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lugvane import ami, eye, lanemodel  # noqa: E402
from lugvane import model_params as mp  # noqa: E402

IBIS_FILE = os.path.join(ROOT, "ibis", "lugvane.ibs")
AMI_FILE = os.path.join(ROOT, "ibis", "lugvane_tx.ami")


def trained_codes(text):
    """Six codes in the controller's order: dcc data, dcc clock, post, deskew, trim rise, trim fall."""
    fields = text.split(",")
    if len(fields) != len(lanemodel.CODE_FIGURES):
        raise ValueError(f"--codes needs {len(lanemodel.CODE_FIGURES)} codes, not '{text}'")
    return lanemodel.trained_codes(dict(zip(lanemodel.CODE_FIGURES, (float(field) for field in fields)),
                                        link_up=1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True)
    parser.add_argument("--codes", required=True, help="DCC_DATA,DCC_CLOCK,POST,DESKEW,RISE,FALL")
    driver = parser.add_mutually_exclusive_group(required=True)
    driver.add_argument("--corner", help="take the driver from the IBIS and AMI files at this corner")
    driver.add_argument("--model-driver", action="store_true", help="take the lane model's own driver")
    parser.add_argument("--work", default=os.path.join("build", "ami_eye"))
    args = parser.parse_args()

    codes = trained_codes(args.codes)
    params = os.path.abspath(args.params)
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    if args.model_driver:
        view, weight = ami.model_driver_view(params)
    else:
        from lugvane import ibis
        view = ibis.corner_view(IBIS_FILE, args.corner)
        weight = ibis.ami_parameters(AMI_FILE, args.corner)["post_weight"]

    sequence = eye.lane_sequence()
    bits = lanemodel.write_bits(sequence, os.path.join(work, "bits.txt"))
    time, vdiff = lanemodel.wave(params, codes, bits, ami.SAMPLE, os.path.join(work, "model_wave.txt"), work)
    model_eye = eye.compared_eye(time, vdiff, sequence, 0.0)
    ami_eye = ami.lane_eye(params, view, codes["code_post"], weight, sequence, work)

    figures = {
        "model_eye_height_mv": model_eye["eye_height_mv"],
        "model_eye_width_ui": model_eye["eye_width_ui"],
        "ami_eye_height_mv": ami_eye["eye_height_mv"],
        "ami_eye_width_ui": ami_eye["eye_width_ui"],
        "ami_swing_mv": round(view["swing_mv"], 3),
        "ami_edge_ps": round(view["edge_ps"], 3),
        "ami_r_out_ohm": round(view["r_out_ohm"], 3),
        "ami_c_comp_ff": round(view["c_comp_f"] * 1e15, 3),
        "ami_post_weight": round(weight, 4),
    }
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (ami.AmiError, lanemodel.ModelError, mp.ParamsError, ImportError, ValueError, KeyError, OSError) as error:
        sys.exit(f"ami_eye: {error}")
