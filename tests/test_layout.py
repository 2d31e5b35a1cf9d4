"""Drawn devices against the size table"""

import re
from collections import defaultdict

import klayout.db as kdb
import pytest

from delay_window.design import load_design
from delay_window.layout_cmd import layout_pd
from test_netlist import EXPECTED

DIFF = (65, 20)
POLY = (66, 20)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    out = tmp_path_factory.mktemp("layout")
    _, items = layout_pd(out, root / "designs" / "pd.json")
    layout = kdb.Layout()
    layout.read(str(out / "build" / "gds" / "ring_vco.gds"))
    top = layout.top_cell()
    region = lambda spec: kdb.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
    gates = [gate.bbox().to_dtype(layout.dbu) for gate in (region(POLY) & region(DIFF)).each()]
    design, _ = load_design(root / "designs" / "pd.json")
    return items, gates, design["ring_vco"]


def base_name(finger):
    return re.sub(r"(_[12])?(_f\d+)?$", "", finger)


def test_stage_one_devices_match_the_size_table(drawn):
    items, gates, sizes = drawn
    measured = defaultdict(list)
    for item in items:
        if not item.name.startswith("S1"):
            continue
        for kind, upper in (("p", True), ("n", False)):
            names = [f.name for f in item.fingers if f.kind == kind]
            boxes = sorted((g for g in gates if item.x0 <= g.center().x <= item.x1
                            and (g.center().y > 0) == upper), key=lambda g: g.left)
            assert len(boxes) == len(names), item.name
            for name, box in zip(names, boxes):
                measured[base_name(name)].append((round(box.height(), 4), round(box.width(), 4)))

    roles = {name: role for name, role in EXPECTED.items() if name.startswith("S1")}
    roles.update({"S1DP1": "dummy_p", "S1DP2": "dummy_p", "S1DN1": "dummy_n", "S1DN2": "dummy_n"})
    assert set(measured) == set(roles)
    for name, role in roles.items():
        size = sizes[role]
        fingers = measured[name]
        assert len(fingers) == size["nf"], name
        for width, length in fingers:
            assert width == pytest.approx(size["w"] / size["nf"], abs=1e-3), name
            assert length == pytest.approx(size["l"], abs=1e-3), name


def test_every_netlist_device_is_drawn(drawn):
    items, _, _ = drawn
    placed = {base_name(f.name) for item in items for f in item.fingers}
    assert set(EXPECTED) <= placed
