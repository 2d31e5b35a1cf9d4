"""Netlist reader and flattening"""

import pytest

from conftest import CASES, ROOT
from delay_window.cells import CELLS
from delay_window.design import load_design
from delay_window.netlist import flatten, parse, parse_devices, render

NFET = "sky130_fd_pr__nfet_01v8"
CELL = ".subckt inv a y vdd vss\nXN y a vss vss {} W=0.5 L=0.15 m=1\n.ends inv\n".format(NFET)


def ring(path):
    design, kit = load_design(path, CELLS)
    cells = {}
    for cell in CELLS:
        cells.update(parse(render(cell, design, kit)))
    return cells


@pytest.mark.parametrize("path", [ROOT / "designs" / "pd.json", CASES / "sizes_distinct.json"], ids=["pd", "distinct"])
def test_every_ring_node_carries_the_same_loads(path):
    devices = flatten(ring(path), "ring_vco")
    loads = {}
    for j in range(8):
        net = f"p{j}"
        gates = sorted((d.model, d.w, d.l) for d in devices if d.gate == net)
        ends = sorted((d.model, d.w, d.l) for d in devices for end in (d.drain, d.source) if end == net)
        loads[net] = (gates, ends)
    assert loads["p0"][0] and loads["p0"][1]
    for net, load in loads.items():
        assert load == loads["p0"], net


def test_flattened_ring_names_devices_by_path():
    devices = {d.name: d for d in flatten(ring(ROOT / "designs" / "pd.json"), "ring_vco")}
    # bias branch, cut and enable inverter, four stages, three blends and five dummies
    assert len(devices) == 9 + 4 * 15 + 3 * 12 + 5 * 8
    assert (devices["S1/NA"].gate, devices["S1/NA"].drain, devices["S1/NA"].source) == ("p3", "p0", "S1/sn")
    assert devices["I2/NB"].gate == "p3"


def test_one_subcircuit_reads_back():
    (device,) = parse_devices(CELL)
    assert (device.name, device.drain, device.gate, device.w, device.nf) == ("N", "y", "a", 0.5, 1)


def test_garbled_element_line_fails_with_its_number():
    with pytest.raises(ValueError, match="line 3: cannot read element"):
        parse(".subckt inv a y\n* inverter\nXN y a vss vss nfet W=0.5 L=0.15\n.ends inv\n")


def test_unreadable_line_fails_with_its_number():
    with pytest.raises(ValueError, match="line 2: cannot read line"):
        parse(".subckt inv a y\nMN y a vss vss nfet W=0.5 L=0.15\n.ends inv\n")


def test_element_outside_a_subcircuit_fails():
    with pytest.raises(ValueError, match="line 1: element outside a subcircuit"):
        parse("XN y a vss vss nfet W=0.5 L=0.15 m=1\n" + CELL)


def test_subcircuit_without_ends_fails():
    with pytest.raises(ValueError, match="inv has no .ends"):
        parse(CELL.replace(".ends inv\n", ""))


def test_nested_subcircuit_fails():
    with pytest.raises(ValueError, match="line 2: .subckt inside inv"):
        parse(".subckt inv a y\n.subckt buf a y\n.ends buf\n.ends inv\n")


def test_ends_without_subcircuit_fails():
    with pytest.raises(ValueError, match="line 1: .ends outside"):
        parse(".ends inv\n")


@pytest.mark.parametrize("text", ["", "* title only\n\n"], ids=["empty", "comments"])
def test_netlist_without_subcircuit_fails(text):
    with pytest.raises(ValueError, match="no subcircuit"):
        parse(text)


def test_subcircuit_without_devices_fails():
    with pytest.raises(ValueError, match="no devices"):
        parse_devices(".subckt empty a\n.ends empty\n")


def test_two_subcircuits_where_one_is_expected_fail():
    with pytest.raises(ValueError, match="one subcircuit"):
        parse_devices(CELL + CELL.replace("inv", "inv2"))


def test_flatten_maps_nets_to_the_top():
    cells = parse(CELL + ".subckt buf a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv\n.ends buf\n")
    devices = {d.name: d for d in flatten(cells, "buf")}
    assert (devices["1/N"].gate, devices["1/N"].drain) == ("a", "m")
    assert (devices["2/N"].gate, devices["2/N"].drain) == ("m", "y")


def test_flatten_refuses_an_unknown_cell():
    cells = parse(CELL + ".subckt buf a y vdd vss\nX1 a y vdd vss nocell\n.ends buf\n")
    with pytest.raises(ValueError, match="instance 1 of unknown cell nocell"):
        flatten(cells, "buf")


@pytest.mark.parametrize("nets", ["a y vdd", "a y vdd vss vss"], ids=["fewer", "more"])
def test_flatten_refuses_a_wrong_net_count(nets):
    cells = parse(CELL + f".subckt buf a y vdd vss\nX1 {nets} inv\n.ends buf\n")
    with pytest.raises(ValueError, match="instance 1 has .* nets for 4 ports of inv"):
        flatten(cells, "buf")
