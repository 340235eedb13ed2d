"""Lane model through its command line and its C++ check driver."""

import math
import os
import re
import subprocess

import numpy as np
import pytest

from lugvane import spice
from lugvane.prbs import prbs7

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "lugvane_model")
CHECKS = os.path.join(ROOT, "build", "model", "model_test")
CASES = os.path.join(ROOT, "tests", "cases")
EXAMPLE = os.path.join(CASES, "model_example.params")
CHANNEL_FILE = os.path.join(ROOT, "spice", "channel.sp")

UI = 62.5e-12
PS = 1e-12
LIGHT = 2.998e8
CENTRED = "16,0,16,32,32"

# example values the known answers use
SWING_POST0 = 0.240
SWING_POST7 = 0.185
EDGE = 20 * PS
TERMINATION = 50.0
LINE_DC = 6.0

# a matched line with no loss and no pads, where the far end is the driver current delayed
LOSSLESS = {"line_dc_resistance_ohm": "0", "line_skin_ohm_rootghz": "0",
            "line_loss_tangent": "0", "pad_cap_f": "0"}


@pytest.fixture(scope="module", autouse=True)
def built():
    for path in (MODEL, CHECKS):
        assert os.path.isfile(path), f"{path} is missing; build it with 'make lane_model'"


def run(*args):
    return subprocess.run([MODEL, *args], capture_output=True, text=True, timeout=120)


def figures(*args):
    proc = run(*args)
    assert proc.returncode == 0, proc.stderr
    values = {}
    for line in proc.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def variant(tmp_path, name, **changes):
    """The example parameters with some values replaced."""
    lines = []
    with open(EXAMPLE) as handle:
        for line in handle:
            key = line.split("=")[0].strip()
            lines.append(f"{key} = {changes.pop(key)}\n" if key in changes else line)
    assert not changes, f"keys not in the example: {sorted(changes)}"
    path = tmp_path / f"{name}.params"
    path.write_text("".join(lines))
    return str(path)


def bits_file(tmp_path, bits, name="bits"):
    path = tmp_path / f"{name}.txt"
    path.write_text("".join(str(int(bit)) for bit in bits) + "\n")
    return str(path)


def wave(tmp_path, params, bits, codes=CENTRED, step=0.25 * PS):
    out = tmp_path / "wave.txt"
    proc = run("wave", "--params", params, "--codes", codes, "--bits", bits_file(tmp_path, bits),
               "--step", repr(step), "--out", str(out))
    assert proc.returncode == 0, proc.stderr
    with open(out) as handle:
        assert handle.readline().split() == ["time", "vdiff"]
    data = np.loadtxt(out, skiprows=1, ndmin=2)
    return data[:, 0], data[:, 1]


def crossing(time, values, level, after, rising=True):
    """First crossing of level after a time, interpolated."""
    beyond = values > level if rising else values < level
    index = np.flatnonzero(beyond[1:] & ~beyond[:-1] & (time[1:] > after))[0] + 1
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


# channel

def test_line_loss_at_8ghz():
    assert figures("loss", "--params", EXAMPLE)["line_loss_8g_db"] == pytest.approx(6.0, abs=0.2)


def test_line_loss_doubles_with_length(tmp_path):
    single = figures("loss", "--params", EXAMPLE)["line_loss_8g_db"]
    double = variant(tmp_path, "double", line_length_m="12e-3", line_dc_resistance_ohm="12",
                     line_skin_ohm_rootghz="47.34")
    assert figures("loss", "--params", double)["line_loss_8g_db"] == pytest.approx(2 * single, rel=0.01)


def test_line_loss_ignores_pads_and_terminations(tmp_path):
    corner = variant(tmp_path, "corner", rscale="0.8", cscale="1.1", pad_cap_f="300e-15", term_ohm="40")
    assert figures("loss", "--params", corner)["line_loss_8g_db"] == pytest.approx(
        figures("loss", "--params", EXAMPLE)["line_loss_8g_db"], abs=1e-9)


def test_line_delay():
    expected = 6e-3 * np.sqrt(3.4) / LIGHT / PS
    assert figures("loss", "--params", EXAMPLE)["line_delay_ps"] == pytest.approx(expected, abs=0.01)


