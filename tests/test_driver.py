import importlib.util
import os
import re

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("driver_bench", os.path.join(ROOT, "benches", "driver.py"))
driver = importlib.util.module_from_spec(spec)
spec.loader.exec_module(driver)

SS_HEADER = """* ss
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 125
.param vdd=0.665
.param rscale=0.8
.param cscale=1.1
.param cw=0.15f
.param cw_drv=0.3f
"""

def square(time, period, t0=0.0):
    return np.where(((time - t0) % period) < period / 2, 1.0, 0.0)


# typical header

def test_tt_header_rewrites_corner_and_keeps_wire_loads():
    text = driver.tt_header(SS_HEADER)
    assert "7nm_TT.pm" in text and "7nm_SS.pm" not in text
    assert ".temp 25" in text
    assert ".param vdd=0.7" in text
    assert ".param rscale=1.0" in text
    assert ".param cscale=1.0" in text
    assert ".param cw_drv=0.3f" in text


@pytest.mark.parametrize("drop", [".temp 125\n", ".param rscale=0.8\n", "/opt/pdk/asap7/models/ngspice/7nm_SS.pm"])
def test_tt_header_refuses_a_garbled_header(drop):
    with pytest.raises(driver.spice.SimulationError):
        driver.tt_header(SS_HEADER.replace(drop, ""))


# main tap

# excursion

@pytest.mark.parametrize("first, second, expected", [(0.005, -0.008, 0.008), (-0.008, 0.005, 0.008),
                                                     (0.009, -0.002, 0.009)])
def test_peak_excursion_either_way(first, second, expected):
    time = np.linspace(0, 1e-9, 1001)
    wave = np.full(time.size, 0.3)
    wave[300] += first
    wave[600] += second
    assert driver.peak_excursion(time, wave, 0.3, 0.1e-9, 0.9e-9) == pytest.approx(expected)


def test_peak_excursion_ignores_the_outside_of_the_window():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.full(time.size, 0.3)
    wave[50] += 0.05
    wave[500] += 0.004
    assert driver.peak_excursion(time, wave, 0.3, 0.1e-9, 0.9e-9) == pytest.approx(0.004)


def test_peak_excursion_refuses_a_missing_wave():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        driver.peak_excursion(time, None, 0.3, 0.1e-9, 0.9e-9)
    with pytest.raises(ValueError):
        driver.peak_excursion(time, np.full(time.size, np.nan), 0.3, 0.1e-9, 0.9e-9)


def test_excursion_ratio_is_on_over_off():
    assert driver.excursion_ratio(0.002, 0.008) == pytest.approx(0.25)
    assert driver.excursion_ratio(0.008, 0.002) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        driver.excursion_ratio(0.002, 0.0)


# levels, edges and delay

def test_settled_level_is_the_window_mean():
    time = np.linspace(0, 1e-9, 1001)
    wave = 0.2 + 0.1 * time / 1e-9
    assert driver.settled_level(time, wave, 0.2e-9, 0.6e-9) == pytest.approx(0.24)


def test_settled_level_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        driver.settled_level(time, np.zeros(11), 0.5e-9, 2e-9)


def test_rising_edges_counts_inside_the_window():
    time = np.linspace(0, 1e-9, 10001)
    wave = 0.7 * square(time, 0.2e-9, 0.05e-9)
    assert driver.rising_edges(time, wave, 0.35, 0.0, 1e-9) == 5
    assert driver.rising_edges(time, wave, 0.35, 0.3e-9, 0.7e-9) == 2
    assert driver.rising_edges(time, 0.7 - wave, 0.35, 0.3e-9, 0.7e-9) == 2


def test_rising_edges_refuses_garbled_time():
    time = np.linspace(0, 1e-9, 11)
    time[5] = time[4]
    with pytest.raises(ValueError):
        driver.rising_edges(time, np.zeros(11), 0.35, 0.0, 1e-9)


