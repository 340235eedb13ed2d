import importlib.util
import logging
import os

import numpy as np
import pytest

from lugvane import ibis, ibis_bench, ibis_measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IBS = os.path.join(ROOT, "ibis", "lugvane.ibs")
AMI = os.path.join(ROOT, "ibis", "lugvane_tx.ami")
SMALL_IBS = os.path.join(ROOT, "tests", "cases", "ibis_small.ibs")
SMALL_AMI = os.path.join(ROOT, "tests", "cases", "ibis_small.ami")
UI = 62.5e-12

spec = importlib.util.spec_from_file_location("ibis_generator", os.path.join(ROOT, "scripts", "ibis.py"))
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


@pytest.fixture
def ibs_copy(tmp_path):
    """Writes a text into a fresh IBIS file and returns its path."""
    paths = iter(tmp_path / f"copy{number}.ibs" for number in range(100))

    def write(text):
        path = next(paths)
        path.write_text(text)
        return str(path)

    return write


def ramp_wave(t_start, duration, low, high, stop=400e-12, step=0.25e-12):
    time = np.arange(0.0, stop + step / 2, step)
    return time, np.interp(time, [t_start, t_start + duration], [low, high])


# committed files

def test_committed_ibis_parses_without_warnings():
    from pyibisami.ibis.file import IBISModel
    model = IBISModel(IBS)
    assert model.ibis_parsing_errors == "Success!"
    assert (model.dll_file, model.ami_file) == ("lugvane_tx.so", "lugvane_tx.ami")
    assert model.model.mtype == "Output"


def test_committed_ibis_corners():
    views = {corner: ibis.corner_view(IBS, corner) for corner in ibis.COLUMNS}
    for view in views.values():
        assert 100 < view["swing_mv"] < 400
        assert 2 < view["edge_ps"] < 40
        assert 30 < view["r_out_ohm"] < 300
        assert (view["r_fixture_ohm"], view["v_fixture_v"]) == (50.0, 0.35)
    # terminations follow rscale, so ss launches the smallest swing and ff the largest
    assert views["ss"]["swing_mv"] < views["tt"]["swing_mv"] < views["ff"]["swing_mv"]


def test_committed_ibis_holds_the_pad_in_c_comp_and_no_package():
    pad = ibis.pad_capacitance()
    cscale = {"tt": 1.0, "ss": 1.1, "ff": 0.9}
    for corner in ibis.COLUMNS:
        view = ibis.corner_view(IBS, corner)
        driver = view["c_comp_f"] - pad * cscale[corner]
        assert 5e-15 < driver < 50e-15, corner
        assert (view["r_pkg_max"], view["l_pkg_max"], view["c_pkg_max"]) == (0.0, 0.0, 0.0)


def test_committed_ami_weights():
    for corner in ibis.COLUMNS:
        parameters = ibis.ami_parameters(AMI, corner)
        assert 0.05 < parameters["post_weight"] < 0.5
        assert (parameters["post_code"], parameters["post_code_max"]) == (0, 7)


def test_garbled_ibis_copy_fails(tmp_path):
    text = open(IBS).read()
    start = text.index("[Pulldown]")
    row = text.index("\n", text.index("\n", start) + 1) + 1
    garbled = tmp_path / "lugvane.ibs"
    garbled.write_text(text[:row] + "0.35 2.0m x 1.0m\n" + text[row:])
    with pytest.raises(ValueError):
        ibis.corner_view(str(garbled), "tt")


