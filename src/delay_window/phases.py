"""Phase spacing of the extracted ring"""

import math
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from .kit import load_kit
from .netlist import TEMPLATES

LINE = re.compile(r"^\s*(period|p\d|ck\d)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_times(text):
    """The period and the rising edge of every phase and output, from a run's log."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"cannot read {name} = {value!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not a number: {value!r}")
        values[name] = number
    missing = [name for name in ["period"] + [f"{k}{j}" for k in ("p", "ck") for j in range(8)]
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


def corners_of(limits_path):
    data = tomllib.loads(Path(limits_path).read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def run(root, names, vctrl, stop_ns=40, workers=3):
    root = Path(root)
    kit = load_kit("sky130")
    corners = corners_of(root / "signoff" / "pd.limits.toml")
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise MeasureError(f"unknown corners: {', '.join(unknown)}")
    netlist = root / "build" / "extracted" / "ring_vco.spice"
    print("extracting ring_vco")
    subprocess.run(["signoff", "extract", "signoff/pd.toml", "ring_vco"], cwd=root, check=True)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                     undefined=jinja2.StrictUndefined)
    template = environment.get_template("phases.spice.j2")
    decks = {}
    for name in names:
        folder = root / "build" / "phases" / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "phases.sp"
        deck.write_text(template.render(corner=corners[name], models=kit.models_lib(),
                                        netlist=netlist.resolve(), vctrl=vctrl, stop=stop_ns))
        decks[name] = deck

    def simulate(name):
        deck = decks[name]
        print(f"simulating {name}")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
        (deck.parent / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise MeasureError(f"ngspice failed at {name}; see {deck.parent / 'run.log'}")
        return done.stdout

    # one ngspice run a corner, each in its own folder and on one thread
    with ThreadPoolExecutor(max(1, min(workers, len(names)))) as pool:
        logs = dict(zip(names, pool.map(simulate, names)))
    results = {}
    for name in names:
        values = read_times(logs[name])
        period = values["period"]
        results[name] = {
            "f_ghz": 1e-9 / period,
            "nodes": spacing([values[f"p{j}"] for j in range(8)], period),
            "outputs": spacing([values[f"ck{j}"] for j in range(8)], period),
        }
    return results


def table(results, vctrl):
    lines = [f"| Corner | f at vctrl = {vctrl} V (GHz) | Ring node spacing, worst (% of T/8) "
             "| Output spacing, worst (% of T/8) |", "|---|---|---|---|"]
    for name, result in results.items():
        lines.append(f"| {name} | {result['f_ghz']:.3f} | {100 * worst(result['nodes']):+.2f} "
                     f"| {100 * worst(result['outputs']):+.2f} |")
    return "\n".join(lines)
