#!/usr/bin/env python3
"""ring_vco with its core scaled, on the extraction"""

import argparse
import copy
import json
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from delay_window import decks
from delay_window.cells import CELLS
from delay_window.design import DesignError, load_design
from delay_window.kit import KitError
from delay_window.layout_cmd import layout_pd
from delay_window.wiring import WiringError, capacitance, nodes

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
DECK = HERE / "ring_at.sp"
DESIGN = ROOT / "designs" / "pd.json"
BUILD = ROOT / "build" / "studies" / "scale"
RESULTS = HERE / "results.md"

# the core roles that scale; the floor device and the blends keep their sizes
SCALED = ("stage_n", "stage_p", "latch_n", "latch_p", "starve_n", "starve_p", "switch_n", "switch_p")
# starving fingers stay 2 um wide
STARVE_FINGER = 2.0
# fmax at the slow corners, and the current at 1 GHz at the hot fast corner, where the
# ring draws most
FMAX = {"ss_cold": [1.5], "ss_hot": [1.5]}
CURRENT = {"ff_hot": [0.65, 0.7, 0.75, 0.8, 0.85, 0.9]}
# a point whose ring is too slow for four periods in the run prints nothing; the fmax
# points and the two around 1 GHz must print


def finger(width):
    return round(round(width / 0.005) * 0.005, 3)


def scaled(base, factor, roles=SCALED):
    """designs/pd.json with the widths of the tile's roles times factor, each finger at least
    0.42 um wide, the starving devices in 2 um fingers and the dummies a stage finger wide."""
    design = copy.deepcopy(base)
    tile = design["vco_stage"]
    for role in roles:
        size = tile[role]
        if role.startswith("starve"):
            size["nf"] = max(1, round(size["w"] * factor / STARVE_FINGER))
            size["w"] = STARVE_FINGER * size["nf"]
        else:
            # every finger on the 5 nm grid
            size["w"] = round(max(finger(size["w"] * factor / size["nf"]), 0.42) * size["nf"], 3)
    for kind in "np":
        stage = tile[f"stage_{kind}"]
        tile[f"dummy_{kind}"]["w"] = finger(stage["w"] / stage["nf"])
    return design


def extract(folder, design):
    """Lay out one sized copy of the cells in its own project folder and extract the ring
    as the sign-off does."""
    (folder / "designs").mkdir(parents=True, exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)
    path = folder / "designs" / "pd.json"
    path.write_text(json.dumps(design, indent=2) + "\n")
    for name in ("pd.toml", "pd.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    layout_pd(folder, path)
    done = subprocess.run(["signoff", "extract", "signoff/pd.toml", "vco_stage", "ring_vco"], cwd=folder,
                          capture_output=True, text=True)
    netlists = [folder / "build" / "extracted" / f"{cell}.spice" for cell in ("vco_stage", "ring_vco")]
    if done.returncode != 0 or not all(netlist.is_file() for netlist in netlists):
        raise decks.DeckError(f"signoff extract failed in {folder}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return netlists


def at_1ghz(points, where):
    """Current at 1 GHz, linear in frequency between the two points that straddle it."""
    for (_, f1, i1), (_, f2, i2) in zip(points, points[1:]):
        if f1 < 1.0 <= f2:
            return i1 + (1.0 - f1) / (f2 - f1) * (i2 - i1)
    raise decks.DeckError(f"no two points straddle 1 GHz at {where}: {points}")


def main(argv):
    parser = argparse.ArgumentParser(description="ring_vco with its core scaled, on the extraction")
    parser.add_argument("factors", nargs="+", type=float, help="scale factors of the core widths")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--roles", nargs="+", choices=SCALED, default=list(SCALED),
                        help="the roles that scale; the others keep their sizes")
    parser.add_argument("--out", default=RESULTS.name,
                        help="results file in studies/scale; its stem also names the build folder")
    options = parser.parse_args(argv)
    results = HERE / options.out
    build = BUILD if options.out == RESULTS.name else BUILD / Path(options.out).stem

    corners = decks.corners(ROOT)
    base, kit = load_design(DESIGN, CELLS)
    paths, jobs, wiring = [], [], {}
    for factor in options.factors:
        folder = build / f"{factor:g}"
        print(f"laying out and extracting the ring at {factor:g} times the core widths")
        design = scaled(base, factor, options.roles)
        tile, netlist = extract(folder, design)
        own = nodes(capacitance(tile.read_text()), ["op", "on"])
        ring = nodes(capacitance(netlist.read_text()), [f"p{j}" for j in range(8)])
        wiring[factor] = (own["op"], own["on"], min(ring.values()), max(ring.values()))
        for corner, points in {**FMAX, **CURRENT}.items():
            for vctrl in points:
                text = DECK.read_text().replace("\n", f"\n.param vpoint={vctrl:g}\n", 1)
                paths.append(decks.write_deck(folder / f"{corner}_{vctrl:g}", text,
                                              decks.header(corners[corner], kit, [netlist]), name=DECK.name))
                jobs.append((factor, corner, vctrl))

    runs = decks.run(paths, workers=options.workers)
    found = {}
    for (factor, corner, vctrl), run in zip(jobs, runs):
        found.setdefault((factor, corner), [])
        if "ghz" in run.figures and "ma" in run.figures:
            found[(factor, corner)].append((vctrl, run.figures["ghz"], run.figures["ma"]))
        elif corner in FMAX:
            raise decks.DeckError(f"{run.deck} gave no frequency at vctrl_hi; see {run.deck.parent / 'run.log'}")

    headings = ["Core factor", "Tile op, on alone (fF)", "Ring node wiring (fF)"] + [f"fmax at {c} (GHz)" for c in FMAX] + \
               [f"Current at 1 GHz at {c} (mA)" for c in CURRENT]
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    for factor in options.factors:
        op, on, low, high = wiring[factor]
        row = [f"{factor:g}", f"{op:.1f}, {on:.1f}", f"{low:.1f} to {high:.1f}"]
        row += [f"{found[(factor, c)][0][1]:.3f}" for c in FMAX]
        row += [f"{at_1ghz(sorted(found[(factor, c)]), f'{factor:g} {c}'):.3f}" for c in CURRENT]
        lines.append("| " + " | ".join(row) + " |")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    command = shlex.join(["python3", "studies/scale/run.py"] + argv)
    roles = ", ".join(f"{role} {base['vco_stage'][role]['w']:g} um" for role in options.roles)
    results.write_text(f"Written by studies/scale/run.py with `{command}`. Scaled from designs/pd.json "
                       f"as it then stood: {roles}.\n\n" + text)
    print(f"wrote {results.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (decks.DeckError, DesignError, KitError, WiringError, ValueError) as error:
        sys.exit(f"scale: {error}")