def test_output_delay_and_bit_levels():
    time = np.linspace(0, 1e-9, 10001)
    first = 0.1e-9
    edge = first + 2 * driver.UI
    vdiff = np.where(time < edge + 30e-12, -0.1, 0.1)
    assert driver.output_delay(time, vdiff, edge, 0.5e-9) == pytest.approx(30e-12, abs=0.2e-12)
    with pytest.raises(ValueError):
        driver.output_delay(time, np.full(time.size, -0.1), edge, 0.5e-9)
    levels = driver.bit_levels(time, vdiff, first, 4, 30e-12)
    assert list(np.sign(levels)) == [-1, -1, 1, 1]
    centres = driver.bit_levels(time, time, first, 3, 30e-12)
    assert centres == pytest.approx(first + 30e-12 + (np.arange(3) + 0.5) * driver.UI)


def test_first_edge_finds_the_first_change():
    assert driver.first_edge([0, 0, 1, 1, 0]) == 2
    assert driver.first_edge([1, 0, 0]) == 1
    with pytest.raises(ValueError):
        driver.first_edge([1, 1, 1])
    with pytest.raises(ValueError):
        driver.first_edge([0, 2, 1])


# absorber switches

CASES = os.path.join(os.path.dirname(__file__), "cases")


def absorber_text(old=None, new=None):
    with open(os.path.join(CASES, "absorber_switches.spice")) as handle:
        text = handle.read()
    return text if old is None else text.replace(old, new)


def test_switches_of_each_capacitor():
    # NM75 is written with its channel ends the other way round
    switches = driver.absorber_switches(absorber_text())
    assert switches == {"c1": {"join": "select1", "reset": "select2"},
                        "c2": {"join": "select2", "reset": "select1"}}


def test_reset_is_read_from_the_reset_switch_itself():
    text = absorber_text("NM74 vb2_rep select2 cap1", "NM74 vb2_rep reset1 cap1")
    switches = driver.absorber_switches(text)
    assert switches["c1"] == {"join": "select1", "reset": "reset1"}
    assert switches["c2"]["join"] == "select2"


@pytest.mark.parametrize("old, new", [
    ("NM76 vb2_rep select1 cap2", "NM76 vb2 select1 cap2"),
    ("NM74 vb2_rep select2 cap1 vss nmos_lvt l=20n nfin=16 m=1\n", ""),
    ("NM75 cap2 select2 vb2", "NM75 cap2 select2 vb2_x"),
    ("absorber", "absorber_old"),
])
def test_switches_refuse_a_garbled_absorber(old, new):
    with pytest.raises(driver.netlist_tools.NetlistError):
        driver.absorber_switches(absorber_text(old, new))


def test_switch_probes_name_each_gate():
    probes, columns = driver.switch_probes(driver.absorber_switches(absorber_text()))
    assert probes == ["v(xabs.select1)", "v(xabs.select2)", "v(xabs.select2)", "v(xabs.select1)"]
    assert columns == ["join_c1", "reset_c1", "join_c2", "reset_c2"]


@pytest.mark.parametrize("periods", [(0.2e-9, 0.4e-9), (0.4e-9, 0.2e-9)])
def test_switch_counts_keep_joins_and_resets_apart(periods):
    time = np.linspace(0, 1e-9, 10001)
    fast = 0.7 * square(time, periods[0], 0.05e-9)
    slow = 0.7 * square(time, periods[1], 0.05e-9)
    switches = {"c1": {"join": "a", "reset": "b"}}
    data = {"join_c1": fast, "reset_c1": slow}
    counts = driver.switch_counts(time, data, switches, 0.35, 0.0, 1e-9)
    expected = [int(np.ceil((1e-9 - 0.05e-9) / period)) for period in periods]
    assert counts == {"joins_c1": expected[0], "resets_c1": expected[1]}


def test_switch_counts_need_every_wave():
    time = np.linspace(0, 1e-9, 101)
    switches = {"c1": {"join": "a", "reset": "b"}}
    with pytest.raises(KeyError):
        driver.switch_counts(time, {"join_c1": np.zeros(101)}, switches, 0.35, 0.0, 1e-9)


# settle and step control

