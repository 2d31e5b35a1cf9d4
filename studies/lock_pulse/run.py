#!/usr/bin/env python3
"""Short overlaps through the up and dn gates and their drivers"""

import argparse
import sys
from pathlib import Path

from delay_window import decks
from delay_window.cells import CELLS
from delay_window.design import load_design, with_sizes
from delay_window.kit import load_kit
from delay_window.netlist import render

ROOT = Path(__file__).resolve().parents[2]
GATES = ("ao22", "and2", "driver")

# overlaps at the sources, in ps; each case is read at the and2 inputs and interpolated
OVERLAPS = tuple(range(-120, 81, 10))
SPACING = 1.6      # ns between events
EDGE = 60          # ps, 0 to 100% at the sources
FIRST = 2.0        # ns, after vdd has settled

DECK = """* and2 and driver: a short overlap of A and B, and of A and C, at the pin
.options klu
Vdd vdd 0 pwl(0 0 1n {{vdd}})
Vsa sa 0 pwl({sa})
Vsb sb 0 pwl({sb})
Vsc sc 0 pwl({sc})

* A, B and C come from ao22 gates wired as buffers, as in the macro
XA vdd 0 sa vdd 0 vdd a ao22
XB vdd 0 sb vdd 0 vdd b ao22
XC vdd 0 sc vdd 0 vdd c ao22
* each pulse starts on the input next to x: B for up and A for dn
XU vdd 0 b a up and2
XD vdd 0 a c dn and2
* B and C each carry a dummy gate input, so that A, B and C see two and2 inputs
XWB vdd 0 b 0 wb and2
XWC vdd 0 c 0 wc and2
XPU vdd 0 up pin_up driver
XPD vdd 0 dn pin_dn driver
Cup pin_up 0 20f
Cdn pin_dn 0 20f

.csparam supply={{vdd}}
.control
set num_threads=1
save v(a) v(b) v(c) v(pin_up) v(pin_dn)
tran 1p {stop}n 0 2p
let half = supply / 2
{measures}
.endc
.end
"""

def events():
    """(case, overlap in ps, start in ns): case dn is A rising and C falling after it, case
    up is B rising and A falling after it."""
    found = []
    t = FIRST
    for case in ("dn", "up"):
        for overlap in OVERLAPS:
            found.append((case, overlap, t))
            t += SPACING
    return found, t


def sources(found, stop):
    """PWL points of sa, sb and sc: for dn, C high before A rises and falling the overlap
    after it; for up, A high before B rises and falling the overlap after it."""
    edge = EDGE * 1e-3
    points = {"a": [(0, 0)], "b": [(0, 0)], "c": [(0, 0)]}
    for case, overlap, t in found:
        first, second = ("a", "c") if case == "dn" else ("b", "a")
        points[second] += [(t - 0.8, 0), (t - 0.8 + edge, 1), (t + overlap * 1e-3, 1),
                           (t + overlap * 1e-3 + edge, 0)]
        points[first] += [(t, 0), (t + edge, 1), (t + 0.6, 1), (t + 0.6 + edge, 0)]
    text = lambda p: " ".join(f"{t:.4f}n {'{vdd}' if v else '0'}" for t, v in sorted(p) + [(stop, 0)])
    return text(points["a"]), text(points["b"]), text(points["c"])


def measures(found):
    lines = []
    for index, (case, overlap, t) in enumerate(found):
        first, second = ("a", "c") if case == "dn" else ("b", "a")
        start, stop = t - 0.2, t + 1.2
        lines += [
            f"meas tran r{index} when v({first})=half rise=1 from={start}n to={stop}n",
            f"meas tran f{index} when v({second})=half fall=1 from={start}n to={stop}n",
            f"meas tran peak{index} max v(pin_{case}) from={start}n to={stop}n",
            f"let ov{index} = f{index} - r{index}",
            f"print ov{index}",
        ]
    return "\n".join(lines)


def read(text, found):
    values = decks.figures(text)
    rows = []
    for index, (case, overlap, _) in enumerate(found):
        try:
            rows.append((case, overlap, values[f"ov{index}"] * 1e12, values[f"peak{index}"]))
        except KeyError as missing:
            raise SystemExit(f"the run printed no {missing}")
    return rows


def at(rows, case, target=45.0):
    """The pin's peak at an overlap of target ps at the and2 inputs, by linear interpolation."""
    points = sorted((row[2], row[3]) for row in rows if row[0] == case)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= target <= x1:
            return y0 + (y1 - y0) * (target - x0) / (x1 - x0)
    raise SystemExit(f"{case}: {target} ps lies outside the overlaps read, {points[0][0]:.1f} to {points[-1][0]:.1f} ps")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--gates", default="schematic", choices=["schematic", "extracted"])
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"), help="folder of the extracted gates")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--tag", default="run")
    parser.add_argument("--set", action="append", default=[], metavar="CELL.ROLE=W,NF",
                        help="a size other than designs/pd.json's, for the schematic")
    args = parser.parse_args()

    kit = load_kit("sky130")
    corners = decks.corners(ROOT)
    folder = ROOT / "build" / "lock_pulse" / args.tag
    folder.mkdir(parents=True, exist_ok=True)
    if args.gates == "schematic":
        design, _ = load_design(ROOT / "designs" / "pd.json", CELLS)
        design = with_sizes(design, args.set)
        gates = folder / "gates.spice"
        gates.write_text("".join(render(cell, design, kit) for cell in CELLS if cell.NAME in GATES))
        includes = [gates]
    else:
        includes = [Path(args.extracted) / f"{cell}.spice" for cell in GATES]

    found, stop = events()
    sa, sb, sc = sources(found, stop)
    deck = DECK.format(sa=sa, sb=sb, sc=sc, stop=f"{stop:.1f}", measures=measures(found))
    paths = [decks.write_deck(folder / name, deck, decks.header(corners[name], kit, includes), name="pulse.sp")
             for name in args.corners]
    runs = decks.run(paths, workers=args.workers)

    print("| Corner | overlaps read (ps) | dn: peak at 45 ps (V) | up: peak at 45 ps (V) "
          "| dn: least overlap to cross (ps) | up: least overlap to cross (ps) |")
    print("|---|---|---|---|---|---|")
    for name, done in zip(args.corners, runs):
        rows = read(done.stdout, found)
        spread = f"{min(r[2] for r in rows):.0f} to {max(r[2] for r in rows):.0f}"
        half = corners[name]["vdd"] / 2
        least = [least_overlap(rows, case, half) for case in ("dn", "up")]
        print(f"| {name} | {spread} | {at(rows, 'dn'):.3f} | {at(rows, 'up'):.3f} | "
              + " | ".join(f"{value:.1f}" for value in least) + " |")


def least_overlap(rows, case, half):
    """The overlap at the and2 inputs at which the pin's peak first reaches vdd/2."""
    points = sorted((row[2], row[3]) for row in rows if row[0] == case)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 < half <= y1:
            return x0 + (x1 - x0) * (half - y0) / (y1 - y0)
    raise SystemExit(f"{case}: the peak does not pass vdd/2 between the overlaps read")


if __name__ == "__main__":
    sys.exit(main())
