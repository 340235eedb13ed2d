"""Channel ladder fit and its committed netlist."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lugvane import channel

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("fit_channel", ROOT / "scripts" / "fit_channel.py")
fit_channel = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fit_channel)

BAND = np.linspace(0.1e9, 20e9, 200)


@pytest.fixture(scope="module")
def ladder():
    return fit_channel.fit()


def loss_at(ladder, freq):
    return fit_channel.loss_db(fit_channel.ladder_s21(ladder, np.atleast_1d(freq)))


# committed netlist

def test_committed_netlist_is_current(tmp_path):
    written = tmp_path / "channel.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "fit_channel.py"), str(written)], check=True)
    assert written.read_bytes() == (ROOT / "spice" / "channel.sp").read_bytes(), \
        "spice/channel.sp is stale: run make spice/channel.sp"


def test_fit_repeats_exactly(ladder):
    assert fit_channel.fit() == ladder


# fitted loss

def test_loss_at_8ghz(ladder):
    assert channel.target_loss_db(8e9) == pytest.approx(6.0, abs=0.01)
    assert loss_at(ladder, 8e9)[0] == pytest.approx(channel.target_loss_db(8e9), abs=0.02)


def test_loss_follows_target_over_band(ladder):
    assert np.max(np.abs(loss_at(ladder, BAND) - channel.target_loss_db(BAND))) <= 0.05


def test_twice_the_line_twice_the_loss(ladder, monkeypatch):
    # a line twice as long has twice the resistance, skin term and flight time
    for name in ["LENGTH", "DC_RESISTANCE", "SKIN", "BULK_DELAY"]:
        monkeypatch.setattr(channel, name, 2 * getattr(channel, name))
    longer = fit_channel.fit()
    ratio = loss_at(longer, 8e9)[0] / loss_at(ladder, 8e9)[0]
    assert ratio == pytest.approx(2.0, abs=0.05)
    assert np.max(np.abs(loss_at(longer, BAND) - channel.target_loss_db(BAND))) <= 0.1


def test_shunt_branches_are_duals(ladder):
    scale = channel.IMPEDANCE ** 2 / 2
    for series, shunt in zip(ladder.resistance, ladder.shunt_resistance):
        assert series * shunt == pytest.approx(scale, rel=1e-3)
    for inductance, capacitance in zip(ladder.inductance, ladder.shunt_capacitance):
        assert inductance / capacitance == pytest.approx(scale, rel=1e-3)
    assert ladder.dc_resistance == pytest.approx(channel.DC_RESISTANCE / 8)


# ladder arithmetic

def test_series_arms_add_up():
    # eight arms of 0.75 ohm between 50 ohm ports
    s21 = fit_channel.cascade_s21(np.array([0.75 + 0j]), np.array([0j]), 50.0)
    assert s21[0] == pytest.approx(100 / 106)


def test_shunt_arms_add_up():
    # four shunt arms of 1 mS between 50 ohm ports
    s21 = fit_channel.cascade_s21(np.array([0j]), np.array([1e-3 + 0j]), 50.0)
    assert s21[0] == pytest.approx(2 / (2 + 4e-3 * 50))


# garbled definitions

@pytest.mark.parametrize("name, value", [
    ("LENGTH", -6e-3),
    ("SKIN", float("nan")),
    ("IMPEDANCE", 0.0),
    ("LOSS_TANGENT", -0.02),
    ("PERMITTIVITY", "3.4"),
    ("PAD_CAPACITANCE", -120e-15),
    ("BULK_DELAY", 74e-12),
])
def test_garbled_definition_fails(monkeypatch, name, value):
    monkeypatch.setattr(channel, name, value)
    with pytest.raises(ValueError):
        fit_channel.fit()


def test_missing_constant_fails(monkeypatch):
    monkeypatch.delattr(channel, "SKIN")
    with pytest.raises(ValueError):
        fit_channel.fit()


# number format

@pytest.mark.parametrize("value, unit, suffix, text", [
    (10693.4, 1.0, "", "10690"),
    (0.116937, 1.0, "", "0.1169"),
    (0.75, 1.0, "", "0.75"),
    (9999.6, 1.0, "", "10000"),
    (37e-12, 1e-12, "p", "37p"),
    (634.94e-15, 1e-15, "f", "634.9f"),
])
def test_spice_number(value, unit, suffix, text):
    assert fit_channel.spice_number(value, unit, suffix) == text
