"""Cell netlists against their size tables"""

import json
import re
from collections import Counter

import pytest

from conftest import CASES
from delay_window.cells import CELLS, by_name, ring_vco
from delay_window.design import load_design
from delay_window.layout.primitives import Canvas
from delay_window.layout.rows import Channel, Track
from delay_window.netlist import flatten, parse, render, subckt_ports

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# role of every device of each cell, by name from its template
ROLES = {
    "vco_stage": {
        "NS": "starve_n", "NF": "floor_n", "PS": "starve_p",
        "NA": "stage_n", "NB": "stage_n", "PA": "stage_p", "PB": "stage_p",
        "NLA": "latch_n", "NLB": "latch_n", "PLA": "latch_p", "PLB": "latch_p",
        "NWA": "switch_n", "NWB": "switch_n", "PWA": "switch_p", "PWB": "switch_p",
    },
    "blend": {
        "NA": "half_n", "NB": "half_n", "NC": "half_n", "ND": "half_n",
        "PA": "half_p", "PB": "half_p", "PC": "half_p", "PD": "half_p",
        "NLA": "latch_n", "NLB": "latch_n", "PLA": "latch_p", "PLB": "latch_p",
    },
    "blend_dummy": {
        "NA": "half_n", "NB": "half_n", "NC": "half_n", "ND": "half_n",
        "PA": "half_p", "PB": "half_p", "PC": "half_p", "PD": "half_p",
    },
    "ring_vco": {
        "BN": "bias_n", "BF": "bias_floor_n", "BP": "bias_p", "EN": "enable_n", "EP": "enable_p",
        "TN": "pass_n", "TP": "pass_p", "CN": "cut_n", "CP": "cut_p",
    },
    "ao22": {
        "NA1": "aoi_n", "NA2": "aoi_n", "NB1": "aoi_n", "NB2": "aoi_n",
        "PA1": "aoi_p", "PA2": "aoi_p", "PB1": "aoi_p", "PB2": "aoi_p",
        "NO": "out_n", "PO": "out_p",
    },
    "and2": {"NA": "nand_n", "NB": "nand_n", "PA": "nand_p", "PB": "nand_p", "NO": "out_n", "PO": "out_p"},
    "driver": {"NI": "in_n", "PI": "in_p", "NO": "out_n", "PO": "out_p"},
    "inverter": {"NI": "inv_n", "PI": "inv_p"},
}


@pytest.fixture(scope="module")
def distinct():
    design, kit = load_design(CASES / "sizes_distinct.json", CELLS)
    texts = {cell.NAME: render(cell, design, kit) for cell in CELLS}
    return design, texts


def test_registry_lists_children_first():
    assert [cell.NAME for cell in CELLS] == ["vco_stage", "blend", "blend_dummy", "ring_vco", "ao22", "and2",
                                             "driver", "inverter"]
    assert by_name("blend").NAME == "blend"
    with pytest.raises(KeyError, match="nocell"):
        by_name("nocell")


def test_distinct_table_gives_every_role_its_own_size(distinct):
    design, _ = distinct
    sizes = [tuple(size.values()) for cell in CELLS if cell.NAME in design for size in design[cell.NAME].values()]
    assert len(set(sizes)) == len(sizes)


@pytest.mark.parametrize("name", [cell.NAME for cell in CELLS])
def test_netlist_holds_exactly_the_devices_of_the_table(distinct, name):
    design, texts = distinct
    roles = ROLES[name]
    _, devices, _ = parse(texts[name])[name]
    assert Counter(d.name for d in devices) == Counter(roles.keys())
    for device in devices:
        role = roles[device.name]
        size = design[getattr(by_name(name), "SIZES_FROM", name)][role]
        assert device.model == (NFET if role.endswith("_n") else PFET), device.name
        assert device.w == pytest.approx(size["w"]), device.name
        assert device.l == pytest.approx(size["l"]), device.name
        assert device.nf == size["nf"], device.name


@pytest.mark.parametrize("name", [cell.NAME for cell in CELLS])
def test_netlist_ports_follow_the_cell(distinct, name):
    _, texts = distinct
    assert subckt_ports(texts[name], name) == by_name(name).PORTS


def test_fingers_are_written_as_parallel_devices(distinct):
    _, texts = distinct
    line = next(line for line in texts["vco_stage"].splitlines() if line.startswith("XNS "))
    assert re.search(r" W=1\.7 L=0\.25 m=3$", line)


def ring_instances(texts):
    _, _, instances = parse(texts["ring_vco"])["ring_vco"]
    ports = {name: subckt_ports(texts[name], name) for name in ("vco_stage", "blend", "blend_dummy")}
    return {i.name: (i.cell, dict(zip(ports[i.cell], i.nets))) for i in instances}


