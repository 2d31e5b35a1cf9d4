"""Drawn cells against their netlists and sizes"""

import json
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from delay_window.cells import CELLS, and2, ao22, by_name, driver, inverter, vco_stage
from delay_window.design import load_design
from delay_window.layout import rules as r
from delay_window.layout_cmd import layout_pd
from delay_window.netlist import parse, render, subckt_ports
from test_cells import ROLES

NAMES = [cell.NAME for cell in CELLS]


# the distinct table gives every role its own size, which catches a role drawn with another's size
TABLES = {"pd": ROOT / "designs" / "pd.json", "distinct": CASES / "sizes_distinct.json"}


@pytest.fixture(scope="module", params=list(TABLES))
def built(request, tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    records = layout_pd(out, TABLES[request.param])
    return out / "build", records, TABLES[request.param]


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def test_registry_builds_every_cell(built):
    build, records, _ = built
    assert list(records) == NAMES
    for name in NAMES:
        assert (build / "netlist" / f"{name}.spice").is_file(), name
        layout = read(build / "gds" / f"{name}.gds")
        assert [cell.name for cell in layout.top_cells()] == [name]


def test_ring_places_four_tiles_three_blends_and_five_dummies(built):
    build, _, _ = built
    layout = read(build / "gds" / "ring_vco.gds")
    children = Counter(layout.cell(i.cell_index).name for i in layout.top_cell().each_inst())
    assert children == {"vco_stage": 4, "blend": 3, "blend_dummy": 5}


def test_dummy_inputs_stand_where_the_blend_inputs_stand(built):
    _, records, _ = built
    blend, dummy = records["blend"], records["blend_dummy"]
    assert dummy.outline == blend.outline
    for net in ("a", "b", "an", "bn", "vdd", "vss"):
        assert dummy.pins[net].box == blend.pins[net].box, net
    # no output and no latch
    assert "y" not in dummy.pins and "yn" not in dummy.pins


@pytest.mark.parametrize("name", NAMES)
def test_pins_match_the_subcircuit_ports(built, name):
    build, records, _ = built
    record = records[name]
    ports = subckt_ports((build / "netlist" / f"{name}.spice").read_text(), name)
    assert set(record.pins) == set(ports)

    # check every pin lies on the cell
    box = record.bbox()
    for pin in record.pins.values():
        x0, y0, x1, y1 = pin.box
        assert box.left <= x0 < x1 <= box.right and box.bottom <= y0 < y1 <= box.top, pin


def tile_gates(layout, instance=None):
    """Gates inside one placed tile, as (kind, W, L) from the ring's flat view, or every gate
    of the top cell where no instance is given."""
    top = layout.top_cell()
    shapes = lambda spec: kdb.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
    gates = shapes(r.POLY) & shapes(r.DIFF)
    if instance is not None:
        gates = gates.inside(kdb.Region(instance.bbox()))
    p_gates = gates.inside(shapes(r.NWELL))
    counts = Counter()
    for kind, region in (("p", p_gates), ("n", gates - p_gates)):
        for gate in region.each():
            box = gate.bbox().to_dtype(layout.dbu)
            counts[(kind, round(box.height(), 3), round(box.width(), 3))] += 1
    return counts


def expected_gates(sizes):
    """The fingers a tile's size table asks for, with the layout's two dummy pairs."""
    expected = Counter()
    for role in list(ROLES["vco_stage"].values()) + ["dummy_n", "dummy_p"] * 2:
        size = sizes[role]
        expected[(role[-1], round(size["w"] / size["nf"], 3), round(size["l"], 3))] += size["nf"]
    return expected


def test_every_tile_in_the_ring_has_the_sizes_asked_for(built):
    build, _, table = built
    expected = expected_gates(json.loads(table.read_text())["vco_stage"])
    layout = read(build / "gds" / "ring_vco.gds")
    tiles = [i for i in layout.top_cell().each_inst() if layout.cell(i.cell_index).name == "vco_stage"]
    assert len(tiles) == 4
    for tile in tiles:
        assert tile_gates(layout, tile) == expected, tile.dcplx_trans


def half_fingers(table):
    """The line stage's size table from the ring's: every multi-finger device keeps its width
    per finger and has half its fingers, and single-finger devices are halved down to the
    kit's 0.42 um."""
    half = json.loads(json.dumps(table))
    for size in half["vco_stage"].values():
        if size["nf"] > 1:
            size["w"] = round(size["w"] / 2, 3)
            size["nf"] //= 2
        else:
            size["w"] = max(round(size["w"] / 2, 3), 0.42)
    return half


def test_the_tile_at_half_the_fingers_builds_with_its_pins_and_sizes(tmp_path):
    table = half_fingers(json.loads(TABLES["pd"].read_text()))
    sizes = table["vco_stage"]
    # by hand from designs/pd.json: 60 um in 30 fingers, 5.04 um in 4, 1.47 um in 2, 0.84 um in 1
    assert (sizes["starve_p"]["w"], sizes["starve_p"]["nf"]) == (30.0, 15)
    assert (sizes["stage_p"]["w"], sizes["stage_p"]["nf"]) == (2.52, 2)
    assert (sizes["latch_p"]["w"], sizes["latch_p"]["nf"]) == (0.735, 1)
    assert (sizes["switch_p"]["w"], sizes["switch_n"]["w"]) == (0.42, 0.42)
    path = tmp_path / "half.json"
    path.write_text(json.dumps(table))
    design, kit = load_design(path, CELLS)
    text = render(vco_stage, design, kit)
    _, devices, _ = parse(text)["vco_stage"]
    library = kdb.Layout()
    library.dbu = 0.001
    record = vco_stage.draw(devices, design, kit, library, {})
    record.write(tmp_path / "vco_stage.gds")

    assert set(record.pins) == set(subckt_ports(text, "vco_stage"))
    box = record.bbox()
    for pin in record.pins.values():
        x0, y0, x1, y1 = pin.box
        assert box.left <= x0 < x1 <= box.right and box.bottom <= y0 < y1 <= box.top, pin

    assert tile_gates(read(tmp_path / "vco_stage.gds")) == expected_gates(sizes)


def test_the_ring_refuses_a_tile_of_two_inverter_strips(tmp_path):
    # at half the fingers the inverters stand in two strips, whose gates the ring's links
    # cannot take; that tile is the delay line's
    path = tmp_path / "half.json"
    path.write_text(json.dumps(half_fingers(json.loads(TABLES["pd"].read_text()))))
    with pytest.raises(ValueError, match="one strip, with one gate column a side; this tile has 2 of i"):
        layout_pd(tmp_path, path)


# static gates

GATES = [ao22.NAME, and2.NAME, driver.NAME, inverter.NAME]


@pytest.mark.parametrize("name", GATES)
def test_gate_roles_end_in_their_kind(name):
    # the shared frame reads a role's kind from its name
    for role, kind in by_name(name).ROLES.items():
        assert role.endswith("_" + kind), role


def test_gates_share_one_height_and_rails(built):
    _, records, _ = built
    first = records[GATES[0]]
    for name in GATES:
        record = records[name]
        assert record.outline[3] == first.outline[3], name
        assert record.built.rows == first.built.rows, name
        for net in ("vdd", "vss"):
            assert record.pins[net].box == first.pins[net].box, (name, net)


@pytest.mark.parametrize("name", GATES)
def test_gate_pins_stand_on_their_layers_within_the_outline(built, name):
    _, records, _ = built
    record = records[name]
    ports = by_name(name).PORTS
    assert set(record.pins) == set(ports)
    for net in ports:
        expected = "met2" if net in ("vdd", "vss", "y") else "met1"
        assert record.pins[net].layer == expected, net

    # check the drawing fills its outline exactly, so that gates abut on it
    box = record.bbox()
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(record.outline)


def draw_gates(table, path):
    """The gates drawn from a size table written to path, with the netlist of each."""
    path.write_text(json.dumps(table))
    design, kit = load_design(path, CELLS)
    library = kdb.Layout()
    library.dbu = 0.001
    drawn = {}
    for cell in (ao22, and2, driver, inverter):
        text = render(cell, design, kit)
        _, devices, _ = parse(text)[cell.NAME]
        record = cell.draw(devices, design, kit, library, {})
        record.write(path.parent / f"{cell.NAME}.gds")
        drawn[cell.NAME] = (record, devices, kit)
    return drawn


def test_gates_at_other_finger_counts_draw_every_finger(tmp_path):
    table = json.loads(TABLES["pd"].read_text())
    size = lambda w, nf: {"w": w, "l": 0.15, "nf": nf}
    table["ao22"].update(aoi_n=size(1.68, 2), aoi_p=size(3.36, 2))
    table["and2"].update(nand_n=size(2.52, 3), nand_p=size(2.52, 3), out_n=size(1.68, 2), out_p=size(3.36, 2))
    table["driver"].update(out_n=size(1.89, 3), out_p=size(3.78, 3))
    for name, (record, devices, kit) in draw_gates(table, tmp_path / "fingers.json").items():
        assert set(record.pins) == set(by_name(name).PORTS), name
        expected = Counter()
        for device in devices:
            kind = "p" if device.model == kit.pfet else "n"
            expected[(kind, round(device.w / device.nf, 3), round(device.l, 3))] += device.nf
        assert tile_gates(read(tmp_path / f"{name}.gds")) == expected, name


def test_widest_finger_of_any_gate_sets_the_height_of_all(tmp_path):
    table = json.loads(TABLES["pd"].read_text())
    # cap every PMOS finger of the gates at 1.68 um, then widen the driver's output PMOS
    # fingers alone to 2 um
    widest = 1.68
    for name in GATES:
        for role, size in table[name].items():
            if role.endswith("_p") and size["w"] / size["nf"] > widest:
                size["w"] = round(widest * size["nf"], 3)
    base = draw_gates(table, tmp_path / "base.json")
    fingers = table["driver"]["out_n"]["nf"]
    table["driver"]["out_p"] = {"w": 2.0 * fingers, "l": 0.15, "nf": fingers}
    wider = draw_gates(table, tmp_path / "wider.json")
    rise = wider["ao22"][0].outline[3] - base["ao22"][0].outline[3]
    assert rise == pytest.approx(2.0 - widest)
    for name in GATES:
        assert wider[name][0].pins["vdd"].box[1] - base[name][0].pins["vdd"].box[1] == pytest.approx(rise), name
        assert wider[name][0].pins["vss"].box == base[name][0].pins["vss"].box, name
