#!/usr/bin/env python3
"""ring_vco sizing study"""

import argparse
import copy
import shlex
import sys
from pathlib import Path

from delay_window import decks
from delay_window.cells import CELLS
from delay_window.design import DesignError, load_design
from delay_window.kit import KitError
from delay_window.netlist import render

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
DECK = HERE / "ring_points.sp"
DESIGN = ROOT / "designs" / "pd.json"
BUILD = ROOT / "build" / "studies" / "sizing"
RESULTS = HERE / "results.md"
CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]

# stand-ins for the layout's parasitics
NODE_CAP = 8.0
RAIL_CAP = "4f"
SOURCE_RES = "60"
STARVING = {"XNS": ("nsource", "vss"), "XPS": ("psource", "vdd")}
RAILS = ("sn", "sp")
# every blend position, whole or dummy, moves to vddb
BLENDS = ("blend", "blend_dummy")
POSITIONS = [f"XJ{k}" for k in range(1, 5)] + [f"XI{j}" for j in range(4)]

# high times of b0 and ck0, in ns
HIGH = ("b_high", "ck_high")

# the deck's end points
VCTRL_LO = 0.3
VCTRL_HI = 1.5
# the deck's line of vctrl points
LEVELS = "compose level values"

# a point needs a mid crossing between its first and last for the drift
CROSSINGS = 3
# largest change of frequency from the first half of a window to the second, as a fraction;
# the signed-off ring with 22 fF drifts by at most 0.013% (ss_hot, 0.65 V)
DRIFT = 1e-3

# one ngspice run a core, on two cores
WORKERS = 2


def size(w, nf=1, l=0.15):
    return {"w": w, "l": l, "nf": nf}


# overrides of designs/pd.json, cell by cell
SETS = {
    "first_guess": {
        "vco_stage": {
            "stage_n": size(2.4, 4), "stage_p": size(5.4, 4),
            "latch_n": size(1.0, 2), "latch_p": size(2.28, 2),
            "starve_n": size(24.0, 12), "starve_p": size(48.0, 24),
            "floor_n": size(0.8, 1, 1.0),
        },
        "blend": {
            "half_n": size(0.5), "half_p": size(1.2),
            "latch_n": size(0.42), "latch_p": size(1.0),
        },
    },
    "compact": {
        "vco_stage": {
            "stage_n": size(2.1, 4), "stage_p": size(3.4, 4),
            "latch_n": size(0.84, 2), "latch_p": size(1.36, 2),
            "starve_n": size(16.0, 8), "starve_p": size(32.0, 16),
            "switch_n": size(0.42), "switch_p": size(0.84),
        },
        "blend": {
            "half_n": size(0.42), "half_p": size(0.84),
            "latch_n": size(0.42), "latch_p": size(0.84),
        },
        "ring_vco": {
            "bias_n": size(0.6), "bias_p": size(1.2),
        },
    },
    # half of the signed-off core with the signed-off blends, whose outputs stay near half
    # high at 1 GHz
    "half": {
        "vco_stage": {
            "stage_n": size(2.4, 2), "stage_p": size(4.0, 2),
            "latch_n": size(0.84, 2), "latch_p": size(1.5, 2),
            "starve_n": size(20.0, 10), "starve_p": size(30.0, 15),
            "switch_n": size(1.0), "switch_p": size(2.0),
        },
    },
    # the least current found: a weaker latch, the smallest switches and bias, and blends
    # with 0.42 um PMOS halves and latch
    "weak_blend": {
        "vco_stage": {
            "stage_n": size(2.4, 2), "stage_p": size(4.0, 2),
            "latch_n": size(0.84, 2), "latch_p": size(0.84, 2),
            "starve_n": size(20.0, 10), "starve_p": size(30.0, 15),
            "switch_n": size(0.42), "switch_p": size(0.84),
        },
        "blend": {
            "half_n": size(0.42), "half_p": size(0.42),
            "latch_n": size(0.42), "latch_p": size(0.42),
        },
        "ring_vco": {
            "bias_n": size(0.42), "bias_p": size(0.84),
        },
    },
    "signed_off": {},
}


def sized(base, name):
    design = copy.deepcopy(base)
    for cell, roles in SETS[name].items():
        for role, value in roles.items():
            if role not in design.get(cell, {}):
                raise DesignError(f"{name}: {DESIGN.name} has no role {cell}.{role} to override")
            design[cell][role] = dict(value)
    return design


