"""Drawn cells against their netlists and sizes"""

import json
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from delay_window.cells import CELLS, vco_stage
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