def test_truncated_ibis_copy_fails(tmp_path):
    from pyibisami.ibis.file import IBISModel
    text = open(IBS).read()
    truncated = tmp_path / "lugvane.ibs"
    truncated.write_text(text[:len(text) // 2])
    with pytest.raises(ValueError):
        IBISModel(str(truncated))


def test_garbled_waveform_row_fails(tmp_path):
    # pyibis-ami skips waveform tables, so our own reader must refuse this
    text = open(SMALL_IBS).read().replace("57p     0.335   0.328667  0.35", "57p     0.335   0.328667")
    garbled = tmp_path / "ibis_small.ibs"
    garbled.write_text(text)
    with pytest.raises(ValueError, match="waveform row"):
        ibis.corner_view(str(garbled), "tt")


# corner view on known answers

@pytest.mark.parametrize("corner, swing, edge, edge_fall, pulldown, pullup", [
    ("tt", 190.0, 12.0, 15.0, 100.0, 110.0),
    ("ss", 150.0, 18.0, 24.0, 125.0, 140.0),
    ("ff", 230.0, 8.4, 12.0, 80.0, 90.0),
])
def test_corner_view_known_answers(corner, swing, edge, edge_fall, pulldown, pullup):
    view = ibis.corner_view(SMALL_IBS, corner)
    assert view["swing_mv"] == pytest.approx(swing, abs=0.05)
    assert view["edge_ps"] == pytest.approx(edge, abs=0.01)
    assert view["edge_fall_ps"] == pytest.approx(edge_fall, abs=0.01)
    assert view["r_out_pulldown_ohm"] == pytest.approx(pulldown, rel=1e-3)
    assert view["r_out_pullup_ohm"] == pytest.approx(pullup, rel=1e-3)
    assert view["r_out_ohm"] == pytest.approx((pulldown + pullup) / 2, rel=1e-3)
    assert (view["r_fixture_ohm"], view["v_fixture_v"]) == (50.0, 0.35)
    assert view["c_comp_f"] == pytest.approx({"tt": 140e-15, "ss": 150e-15, "ff": 130e-15}[corner], rel=1e-9)
    assert (view["r_pkg_max"], view["l_pkg_max"], view["c_pkg_max"]) == (0.0, 0.0, 0.0)


def test_c_comp_without_corner_values_is_the_column(ibs_copy):
    text = open(SMALL_IBS).read()
    start = text.index("[C Comp Corner]")
    path = ibs_copy(text[:start] + text[text.index("[Voltage Range]"):])
    assert ibis.corner_view(path, "ss")["c_comp_f"] == pytest.approx(130e-15)


CORNER_ROW = "C_comp           140f         150f         130f"


@pytest.mark.parametrize("new, message", [
    ("C_comp  140f  160f  130f", "outside"),
    ("C_comp  140f  150f  125f", "outside"),
    ("C_comp  140f  150f", "one C_comp row"),
    ("C_comp  140f  15x0f  130f", "IBIS number"),
    ("C_comp  140f  150f  130f\nC_comp  1p  1p  1p", "one C_comp row"),
])
def test_corner_view_refuses_a_garbled_c_comp_corner(ibs_copy, new, message):
    text = open(SMALL_IBS).read()
    assert CORNER_ROW in text
    with pytest.raises(ValueError, match=message):
        ibis.corner_view(ibs_copy(text.replace(CORNER_ROW, new)), "tt")


def test_package_is_read_as_the_largest_magnitude(ibs_copy):
    text = open(SMALL_IBS).read().replace("C_pkg            0.0          0.0          0.0",
                                          "C_pkg            120f         108f         132f")
    assert ibis.package(ibs_copy(text)) == pytest.approx({"r_pkg": 0.0, "l_pkg": 0.0, "c_pkg": 132e-15})
    reordered = text.replace("C_pkg            120f         108f         132f", "C_pkg            132f  108f  -140f")
    assert ibis.package(ibs_copy(reordered))["c_pkg"] == pytest.approx(140e-15)
    text = text.replace("C_pkg            120f         108f         132f\n", "")
    with pytest.raises(ValueError, match="C_PKG"):
        ibis.package(ibs_copy(text))


def test_corner_view_refuses_a_flipped_current(tmp_path):
    text = open(SMALL_IBS).read()
    start, stop = text.index("[Pulldown]"), text.index("[Pullup]")
    rows = []
    for line in text[start:stop].splitlines():
        fields = line.split()
        if fields and fields[0][0] in "-0123456789":
            line = " ".join([fields[0]] + [field[1:] if field.startswith("-") else "-" + field
                                           for field in fields[1:]])
        rows.append(line)
    flipped = "\n".join(rows) + "\n"
    path = tmp_path / "flipped.ibs"
    path.write_text(text[:start] + flipped + text[stop:])
    with pytest.raises(ValueError, match="sign"):
        ibis.corner_view(str(path), "tt")


def test_corner_view_refuses_an_unknown_corner():
    with pytest.raises(ValueError):
        ibis.corner_view(SMALL_IBS, "sf")


def test_corner_view_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        ibis.corner_view(str(tmp_path / "none.ibs"), "tt")


# AMI parameters

@pytest.mark.parametrize("corner, weight", [("tt", 0.25), ("ss", 0.22), ("ff", 0.28)])
def test_ami_parameters_known_weights(corner, weight):
    assert ibis.ami_parameters(SMALL_AMI, corner)["post_weight"] == pytest.approx(weight)


@pytest.mark.parametrize("old, new", [
    ("(Format Corner 0.25 0.22 0.28)", "(Format Corner 0.25 0.22)"),
    ("(post_weight (Usage In)", "(post_wait (Usage In)"),
    ("(Format Corner 0.25 0.22 0.28)", "(Format Value 0.25)"),
    ("        (GetWave_Exists (Usage Info) (Type Boolean) (Value True))\n", ""),
    (")\n)\n", ")\n"),
])
def test_ami_parameters_refuse_a_garbled_file(tmp_path, old, new):
    text = open(SMALL_AMI).read()
    assert old in text
    path = tmp_path / "garbled.ami"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError):
        ibis.ami_parameters(str(path), "tt")


# edges and levels

@pytest.mark.parametrize("duration", [10e-12, 20e-12, 40e-12])
def test_edge_time_of_a_linear_ramp(duration):
    time, wave = ramp_wave(60e-12, duration, -0.1, 0.1)
    assert ibis_measure.edge_time(time, wave, 0.0, time[-1], True) == pytest.approx(0.6 * duration, abs=0.01e-12)
    assert ibis_measure.edge_time(time, -wave, 0.0, time[-1], False) == pytest.approx(0.6 * duration,
                                                                                      abs=0.01e-12)


def test_edge_time_refuses_the_wrong_direction():
    time, wave = ramp_wave(60e-12, 20e-12, -0.1, 0.1)
    with pytest.raises(ValueError, match="falling"):
        ibis_measure.edge_time(time, wave, 0.0, time[-1], False)
    with pytest.raises(ValueError, match="rising"):
        ibis_measure.edge_time(time, -wave, 0.0, time[-1], True)


def test_edge_time_takes_levels_from_the_window_ends():
    # a slow tail after the edge moves the settled level, and with it the 80% point
    time, wave = ramp_wave(60e-12, 20e-12, 0.0, 0.1)
    wave = wave + np.where(time > 250e-12, 0.1, 0.0)
    assert ibis_measure.edge_levels(time, wave, 0.0, time[-1]) == pytest.approx((0.0, 0.2))


@pytest.mark.parametrize("wave", [None, np.full(1601, np.nan), np.zeros(1601), np.zeros(5)])
def test_edge_time_refuses_a_missing_or_flat_wave(wave):
    time = np.arange(1601) * 0.25e-12
    with pytest.raises(ValueError):
        ibis_measure.edge_time(time, wave, 0.0, time[-1], True)


def test_swing_and_post_weight_known_answers_and_order():
    assert ibis_measure.swing(0.12, -0.11) == pytest.approx(0.23)
    with pytest.raises(ValueError):
        ibis_measure.swing(-0.11, 0.12)
    assert ibis_measure.post_weight(0.24, 0.18) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        ibis_measure.post_weight(0.18, 0.24)
    with pytest.raises(ValueError):
        ibis_measure.post_weight(0.24, "x")


# V-I

def ramp_trace(begin, end, resistance, capacitance, rate=4e9):
    stop = 0.1e-9 + abs(end - begin) / rate
    time = np.union1d(np.linspace(0.0, stop + 0.1e-9, 4001), [0.1e-9, stop])
    volts = np.interp(time, [0.1e-9, stop], [begin, end])
    current = (volts - 0.35) / resistance + capacitance * np.gradient(volts, time)
    return time, volts, current, stop


@pytest.mark.parametrize("begin, end", [(0.3, 1.5), (0.3, -0.8)])
def test_ramp_iv_takes_out_the_capacitive_current(begin, end):
    time, volts, current, stop = ramp_trace(begin, end, 100.0, 20e-15)
    voltages = np.array([0.31, 0.35, 0.4, 0.5]) if end > begin else np.array([-0.7, 0.0, 0.29])
    found = ibis_measure.ramp_iv(time, volts, current, 0.1e-9, stop, voltages, 20e-15)
    assert found == pytest.approx((voltages - 0.35) / 100.0, abs=1e-7)
    # 20 fF at 4 V/ns is 80 uA, so leaving it in shows
    found = ibis_measure.ramp_iv(time, volts, current, 0.1e-9, stop, voltages, 10e-15)
    assert np.all(np.abs(found - (voltages - 0.35) / 100.0) > 30e-6)


def test_ramp_iv_refuses_a_turn_or_a_voltage_off_the_ramp():
    time, volts, current, stop = ramp_trace(0.3, 1.5, 100.0, 0.0)
    turned = np.where(time > stop, 1.5 - (time - stop) * 4e9, volts)
    with pytest.raises(ValueError, match="monotonic"):
        ibis_measure.ramp_iv(time, turned, current, 0.1e-9, time[-1], np.array([0.5]), 0.0)
    with pytest.raises(ValueError, match="outside the ramp"):
        ibis_measure.ramp_iv(time, volts, current, 0.1e-9, stop, np.array([0.2, 0.5]), 0.0)
    with pytest.raises(ValueError):
        ibis_measure.ramp_iv(time, volts, current[:-1], 0.1e-9, stop, np.array([0.5]), 0.0)


def test_output_resistance_known_answer_and_sign():
    volts = np.linspace(-0.7, 1.4, 43)
    assert ibis_measure.output_resistance(volts, (volts - 0.35) / 50.0) == pytest.approx(50.0)
    assert ibis_measure.output_resistance(volts[::-1], (volts[::-1] - 0.35) / 25.0) == pytest.approx(25.0)
    with pytest.raises(ValueError, match="sign"):
        ibis_measure.output_resistance(volts, -(volts - 0.35) / 50.0)
    with pytest.raises(ValueError):
        ibis_measure.output_resistance(np.linspace(0.4, 1.4, 21), np.linspace(0.4, 1.4, 21) / 50.0)


def test_admittance_ignores_clock_ripple_and_drift():
    time = np.linspace(0.0, 0.5e-9, 20001)
    volts = 0.35 + 0.02 * np.sin(2 * np.pi * 6e9 * time)
    current = (1e-3 + 2e5 * time + volts / 120.0 + 25e-15 * np.gradient(volts, time)
               + 3e-5 * np.sin(2 * np.pi * 8e9 * time) + 2e-5 * np.cos(2 * np.pi * 4e9 * time))
    conductance, capacitance = ibis_measure.admittance(time, volts, current, 0.0, 0.5e-9, (8e9, 4e9))
    assert 1 / conductance == pytest.approx(120.0, rel=1e-3)
    assert capacitance == pytest.approx(25e-15, rel=0.01)
    with pytest.raises(ValueError, match="sign"):
        ibis_measure.admittance(time, volts, -current, 0.0, 0.5e-9, (8e9, 4e9))


# run-folder tables

def test_table_round_trip_and_refusals(tmp_path):
    path = str(tmp_path / "table.txt")
    ibis_measure.write_table(path, {"time": [0.0, 1e-12], "outp": [0.3, 0.4], "outn": [0.4, 0.3]}, "test")
    read = ibis_measure.read_table(path, ["time", "outp", "outn"])
    assert read["outn"] == pytest.approx([0.4, 0.3])
    with pytest.raises(ValueError, match="columns"):
        ibis_measure.read_table(path, ["time", "outn", "outp"])
    with open(path, "a") as handle:
        handle.write("2e-12 0.4 abc\n")
    with pytest.raises(ValueError, match="not numeric"):
        ibis_measure.read_table(path, ["time", "outp", "outn"])
    with pytest.raises(ValueError, match="no table"):
        ibis_measure.read_table(str(tmp_path / "none.txt"), ["time"])


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "lacks b"),
    ("a = 1\nb = 2\nb = 3\n", "twice"),
    ("a = 1\nb = 2\nc = 3\n", "unknown"),
    ("a = 1\nb 2\n", "not 'name = value'"),
])
def test_read_figures_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        ibis_measure.read_figures(str(path), ["a", "b"])


