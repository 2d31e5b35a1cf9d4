#!/usr/bin/env python3
"""Width and centre of A on the extracted ring"""

import argparse
import sys
from pathlib import Path

from delay_window import decks, phases
from delay_window.cells import CELLS
from delay_window.design import load_design, with_sizes
from delay_window.kit import load_kit
from delay_window.netlist import render

ROOT = Path(__file__).resolve().parents[2]
GATES = ("ao22", "and2", "driver", "inverter")

# every whole blend output carries two ao22 inputs and one driver input; the used ones
# are named, the rest are whole cells with their other inputs on a rail
COMMON = """
* A = b3 and not b4, made by the ao22 wired as an AND with the second pair tied off
{a_gate}
* ck4 through an ao22 wired as a buffer, the depth of A's gate
XCK vdd 0 ck4 vdd 0 vdd ckd ao22
* both see the two and2 inputs of the up and dn gates, and each and2 a driver into 20 fF
XUA vdd 0 a vdd ua and2
XDA vdd 0 a 0 da and2
XUC vdd 0 ckd vdd uc and2
XDC vdd 0 ckd 0 dc and2
XPA vdd 0 ua pa driver
XPC vdd 0 uc pc driver
Cpa pa 0 20f
Cpc pc 0 20f
* the rest of the blend outputs' loads
XL3 vdd 0 b3 0 0 0 l3 ao22
XD3 vdd 0 b3 d3 driver
XL4 vdd 0 b4 0 0 0 l4 ao22
XD4 vdd 0 b4 d4 driver
XL0 vdd 0 ck4 0 0 0 l5 ao22
XK4 vdd 0 ck4 clk driver
Cclk clk 0 20f
{rest}
"""

UNUSED = ("ck0", "b0", "b7")


# where b3 and the inverted b4 enter A's gate: a1 is next to x in the NMOS stack, a2 next to
# vss; the second pair is tied one input low and one high, as an XOR gate's pair stands, or
# both low, which leaves both of its PMOS on in the pull-up of x
CONSTRUCTIONS = {
    "b3_at_x": "XA vdd 0 b3 nb4 0 vdd a ao22",
    "b3_at_vss": "XA vdd 0 nb4 b3 0 vdd a ao22",
    "b3_at_vss_pair_low": "XA vdd 0 nb4 b3 0 0 a ao22",
}


def load(construction):
    """Netlist lines on the ring's outputs for one construction of A."""
    if construction not in CONSTRUCTIONS:
        raise SystemExit(f"unknown construction {construction}; choose from {', '.join(CONSTRUCTIONS)}")
    rest = "\n".join(f"XU{net}1 vdd 0 {net} 0 0 0 u{net}1 ao22\nXU{net}2 vdd 0 {net} 0 0 0 u{net}2 ao22\n"
                     f"XU{net}3 vdd 0 {net} u{net}3 driver" for net in UNUSED)
    gate = "XI vdd 0 b4 nb4 inverter\n" + CONSTRUCTIONS[construction]
    return COMMON.format(a_gate=gate, rest=rest)


def figures(times):
    """Half the width of A, its centre after ckd, and the centre of its two input edges
    after ck4, in ps, from the edge times in ps after the rising edge of node 0."""
    missing = [key for key in ("b3_rise", "nb4_fall", "ck4_rise", "a_rise", "a_fall", "ckd_rise")
               if times.get(key) is None]
    if missing:
        raise SystemExit(f"no edge for {', '.join(missing)}; A may have made no pulse")
    if times["a_fall"] <= times["a_rise"]:
        raise SystemExit(f"A falls at {times['a_fall']:.1f} ps, before it rises at {times['a_rise']:.1f} ps")
    half = (times["a_fall"] - times["a_rise"]) / 2
    centre = (times["a_fall"] + times["a_rise"]) / 2 - times["ckd_rise"]
    inputs = (times["b3_rise"] + times["nb4_fall"]) / 2 - times["ck4_rise"]
    return half, centre, inputs


IDEAL = """* A on blends of ideal ring phases
.options klu
Vdd vdd 0 {{vdd}}
{sources}
XI0 vdd 0 p0 p1 p4 p5 b0 b4 blend
XI3 vdd 0 p3 p4 p7 p0 b3 b7 blend
XJ1 vdd 0 p0 p0 p4 p4 ck0 ck4 blend
{load}
.csparam supply={{vdd}}
.control
set num_threads=1
tran 2p 8n 0 2p
let half = supply / 2
meas tran tref when v(p0)=half rise=1 from=6n
let tfrom = tref - 40p
{measures}
.endc
.end
"""