def test_step_control_settles_coarsely_between_ramp_and_stimulus():
    lines = driver.step_control(25e-9)
    assert lines == ["stop when time > 3n", "run", "set nostepsizelimit", "delete all",
                     "stop when time > 23n", "resume", "unset nostepsizelimit", "delete all", "resume"]
    assert driver.step_control(40e-9)[4] == "stop when time > 38n"


@pytest.mark.parametrize("offset", [5e-9, 3e-9, 0.0])
def test_step_control_refuses_a_settle_too_short(offset):
    with pytest.raises(ValueError):
        driver.step_control(offset)


def deck_text(conditions):
    bits = np.array([0, 1, 1, 0, 1], dtype=np.int8)
    return driver.deck(".include header.spice", "cells.spice", "main.spice", 0.7, bits, 7, True, True,
                       1.5e-9, 2.5e-12, "run.dat", conditions, {})


def test_settled_deck_leaves_tmax_to_the_step_control():
    text = deck_text(driver.SETTLE)
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert tran == [".tran 2.5e-12 26.5n 0 uic"]
    assert "set nostepsizelimit" in text and text.count("resume") == 2
    assert "iref vdd_bias iref pwl(0 0 2n 20u)" in text


def test_started_deck_is_unchanged():
    text = deck_text([".ic v(vb2)=0.3"])
    assert "iref vdd_bias iref 20u" in text and "nostepsizelimit" not in text
    assert ".tran 1p 1.5e-09 0 2.5e-12 uic" in text


def test_settled_part_starts_at_the_stimulus():
    data = {"time": np.array([-2e-9, -1e-9, 0.0, 1e-12, 2e-12]), "vb2": np.arange(5.0)}
    kept = driver.settled_part(data)
    assert list(kept["time"]) == [0.0, 1e-12, 2e-12] and list(kept["vb2"]) == [2.0, 3.0, 4.0]
    with pytest.raises(driver.spice.SimulationError):
        driver.settled_part({"time": np.array([0.0, 1e-12]), "vb2": np.zeros(2)})
    with pytest.raises(driver.spice.SimulationError):
        driver.settled_part({"time": np.array([-2e-9, -1e-9]), "vb2": np.zeros(2)})


def fake_runs(tmp_path, failure):
    """A spice.run that fails the first run with `failure` in its log and writes data for the rest."""
    steps = []

    def run(text, name):
        steps.append((name, float(re.search(r"^\.tran (\S+)", text, re.MULTILINE).group(1))))
        if len(steps) == 1:
            (tmp_path / f"{name}.log").write_text(failure)
            raise driver.spice.SimulationError("ngspice exited 1")
        time = np.linspace(-1e-9, 2e-9, 31)
        columns = [np.full(time.size, 0.3)] * len(driver.COLUMNS)
        rows = np.column_stack([value for column in columns for value in (time, column)])
        np.savetxt(re.search(r"wrdata (\S+)", text).group(1), rows)

    return run, steps


def test_simulate_stops_on_a_time_step_too_small(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run, steps = fake_runs(tmp_path, 'Timestep too small; trouble with node "iref"\n')
    monkeypatch.setattr(driver.spice, "run", run)
    corner = (".include header.spice", "cells.spice", "main.spice", 0.7, {})
    with pytest.raises(driver.spice.SimulationError):
        driver.simulate("absorber_off", corner, np.array([0, 1, 0], dtype=np.int8), 7, False, True, 2.5e-12)
    assert steps == [("absorber_off", 2.5e-12)]


def test_simulate_stops_on_any_other_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run, steps = fake_runs(tmp_path, "Error on line 12: unknown model nmos_lvt\n")
    monkeypatch.setattr(driver.spice, "run", run)
    corner = (".include header.spice", "cells.spice", "main.spice", 0.7, {})
    with pytest.raises(driver.spice.SimulationError):
        driver.simulate("absorber_on", corner, np.array([0, 1, 0], dtype=np.int8), 7, True, True, 2.5e-12)
    assert len(steps) == 1
