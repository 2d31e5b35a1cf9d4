"""Drawn cells against their netlists and sizes"""

import json
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from delay_window.cells import CELLS
from delay_window.layout import rules as r
from delay_window.layout_cmd import layout_pd
from delay_window.netlist import subckt_ports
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


def tile_gates(layout, instance):
    """Gates inside one placed tile, as (kind, W, L) from the ring's flat view."""
    top = layout.top_cell()
    shapes = lambda spec: kdb.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
    gates = (shapes(r.POLY) & shapes(r.DIFF)).inside(kdb.Region(instance.bbox()))
    p_gates = gates.inside(shapes(r.NWELL))
    counts = Counter()
    for kind, region in (("p", p_gates), ("n", gates - p_gates)):
        for gate in region.each():
            box = gate.bbox().to_dtype(layout.dbu)
            counts[(kind, round(box.height(), 3), round(box.width(), 3))] += 1
    return counts


def test_every_tile_in_the_ring_has_the_sizes_asked_for(built):
    build, _, table = built
    sizes = json.loads(table.read_text())["vco_stage"]

    # count the fingers the table asks for, with the layout's two dummy pairs
    roles = list(ROLES["vco_stage"].values()) + ["dummy_n", "dummy_p"] * 2
    expected = Counter()
    for role in roles:
        size = sizes[role]
        finger = (role[-1], round(size["w"] / size["nf"], 3), round(size["l"], 3))
        expected[finger] += size["nf"]

    layout = read(build / "gds" / "ring_vco.gds")
    tiles = [i for i in layout.top_cell().each_inst() if layout.cell(i.cell_index).name == "vco_stage"]
    assert len(tiles) == 4
    for tile in tiles:
        assert tile_gates(layout, tile) == expected, tile.dcplx_trans
