import os
import re

import pytest

from lugvane import netlist

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def elements(text):
    return [line for line in text.splitlines() if line.strip() and line.strip()[0] in "NCR"]


def test_parallel_multiplies_every_element():
    text = netlist.parallel_cell(case("two_cells.spice"), "drv_slice", 4)
    assert text.splitlines()[0].startswith(".subckt drv_slice_x4 dp dn outp outn vdd vss")
    assert text.rstrip().endswith(".ends drv_slice_x4")
    lines = elements(text)
    assert len(lines) == 4
    for line in lines:
        assert re.search(r"\sm=4\b", line), line
        assert not re.search(r"\sm=1\b", line), line


def test_parallel_takes_only_its_cell():
    text = netlist.parallel_cell(case("two_cells.spice"), "drv_slice", 2)
    assert "R1" not in text
    assert "m=2" in text and "m=4" not in text


def test_parallel_refuses_missing_cell_and_bad_counts():
    with pytest.raises(netlist.NetlistError):
        netlist.parallel_cell(case("two_cells.spice"), "absent", 4)
    with pytest.raises(netlist.NetlistError):
        netlist.parallel_cell(case("two_cells.spice"), "drv_slice", 0)


def test_parallel_refuses_unknown_lines():
    text = case("two_cells.spice").replace("C1 outp", "B1 outp vss v=1\nC1 outp")
    with pytest.raises(netlist.NetlistError):
        netlist.parallel_cell(text, "drv_slice", 4)


def test_parallel_refuses_a_second_multiplier():
    text = case("two_cells.spice").replace("nfin=4 m=1\nNM2", "nfin=4 m=2\nNM2")
    with pytest.raises(netlist.NetlistError):
        netlist.parallel_cell(text, "drv_slice", 4)


def test_operating_point_reads_nodes():
    point = netlist.operating_point(case("op_print.log"))
    assert point["vb2"] == pytest.approx(0.27774210397)
    assert point["vbn"] == pytest.approx(0.41896069628)
    assert point["xabs.cap1"] == pytest.approx(0.27774210384)
    assert "n.xabs.nm1#di" in point
    assert "temp" not in point


def test_operating_point_refuses_an_empty_log():
    with pytest.raises(netlist.NetlistError):
        netlist.operating_point("Error: the operating point could not be simulated\n")
