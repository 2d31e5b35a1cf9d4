"""Ring phases at 1 GHz"""

import subprocess
from pathlib import Path

from . import decks
from .decks import DeckError
from .kit import load_kit

OUTPUTS = ("ck0", "ck4", "b0", "b3", "b4", "b7")

# edges after a rising edge of ring node 0: figure, net and sense
EDGES = (
    ("b3_rise", "b3", "rise"),
    ("b0_fall", "b0", "fall"),
    ("b4_rise", "b4", "rise"),
    ("b7_fall", "b7", "fall"),
    ("ck4_rise", "ck4", "rise"),
)

# An edge is searched from GUARD before the node 0 edge, because b3 and b7 can cross
# before it. One found later than REACH periods after it is the wrong edge.
GUARD = 40e-12
REACH = 0.75

TARGET = 1e-9
TOLERANCE = 0.005


class MeasureError(DeckError):
    pass


def read_run(text, extra=()):
    """The figures of one run of the phases deck, with every search failure named. Extra
    names the figures of further edges that the run must also have printed."""
    try:
        values = decks.figures(text)
    except DeckError as error:
        raise MeasureError(str(error)) from None

    # report the search's own failures
    if "stalled_vctrl" in values:
        raise MeasureError(f"node 0 made fewer than two rising edges after settling at "
                           f"vctrl = {values['stalled_vctrl']:.4f} V")
    if "unread_vctrl" in values:
        raise MeasureError(f"no whole period of node 0 was read at vctrl = {values['unread_vctrl']:.4f} V")
    if "f_lo_ghz" in values and "f_hi_ghz" in values:
        low, high = values["f_lo_ghz"], values["f_hi_ghz"]
        if (low - 1) * (high - 1) >= 0:
            raise MeasureError(f"1 GHz lies outside the ring's range: {low:.4f} GHz at the first "
                               f"vctrl and {high:.4f} GHz at the second")

    needed = ["vctrl_v", "search_runs", "period", "tref"]
    needed += [f"p{j}" for j in range(1, 8)] + [name for name, _, _ in EDGES] + list(extra)
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError(f"the run printed no value for {', '.join(missing)}")

    period = values["period"]
    if abs(period - TARGET) > TOLERANCE * TARGET:
        raise MeasureError(f"the period at vctrl = {values['vctrl_v']:.4f} V is {period * 1e12:.2f} ps "
                           f"after {values['search_runs']:.0f} search runs, not within "
                           f"{100 * TOLERANCE:.1f}% of 1 ns")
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


def edge_times(values):
    """Each edge in seconds after the node 0 edge, and the width and centre of A."""
    period = values["period"]
    reach = REACH * period
    times = {}
    for name, _, _ in EDGES:
        offset = values[name] - values["tref"]
        if not -GUARD <= offset <= reach:
            raise MeasureError(f"{name} lies {offset * 1e12:+.1f} ps from the node 0 edge, outside "
                               f"{-GUARD * 1e12:.0f} ps to {reach * 1e12:+.0f} ps")
        times[name] = offset

    # take A from the rise of b3 to the rise of b4
    times["a_width"] = times["b4_rise"] - times["b3_rise"]
    times["a_centre"] = (times["b3_rise"] + times["b4_rise"]) / 2 - times["ck4_rise"]
    return times


def measure(text):
    values = read_run(text)
    period = values["period"]
    nodes = [values["tref"]] + [values[f"p{j}"] for j in range(1, 8)]
    return {
        "vctrl": values["vctrl_v"],
        "f_ghz": 1e-9 / period,
        "runs": round(values["search_runs"]),
        "nodes": spacing(nodes, period),
        "edges": edge_times(values),
    }


def render(corner, cload="13.4f", stop_ns=16, settle_ns=10, steps=8, search_tolerance=0.001,
           load="", extra=()):
    """The deck of one corner. A load, netlist lines on the outputs, takes the place of
    cload on each, and extra names further edges as (figure, net, sense), measured as
    the outputs' are."""
    params = corner.get("params", {})
    missing = [key for key in ("vctrl_lo", "vctrl_hi") if key not in params]
    if missing:
        raise MeasureError(f"corner {corner['name']} has no {', '.join(missing)} to start the search from")
    if stop_ns <= settle_ns:
        raise MeasureError(f"the runs stop at {stop_ns} ns, before the ring settles at {settle_ns} ns")

    # measure the ring nodes from the node 0 edge and the outputs from GUARD before it
    edges = [(f"p{j}", f"xdut.p{j}", "rise", "") for j in range(1, 8)]
    edges += [(name, net, sense, f" - {GUARD * 1e12:g}p") for name, net, sense in EDGES + tuple(extra)]
    watched = sorted({net for _, net, _ in extra} - set(OUTPUTS))
    return decks.render(
        "phases.spice.j2", corner=corner, outputs=OUTPUTS, edges=edges, cload=cload,
        load=load.strip(), watched=watched,
        vctrl_lo=decks.spice_number("vctrl_lo", params["vctrl_lo"]),
        vctrl_hi=decks.spice_number("vctrl_hi", params["vctrl_hi"]),
        stop=stop_ns, settle=settle_ns, steps=steps, tolerance=search_tolerance,
        search_step=10, final_step=5,
    )


def run(root, names, workers=3, cload="13.4f"):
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
        header = decks.header(corner, kit, includes=[netlist])
        paths.append(decks.write_deck(root / "build" / "phases" / name, render(corner, cload=cload),
                                      header, name="phases.sp"))

    runs = decks.run(paths, workers=workers)
    results = {}
    for name, done in zip(names, runs):
        try:
            results[name] = measure(done.stdout)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}; see {done.deck.parent / 'run.log'}") from None
    return results


def tables(results):
    """Two markdown tables: the 1 GHz point and node spacing, and the edges in ps."""
    point = ["| Corner | vctrl (V) | f (GHz) | Ring node spacing, worst (% of T/8) |",
             "|---|---|---|---|"]
    for name, result in results.items():
        point.append(f"| {name} | {result['vctrl']:.4f} | {result['f_ghz']:.4f} "
                     f"| {100 * worst(result['nodes']):+.2f} |")

    edges = ["| Corner | b3 rise (ps) | b0 fall (ps) | b4 rise (ps) | b7 fall (ps) | ck4 rise (ps) "
             "| a_width_ps | a_centre_ps |",
             "|---|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        figures = [result["edges"][key] for key, _, _ in EDGES]
        figures += [result["edges"]["a_width"], result["edges"]["a_centre"]]
        edges.append(f"| {name} | " + " | ".join(f"{1e12 * value:+.1f}" for value in figures) + " |")
    return "\n".join(point), "\n".join(edges)