# bench deck

DECK = """* driver bench
.include header.spice
.include /work/spice/channel.sp

* main tap
xmain mainp mainn vdd vdd vdd vb2 vbn outp outn vdd 0 drv_slice_x4
xterm outp outn vcm drv_term

* channel and far-end termination
xline outp outn farp farn channel
rfarp farp farcm {50*rscale}
rfarn farn farcm {50*rscale}
cfarcm farcm 0 {200f*cscale}

.option method=gear
* bias, absorber and channel start from the power-up state
.ic v(outp)=0.42
.ic v(xline.n1)=0.41
.ic v(farcm)=0.36
.ic v(xmain.tail4)=0.1
.tran 1p 2n 0 2.5p uic
.control
run
wrdata out.dat v(outp)
.endc
.end
"""


def test_fixture_deck_swaps_the_channel_for_the_fixture():
    text = ibis_bench.fixture_deck(DECK, ibis_bench.fixture("outp") + ibis_bench.fixture("outn"),
                                   ibis_bench.control(3e-9, 1e-12, "wave.dat", ["v(outp)"]))
    lines = text.splitlines()
    assert not any(line.startswith(("xline", "rfarp", "cfarcm")) or "channel.sp" in line for line in lines)
    assert "rfixp outp fixp 50" in lines and "vfixn fixn 0 0.35" in lines
    assert ".ic v(outp)=0.42" in lines and ".ic v(xmain.tail4)=0.1" in lines
    assert ".ic v(xline.n1)=0.41" not in lines and ".ic v(farcm)=0.36" not in lines
    assert ".option method=gear" in lines
    assert [line for line in lines if line.startswith(".tran")] == [".tran 1p 3e-09 0 1e-12 uic"]
    assert "wrdata wave.dat v(outp)" in lines and "wrdata out.dat v(outp)" not in lines


