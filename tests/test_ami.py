import ctypes
import os
import subprocess
import sys

import numpy as np
import pytest

from lugvane import ami, eye, lanemodel

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT_PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.params")
EXAMPLE_PARAMS = os.path.join(ROOT, "tests", "cases", "model_example.params")
SCRIPT = os.path.join(ROOT, "scripts", "ami_eye.py")

# four samples a bit
SAMPLE = 0.5e-12
BIT = 2e-12
PER_BIT = 4

NRZ = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0]


@pytest.fixture(scope="module", autouse=True)
def built():
    assert os.path.isfile(ami.LIBRARY), f"{ami.LIBRARY} is missing; build it with 'make ami'"


def initialised(post_code, post_weight, impulse=None):
    transmitter = ami.Transmitter()
    row = np.zeros(4 * PER_BIT) if impulse is None else impulse
    transmitter.init(row, SAMPLE, BIT, ami.ffe_parameters(post_code, post_weight))
    return transmitter


def expected_ffe(samples, tap):
    delayed = np.concatenate((np.zeros(PER_BIT), samples[:-PER_BIT]))
    return samples - tap * delayed


def raw_get_wave(transmitter, block):
    """AMI_GetWave called directly, for blocks that pyibis-ami never sends."""
    wave = (ctypes.c_double * max(len(block), 1))(*block)
    clocks = (ctypes.c_double * 16)()
    parameters_out = ctypes.c_char_p()
    status = transmitter.model._amiGetWave(ctypes.byref(wave), len(block), ctypes.byref(clocks),
                                           ctypes.byref(parameters_out), transmitter.model._ami_mem_handle)
    return status, np.array(wave[: len(block)])


# AMI_Init on known impulses

def test_single_sample_gets_its_post_cursor_one_bit_later():
    impulse = np.zeros(4 * PER_BIT)
    impulse[1] = 1.0
    out = ami.Transmitter().init(impulse, SAMPLE, BIT, ami.ffe_parameters(7, 0.25))
    expected = np.zeros(4 * PER_BIT)
    expected[1] = 1.0
    expected[1 + PER_BIT] = -0.25
    assert out == pytest.approx(expected, abs=1e-12)


def test_one_ui_pulse_with_a_part_code():
    impulse = np.concatenate((np.ones(PER_BIT), np.zeros(3 * PER_BIT)))
    out = ami.Transmitter().init(impulse, SAMPLE, BIT, ami.ffe_parameters(4, 0.35))
    expected = np.concatenate((np.ones(PER_BIT), np.full(PER_BIT, -0.2), np.zeros(2 * PER_BIT)))
    assert out == pytest.approx(expected, abs=1e-12)


def test_code_zero_leaves_the_impulse_alone():
    impulse = np.linspace(-1.0, 2.0, 4 * PER_BIT)
    out = ami.Transmitter().init(impulse, SAMPLE, BIT, ami.ffe_parameters(0, 0.9))
    assert out == pytest.approx(impulse, abs=1e-12)


def test_init_says_what_it_set():
    transmitter = initialised(7, 0.5)
    assert b"lugvane_tx" in transmitter.model.msg and b"-0.5" in transmitter.model.msg


# AMI_GetWave on a known NRZ

def test_nrz_in_one_call():
    wave = ami.stimulus(NRZ, PER_BIT)
    out = initialised(7, 0.3).get_wave(wave, len(NRZ))
    assert out == pytest.approx(expected_ffe(wave, 0.3), abs=1e-12)
    assert out[PER_BIT + 1] == pytest.approx(0.5 + 0.5 * 0.3)
    assert out[2 * PER_BIT + 1] == pytest.approx(0.5 - 0.5 * 0.3)


@pytest.mark.parametrize("bits_per_call", [1, 3, 5])
def test_nrz_over_several_calls(bits_per_call):
    wave = ami.stimulus(NRZ, PER_BIT)
    out = initialised(5, 0.42).get_wave(wave, bits_per_call)
    assert out == pytest.approx(expected_ffe(wave, 5 / 7 * 0.42), abs=1e-12)


def test_blocks_shorter_than_a_bit_keep_the_last_bit():
    transmitter = initialised(7, 0.3)
    wave = ami.stimulus(NRZ, PER_BIT)
    out = []
    for start in range(0, wave.size, 3):
        status, block = raw_get_wave(transmitter, wave[start: start + 3])
        assert status == 1
        out.extend(block)
    assert np.array(out) == pytest.approx(expected_ffe(wave, 0.3), abs=1e-12)