def test_ring_places_four_stages_three_blends_and_five_dummies(distinct):
    _, texts = distinct
    instances = ring_instances(texts)
    assert Counter(cell for cell, _ in instances.values()) == {"vco_stage": 4, "blend": 3, "blend_dummy": 5}
    assert {name for name, (cell, _) in instances.items() if cell == "vco_stage"} == {"S1", "S2", "S3", "S4"}
    # only the cells whose outputs the macro takes are whole
    assert {name for name, (cell, _) in instances.items() if cell == "blend"} == {"I0", "I3", "J1"}


def test_every_ring_node_carries_the_same_blend_inputs(distinct):
    _, texts = distinct
    cells = parse(texts["ring_vco"] + texts["blend"] + texts["blend_dummy"] + texts["vco_stage"])
    flat = flatten(cells, "ring_vco")
    blends = [d for d in flat if d.name.split("/")[0][0] in "IJ"]
    assert len(blends) == 3 * 12 + 5 * 8
    for j in range(8):
        loads = sorted((d.model, d.w, d.l, d.nf) for d in blends if d.gate == f"p{j}")
        reference = sorted((d.model, d.w, d.l, d.nf) for d in blends if d.gate == "p0")
        # two interpolating halves and one joined pair, NMOS and PMOS: three inputs of each kind
        assert len(loads) == 8 and loads == reference, f"p{j}"


def test_dummy_devices_match_the_blend_inputs(distinct):
    _, texts = distinct
    _, whole, _ = parse(texts["blend"])["blend"]
    _, dummy, _ = parse(texts["blend_dummy"])["blend_dummy"]
    inputs = {d.name: d for d in whole if d.gate in ("a", "b", "an", "bn")}
    assert sorted(inputs) == sorted(d.name for d in dummy)
    rails = {NFET: "vss", PFET: "vdd"}
    for device in dummy:
        twin = inputs[device.name]
        assert (device.model, device.gate, device.w, device.l, device.nf) == \
            (twin.model, twin.gate, twin.w, twin.l, twin.nf), device.name
        # drain, source and bulk on the device's own rail
        assert {device.drain, device.source, device.bulk} == {rails[device.model]}, device.name


def test_dummy_takes_the_blend_sizes(distinct):
    design, _ = distinct
    kit = load_design(CASES / "sizes_distinct.json", CELLS)[1]
    design = json.loads(json.dumps(design))
    design["blend"]["half_n"]["w"] = 0.84
    _, devices, _ = parse(render(by_name("blend_dummy"), design, kit))["blend_dummy"]
    assert {d.w for d in devices if d.model == NFET} == {0.84}


def test_ring_feedback_is_crossed(distinct):
    _, texts = distinct
    stage = {int(name[1:]): ports for name, (cell, ports) in ring_instances(texts).items() if cell == "vco_stage"}

    # check stage 1 takes stage 4's outputs swapped
    assert (stage[1]["ip"], stage[1]["in"]) == ("p3", "p7")
    assert (stage[4]["op"], stage[4]["on"]) == ("p7", "p3")

    # check the other stages take the previous outputs straight
    for k in (2, 3, 4):
        assert (stage[k]["ip"], stage[k]["in"]) == (stage[k - 1]["op"], stage[k - 1]["on"])
    outputs = sorted(stage[k][port] for k in stage for port in ("op", "on"))
    assert outputs == [f"p{j}" for j in range(8)]

    # check only stage 1 is switched by en
    assert (stage[1]["en"], stage[1]["enb"]) == ("en", "enb")
    for k in (2, 3, 4):
        assert (stage[k]["en"], stage[k]["enb"]) == ("vdd", "vss")


def test_joined_blends_take_one_node_twice(distinct):
    _, texts = distinct
    blends = {name: ports for name, (cell, ports) in ring_instances(texts).items() if name.startswith("J")}
    assert len(blends) == 4
    stages = {s["k"]: s for s in ring_vco.stages()}
    for name, ports in blends.items():
        stage = stages[int(name[1:])]
        assert (ports["a"], ports["b"], ports["an"], ports["bn"]) == (stage["op"], stage["op"], stage["on"], stage["on"])
    # ck(j) is node j inverted
    assert (blends["J1"]["y"], blends["J1"]["yn"]) == ("ck0", "ck4")
    assert (stages[1]["op"], stages[1]["on"]) == ("p0", "p4")