def test_fixture_deck_takes_a_power_up_deck():
    ramp = DECK.replace(".tran 1p 2n 0 2.5p uic\n.control\nrun\n", ".control\ntran 1n 25n 0 20p uic\n")
    text = ibis_bench.fixture_deck(ramp, ibis_bench.fixture("outp"), [".control", "tran 1n 25n 0 20p uic",
                                                                     ".endc", ".end"])
    lines = text.splitlines()
    assert "rfixp outp fixp 50" in lines and not any(line.startswith("xline") for line in lines)
    assert lines.count(".control") == 1 and lines[-3] == "tran 1n 25n 0 20p uic"


def test_fixture_deck_refuses_a_deck_without_the_channel():
    with pytest.raises(ibis_bench.spice.SimulationError):
        ibis_bench.fixture_deck(DECK.replace("* channel and far-end termination\n", ""), [], [])


@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_ramps_cover_the_table(vdd):
    (up_start, up_from), (up_stop, up_to) = ibis_bench.ramp(vdd, 0.29, True)
    (down_start, down_from), (down_stop, down_to) = ibis_bench.ramp(vdd, 0.29, False)
    assert up_from == down_from == 0.29
    assert up_start == ibis_bench.TONE_STOP and down_start == ibis_bench.TONE_START
    assert (up_to - up_from) / (up_stop - up_start) == pytest.approx(4e9, rel=1e-3)
    assert (down_from - down_to) / (down_stop - down_start) == pytest.approx(4e9, rel=1e-3)
    voltages = ibis_bench.table_voltages(vdd)
    assert down_to <= voltages[0] < voltages[-1] <= up_to


