import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# scripts/ is not a package, so load the netlister by path
_spec = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(netlist)

WIRE = re.compile(r"^Cwire_\S+\s+(\S+)\s+0\s+\{(\w+)\}$")


def case(name):
    return (CASES / name).read_text()


def wire_loads(text):
    """Net and parameter of every added wire-load capacitor."""
    loads = []
    for line in text.splitlines():
        match = WIRE.match(line.strip())
        if match:
            loads.append((match.group(1), match.group(2)))
    return loads


def test_every_net_gets_one_wire_load():
    text = netlist.add_wire_loads(case("pair_raw.spice"), "pair")
    loads = wire_loads(text)
    nets = [net for net, _ in loads]
    assert sorted(nets) == sorted(["inp", "inn", "outp", "outn", "vdd", "vss", "tail"])
    assert len(nets) == len(set(nets))
    assert {param for _, param in loads} == {"cw"}


def test_ground_gets_no_wire_load():
    text = netlist.add_wire_loads(case("pair_raw.spice"), "pair")
    nets = {net.lower() for net, _ in wire_loads(text)}
    assert "0" not in nets and "gnd" not in nets


def test_subckt_is_opened_and_closed_once():
    text = netlist.add_wire_loads(case("pair_raw.spice"), "pair")
    lines = [line.strip() for line in text.splitlines()]
    assert lines.count(".subckt pair inp inn outp outn vdd vss") == 1
    assert [line for line in lines if line.startswith(".end")] == [".ends pair"]
    assert lines[-1] == ".ends pair"
    # the devices pass through untouched
    for device in ("M1", "M2", "M3", "R1", "R2", "C1", "C2"):
        assert sum(line.split()[0] == device for line in lines if line) == 1


@pytest.mark.parametrize("cell", ["drv_slice", "drv_bias", "absorber", "drv_term"])
def test_driver_cells_use_their_own_wire_load(cell):
    text = netlist.add_wire_loads(case("pair_raw.spice"), cell)
    loads = wire_loads(text)
    assert len(loads) == 7
    assert {param for _, param in loads} == {"cw_drv"}
    assert text.rstrip().endswith(f".ends {cell}")


def test_kit_cell_instance_nets():
    text = netlist.add_wire_loads(
        "**.subckt buffer a y vdd vss\nX1 vss vdd a mid INVx4_ASAP7_75t_L\n"
        "X2 vss vdd mid y INVx8_ASAP7_75t_L\n**.ends\n.end\n", "buffer")
    assert sorted(net for net, _ in wire_loads(text)) == ["a", "mid", "vdd", "vss", "y"]


@pytest.mark.parametrize("name", ["no_subckt.spice", "no_device.spice", "ideal_source.spice"])
def test_garbled_netlist_fails(name):
    with pytest.raises(ValueError):
        netlist.add_wire_loads(case(name), "pair")


def test_empty_netlist_fails():
    with pytest.raises(ValueError):
        netlist.add_wire_loads("", "pair")


# Known misses of scripts/netlist.py, kept as listed failures until it is fixed.

def test_instance_with_parameters():
    text = netlist.add_wire_loads(case("instance_with_parameters.spice"), "buffer")
    assert sorted(net for net, _ in wire_loads(text)) == ["a", "mid", "vdd", "vss", "y"]


def test_net_names_fold_case():
    text = netlist.add_wire_loads(case("mixed_case.spice"), "load")
    assert sorted(net.lower() for net, _ in wire_loads(text)) == ["a", "vdd", "vss"]


def test_indented_device_counts():
    text = netlist.add_wire_loads(case("indented_device.spice"), "load")
    assert sorted(net for net, _ in wire_loads(text)) == ["a", "vdd", "vss"]