def test_lossless_line_delays_the_edge(tmp_path):
    params = variant(tmp_path, "lossless", **LOSSLESS)
    time, vdiff = wave(tmp_path, params, [0] * 40 + [1] * 40)
    low, high = vdiff[0], vdiff[-1]

    # matched on both sides: the far end sees the launch swing itself
    assert high == pytest.approx(SWING_POST0 / 2, rel=0.002)
    assert low == pytest.approx(-SWING_POST0 / 2, rel=0.002)

    launch = 40 * UI
    middle = crossing(time, vdiff, 0.0, launch)
    assert middle - launch == pytest.approx(6e-3 * np.sqrt(3.4) / LIGHT, abs=0.3 * PS)
    rise = crossing(time, vdiff, low + 0.8 * (high - low), launch) - \
        crossing(time, vdiff, low + 0.2 * (high - low), launch)
    assert rise == pytest.approx(EDGE, abs=0.3 * PS)


@pytest.mark.parametrize("cscale", [0.9, 1.1])
def test_pads_delay_the_centroid(tmp_path, cscale):
    # Each pad sits on 25 ohm, and reflections add nothing to the centroid at DC, so the
    # step's centroid lags by the flight time plus 25 ohm times both pads.
    changes = dict(LOSSLESS, pad_cap_f="200e-15", cscale=str(cscale))
    time, vdiff = wave(tmp_path, variant(tmp_path, "padded", **changes), [0] * 40 + [1] * 40)
    launch = 40 * UI
    normal = (vdiff - vdiff[0]) / (vdiff[-1] - vdiff[0])
    after = time >= launch - UI
    ideal = (time[after] >= launch).astype(float)
    centroid = np.sum(ideal - normal[after]) * (time[1] - time[0])
    expected = 6e-3 * np.sqrt(3.4) / LIGHT + 2 * 25 * 200e-15 * cscale
    assert centroid == pytest.approx(expected, abs=0.2 * PS)


@pytest.mark.parametrize("changes, termination", [
    ({}, TERMINATION),
    ({"rscale": "0.8"}, 0.8 * TERMINATION),
    ({"rscale": "1.2"}, 1.2 * TERMINATION),
])
def test_far_end_dc_level(tmp_path, changes, termination):
    # the swing is taken at the driver pins, and the line's DC resistance divides it from there
    params = variant(tmp_path, "corner", **changes)
    _, vdiff = wave(tmp_path, params, [0] * 40 + [1] * 200)
    expected = SWING_POST0 * termination / (termination + LINE_DC)
    assert vdiff[-1] - vdiff[0] == pytest.approx(expected, rel=0.002)


def test_post_tap_lowers_the_settled_level(tmp_path):
    _, vdiff = wave(tmp_path, EXAMPLE, [0] * 40 + [1] * 200, codes="16,7,16,32,32")
    expected = SWING_POST7 * TERMINATION / (TERMINATION + LINE_DC)
    assert vdiff[-1] - vdiff[0] == pytest.approx(expected, rel=0.002)


def test_post_tap_follows_the_previous_bit(tmp_path):
    # on the lossless line the far end is the driver level, delayed
    params = variant(tmp_path, "lossless", **LOSSLESS)
    time, vdiff = wave(tmp_path, params, [0] * 40 + [1] * 3, codes="16,7,16,32,32")
    delay = 6e-3 * np.sqrt(3.4) / LIGHT
    middle = [np.interp((bit + 0.5) * UI + delay, time, vdiff) for bit in (39, 40, 41)]
    post = (SWING_POST0 - SWING_POST7) / 2
    assert middle[0] == pytest.approx(-SWING_POST7 / 2, abs=0.5e-3)
    assert middle[1] == pytest.approx(SWING_POST0 / 2 + post, abs=0.5e-3)
    assert middle[2] == pytest.approx(SWING_POST7 / 2, abs=0.5e-3)