# refusals

@pytest.mark.parametrize("code", [8, -1])
def test_post_code_outside_the_range_is_refused(code):
    with pytest.raises(ami.AmiError, match=f"post_code {code} is outside 0 to 7"):
        initialised(code, 0.3)


@pytest.mark.parametrize("parameters, message", [
    ({"post_code": 3}, "post_weight is missing"),
    ({"post_weight": 0.3}, "post_code is missing"),
    ({"post_code": "four", "post_weight": 0.3}, "not an integer"),
    ({"post_code": 2.5, "post_weight": 0.3}, "not an integer"),
    ({"post_code": 3, "post_weight": "high"}, "not a number"),
    ({"post_code": 3, "post_weight": float("nan")}, "not a number"),
    ({"post_code": 3, "post_weight": 1.5}, "outside 0 to 1"),
    ({"post_code": 3, "post_weight": -0.1}, "outside 0 to 1"),
    ({"post_code": {"legs": 3}, "post_weight": 0.3}, "parameter string"),
    ({"post_code": 3, "post_weight": 0.3, "pre_code": 1}, "unexpected or repeated parameter 'pre_code'"),
])
def test_missing_or_garbled_parameter_is_refused(parameters, message):
    with pytest.raises(ami.AmiError, match=message):
        ami.Transmitter().init(np.zeros(4 * PER_BIT), SAMPLE, BIT, parameters)


@pytest.mark.parametrize("root_name", ["nokit_tx", "lugvane_tx (", "lugvane_tx (post_code 1)"])
def test_garbled_parameter_string_is_refused(root_name):
    with pytest.raises(ami.AmiError, match="AMI_Init refused"):
        ami.Transmitter().init(np.zeros(4 * PER_BIT), SAMPLE, BIT, ami.ffe_parameters(3, 0.3), root_name=root_name)


@pytest.mark.parametrize("sample, bit, row_size, message", [
    (SAMPLE, 2.2e-12, None, "not a whole number"),
    (SAMPLE, 0.2e-12, None, "not a whole number"),
    (0.0, BIT, None, "must be positive"),
    (SAMPLE, BIT, 0, "row_size 0 is not a positive count"),
    (SAMPLE, BIT, -1, "row_size -1 is not a positive count"),
    (SAMPLE, BIT, PER_BIT - 1, "shorter than one bit"),
])
def test_wrong_sample_counts_are_refused(sample, bit, row_size, message):
    with pytest.raises(ami.AmiError, match=message):
        ami.Transmitter().init(np.zeros(4 * PER_BIT), sample, bit, ami.ffe_parameters(3, 0.3), row_size=row_size)


def test_refused_init_leaves_no_memory():
    transmitter = ami.Transmitter()
    with pytest.raises(ami.AmiError):
        transmitter.init(np.zeros(4 * PER_BIT), SAMPLE, BIT, ami.ffe_parameters(9, 0.3))
    status, _ = raw_get_wave(transmitter, [0.5] * PER_BIT)
    assert status == 0


@pytest.mark.parametrize("size", [0, -PER_BIT])
def test_empty_wave_is_refused(size):
    transmitter = initialised(3, 0.3)
    wave = (ctypes.c_double * PER_BIT)()
    clocks = (ctypes.c_double * 16)()
    parameters_out = ctypes.c_char_p()
    assert transmitter.model._amiGetWave(ctypes.byref(wave), size, ctypes.byref(clocks), ctypes.byref(parameters_out),
                                         transmitter.model._ami_mem_handle) == 0
    with pytest.raises(ami.AmiError):
        transmitter.get_wave([], 4)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ami.AmiError, match="not built"):
        ami.Transmitter(str(tmp_path / "lugvane_tx.so"))


# the driver from its IBIS figures

def test_driver_current_into_the_reference_load():
    view = {"swing_mv": 200.0, "edge_ps": 9.0, "r_out_ohm": 50.0, "r_fixture_ohm": 50.0}
    assert ami.driver_current(view) == pytest.approx(2e-3, rel=1e-9)
    view["r_out_ohm"] = 100.0
    assert ami.driver_current(view) == pytest.approx(1.5e-3, rel=1e-9)


@pytest.mark.parametrize("key, value", [("swing_mv", None), ("edge_ps", 0.0), ("r_out_ohm", float("nan")),
                                        ("r_fixture_ohm", "50"), ("swing_mv", -200.0)])