def ideal_deck(text, edge_ps):
    """The gates on three blends of ideal phases, spaced by T/8 at 1 GHz with edges of
    edge_ps from 0 to 100%."""
    edge = edge_ps * 1e-3
    sources = "\n".join(
        f"Vp{j} p{j} 0 pulse(0 {{vdd}} {1 + j * 0.125 - edge / 2:.4f}n {edge:.4f}n {edge:.4f}n {0.5 - edge:.4f}n 1n)"
        for j in range(8))
    measures = "\n".join(
        f"meas tran {name} when v({net})=half {sense}=1 from=tfrom\nlet d_{name} = {name} - tref\nprint d_{name}"
        for name, net, sense in (("b3_rise", "b3", "rise"), ("b4_rise", "b4", "rise"), ("ck4_rise", "ck4", "rise"))
        + EXTRA)
    return IDEAL.format(sources=sources, load=text, measures=measures)


EXTRA = (("a_rise", "a", "rise"), ("a_fall", "a", "fall"), ("ckd_rise", "ckd", "rise"),
         ("nb4_fall", "nb4", "fall"), ("x_fall", "xa.x", "fall"), ("x_rise", "xa.x", "rise"))


def gate_netlist(folder, changes=(), cells=GATES, file="gates.spice"):
    design, kit = load_design(ROOT / "designs" / "pd.json", CELLS)
    design = with_sizes(design, changes)
    text = "".join(render(cell, design, kit) for cell in CELLS if cell.NAME in cells)
    path = folder / file
    path.write_text(text)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--construction", default="b3_at_vss", choices=list(CONSTRUCTIONS))
    parser.add_argument("--gates", default="schematic", choices=["schematic", "extracted"])
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--tag", default="run")
    parser.add_argument("--set", action="append", default=[], metavar="CELL.ROLE=W,NF",
                        help="a size other than designs/pd.json's, for the schematic gates")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of the extracted gates")
    parser.add_argument("--ideal", type=float, help="ideal phases with edges of this many ps, not the ring")
    parser.add_argument("--blend-schematic", action="store_true", help="the blend's schematic, with --set")
    parser.add_argument("--near", help="search within 40 mV of the vctrl of this earlier run's tag")
    args = parser.parse_args()

    kit = load_kit("sky130")
    corners = decks.corners(ROOT)
    folder = ROOT / "build" / "a_width" / args.tag
    folder.mkdir(parents=True, exist_ok=True)
    ring = ROOT / "build" / "extracted" / "ring_vco.spice"
    if args.gates == "schematic":
        gates = [gate_netlist(folder, args.set)]
    else:
        gates = [Path(args.extracted) / f"{cell}.spice" for cell in GATES]
    text = load(args.construction)
    paths = []
    for name in args.corners:
        corner = corners[name]
        if args.ideal:
            blend = ROOT / "build" / "extracted" / "blend.spice"
            if args.blend_schematic:
                blend = gate_netlist(folder, args.set, ("blend",), "blend.spice")
            header = decks.header(corner, kit, includes=[blend, *gates])
            paths.append(decks.write_deck(folder / name, ideal_deck(text, args.ideal), header, name="a_width.sp"))
            continue
        if args.near:
            earlier = decks.figures((ROOT / "build" / "a_width" / args.near / name / "run.log").read_text())
            v = earlier["vctrl_v"]
            corner = dict(corner, params=dict(corner["params"], vctrl_lo=v - 0.04, vctrl_hi=v + 0.04))
        header = decks.header(corner, kit, includes=[ring, *gates])
        deck = phases.render(corner, load=text, extra=EXTRA)
        paths.append(decks.write_deck(folder / name, deck, header, name="a_width.sp"))
    runs = decks.run(paths, workers=args.workers)

    print("| Corner | f (GHz) | b3 rise | b4 rise | ck4 rise | nb4 fall | A rise | A fall | ckd rise "
          "| x fall | x rise | T0/2 | centre - ckd | inputs' centre - ck4 |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for name, done in zip(args.corners, runs):
        keys = ("b3_rise", "b4_rise", "ck4_rise", "nb4_fall", "a_rise", "a_fall", "ckd_rise", "x_fall", "x_rise")
        if args.ideal:
            values = decks.figures(done.stdout)
            t = {key: values[f"d_{key}"] * 1e12 if f"d_{key}" in values else None for key in keys}
            frequency = 1.0
        else:
            try:
                values = phases.read_run(done.stdout, [n for n, _, _ in EXTRA])
            except phases.MeasureError as error:
                raise SystemExit(f"{name}: {error}; A may have made no pulse; see {done.deck.parent / 'run.log'}")
            t = {key: (values[key] - values["tref"]) * 1e12 for key in keys}
            frequency = 1e-9 / values["period"]
        half, centre, inputs = figures(t)
        print(f"| {name} | {frequency:.4f} | " + " | ".join(f"{v:.1f}" for v in t.values())
              + f" | {half:.1f} | {centre:+.1f} | {inputs:+.1f} |")


if __name__ == "__main__":
    sys.exit(main())