def test_channel_matches_the_deck(tmp_path):
    """Far-end step of the model against the channel deck driven by the same Norton current."""
    settle = 40
    time, vdiff = wave(tmp_path, EXAMPLE, [0] * settle + [1] * 48)
    load = TERMINATION * (TERMINATION + LINE_DC) / (2 * TERMINATION + LINE_DC)
    current = SWING_POST0 / (4 * load)

    full = EDGE / 0.40966
    start = 100 * PS
    ramp = np.linspace(0, full, 41)
    level = -current + current * (1 - np.cos(np.pi * ramp / full))
    points = " ".join(f"{start + t:.5e} {value:.6e}" for t, value in zip(ramp, level))
    deck = "\n".join([
        "channel deck under a Norton step",
        ".param cscale=1",
        f".include {CHANNEL_FILE}",
        f"idrive 0 near pwl(0 {-current:.6e} {points})",
        "rback near 0 50",
        "xpadnear near pad",
        "xline near far line",
        "xpadfar far pad",
        "rfar far 0 50",
        ".control",
        "set num_threads=1",
        "tran 0.25p 3n 0 0.25p",
        "wrdata far.txt v(far)",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, "deck", str(tmp_path))
    result = spice.read_wrdata(str(tmp_path / "far.txt"), ["far"])
    deck_time = result["time"] - start - full / 2
    deck_vdiff = 2 * result["far"]

    window = (time >= settle * UI) & (time <= settle * UI + 2.5e-9)
    model = vdiff[window]
    reference = np.interp(time[window] - settle * UI, deck_time, deck_vdiff)
    swing = reference.max() - reference.min()
    assert np.max(np.abs(model - reference)) <= 0.03 * swing
    assert crossing(time, vdiff, 0.0, settle * UI) - settle * UI == pytest.approx(
        crossing(deck_time, deck_vdiff, 0.0, 0.0), abs=2 * PS)


# serialiser

@pytest.mark.parametrize("pattern, code, even_is_high", [
    ([1, 0], 31, True),
    ([1, 0], 0, True),
    ([0, 1], 31, False),
    ([0, 1], 0, False),
])
def test_duty_moves_odd_edges(tmp_path, pattern, code, even_is_high):
    params = variant(tmp_path, "lossless", **LOSSLESS)
    duty = figures("offset", "--params", params, "--codes", f"{code},0,16,32,32")["duty_pct"] / 100
    time, vdiff = wave(tmp_path, params, pattern * 40, codes=f"{code},0,16,32,32")
    rise = crossing(time, vdiff, 0.0, 40 * UI, rising=True)
    fall = crossing(time, vdiff, 0.0, rise, rising=False)
    even = 2 * duty * UI
    assert fall - rise == pytest.approx(even if even_is_high else 2 * UI - even, abs=0.3 * PS)


@pytest.mark.parametrize("code, duty", [(0, 42.0), (16, 49.0), (20, 50.75), (31, 55.6)])
def test_duty_table(code, duty):
    assert figures("offset", "--params", EXAMPLE, "--codes", f"{code},0,16,32,32")["duty_pct"] == \
        pytest.approx(duty, abs=1e-6)


# receive clock

@pytest.mark.parametrize("code, offset", [(0, -48.0), (16, 0.0), (20, 12.0), (31, 44.0)])
def test_sample_offset(code, offset):
    assert figures("offset", "--params", EXAMPLE, "--codes", f"16,0,{code},32,32")["sample_offset_ps"] == \
        pytest.approx(offset, abs=1e-6)


# error ratio

def test_ber_open_and_shut(tmp_path):
    bits = bits_file(tmp_path, prbs7(127))
    centred = figures("ber", "--params", EXAMPLE, "--codes", "16,2,16,32,32", "--bits", bits)
    assert centred["ber_log10"] <= -12
    assert centred["noise_mv_rms"] == 0.5 and centred["jitter_ps_rms"] == 1.0
    late = figures("ber", "--params", EXAMPLE, "--codes", "16,2,0,32,32", "--bits", bits)
    assert -3 < late["ber_log10"] < 0


@pytest.mark.parametrize("late_ps, wrong", [(12.0, False), (-12.0, True)])
def test_ber_known_answer(tmp_path, late_ps, wrong):
    # On the lossless line at 50% duty a 1010 pattern is a train of raised-cosine edges, so
    # both the level and the slope at a sampling instant late_ps after an edge are known.
    late = late_ps * PS
    delay_ps = (2 * UI - UI / 2 + late) / PS
    changes = dict(LOSSLESS, dcc_duty_pct="50 50 50 50 50", dsk_delay_ps=" ".join([f"{delay_ps:.4f}"] * 4),
                   noise_mv_rms="0.5", jitter_ps_rms="2")
    params = variant(tmp_path, "edges", **changes)
    result = figures("ber", "--params", params, "--codes", CENTRED, "--bits", bits_file(tmp_path, [1, 0]))

    full = EDGE / 0.40966
    amplitude = SWING_POST0 / 2 * 1e3
    margin = amplitude * np.sin(np.pi * late / full)
    slope = amplitude * np.pi / full * np.cos(np.pi * late / full) * PS
    sigma = np.hypot(0.5, slope * 2)
    zone = 1.0 / 2
    tail = lambda x: 0.5 * math.erfc(x / math.sqrt(2))
    expected = math.log10(0.5 * (tail((margin + zone) / sigma) + tail((margin - zone) / sigma)))
    assert result["ber_log10"] == pytest.approx(expected, abs=0.05)
    assert (result["ber_log10"] > -0.1) == wrong


def test_ber_never_below_the_floor(tmp_path):
    quiet = variant(tmp_path, "quiet", noise_mv_rms="0", jitter_ps_rms="0")
    result = figures("ber", "--params", quiet, "--codes", "16,2,16,32,32", "--bits", bits_file(tmp_path, prbs7(127)))
    assert result["ber_log10"] == -40


# step(), hooks and codes

@pytest.mark.parametrize("check", [
    "latency", "latency_off_by_one", "detector_polarity", "cal_offset_sign", "extra_offset", "stuck",
    "deskew_later", "glitch_at_carry", "mismatch", "min_input", "noise_seeded", "codes_range", "ber_estimate",
])
def test_model_check(check):
    proc = subprocess.run([CHECKS, check, EXAMPLE], capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stderr


def test_unknown_check_fails():
    assert subprocess.run([CHECKS, "nocheck", EXAMPLE], capture_output=True).returncode != 0


# refused inputs

@pytest.mark.parametrize("name, message", [
    ("model_missing_key", "missing key 'drv_edge_ps'"),
    ("model_uneven_table", "dsk_codes has 4 entries but dsk_delay_ps has 3"),
    ("model_falling_codes", "trim_codes must rise"),
    ("model_garbled_number", "vdd_v = 0.7O"),
    ("model_unknown_key", "line_width_m = 20e-6"),
    ("model_repeated_key", "rscale = 0.8"),
    ("model_two_values", "term_ohm = 50 50"),
    ("model_no_equals", "vdd_v 0.7"),
])
def test_bad_params_fail(name, message):
    proc = run("loss", "--params", os.path.join(CASES, name + ".params"))
    assert proc.returncode != 0
    assert message in proc.stderr


def test_missing_params_file_fails(tmp_path):
    proc = run("loss", "--params", str(tmp_path / "none.params"))
    assert proc.returncode != 0 and "can't open" in proc.stderr


@pytest.mark.parametrize("content", ["", "0101\n0120\n", "1 0 x\n"])
def test_bad_bits_fail(tmp_path, content):
    path = tmp_path / "bits.txt"
    path.write_text(content)
    proc = run("ber", "--params", EXAMPLE, "--codes", CENTRED, "--bits", str(path))
    assert proc.returncode != 0 and proc.stderr


def test_bits_one_a_line(tmp_path):
    together = bits_file(tmp_path, prbs7(127), "together")
    apart = tmp_path / "apart.txt"
    apart.write_text("\n".join(str(bit) for bit in prbs7(127)) + "\n")
    first = figures("ber", "--params", EXAMPLE, "--codes", "16,2,8,32,32", "--bits", together)
    assert figures("ber", "--params", EXAMPLE, "--codes", "16,2,8,32,32", "--bits", str(apart)) == first


@pytest.mark.parametrize("args", [
    [],
    ["noise"],
    ["loss"],
    ["offset", "--params", EXAMPLE],
    ["offset", "--params", EXAMPLE, "--codes", "16,0,16,32"],
    ["offset", "--params", EXAMPLE, "--codes", "16,0,16,32,32,"],
    ["offset", "--params", EXAMPLE, "--codes", "16,0,x,32,32"],
    ["offset", "--params", EXAMPLE, "--codes", "32,0,16,32,32"],
    ["offset", "--params", EXAMPLE, "--codes", "16,8,16,32,32"],
    ["offset", "--params", EXAMPLE, "--codes", "16,0,16,64,32"],
    ["offset", "--params", EXAMPLE, "--codes", "16,0,-1,32,32"],
    ["loss", "--params", EXAMPLE, "--speed", "1"],
    ["loss", "--params", EXAMPLE, "--params", EXAMPLE],
    ["wave", "--params", EXAMPLE, "--codes", CENTRED, "--bits", EXAMPLE, "--step", "0", "--out", "/dev/null"],
])
def test_bad_arguments_fail(args):
    proc = run(*args)
    assert proc.returncode != 0 and proc.stderr