def test_missing_or_garbled_view_fails(key, value):
    view = {"swing_mv": 200.0, "edge_ps": 9.0, "r_out_ohm": 50.0, "r_fixture_ohm": 50.0}
    if value is None:
        del view[key]
    else:
        view[key] = value
    with pytest.raises(ami.AmiError, match=key):
        ami.driver_current(view)


# against the lane model, whose driver the view copies

def flat_duty(tmp_path):
    """The tt parameters with the final mux at 50% duty, since the AMI stimulus has none."""
    with open(TT_PARAMS) as handle:
        text = handle.read()
    path = tmp_path / "flat.params"
    path.write_text(text.replace("dcc_duty_pct = 58.7405 49.8051 41.5945", "dcc_duty_pct = 50 50 50"))
    return str(path)


def test_model_driver_view():
    # 240 mV on 50 ohm beside the line's 56 ohm takes 2.271 mA, which gives 227.1 mV on the fixture's 25 ohm
    view, weight = ami.model_driver_view(EXAMPLE_PARAMS)
    assert view["swing_mv"] == pytest.approx(240 * 25 / (50 * 56 / 106), rel=1e-9)
    assert view["edge_ps"] == 20 and view["r_out_ohm"] == 50 and view["r_fixture_ohm"] == 50
    assert weight == pytest.approx(55 / 240, rel=1e-9)
    assert ami.driver_current(view) == pytest.approx(0.240 / (4 * 50 * 56 / 106), rel=1e-9)
    assert view["c_comp_f"] == pytest.approx(120e-15) and ami.near_end(EXAMPLE_PARAMS, view) == 0.0


def scaled_pad(tmp_path, cscale):
    with open(EXAMPLE_PARAMS) as handle:
        text = handle.read()
    path = tmp_path / "scaled.params"
    path.write_text(text.replace("cscale = 1.0", f"cscale = {cscale}"))
    return str(path)


@pytest.mark.parametrize("cscale, c_comp, driver", [(1.0, 137e-15, 17e-15), (1.1, 149e-15, 17e-15),
                                                    (0.9, 128e-15, 20e-15)])
def test_near_end_takes_the_models_pad_out_of_c_comp(tmp_path, cscale, c_comp, driver):
    view = {"c_comp_f": c_comp, "r_pkg_max": 0.0, "l_pkg_max": 0.0, "c_pkg_max": 0.0}
    assert ami.near_end(scaled_pad(tmp_path, cscale), view) == pytest.approx(driver, rel=1e-9)


@pytest.mark.parametrize("change, words", [
    ({"c_comp_f": 17e-15}, "exactly once"),
    ({"c_comp_f": 257e-15}, "exactly once"),
    ({"c_comp_f": None}, "c_comp_f"),
    ({"c_pkg_max": 120e-15}, "c_pkg_max"),
    ({"l_pkg_max": 1e-9}, "l_pkg_max"),
    ({"r_pkg_max": None}, "r_pkg_max"),
])
def test_near_end_refuses_a_pad_missing_twice_or_in_the_package(change, words):
    view = {"c_comp_f": 137e-15, "r_pkg_max": 0.0, "l_pkg_max": 0.0, "c_pkg_max": 0.0}
    view.update(change)
    with pytest.raises(ami.AmiError, match=words):
        ami.near_end(EXAMPLE_PARAMS, view)


def test_eye_refuses_an_ibis_view_without_the_pad(tmp_path):
    view, weight = ami.model_driver_view(TT_PARAMS)
    view["c_comp_f"] = 17e-15
    with pytest.raises(ami.AmiError, match="exactly once"):
        ami.lane_eye(TT_PARAMS, view, 4, weight, eye.lane_sequence(), str(tmp_path))


@pytest.mark.parametrize("post_code", [0, 7])
def test_ami_wave_is_the_model_wave(tmp_path, post_code):
    params = flat_duty(tmp_path)
    view, weight = ami.model_driver_view(params)
    sequence = eye.lane_sequence()
    bits = lanemodel.write_bits(sequence, str(tmp_path / "bits.txt"))
    codes = {"code_dcc_data": 16, "code_post": post_code, "code_deskew": 32, "code_trim_rise": 32,
             "code_trim_fall": 32}
    time, vdiff = lanemodel.wave(params, codes, bits, ami.SAMPLE, str(tmp_path / "wave.txt"), str(tmp_path))

    start, impulse = ami.channel_impulse(params, view, str(tmp_path))
    ami_time, ami_vdiff = ami.lane_wave(ami.Transmitter(), impulse, start, sequence, post_code, weight)
    assert ami_time == pytest.approx(time, abs=1e-15)
    assert np.abs(ami_vdiff - vdiff).max() < 0.05e-3


