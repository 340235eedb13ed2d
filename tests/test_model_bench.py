import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
from lugvane import lanemodel  # noqa: E402
from lugvane import model_params as mp  # noqa: E402

AMPLITUDE = 0.05

# stand-ins for the model's command line and the Verilated controller
FAKE_MODEL = """#!{python}
import sys
import numpy as np
command, options = sys.argv[1], dict(zip(sys.argv[2::2], sys.argv[3::2]))
if command == "wave":
    bits = np.array([int(c) for c in open(options["--bits"]).read().strip()])
    step = float(options["--step"])
    time = np.arange(0.0, (bits.size + 2) * 62.5e-12, step)
    index = np.clip(np.floor((time - 100e-12) / 62.5e-12).astype(int), 0, bits.size - 1)
    wave = {amplitude} * (2.0 * bits[index] - 1.0)
    with open(options["--out"], "w") as out:
        out.writelines(f"{{t:.6e}} {{v:.6e}}\\n" for t, v in zip(time, wave))
elif command == "ber":
    print("ber_log10 = -15.5\\nnoise_mv_rms = 0.5\\njitter_ps_rms = 1")
elif command == "loss":
    print("line_loss_8g_db = 6.01")
elif command == "offset":
    print("sample_offset_ps = -1.5\\nduty_pct = 49.9")
"""

FAKE_CONTROLLER = """#!/bin/sh
echo "code_dcc_data = 17"
echo "code_dcc_clock = 16"
echo "code_post = 3"
echo "code_deskew = 20"
echo "code_trim_rise = 31"
echo "code_trim_fall = 34"
echo "link_up = {link_up}"
echo "cause = {cause}"
"""


def install(tmp_path, monkeypatch, link_up=1, cause=0, model_text=None):
    tool = tmp_path / "lugvane_model"
    tool.write_text(model_text or FAKE_MODEL.format(python=sys.executable, amplitude=AMPLITUDE))
    controller = tmp_path / "ctrl_bench"
    controller.write_text(FAKE_CONTROLLER.format(link_up=link_up, cause=cause))
    for path in (tool, controller):
        os.chmod(path, 0o755)
    monkeypatch.setattr(lanemodel, "MODEL", str(tool))
    monkeypatch.setattr(lanemodel, "CONTROLLER", str(controller))
    with open(os.path.join(ROOT, "tests", "cases", "model_tt.params")) as handle:
        params = mp.parse_params(handle.read())
    monkeypatch.setattr(model.characterise, "characterise", lambda: params)
    monkeypatch.delenv(model.PARAMS_ONLY, raising=False)


def test_model_steps_print_the_eye_and_codes(tmp_path, monkeypatch):
    install(tmp_path, monkeypatch)
    figures, codes, path = model.model_steps(str(tmp_path))
    assert figures["eye_height_mv"] == pytest.approx(2e3 * AMPLITUDE, rel=1e-3)
    assert figures["eye_width_ui"] > 0.95
    assert figures["ber_log10"] == -15.5 and figures["noise_mv_rms"] == 0.5
    assert figures["line_loss_8g_db"] == 6.01 and figures["sample_offset_ps"] == -1.5
    assert figures["code_deskew"] == 20 and codes["code_trim_fall"] == 34
    with open(path) as handle:
        assert mp.parse_params(handle.read())["corner"] == "tt"


def test_params_only_stops_before_training(tmp_path, monkeypatch):
    install(tmp_path, monkeypatch)
    monkeypatch.setenv(model.PARAMS_ONLY, "1")
    figures, codes, path = model.model_steps(str(tmp_path))
    assert codes is None and "eye_height_mv" not in figures
    assert os.path.isfile(path)


def test_training_without_link_up_fails(tmp_path, monkeypatch):
    install(tmp_path, monkeypatch, link_up=0, cause=3)
    with pytest.raises(lanemodel.ModelError, match="cause 3"):
        model.model_steps(str(tmp_path))


def test_missing_controller_fails(tmp_path, monkeypatch):
    install(tmp_path, monkeypatch)
    monkeypatch.setattr(lanemodel, "CONTROLLER", str(tmp_path / "none"))
    with pytest.raises(lanemodel.ModelError, match="not built"):
        model.model_steps(str(tmp_path))


def test_garbled_model_output_fails(tmp_path, monkeypatch):
    garbled = FAKE_MODEL.format(python=sys.executable, amplitude=AMPLITUDE).replace(
        'print("line_loss_8g_db = 6.01")', 'print("loss at 8 GHz: 6.01 dB")')
    install(tmp_path, monkeypatch, model_text=garbled)
    with pytest.raises(lanemodel.ModelError, match="not 'name = number'"):
        model.model_steps(str(tmp_path))
