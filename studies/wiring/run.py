#!/usr/bin/env python3
"""Wiring of the ring nodes, and its parts"""

import subprocess
import sys
from pathlib import Path

from delay_window.cells import CELLS, ring_vco
from delay_window.design import load_design
from delay_window.wiring import WiringError, capacitance, capacitors, nodes

ROOT = Path(__file__).resolve().parents[2]
INPUTS = ("a", "b", "an", "bn")


def loads(instances):
    """For each net, the (cell, port) of every blend input it drives."""
    found = {}
    for instance in instances:
        if instance.cell not in ("blend", "blend_dummy"):
            continue
        ports = dict(zip(ring_vco.PORTS_OF[instance.cell], instance.nets))
        for port in INPUTS:
            found.setdefault(ports[port], []).append((instance.cell, port))
    return found


def parts(ring, tile, pins, stages, fed):
    """Each ring node's wiring in four parts: its stage's output in the tile alone, the next
    stage's input in the tile alone, the blend inputs it drives in their cells alone, and the
    rest, which is the links, the drops and what the parts couple to in the ring. ring and
    tile map nets to fF; pins maps a cell to its inputs' fF; stages are the ring's stages;
    fed maps a node to the (cell, port) of its blend inputs."""
    result = {}
    for stage in stages:
        for port in ("op", "on"):
            node = stage[port]
            load = next(p for s in stages for p in ("ip", "in") if s[p] == node)
            if node not in fed:
                raise WiringError(f"{node} drives no blend input")
            blends = sum(pins[cell][pin] for cell, pin in fed[node])
            own, into = tile[port], tile[load]
            result[node] = (ring[node], own, into, blends, ring[node] - own - into - blends)
    return dict(sorted(result.items()))


def main():
    # extract the cells and the ring as the sign-off does
    print("extracting vco_stage, blend, blend_dummy and ring_vco")
    cells = ["vco_stage", "blend", "blend_dummy", "ring_vco"]
    subprocess.run(["signoff", "extract", "signoff/pd.toml", *cells], cwd=ROOT, check=True)
    read = lambda cell: (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
    text = read("ring_vco")
    ring = nodes(capacitance(text), [f"p{j}" for j in range(8)])
    tile = nodes(capacitance(read("vco_stage")), ["op", "on", "ip", "in"])
    pins = {cell: nodes(capacitance(read(cell)), list(INPUTS)) for cell in ("blend", "blend_dummy")}
    design, kit = load_design(ROOT / "designs" / "pd.json", CELLS)
    fed = loads(ring_vco.parse_instances(design, kit))
    split = parts(ring, tile, pins, ring_vco.stages(), fed)

    print("| Node | Wiring (fF) | Own output alone | Next input alone | Blend inputs alone | Rest |")
    print("|---|---|---|---|---|---|")
    for name, values in split.items():
        print(f"| {name} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
    print(f"mean {sum(ring.values()) / 8:.2f} fF, spread {max(ring.values()) - min(ring.values()):.2f} fF")
    print(f"all capacitors: {sum(value for _, _, value in capacitors(text)):.1f} fF")


if __name__ == "__main__":
    try:
        main()
    except WiringError as error:
        sys.exit(f"wiring: {error}")
