import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import characterise  # noqa: E402
from lugvane import netlist as netlist_tools  # noqa: E402


def test_deskew_holds_grow_with_the_bits_that_change():
    period = characterise.rxclk.PERIOD
    starts, holds = characterise.deskew_schedule([0, 16, 32, 47, 63], settle=2e-9)
    # 0 to 16 and 47 to 63 change one bit, 16 to 32 two, 32 to 47 four
    assert holds == pytest.approx([5 * period, 5 * period, 5 * period, 9 * period, 5 * period])
    assert starts == pytest.approx([2e-9, 2e-9 + 5 * period, 2e-9 + 10 * period, 2e-9 + 15 * period,
                                    2e-9 + 24 * period])


def test_code_ports_in_port_order():
    text = ".subckt deskew ckin ckinb code5 code4 code3 code2 code1 code0 ck ckb vdd vss\n.ends deskew\n"
    assert characterise.code_ports(text, "deskew") == ["code5", "code4", "code3", "code2", "code1", "code0"]
    with pytest.raises(characterise.spice.SimulationError):
        characterise.code_ports(".subckt deskew a b ck ckb vdd vss\n.ends\n", "deskew")
    with pytest.raises(netlist_tools.NetlistError):
        characterise.code_ports(text, "dcc")


def test_long_runs_pattern():
    bits = characterise.long_runs()
    lead, run = characterise.LEAD_BITS, characterise.RUN_BITS
    assert bits.size == lead + characterise.RUNS * run
    assert np.all(bits[:lead] == 1)
    assert np.all(bits[lead:lead + run] == 0) and np.all(bits[lead + run:lead + 2 * run] == 1)
    assert np.all(bits[lead + 2 * run:] == 0)


def test_driver_figures_on_a_synthetic_output():
    ui = characterise.UI
    rise = 20e-12
    bits = characterise.long_runs()
    first = characterise.driver.QUIET - ui
    time = np.arange(0.0, first + (bits.size + 0.5) * ui, 0.25e-12)
    volts = np.where(bits == 1, 0.12, -0.12)
    points_t, points_v = [0.0], [volts[0]]
    for index in np.flatnonzero(np.diff(bits)) + 1:
        boundary = first + index * ui
        points_t += [boundary, boundary + rise]
        points_v += [volts[index - 1], volts[index]]
    wave = np.interp(time, points_t + [time[-1]], points_v + [volts[-1]])
    data = {"time": time, "outp": 0.35 + wave / 2, "outn": 0.35 - wave / 2, "vcm": np.full(time.size, 0.36)}
    figures = characterise.driver_figures(data)
    assert figures["swing"] == pytest.approx(0.24, rel=1e-3)
    assert figures["edge"] == pytest.approx(0.6 * rise, rel=0.02)
    assert figures["vcm"] == pytest.approx(0.36)

    # outputs swapped: the high runs sit below the low ones
    data["outp"], data["outn"] = data["outn"], data["outp"]
    with pytest.raises(ValueError):
        characterise.driver_figures(data)


def analysis_settings(text):
    lines = text.splitlines()
    options = [line for line in lines if line.startswith(".option ")]
    analysis = [line.split() for line in lines if line.startswith(".tran ")]
    assert len(options) == 1 and len(analysis) == 1
    return options[0], analysis[0][4]


def test_deskew_and_duty_decks_keep_gear_at_one_picosecond():
    ports = [f"code{bit}" for bit in range(5, -1, -1)]
    text = characterise.deskew_deck("h.spice", "c.spice", 0.7, [0, 63], ports, "dsk.txt")
    assert analysis_settings(text) == (".option method=gear", characterise.DSK_MAX_STEP)
    ports = [f"code{bit}" for bit in range(4, -1, -1)]
    text = characterise.dcc_deck("h.spice", "c.spice", 0.7, [0, 16, 31], ports, "dcc.txt")
    assert analysis_settings(text) == (".option method=gear", characterise.DCC_MAX_STEP)
    assert characterise.DSK_MAX_STEP == characterise.DCC_MAX_STEP == "1p"
