"""Ring netlist from the template"""

import re
from collections import Counter

import pytest

from delay_window.design import DesignError, load_design
from delay_window.netlist import parse_devices, render_ring, subckt_ports

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# role of every device, written out by name from the plan of the cell
EXPECTED = {"BN": "bias_n", "BF": "bias_floor_n", "BP": "bias_p", "EN": "enable_n", "EP": "enable_p"}
for k in range(1, 5):
    EXPECTED.update({
        f"S{k}NS": "starve_n", f"S{k}NF": "floor_n", f"S{k}PS": "starve_p",
        f"S{k}NA": "stage_n", f"S{k}NB": "stage_n", f"S{k}PA": "stage_p", f"S{k}PB": "stage_p",
        f"S{k}NLA": "latch_n", f"S{k}NLB": "latch_n", f"S{k}PLA": "latch_p", f"S{k}PLB": "latch_p",
        f"S{k}NWA": "switch_n", f"S{k}NWB": "switch_n", f"S{k}PWA": "switch_p", f"S{k}PWB": "switch_p",
    })
for j in range(8):
    EXPECTED.update({
        f"T{j}N1": "tap1_n", f"T{j}P1": "tap1_p", f"T{j}N2": "tap2_n", f"T{j}P2": "tap2_p",
        f"L{j}N": "blend_n", f"L{j}P": "blend_p", f"R{j}N": "blend_n", f"R{j}P": "blend_p",
    })


@pytest.fixture
def distinct(cases):
    design, kit = load_design(cases / "sizes_distinct.json")
    return design, kit, render_ring(design, kit)


def test_netlist_holds_exactly_the_devices_asked_for(distinct):
    design, kit, text = distinct
    devices = parse_devices(text)
    assert Counter(d.name for d in devices) == Counter(EXPECTED.keys())
    for device in devices:
        size = design["ring_vco"][EXPECTED[device.name]]
        assert device.model == (NFET if EXPECTED[device.name].endswith("_n") else PFET), device.name
        assert device.w == pytest.approx(size["w"]), device.name
        assert device.l == pytest.approx(size["l"]), device.name
        assert device.nf == size["nf"], device.name


def test_fingers_are_written_as_parallel_devices(distinct):
    _, _, text = distinct
    line = next(line for line in text.splitlines() if line.startswith("XS1NS "))
    assert re.search(r"W=(\S+) L=\S+ m=3$", line)


def test_ports_and_no_ideal_elements(distinct):
    _, _, text = distinct
    assert subckt_ports(text, "ring_vco") == ["vdd", "vss", "vctrl", "en"] + [f"ck{j}" for j in range(8)]
    body = [line for line in text.splitlines() if line and line[0] not in "*."]
    assert body and all(line.startswith("X") for line in body)


def test_ring_wiring(root):
    design, kit = load_design(root / "designs" / "pd.json")
    devices = {d.name: d for d in parse_devices(render_ring(design, kit))}
    # crossed feedback: stage 1 takes stage 4's outputs swapped
    assert (devices["S4NA"].drain, devices["S4NB"].drain) == ("p7", "p3")
    assert (devices["S1NA"].gate, devices["S1NB"].gate) == ("p3", "p7")
    for k in range(2, 5):
        previous = devices[f"S{k - 1}NA"].drain, devices[f"S{k - 1}NB"].drain
        assert (devices[f"S{k}NA"].gate, devices[f"S{k}NB"].gate) == previous
    # only stage 1 switches are driven
    assert {devices["S1NWB"].gate, devices["S1PWA"].gate} == {"enb", "en"}
    for k in range(2, 5):
        assert devices[f"S{k}NWA"].gate == devices[f"S{k}NWB"].gate == "vss"
        assert devices[f"S{k}PWA"].gate == devices[f"S{k}PWB"].gate == "vdd"


def test_every_phase_carries_the_same_gates_and_drains(root):
    design, kit = load_design(root / "designs" / "pd.json")
    devices = parse_devices(render_ring(design, kit))
    loads = {}
    for j in range(8):
        net = f"p{j}"
        gates = sorted((d.model, d.w, d.l) for d in devices if d.gate == net)
        drains = sorted((d.model, d.w, d.l) for d in devices if net in (d.drain, d.source))
        loads[net] = (gates, drains)
    assert len({repr(value) for value in loads.values()}) == 1


def test_garbled_device_line_fails():
    with pytest.raises(ValueError, match="line 2"):
        parse_devices("* title\nXM1 a b c sky130_fd_pr__nfet_01v8 W=1\n")


def test_empty_netlist_fails():
    with pytest.raises(ValueError, match="no devices"):
        parse_devices("* title\n.end\n")


def test_template_refuses_a_size_below_the_kit_minimum(root):
    design, kit = load_design(root / "designs" / "pd.json")
    design["ring_vco"]["blend_n"] = {"w": 0.4, "l": 0.15, "nf": 1}
    with pytest.raises(DesignError, match="blend_n"):
        render_ring(design, kit)
