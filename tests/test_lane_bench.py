import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402
from lugvane import prbs, spice  # noqa: E402

UI = lane.UI
VDD = 0.7
AMPLITUDE = 0.08
LATENCY = 9.5 * UI
CURRENT = 1e-3
ISI = 0.25
EDGE = 16e-12
# the worst eye stays shut this long after each bit boundary, and only at the boundary before it
SHUT = ISI * EDGE / 2
RETIME = 80e-12
CLOCK_TO_Q = 50e-12
# capture edge less the group's first bit: 9.5 UI to the slicer, then mid-eye, seven bits, RETIME
# and half a ck2 period, less the eight UI by which a group's bits are dated back
LATENCY_BITS = round(9.5 + 0.5 + 7 + RETIME / UI + 4 - 8)


def synthetic(bits=216, flip=None, shift=0.0, phase=0, parity=0):
    """Waves of a clean lane: NRZ with one post-cursor at the slicer, slicers reading mid-eye
    (or `shift` later), the demux's groups of eight opening on bit 2 * phase + parity, captured by
    the flops on ck2, and 1 mA on each supply."""
    sequence = prbs.prbs7(bits)
    time = np.arange(0.0, lane.START + bits * UI + lane.LAUNCH_TAIL + lane.DEMUX_TAIL, 0.5e-12)
    symbols = 2.0 * sequence - 1.0
    levels = AMPLITUDE * (symbols + ISI * np.concatenate(([-1.0], symbols[:-1])))
    boundaries = lane.START + LATENCY + np.arange(bits) * UI
    points_t = np.concatenate(([0.0], np.ravel(np.column_stack((boundaries - EDGE / 2, boundaries + EDGE / 2))),
                               [time[-1]]))
    points_v = np.concatenate(([-AMPLITUDE * (1 + ISI)],
                               np.ravel(np.column_stack((np.concatenate(([-AMPLITUDE * (1 + ISI)], levels[:-1])),
                                                         levels))), [levels[-1]]))
    vdiff = np.interp(time, points_t, points_v)

    # clock edges at eye centres, rising ck on even UIs
    clock_phase = np.mod(time - lane.START - LATENCY - UI / 2 - shift, 2 * UI)
    ck = np.where(clock_phase < UI, VDD, 0.0)
    ckb = VDD - ck
    decisions = sequence.copy()
    if flip is not None:
        decisions[flip] ^= 1

    # ck2 rises RETIME after the edge that decides a group's last bit, and the flops' QN follow
    # its falling edge
    edges = lane.START + LATENCY + UI / 2 + np.arange(bits) * UI
    opens = np.arange(2 * phase + parity, bits - 7, 8)
    rises = edges[opens + 7] + RETIME
    ck2 = np.zeros_like(time)
    for rise in rises:
        ck2[(time >= rise) & (time < rise + lane.CK2_PERIOD / 2)] = VDD
    captured = {name: np.full_like(time, VDD) for name in lane.CAPTURED}
    for bit, rise in zip(opens, rises):
        for stream, name in enumerate(lane.CAPTURED):
            later = time >= rise + lane.CK2_PERIOD / 2 + CLOCK_TO_Q
            captured[name][later] = VDD * (1 - decisions[bit + lane.serial_position(stream)])
    waves = {
        "time": time,
        "v(rxdp)": 0.35 + vdiff / 2,
        "v(rxdn)": 0.35 - vdiff / 2,
        "v(xlane.ck)": ck,
        "v(xlane.ckb)": ckb,
        "v(ck2)": ck2,
    }
    waves.update({f"v({name})": wave for name, wave in captured.items()})
    for source in lane.SUPPLIES.values():
        waves[f"i({source})"] = np.full_like(time, -CURRENT)
    return waves, sequence


def delayed(wave, time, delay):
    return np.interp(time - delay, time, wave)