def with_stand_ins(text, node_cap):
    """The rendered cells with resistors and capacitors for the layout, and the blends on vddb."""
    lines = []
    cell = None
    moved = []
    renamed = []
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""

        # give the ring its own pin for the blends
        if keyword == ".subckt":
            cell = fields[1]
            if cell == "ring_vco":
                fields.insert(3, "vddb")
                line = " ".join(fields)

        # add the resistors and capacitors at the end of each cell
        elif keyword == ".ends":
            if cell == "vco_stage":
                for device, (net, rail) in STARVING.items():
                    lines.append(f"R{device[1:]} {net} {rail} {SOURCE_RES}")
                lines += [f"C{net.upper()} {net} vss {RAIL_CAP}" for net in RAILS]
            elif cell == "ring_vco":
                lines += [f"CP{j} p{j} vss {node_cap:g}f" for j in range(8)]
            cell = None

        # move each starving source onto its resistor
        elif cell == "vco_stage" and fields and fields[0] in STARVING:
            net, rail = STARVING[fields[0]]
            if fields[3] != rail:
                raise decks.DeckError(f"{fields[0]} has its source on {fields[3]}, not {rail}")
            fields[3] = net
            line = " ".join(fields)
            renamed.append(fields[0])

        # supply every blend and blend dummy from vddb
        elif cell == "ring_vco" and fields and fields[-1] in BLENDS:
            if fields[1] != "vdd":
                raise decks.DeckError(f"{fields[-1]} {fields[0]} takes {fields[1]} as its supply, not vdd")
            fields[1] = "vddb"
            line = " ".join(fields)
            moved.append(fields[0])

        lines.append(line)

    if sorted(renamed) != sorted(STARVING) or sorted(moved) != sorted(POSITIONS):
        raise decks.DeckError(f"the copy moved starving sources {renamed} and blends {moved}; "
                              f"expected XNS, XPS and {', '.join(POSITIONS)}")
    return "\n".join(lines) + "\n"


def write_netlist(folder, name, design, kit, node_cap):
    text = "".join(render(cell, design, kit) for cell in CELLS)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    overrides = "no overrides" if not SETS[name] else "the overrides of size set " + name
    path.write_text(f"* written by studies/sizing/run.py from designs/pd.json with {overrides}\n"
                    + with_stand_ins(text, node_cap))
    return path


def deck_text(levels=None):
    """The deck, with its vctrl points replaced by levels where given."""
    text = DECK.read_text()
    if levels is None:
        return text
    # ngspice cannot index a vector of one
    if len(levels) < 2:
        raise decks.DeckError(f"the deck needs two vctrl points or more, not {len(levels)}")
    lines = text.splitlines(keepends=True)
    found = [k for k, line in enumerate(lines) if line.startswith(LEVELS)]
    if len(found) != 1:
        raise decks.DeckError(f"{DECK} holds {len(found)} lines of '{LEVELS}', not one")
    lines[found[0]] = f"{LEVELS} {' '.join(f'{level:g}' for level in levels)}\n"
    return "".join(lines)


def read_points(run):
    figures = run.figures
    log = run.deck.parent / "run.log"
    count = sum(1 for key in figures if key.startswith("vctrl_"))
    if count == 0:
        raise decks.DeckError(f"{run.deck} gave no point; see {log}")
    points = []
    for k in range(count):
        try:
            vctrl, crossings = figures[f"vctrl_{k}"], figures[f"crossings_{k}"]
            if crossings < CROSSINGS:
                raise decks.DeckError(f"{run.deck} has {crossings:g} rising crossings at vctrl = "
                                      f"{vctrl:g} V, fewer than {CROSSINGS}; see {log}")
            point = {key: figures[f"{key}_{k}"] for key in ("vctrl", "ghz", "ring_ma", "blend_ma")}
            drift = figures[f"drift_{k}"]
        except KeyError as error:
            raise decks.DeckError(f"{run.deck} gave no figure {error.args[0]}; see {log}") from None

        # a ring still settling reads slow
        if not abs(drift) <= DRIFT:
            raise decks.DeckError(f"{run.deck}: the frequency at vctrl = {vctrl:g} V moves by "
                                  f"{drift:+.3%} within its window, more than {DRIFT:.1%}; see {log}")
        # high times are needed only at the points around 1 GHz, where summary asks for them
        for key in HIGH:
            point[key] = figures.get(f"{key}_{k}")
        points.append(point)
    return points