# generator, end to end on synthetic runs

def synthetic_run(folder, corner, vdd, temp, amplitude, edge, resistance, c_comp, cscale):
    os.makedirs(folder)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(f"* {corner}\n.temp {temp}\n.param vdd={vdd}\n.param cscale={cscale}\n.param cw=0.15f\n")
    time = np.arange(0.0, RUN + 0.25e-12, 0.5e-12)
    ramp = np.clip((time - 60e-12) / edge, 0.0, 1.0)
    rising = {"time": time, "outp": 0.35 - amplitude + 2 * amplitude * ramp,
              "outn": 0.35 + amplitude - 2 * amplitude * ramp}
    falling = {"time": time, "outp": rising["outn"], "outn": rising["outp"]}
    volts = np.round(np.arange(-1.2 * vdd, 2.2 * vdd, 0.01), 6)
    iv = {"v_pin": volts}
    for pin in ibis_bench.PINS:
        iv[f"{pin}_high"] = (volts - 0.35) / resistance - 2e-3
        iv[f"{pin}_low"] = (volts - 0.35) / resistance + 2e-3
    for name, table in (("rising", rising), ("falling", falling), ("iv", iv)):
        ibis_measure.write_table(os.path.join(folder, ibis_bench.FILES[name]), table, "synthetic")
    figures = {"corner": corner, "vdd": vdd, "temp": temp, "swing_mv": 4 * amplitude * 1e3,
               "edge_ps": 0.6 * edge * 1e12, "edge_fall_ps": 0.6 * edge * 1e12, "post_weight": 0.25,
               "c_comp_f": c_comp, "r_out_ohm": resistance, "r_fixture_ohm": 50.0, "v_fixture_v": 0.35}
    ibis_measure.write_figures(os.path.join(folder, ibis_bench.FILES["figures"]), figures, "synthetic")


