"""Layout command"""

from pathlib import Path

from .design import load_design
from .netlist import parse_devices, render_ring
from .layout.ring_vco import draw_ring


def layout_pd(root, design_path):
    design, kit = load_design(design_path)
    netlists = Path(root) / "build" / "netlist"
    gds = Path(root) / "build" / "gds"
    netlists.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)

    print("writing ring_vco netlist")
    text = render_ring(design, kit)
    (netlists / "ring_vco.spice").write_text(text)

    print("drawing ring_vco layout")
    canvas, items, tracks = draw_ring(parse_devices(text), design, kit)
    canvas.write(gds / "ring_vco.gds")
    box = canvas.cell.dbbox()
    print(f"ring_vco: {len(items)} items, {box.width():.2f} x {box.height():.2f} um")
    return canvas, items
