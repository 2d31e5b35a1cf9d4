"""Phase spacing of the extracted ring"""

import subprocess
from pathlib import Path

from . import decks
from .decks import DeckError
from .kit import load_kit

NETS = ("p", "ck", "b")


class MeasureError(DeckError):
    pass


def read_times(text):
    """The period and the rising edge of every ring node, ck output and b output, from a run's log."""
    try:
        values = decks.figures(text)
    except DeckError as error:
        raise MeasureError(str(error)) from None
    missing = [name for name in ["period"] + [f"{net}{j}" for net in NETS for j in range(8)]
               if name not in values]
    if missing:
        raise MeasureError(f"the run printed no value for {', '.join(missing)}")
    if values["period"] <= 0:
        raise MeasureError("the period is not positive")
    return values


def spacing(edges, period):
    """Spacing of consecutive phases in units of T/8, from phase 0 to phase 7 and back
    to phase 0 one period later. Edges are the next rising edges after a reference."""
    if len(edges) != 8:
        raise MeasureError(f"need eight edges, got {len(edges)}")
    # order the edges in time from the first phase, wrapping into one period
    start = edges[0]
    relative = [((edge - start) % period) for edge in edges]
    for index in range(1, 8):
        if relative[index] <= relative[index - 1]:
            raise MeasureError(f"phase {index} does not follow phase {index - 1} within one period")
    relative.append(period)
    return [(relative[j + 1] - relative[j]) / (period / 8) for j in range(8)]


def worst(spacings):
    """The spacing furthest from T/8, as a signed fraction of T/8."""
    if not spacings:
        raise MeasureError("no spacings")
    return max((value - 1.0 for value in spacings), key=abs)


def spacings(values):
    period = values["period"]
    return {
        "f_ghz": 1e-9 / period,
        "nodes": spacing([values[f"p{j}"] for j in range(8)], period),
        "outputs": spacing([values[f"ck{j}"] for j in range(8)], period),
        "blends": spacing([values[f"b{j}"] for j in range(8)], period),
    }


def run(root, names, vctrl, stop_ns=40, workers=3, cload="6.4f"):
    root = Path(root)
    kit = load_kit("sky130")
    corners = decks.corners(root)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise MeasureError(f"unknown corners: {', '.join(unknown)}")

    print("extracting ring_vco")
    try:
        subprocess.run(["signoff", "extract", "signoff/pd.toml", "ring_vco"], cwd=root, check=True)
    except FileNotFoundError:
        raise MeasureError("signoff is not on the PATH, so the ring cannot be extracted") from None
    except subprocess.CalledProcessError as error:
        raise MeasureError(f"signoff extract exited {error.returncode}") from None
    netlist = root / "build" / "extracted" / "ring_vco.spice"

    # write one deck a corner, each in its own folder
    paths = []
    for name in names:
        corner = corners[name]
        text = decks.render("phases.spice.j2", corner=corner, vctrl=vctrl, stop=stop_ns, cload=cload)
        header = decks.header(corner, kit, includes=[netlist])
        paths.append(decks.write_deck(root / "build" / "phases" / name, text, header, name="phases.sp"))

    runs = decks.run(paths, workers=workers)
    return {name: spacings(read_times(done.stdout)) for name, done in zip(names, runs)}


def table(results, vctrl):
    lines = [f"| Corner | f at vctrl = {vctrl} V (GHz) | Ring node spacing, worst (% of T/8) "
             "| ck spacing, worst (% of T/8) | b spacing, worst (% of T/8) |",
             "|---|---|---|---|---|"]
    for name, result in results.items():
        lines.append(f"| {name} | {result['f_ghz']:.3f} | {100 * worst(result['nodes']):+.2f} "
                     f"| {100 * worst(result['outputs']):+.2f} | {100 * worst(result['blends']):+.2f} |")
    return "\n".join(lines)