RUN = 16 * UI
CORNERS = {"tt": (0.7, 25, 0.05, 15e-12, 120.0, 20e-15, 1.0), "ss": (0.665, 125, 0.04, 20e-12, 150.0, 16e-15, 1.1),
           "ff": (0.735, -40, 0.06, 10e-12, 100.0, 24e-15, 0.9)}


@pytest.fixture
def runs(tmp_path):
    folders = []
    for corner, values in CORNERS.items():
        folder = str(tmp_path / corner)
        synthetic_run(folder, corner, *values)
        folders.append(folder)
    return folders


def test_generator_round_trip(runs, tmp_path, caplog):
    out = str(tmp_path / "ibis")
    assert generator.main(runs + [out]) == 0
    with caplog.at_level(logging.WARNING):
        views = {corner: ibis.corner_view(os.path.join(out, "lugvane.ibs"), corner) for corner in CORNERS}
    assert not caplog.records
    for corner, (_, _, amplitude, edge, resistance, _, _) in CORNERS.items():
        assert views[corner]["swing_mv"] == pytest.approx(4 * amplitude * 1e3, rel=1e-4)
        assert views[corner]["edge_ps"] == pytest.approx(0.6 * edge * 1e12, abs=0.05)
        assert views[corner]["r_out_ohm"] == pytest.approx(resistance, rel=1e-3)
        assert (views[corner]["r_pkg_max"], views[corner]["l_pkg_max"], views[corner]["c_pkg_max"]) == (0, 0, 0)
    first = open(os.path.join(out, "lugvane.ibs")).readline()
    assert first.startswith("| Generated by scripts/ibis.py")
    assert ibis.ami_parameters(os.path.join(out, "lugvane_tx.ami"), "ss")["post_weight"] == pytest.approx(0.25)