def expected_errors(sequence, phase, wrong):
    """Errors over the compared bits where `wrong(bit, position)` marks a bit received wrong.

    The first group compared is the first that the flops take a group after settling.
    """
    opens = np.arange(2 * phase, sequence.size - 7, 8)
    falls = lane.START + LATENCY + UI / 2 + (opens + 7) * UI + RETIME + lane.CK2_PERIOD / 2
    first_open = opens[falls > lane.START + (lane.SETTLE_BITS + 8) * UI][0]
    bits = first_open + LATENCY_BITS + np.arange(127)
    return int(np.count_nonzero(wrong(bits, (bits - first_open) % 8)))


def test_clean_lane_has_no_errors_and_known_figures():
    waves, sequence = synthetic()
    figures = lane.analyse(waves, sequence, VDD, {})
    assert figures["prbs_errors"] == 0
    assert figures["prbs_bits"] >= 127
    assert figures["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * (1 - ISI) * 1e3, rel=0.02)
    assert figures["eye_width_ui"] > 0.9
    assert figures["sample_height_mv"] == pytest.approx(2 * AMPLITUDE * (1 - ISI) * 1e3, rel=0.02)
    assert figures["sample_margin_early_ps"] == pytest.approx((UI / 2 - SHUT) * 1e12, abs=0.6)
    assert figures["sample_margin_late_ps"] == pytest.approx(UI / 2 * 1e12, abs=0.6)
    expected = len(lane.SUPPLIES) * VDD * CURRENT * UI * 1e12
    assert figures["energy_pj"] == pytest.approx(expected, rel=0.01)
    assert figures["power_driver_mw"] == pytest.approx(VDD * CURRENT * 1e3, rel=0.01)


def test_energy_leaves_out_the_demux_tail():
    waves, sequence = synthetic()
    tail = waves["time"] > lane.START + lane.LAUNCH_TAIL + sequence.size * UI
    assert tail.any()
    waves["i(vrxd)"] = np.where(tail, -10 * CURRENT, -CURRENT)
    figures = lane.analyse(waves, sequence, VDD, {})
    assert figures["power_receiver_mw"] == pytest.approx(VDD * CURRENT * 1e3, rel=0.01)
    waves["i(vrxd)"] = np.where(tail, -CURRENT, -2 * CURRENT)
    figures = lane.analyse(waves, sequence, VDD, {})
    assert figures["power_receiver_mw"] == pytest.approx(2 * VDD * CURRENT * 1e3, rel=0.01)


def test_late_clocks_move_the_sampling_margins():
    waves, sequence = synthetic(shift=10e-12)
    figures = lane.analyse(waves, sequence, VDD, {})
    assert figures["prbs_errors"] == 0
    assert figures["sample_margin_early_ps"] == pytest.approx((UI / 2 + 10e-12 - SHUT) * 1e12, abs=0.6)
    assert figures["sample_margin_late_ps"] == pytest.approx((UI / 2 - 10e-12) * 1e12, abs=0.6)
    assert figures["sample_offset_ps"] == pytest.approx((10e-12 - SHUT / 2) * 1e12, abs=0.6)


def test_worse_slicer_sets_the_sampling_figures():
    # ckb alone sampling 20 ps late: the late margin comes from it, the early one from ck
    waves, sequence = synthetic()
    late, _ = synthetic(shift=20e-12)
    waves["v(xlane.ckb)"] = late["v(xlane.ckb)"]
    figures = lane.analyse(waves, sequence, VDD, {})
    assert figures["sample_margin_early_ps"] == pytest.approx((UI / 2 - SHUT) * 1e12, abs=0.6)
    assert figures["sample_margin_late_ps"] == pytest.approx((UI / 2 - 20e-12) * 1e12, abs=0.6)


def test_clocks_without_edges_fail():
    waves, sequence = synthetic()
    waves["v(xlane.ck)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        lane.analyse(waves, sequence, VDD, {})


def test_model_comparison_and_names():
    model_figures = {"eye_height_mv": 90.0, "eye_width_ui": 0.8, "ber_log10": -20.0, "code_post": 2}
    ami_figures = {"eye_height_mv": 105.0, "eye_width_ui": 0.72}
    result = lane.compare(model_figures, {"eye_height_mv": 100.0, "eye_width_ui": 0.9}, ami_figures)
    assert result["model_height_err_pct"] == pytest.approx(10.0)
    assert result["model_width_err_pct"] == pytest.approx(11.11, abs=0.01)
    assert result["model_eye_height_mv"] == 90.0 and result["model_ber_log10"] == -20.0
    assert result["code_post"] == 2
    assert result["ami_eye_height_mv"] == 105.0 and result["ami_eye_width_ui"] == 0.72
    assert result["ami_height_err_pct"] == pytest.approx(5.0)
    assert result["ami_width_err_pct"] == pytest.approx(20.0)
    with pytest.raises(ValueError):
        lane.compare(model_figures, {"eye_height_mv": 0.0, "eye_width_ui": 0.9}, ami_figures)
    with pytest.raises(KeyError):
        lane.compare(model_figures, {"eye_height_mv": 100.0, "eye_width_ui": 0.9}, {"eye_height_mv": 105.0})


# the AMI eye from the IBIS figures of one corner

# C_comp holds the 120 fF pad of TT_PARAMS and 17 fF of the driver's own, with no package
AMI_VIEW = {"swing_mv": 230.0, "edge_ps": 9.0, "r_out_ohm": 48.0, "r_fixture_ohm": 50.0, "v_fixture_v": 0.35,
            "c_comp_f": 137e-15, "r_pkg_max": 0.0, "l_pkg_max": 0.0, "c_pkg_max": 0.0}
TT_PARAMS = os.path.join(ROOT, "tests", "cases", "model_tt.params")
TRAINED = {"code_dcc_data": 15, "code_dcc_clock": 15, "code_post": 4, "code_deskew": 26, "code_trim_rise": 32,
           "code_trim_fall": 32}


def ibis_stand_ins(tmp_path, monkeypatch, weight=0.24):
    """Empty IBIS files and readers that return fixed figures, noting what they were asked."""
    asked = []
    for name, attribute in (("lugvane.ibs", "IBIS_FILE"), ("lugvane_tx.ami", "AMI_FILE")):
        (tmp_path / name).write_text("")
        monkeypatch.setattr(lane, attribute, str(tmp_path / name))

    def corner_view(path, corner):
        asked.append((os.path.basename(path), corner))
        return dict(AMI_VIEW)

    def ami_parameters(path, corner):
        asked.append((os.path.basename(path), corner))
        return {"post_weight": weight}

    monkeypatch.setattr(lane.ibis, "corner_view", corner_view)
    monkeypatch.setattr(lane.ibis, "ami_parameters", ami_parameters)
    return asked


def test_ami_eye_takes_the_corner_and_the_trained_post_code(tmp_path, monkeypatch):
    asked = ibis_stand_ins(tmp_path, monkeypatch)
    figures = lane.ami_steps(TT_PARAMS, TRAINED, "ss", str(tmp_path))
    assert sorted(asked) == [("lugvane.ibs", "ss"), ("lugvane_tx.ami", "ss")]
    sequence = lane.eye.lane_sequence()
    assert figures == lane.ami.lane_eye(TT_PARAMS, AMI_VIEW, 4, 0.24, sequence, str(tmp_path))
    assert figures != lane.ami.lane_eye(TT_PARAMS, AMI_VIEW, 0, 0.24, sequence, str(tmp_path))


def test_ami_eye_fails_without_an_ibis_file(tmp_path, monkeypatch):
    ibis_stand_ins(tmp_path, monkeypatch)
    os.remove(tmp_path / "lugvane_tx.ami")
    with pytest.raises(lane.ami.AmiError, match="lugvane_tx.ami"):
        lane.ami_steps(TT_PARAMS, TRAINED, "tt", str(tmp_path))


def test_ami_eye_fails_when_init_refuses(tmp_path, monkeypatch):
    ibis_stand_ins(tmp_path, monkeypatch, weight=1.2)
    with pytest.raises(lane.ami.AmiError, match="AMI_Init refused"):
        lane.ami_steps(TT_PARAMS, TRAINED, "tt", str(tmp_path))


def test_ami_eye_fails_without_the_library(tmp_path, monkeypatch):
    ibis_stand_ins(tmp_path, monkeypatch)
    monkeypatch.setattr(lane.ami, "LIBRARY", str(tmp_path / "lugvane_tx.so"))
    with pytest.raises(lane.ami.AmiError, match="not built"):
        lane.ami_steps(TT_PARAMS, TRAINED, "tt", str(tmp_path))


def test_trained_codes_reach_the_deck_names():
    trained = {"code_dcc_data": 17, "code_dcc_clock": 18, "code_post": 2, "code_deskew": 40,
               "code_trim_rise": 30, "code_trim_fall": 35}
    assert lane.lane_codes(trained) == {"dcc_data": 17, "dcc_clock": 18, "post": 2, "deskew": 40,
                                        "slicer_rise": 30, "slicer_fall": 35}
    del trained["code_trim_fall"]
    with pytest.raises(KeyError):
        lane.lane_codes(trained)


def test_trim_file_holds_timing_only(tmp_path):
    assert lane.load_timing()["capture_read_ps"] > 0
    stale = tmp_path / "trims.toml"
    stale.write_text("[codes]\npost = 2\n\n[timing]\ncapture_read_ps = 250.0\n")
    with pytest.raises(spice.SimulationError):
        lane.load_timing(str(stale))


# streams to serial bits

def test_streams_take_their_places_in_the_group():
    assert [lane.serial_position(stream) for stream in range(8)] == [0, 2, 4, 6, 1, 3, 5, 7]
    groups = np.array([[0, 2, 4, 6, 1, 3, 5, 7], [8, 10, 12, 14, 9, 11, 13, 15]])
    assert list(lane.assemble(groups)) == list(range(16))


def test_assembly_refuses_a_wrong_stream_count():
    with pytest.raises(ValueError):
        lane.assemble(np.zeros((4, 7), dtype=np.int8))
    with pytest.raises(ValueError):
        lane.assemble(np.zeros((0, 8), dtype=np.int8))


@pytest.mark.parametrize("phase", [0, 1, 2, 3])
def test_each_start_phase_is_found(phase):
    waves, sequence = synthetic(phase=phase)
    figures = lane.analyse(waves, sequence, VDD, {})
    assert figures["prbs_errors"] == 0
    assert figures["prbs_bits"] >= 127
    assert figures["rx_div_phase"] == phase
    assert figures["latency_bits"] == LATENCY_BITS


def test_groups_opening_on_an_odd_bit_still_match():
    waves, sequence = synthetic(phase=1, parity=1)
    figures = lane.analyse(waves, sequence, VDD, {})
    assert figures["prbs_errors"] == 0
    assert figures["rx_div_phase"] == 1


def test_start_phase_from_the_first_bit():
    assert [lane.start_phase(bit) for bit in (48, 50, 52, 54, 56, 51, 55)] == [0, 1, 2, 3, 0, 1, 3]


def test_one_wrong_decision_is_counted():
    waves, sequence = synthetic(flip=120)
    figures = lane.analyse(waves, sequence, VDD, {})
    assert figures["prbs_errors"] == 1


@pytest.mark.parametrize("phase", [0, 3])
def test_swapped_streams_are_caught(phase):
    # streams 1 and 2 carry serial positions 2 and 4
    waves, sequence = synthetic(phase=phase)
    waves["v(rx_qn1)"], waves["v(rx_qn2)"] = waves["v(rx_qn2)"], waves["v(rx_qn1)"]
    figures = lane.analyse(waves, sequence, VDD, {})

    def wrong(bits, positions):
        return (((positions == 2) & (sequence[bits] != sequence[bits + 2]))
                | ((positions == 4) & (sequence[bits] != sequence[bits - 2])))

    assert figures["prbs_errors"] == expected_errors(sequence, phase, wrong) > 4


def test_even_and_odd_demux_swapped_are_caught():
    waves, sequence = synthetic()
    for stream in range(4):
        even, odd = f"v(rx_qn{stream})", f"v(rx_qn{stream + 4})"
        waves[even], waves[odd] = waves[odd], waves[even]
    figures = lane.analyse(waves, sequence, VDD, {})
    assert figures["prbs_errors"] >= 30


@pytest.mark.parametrize("stream", [0, 5])
def test_one_stream_a_ck2_period_late_is_caught(stream):
    waves, sequence = synthetic(phase=2)
    name = f"v(rx_qn{stream})"
    waves[name] = delayed(waves[name], waves["time"], lane.CK2_PERIOD)
    figures = lane.analyse(waves, sequence, VDD, {})

    def wrong(bits, positions):
        return (positions == lane.serial_position(stream)) & (sequence[bits] != sequence[bits - 8])

    assert figures["prbs_errors"] == expected_errors(sequence, 2, wrong) > 3


def test_bits_that_match_at_no_phase_give_the_best_count():
    waves, sequence = synthetic()
    noise = np.random.default_rng(7)
    falls = lane.measure.crossings(waves["time"], waves["v(ck2)"], VDD / 2, -1)
    for name in lane.CAPTURED:
        wave = waves[f"v({name})"]
        for fall in falls:
            wave[(waves["time"] > fall) & (waves["time"] < fall + lane.CK2_PERIOD)] = VDD * noise.integers(0, 2)
    figures = lane.analyse(waves, sequence, VDD, {})
    assert 30 <= figures["prbs_errors"] <= 64


def test_reading_the_flops_too_early_reads_the_group_before():
    waves, sequence = synthetic()
    settled = lane.analyse(waves, sequence, VDD, {})
    early = lane.analyse(waves, sequence, VDD, {"capture_read_ps": 20.0})
    assert early["prbs_errors"] == 0
    assert early["latency_bits"] == settled["latency_bits"] + 8
    assert early["rx_div_phase"] == settled["rx_div_phase"]


def test_one_stream_stuck_fails():
    waves, sequence = synthetic()
    waves["v(rx_qn6)"] = np.zeros_like(waves["time"])
    figures = lane.analyse(waves, sequence, VDD, {})

    def wrong(bits, positions):
        return (positions == lane.serial_position(6)) & (sequence[bits] == 0)

    assert figures["prbs_errors"] == expected_errors(sequence, 0, wrong) > 3


def test_a_flop_between_the_rails_fails():
    waves, sequence = synthetic()
    waves["v(rx_qn3)"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(ValueError, match="rx_qn3"):
        lane.analyse(waves, sequence, VDD, {})


@pytest.mark.parametrize("divide", [2, 3, 5])
def test_ck2_at_another_division_fails(divide):
    waves, sequence = synthetic()
    time = waves["time"]
    waves["v(ck2)"] = np.where(np.mod(time, divide * 2 * UI) < divide * UI, VDD, 0.0)
    with pytest.raises(ValueError, match="ck2 periods"):
        lane.analyse(waves, sequence, VDD, {})


def test_ck2_without_edges_fails():
    waves, sequence = synthetic()
    waves["v(ck2)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="ck2"):
        lane.analyse(waves, sequence, VDD, {})


def test_garbled_capture_wave_fails():
    waves, sequence = synthetic()
    waves["v(rx_qn0)"] = waves["v(rx_qn0)"][:-10]
    with pytest.raises(ValueError):
        lane.analyse(waves, sequence, VDD, {})
    waves, sequence = synthetic()
    waves["v(rx_qn0)"][5000] = np.nan
    with pytest.raises(ValueError):
        lane.analyse(waves, sequence, VDD, {})


def test_inverted_data_fails():
    waves, sequence = synthetic()
    waves["v(rxdp)"], waves["v(rxdn)"] = waves["v(rxdn)"], waves["v(rxdp)"]
    with pytest.raises(ValueError):
        lane.analyse(waves, sequence, VDD, {})


@pytest.mark.parametrize("name", ["v(rx_qn7)", "v(ck2)"])
def test_missing_vector_fails(name):
    waves, sequence = synthetic()
    del waves[name]
    with pytest.raises(spice.SimulationError, match=name.replace("(", "\\(").replace(")", "\\)")):
        lane.analyse(waves, sequence, VDD, {})


def test_short_run_fails():
    waves, sequence = synthetic(bits=160)
    with pytest.raises(spice.SimulationError):
        lane.analyse(waves, sequence, VDD, {})


def test_stream_mapping():
    sequence = np.arange(64)
    assert list(lane.stream_bits(sequence, 0)[:3]) == [0, 8, 16]
    assert list(lane.stream_bits(sequence, 1)[:3]) == [2, 10, 18]
    assert list(lane.stream_bits(sequence, 4)[:3]) == [1, 9, 17]
    assert list(lane.stream_bits(sequence, 7)[:3]) == [7, 15, 23]


def pwl_value(line, time):
    numbers = [float(value) for value in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def flop_deck():
    codes = {"dcc_data": 17, "dcc_clock": 17, "post": 4, "deskew": 26, "slicer_rise": 32, "slicer_fall": 32}
    timing = lane.load_timing()
    sequence = prbs.prbs7(216)
    stop = lane.START + 216 * UI
    text = lane.build_deck("header.spice", "cells.spice", "main_tap.spice", VDD, codes, timing, sequence,
                           stop, [])
    phase_start = lane.START + float(timing.get("phase_offset_ps", 0.0)) * 1e-12
    return text.splitlines(), sequence, phase_start


@pytest.mark.parametrize("stream, phase", [(0, "ck180"), (1, "ck270"), (2, "ck0"), (3, "ck90"),
                                           (4, "ck180"), (5, "ck270"), (6, "ck0"), (7, "ck90")])
def test_streams_leave_kit_flops_on_the_opposite_phase(stream, phase):
    lines, _, _ = flop_deck()
    flops = [line.split() for line in lines if line.startswith(f"xflop_d{stream} ")]
    assert flops == [[f"xflop_d{stream}", "0", "vb", phase, f"d{stream}_n", f"d{stream}",
                      "DFFHQNx1_ASAP7_75t_L"]]
    drive = [line.split() for line in lines if line.startswith(f"xinv_d{stream} ")]
    assert drive[0][3:5] == [f"d{stream}_src", f"d{stream}_n"]


def test_each_window_gets_the_bit_launched_half_a_period_before_it():
    # d<s> of either tx_mux4 opens its window as phase s mod 4 rises, and its bit k goes out
    # in phase period k + 1. The source holds that bit, true, at the launching edge.
    lines, sequence, phase_start = flop_deck()
    sources = {line.split()[0]: line for line in lines if line.startswith("vd")}
    for stream in range(8):
        bits = lane.stream_bits(sequence, stream)
        for k in range(len(bits) - 1):
            window = phase_start + (k + 1) * lane.PHASE_PERIOD + (stream % 4) * 2 * UI
            launch = window - lane.PHASE_PERIOD / 2
            for offset in (-0.25, 0.0, 0.25):
                value = pwl_value(sources[f"vd{stream}"], launch + offset * lane.PHASE_PERIOD)
                assert value == pytest.approx(VDD * bits[k]), (stream, k, offset)


def test_streams_and_ck2_leave_the_lane_into_falling_edge_flops():
    lines, _, _ = flop_deck()
    text = "\n".join(lines)
    ports = text[text.index("xlane "):text.index(" lane\n")].replace("\n+", "").split()
    after = ports.index("rxcn") + 1
    assert ports[after:after + 9] == [f"rx_d{stream}" for stream in range(8)] + ["ck2"]
    assert ports[after + 9] == "vdd_ser"
    flops = sorted(line.split() for line in lines if line.startswith("xcap"))
    assert flops == [[f"xcap{stream}", "0", "vb", "ck2", f"rx_d{stream}", f"rx_qn{stream}",
                      "DFFLQNx1_ASAP7_75t_L"] for stream in range(8)]
    assert "dout_even" not in text and "dout_odd" not in text
    waves = next(line for line in lines if line.startswith("wrdata lane_waves.txt"))
    for name in ("v(ck2)", "v(xlane.ck)", "v(xlane.ckb)", *(f"v(rx_qn{stream})" for stream in range(8))):
        assert name in waves.split()


def test_run_keeps_what_it_writes_and_steps_as_the_table_says():
    lines, _, _ = flop_deck()
    saved = next(line for line in lines if line.startswith(".save ")).split()[1:]
    written = [name for line in lines if line.startswith("wrdata ") for name in line.split()[2:]]
    assert sorted(saved) == sorted(written)
    assert "i(vdrv)" in saved and "v(rx_qn7)" in saved
    tran = next(line for line in lines if line.startswith(".tran ")).split()
    assert tran[4] == f"{lane.load_timing()['max_step_ps']}p"
    assert next(line for line in lines if line.startswith(".option ")).split()[1:] == ["method=gear", "klu"]


def test_deck_needs_a_max_step():
    timing = lane.load_timing()
    del timing["max_step_ps"]
    with pytest.raises(KeyError):
        lane.build_deck("header.spice", "cells.spice", "main_tap.spice", VDD, {"dcc_data": 17, "dcc_clock": 17,
                        "post": 4, "deskew": 26, "slicer_rise": 32, "slicer_fall": 32}, timing, prbs.prbs7(216),
                        lane.START + 216 * UI, [])


def test_progress_gives_each_step_with_its_time(tmp_path, capsys):
    ticks = iter([100.0, 100.0, 225.5, 3700.0])
    progress = lane.Progress(str(tmp_path), clock=lambda: next(ticks))
    progress("characterisation")
    progress("AMI eye")
    progress("transistor lane")
    expected = ["lane   0:00  characterisation", "lane   2:05  AMI eye", "lane  60:00  transistor lane"]
    assert (tmp_path / lane.PROGRESS_FILE).read_text().splitlines() == expected
    assert capsys.readouterr().err.splitlines() == expected


def test_progress_starts_a_fresh_file(tmp_path):
    (tmp_path / lane.PROGRESS_FILE).write_text("lane   9:59  an earlier run\n")
    lane.Progress(str(tmp_path))("first")
    assert (tmp_path / lane.PROGRESS_FILE).read_text().splitlines() == ["lane   0:00  first"]


def test_progress_without_its_folder_fails(tmp_path):
    with pytest.raises(OSError):
        lane.Progress(str(tmp_path / "absent"))


def test_run_reaches_two_ck2_periods_past_the_launch_tail():
    assert lane.stop_time(216) == pytest.approx(lane.START + lane.LAUNCH_TAIL + 216 * UI + 1e-9)


def test_code_bits():
    assert lane.code_bits(5, 5) == [0, 0, 1, 0, 1]
    assert lane.code_bits(32, 6) == [1, 0, 0, 0, 0, 0]
    with pytest.raises(spice.SimulationError):
        lane.code_bits(32, 5)
    with pytest.raises(spice.SimulationError):
        lane.code_bits(-1, 5)


def test_initial_conditions_map_both_transmitters():
    point = {"vb2": 0.278, "xbias.pbias": 0.275, "outp": 0.41, "xline.n1": 0.4,
             "farcm": 0.358, "xbuf.xp": 0.33, "n.xabs.nm1#di": 0.7, "iref": 0.39}
    lines = lane.initial_conditions(point)
    assert ".ic v(xlane.xtxd.vb2)=0.278" in lines
    assert ".ic v(xlane.xtxc.vb2)=0.278" in lines
    assert ".ic v(xlane.xtxd.xbias.pbias)=0.275" in lines
    assert ".ic v(txdp)=0.41" in lines and ".ic v(txcp)=0.41" in lines
    assert ".ic v(xchd.n1)=0.4" in lines and ".ic v(xchc.n1)=0.4" in lines
    assert ".ic v(xlane.xrxd.vcm)=0.358" in lines
    assert ".ic v(xlane.xrxc.xbuf.xp)=0.33" in lines
    assert not any("#" in line or "iref" in line for line in lines)


def test_initial_conditions_need_vb2():
    with pytest.raises(spice.SimulationError):
        lane.initial_conditions({"vbn": 0.4})


def test_final_state_takes_the_last_row_of_nodes():
    state = spice.final_state(os.path.join(ROOT, "tests", "cases", "power_up.txt"))
    assert state == {"vb2": pytest.approx(0.278), "xbias.pbias": pytest.approx(0.275)}


def test_final_state_refuses_missing_or_short_data():
    with pytest.raises(spice.SimulationError):
        spice.final_state(os.path.join(ROOT, "tests", "cases", "absent.txt"))
    with pytest.raises(spice.SimulationError):
        spice.final_state(os.path.join(ROOT, "tests", "cases", "power_up_short.txt"))