def test_ami_eye_is_the_model_eye(tmp_path):
    params = flat_duty(tmp_path)
    view, weight = ami.model_driver_view(params)
    sequence = eye.lane_sequence()
    bits = lanemodel.write_bits(sequence, str(tmp_path / "bits.txt"))
    codes = {"code_dcc_data": 16, "code_post": 4, "code_deskew": 32, "code_trim_rise": 32, "code_trim_fall": 32}
    time, vdiff = lanemodel.wave(params, codes, bits, ami.SAMPLE, str(tmp_path / "wave.txt"), str(tmp_path))
    model_eye = eye.compared_eye(time, vdiff, sequence, 0.0)

    figures = ami.lane_eye(params, view, 4, weight, sequence, str(tmp_path))
    assert figures["eye_height_mv"] == pytest.approx(model_eye["eye_height_mv"], abs=0.05)
    assert figures["eye_width_ui"] == pytest.approx(model_eye["eye_width_ui"], abs=0.002)


def test_twice_the_swing_doubles_the_eye(tmp_path):
    params = flat_duty(tmp_path)
    view, weight = ami.model_driver_view(params)
    sequence = eye.lane_sequence()
    single = ami.lane_eye(params, view, 4, weight, sequence, str(tmp_path))
    double = ami.lane_eye(params, dict(view, swing_mv=2 * view["swing_mv"]), 4, weight, sequence, str(tmp_path))
    assert double["eye_height_mv"] == pytest.approx(2 * single["eye_height_mv"], abs=0.02)


def test_refused_weight_fails_the_eye(tmp_path):
    view, _ = ami.model_driver_view(TT_PARAMS)
    with pytest.raises(ami.AmiError, match="post_weight"):
        ami.lane_eye(TT_PARAMS, view, 4, 1.2, eye.lane_sequence(), str(tmp_path))


def test_missing_library_fails_the_eye(tmp_path, monkeypatch):
    monkeypatch.setattr(ami, "LIBRARY", str(tmp_path / "lugvane_tx.so"))
    view, weight = ami.model_driver_view(TT_PARAMS)
    with pytest.raises(ami.AmiError, match="not built"):
        ami.lane_eye(TT_PARAMS, view, 4, weight, eye.lane_sequence(), str(tmp_path))


# the script beside the lane bench

def run_script(tmp_path, codes, *driver):
    return subprocess.run([sys.executable, SCRIPT, "--params", TT_PARAMS, "--codes", codes, *driver,
                           "--work", str(tmp_path)], capture_output=True, text=True, timeout=300)


def test_script_prints_both_eyes(tmp_path):
    proc = run_script(tmp_path, "15,15,4,26,32,32", "--model-driver")
    assert proc.returncode == 0, proc.stderr
    figures = lanemodel.parse_figures(proc.stdout, ["model_eye_height_mv", "model_eye_width_ui", "ami_eye_height_mv",
                                                    "ami_eye_width_ui", "ami_post_weight"])
    assert figures["model_eye_height_mv"] == pytest.approx(137.45, abs=0.01)
    assert figures["model_eye_width_ui"] == pytest.approx(0.953, abs=0.001)
    assert figures["ami_eye_height_mv"] == pytest.approx(figures["model_eye_height_mv"], abs=0.3)
    assert figures["ami_eye_width_ui"] == pytest.approx(figures["model_eye_width_ui"], abs=0.002)
    assert figures["ami_post_weight"] == pytest.approx((246.315 - 186.935) / 246.315, abs=1e-4)
    assert lanemodel.parse_figures(proc.stdout, ["ami_c_comp_ff"])["ami_c_comp_ff"] == pytest.approx(120.0)


@pytest.mark.parametrize("codes", ["15,15,4,26,32", "15,15,9,26,32,32", "15,15,x,26,32,32"])
def test_script_refuses_bad_codes(tmp_path, codes):
    proc = run_script(tmp_path, codes, "--model-driver")
    assert proc.returncode != 0 and "ami_eye" in proc.stderr


def test_script_needs_a_driver(tmp_path):
    assert run_script(tmp_path, "15,15,4,26,32,32").returncode != 0