def test_generator_puts_the_pad_in_c_comp(runs, tmp_path):
    # 20, 16 and 24 fF of driver and 120 fF of pad at cscale 1.0, 1.1 and 0.9
    out = str(tmp_path / "ibis")
    assert generator.main(runs + [out]) == 0
    path = os.path.join(out, "lugvane.ibs")
    assert ibis.c_comp_corner(path) == pytest.approx([140e-15, 148e-15, 132e-15], rel=1e-4)
    assert {corner: ibis.corner_view(path, corner)["c_comp_f"] for corner in CORNERS} == \
        pytest.approx({"tt": 140e-15, "ss": 148e-15, "ff": 132e-15}, rel=1e-4)
    from pyibisami.ibis.file import IBISModel
    model = IBISModel(path)
    assert model.model_dict["models"]["lugvane_tx_out"].c_comp == pytest.approx([140e-15, 132e-15, 148e-15], rel=1e-4)
    assert model.model_dict["components"]["lugvane_tx"]._pkg == {"r_pkg": [0.0] * 3, "l_pkg": [0.0] * 3,
                                                                 "c_pkg": [0.0] * 3}


@pytest.mark.parametrize("corner, c_comp, header, words", [
    ("ss", 140e-15, None, "ss run: a driver C_comp of 140.00 fF"),
    ("ff", 0.0, None, "ff run: a driver C_comp of 0.00 fF"),
    ("tt", 20e-15, "", "sets cscale 0 times"),
    ("tt", 20e-15, ".param cscale=1.0\n.param cscale=1.1\n", "sets cscale 2 times"),
    ("ss", 20e-15, ".param cscale=big\n", "not a number"),
])
def test_generator_refuses_a_pad_in_the_runs_or_an_unknown_cscale(runs, tmp_path, capsys, corner, c_comp, header,
                                                                   words):
    folder = runs[list(CORNERS).index(corner)]
    path = os.path.join(folder, ibis_bench.FILES["figures"])
    figures = ibis_measure.read_figures(path, ibis_bench.FIGURES)
    figures["c_comp_f"] = c_comp
    ibis_measure.write_figures(path, figures, "edited")
    if header is not None:
        with open(os.path.join(folder, "header.spice"), "w") as handle:
            handle.write(header)
    out = str(tmp_path / "ibis")
    assert generator.main(runs + [out]) == 1
    assert not os.path.exists(out)
    assert words in capsys.readouterr().err


def test_die_capacitance_known_answer_and_refusals():
    assert ibis.die_capacitance(20e-15, 1.1, 120e-15) == pytest.approx(152e-15)
    assert ibis.die_capacitance(20e-15, 0.9, 120e-15) == pytest.approx(128e-15)
    for driver in (0.0, -20e-15, 60e-15, 140e-15):
        with pytest.raises(ValueError, match="driver's own"):
            ibis.die_capacitance(driver, 1.0, 120e-15)


def test_pad_capacitance_is_the_channel_decks():
    assert ibis.pad_capacitance() == pytest.approx(120e-15)


def test_generator_refuses_a_swapped_or_missing_run(runs, tmp_path):
    out = str(tmp_path / "ibis")
    assert generator.main([runs[1], runs[0], runs[2], out]) == 1
    os.remove(os.path.join(runs[2], ibis_bench.FILES["iv"]))
    assert generator.main(runs + [out]) == 1
    assert not os.path.exists(out)


def test_generator_refuses_a_sweep_short_of_the_table(runs, tmp_path):
    path = os.path.join(runs[1], ibis_bench.FILES["iv"])
    table = ibis_measure.read_table(path, ibis_bench.IV_COLUMNS)
    keep = table["v_pin"] > -0.6
    ibis_measure.write_table(path, {name: values[keep] for name, values in table.items()}, "cut")
    assert generator.main(runs + [str(tmp_path / "ibis")]) == 1


def test_committed_files_name_their_generator():
    for path in (IBS, AMI):
        assert open(path).readline().startswith("| Generated by scripts/ibis.py (make ibis)")