def summary(run):
    points = read_points(run)
    log = run.deck.parent / "run.log"
    ends = {}
    for vctrl in (VCTRL_LO, VCTRL_HI):
        found = [point["ghz"] for point in points if abs(point["vctrl"] - vctrl) < 1e-9]
        if not found:
            raise decks.DeckError(f"{run.deck} has no point at vctrl = {vctrl} V; see {log}")
        ends[vctrl] = found[0]

    # interpolate linearly in frequency between the points that straddle 1 GHz
    for below, above in zip(points, points[1:]):
        if below["ghz"] < 1.0 <= above["ghz"]:
            missing = [key for key in HIGH for point in (below, above) if point[key] is None]
            if missing:
                raise decks.DeckError(f"{run.deck} gave no {missing[0]} next to 1 GHz; see {log}")
            x = (1.0 - below["ghz"]) / (above["ghz"] - below["ghz"])
            at = {key: below[key] + x * (above[key] - below[key])
                  for key in ("vctrl", "ring_ma", "blend_ma") + HIGH}
            break
    else:
        # a ring already above 1 GHz at the lowest vctrl has no 1 GHz point to read; the
        # table says so in place of its figures there
        if all(point["ghz"] >= 1.0 for point in points):
            return [ends[VCTRL_LO], ends[VCTRL_HI]] + [None] * 6
        raise decks.DeckError(f"no two points of {run.deck} straddle 1 GHz; see {log}")

    # at 1 GHz the period is 1 ns: the high time's distance from 0.5 ns, in eighths of it
    return [ends[VCTRL_LO], ends[VCTRL_HI], at["vctrl"], at["ring_ma"], at["blend_ma"],
            at["ring_ma"] + at["blend_ma"]] + [(at[key] - 0.5) / 0.125 for key in HIGH]


HEADINGS = ["Size set", "Corner", "fmin (GHz)", "fmax (GHz)", "vctrl at 1 GHz (V)",
            "Ring current at 1 GHz without blends (mA)", "Blend current (mA)", "Total (mA)",
            "b0 high time - T/2 (T/8)", "ck0 high time - T/2 (T/8)"]


def table(rows):
    lines = ["| " + " | ".join(HEADINGS) + " |", "|" + "---|" * len(HEADINGS)]
    for name, corner, values in rows:
        cells = ["above 1 GHz at every point" if value is None else f"{value:.3f}" for value in values]
        lines.append("| " + " | ".join([name, corner] + cells) + " |")
    return "\n".join(lines) + "\n"


def write_decks(build, names, corner_names, node_cap, levels=None):
    """One netlist for each size set and one deck a corner under it, as (name, corner, deck)."""
    corners = decks.corners(ROOT)
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise decks.DeckError(f"unknown corners: {', '.join(unknown)}")
    base, kit = load_design(DESIGN, CELLS)
    text = deck_text(levels)
    jobs = []
    for name in names:
        print(f"writing the netlist of {name}")
        netlist = write_netlist(build / name, name, sized(base, name), kit, node_cap)
        for corner in corner_names:
            deck = decks.write_deck(build / name / corner, text, decks.header(corners[corner], kit, [netlist]),
                                    name=DECK.name)
            jobs.append((name, corner, deck))
    return jobs


def main(argv):
    parser = argparse.ArgumentParser(description="ring_vco sizing study")
    parser.add_argument("corners", nargs="*", default=CORNERS)
    parser.add_argument("--node-cap", type=float, default=NODE_CAP,
                        help=f"capacitance on each ring node in fF (default {NODE_CAP:g})")
    parser.add_argument("--sets", default=",".join(SETS),
                        help=f"size sets to run, from {', '.join(SETS)} (default all)")
    options = parser.parse_args(argv)
    names = options.sets.split(",")
    unknown = [name for name in names if name not in SETS]
    if unknown:
        raise decks.DeckError(f"unknown size sets: {', '.join(unknown)}")

    # write the decks in a folder of the node cap, and run them
    jobs = write_decks(BUILD / f"{options.node_cap:g}fF", names, options.corners, options.node_cap)
    runs = decks.run([deck for _, _, deck in jobs], workers=WORKERS)
    rows = [(name, corner, summary(run)) for (name, corner, _), run in zip(jobs, runs)]

    # record the table
    text = table(rows)
    print(text, end="")
    command = shlex.join(["python3", "studies/sizing/run.py"] + argv)
    results = RESULTS if options.node_cap == NODE_CAP else HERE / f"results_{options.node_cap:g}fF.md"
    results.write_text(f"Written by studies/sizing/run.py with `{command}`.\n\n" + text)
    print(f"wrote {results.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (decks.DeckError, DesignError, KitError) as error:
        sys.exit(f"sizing: {error}")
