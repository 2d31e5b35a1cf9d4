"""Layout command"""

from pathlib import Path

import klayout.db as kdb

from .cells import CELLS
from .design import load_design
from .netlist import parse, render


def layout_pd(root, design_path):
    """Write the netlist and the layout of every registered cell into root/build."""
    design, kit = load_design(design_path, CELLS)
    netlists = Path(root) / "build" / "netlist"
    gds = Path(root) / "build" / "gds"
    netlists.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)

    library = kdb.Layout()
    library.dbu = 0.001
    records = {}
    for cell in CELLS:
        print(f"writing {cell.NAME} netlist")
        text = render(cell, design, kit)
        (netlists / f"{cell.NAME}.spice").write_text(text)
        print(f"drawing {cell.NAME} layout")
        _, devices, _ = parse(text)[cell.NAME]
        record = cell.draw(devices, design, kit, library, records)
        record.write(gds / f"{cell.NAME}.gds")
        box = record.bbox()
        print(f"{cell.NAME}: {box.width():.2f} x {box.height():.2f} um")
        records[cell.NAME] = record
    return records