def test_interpolating_blends_take_neighbouring_nodes(distinct):
    _, texts = distinct
    instances = ring_instances(texts)
    names = sorted(name for name in instances if name.startswith("I"))
    assert names == ["I0", "I1", "I2", "I3"]
    for j in range(4):
        ports = instances[f"I{j}"][1]
        inputs = tuple(ports[port] for port in ("a", "b", "an", "bn"))
        assert inputs == (f"p{j}", f"p{j + 1}", f"p{j + 4}", f"p{(j + 5) % 8}"), f"I{j}"
        if "y" in ports:
            assert (ports["y"], ports["yn"]) == (f"b{j}", f"b{j + 4}")
    assert {j for j in range(4) if "y" in instances[f"I{j}"][1]} == {0, 3}


def test_en_low_cuts_the_starving_bias(distinct):
    _, texts = distinct
    _, body, _ = parse(texts["ring_vco"])["ring_vco"]
    devices = {d.name: d for d in body}
    pins = lambda name: (devices[name].drain, devices[name].gate, devices[name].source)
    # the pass gate joins vctrl to vn while en is high, and vn falls to vss while en is low
    assert sorted([pins("TN"), pins("TP")]) == sorted([("vn", "en", "vctrl"), ("vn", "enb", "vctrl")])
    assert pins("CN") == ("vn", "enb", "vss")
    # vbp rises to vdd while en is low, and the bias branch's floor is cut with it
    assert pins("CP") == ("vbp", "en", "vdd")
    assert pins("BF") == ("vbp", "en", "vss")
    assert pins("BN") == ("vbp", "vn", "vss")
    # every stage takes its NMOS starving gate from vn
    for name, (cell, stage) in ring_instances(texts).items():
        if cell == "vco_stage":
            assert (stage["vctrl"], stage["vbp"]) == ("vn", "vbp"), name


def test_bias_block_renames_the_tiles_tracks_at_their_heights():
    bottom = ring_vco.renamed_channel(Channel("bottom", ["vss", "vctrl", "enb", "en", "sn"],
                                              wide={"vss": 0.8, "sn": 0.5}, full={"vss", "vctrl"}))
    assert (bottom.nets, bottom.wide, bottom.full) == (["vss", "vn", "enb", "en", "vctrl"],
                                                       {"vss": 0.8, "vctrl": 0.5}, {"vss", "vn"})
    # a channel the bias block takes as it is keeps its nets
    top = Channel("top", ["sp", "vbp", "vdd"], wide={"vdd": 0.8}, full={"vdd"})
    assert ring_vco.renamed_channel(top) == top
    frame = ({"core": 1.0}, {"bottom": {"vss": 0.4, "vctrl": 1.2, "sn": 3.5}, "top": {"vdd": 9.0}},
             {"core": (0.5, 2.0)}, 20.0)
    origins, levels, extents, height = ring_vco.renamed_frame(frame)
    assert levels == {"bottom": {"vss": 0.4, "vn": 1.2, "vctrl": 3.5}, "top": {"vdd": 9.0}} and height == 20.0
    # raised for the upper row, every height moves and nothing else
    origins, levels, extents, height = ring_vco.renamed_frame(frame, 10.0)
    assert origins == {"core": 11.0} and extents == {"core": (10.5, 12.0)} and height == 30.0
    assert levels == {"bottom": {"vss": 10.4, "vn": 11.2, "vctrl": 13.5}, "top": {"vdd": 19.0}}


def test_a_track_runs_on_to_a_pin_within_reach_and_clear_of_others():
    track = Track("p0", 10.0, 20.0, 5.0)
    canvas = Canvas("run_on")
    # a pin 2 um past the right end: the track runs on 0.25 um past it
    grown = ring_vco.run_on(canvas, track, 22.0, [])
    assert (grown.left, grown.right, grown.y) == (10.0, 22.25, 5.0)
    # and the other way
    assert ring_vco.run_on(canvas, track, 8.0, []).left == 7.75
    # a run of REACH or more is refused, either way; just under it is not
    assert ring_vco.run_on(canvas, track, 20.0 + ring_vco.REACH - 0.26, []) is not None
    assert ring_vco.run_on(canvas, track, 20.0 + ring_vco.REACH - 0.25, []) is None
    assert ring_vco.run_on(canvas, track, 10.0 - ring_vco.REACH + 0.25, []) is None
    # another net's track at the same height in the way refuses it; at another height it
    # does not
    assert ring_vco.run_on(canvas, track, 22.0, [Track("p4", 22.5, 30.0, 5.0)]) is None
    assert ring_vco.run_on(canvas, track, 22.0, [Track("p4", 22.5, 30.0, 5.7)]) is not None
    assert ring_vco.run_on(canvas, track, 22.0, [Track("p4", 22.6, 30.0, 5.0)]) is not None
