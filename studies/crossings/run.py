#!/usr/bin/env python3
"""The vco deck on the extracted ring at the crossings, outside CI"""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from delay_window import decks
from delay_window.cells import CELLS
from delay_window.design import load_design

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
CONFIG = HERE / "pd_crossings.toml"
BUILD = ROOT / "build" / "studies" / "crossings"
RESULTS = HERE / "results.md"

CORNERS = ["tt", "ss_cold_1v62", "ff_100c_1v62", "ss_hot_rc_high", "ff_cold_rc_low"]
# signoff's res and cap keys select the kit's resistor and capacitor models, and leave the
# extracted wiring as it is, so the wiring corners scale the extraction here: every
# resistor by the kit's shift of the diffusion contacts (182 ohm to 296 or 70 ohm), the
# largest resistances of the extraction, and every capacitor by its shift of the
# field-oxide capacitance (19%); metal moves only 15%, so the resistor factor overstates
# it. Each runs the vco deck at the sign-off corner named.
WIRING = {
    "ss_hot_wiring_high": ("ss_hot", 1.63, 1.19),
    "ff_cold_wiring_low": ("ff_cold", 0.38, 0.81),
}
# the rows of the configuration, in the order of the table, with their limits
ROWS = {
    "vco_low": ("fmin (GHz)", None, 0.9),
    "vco_high": ("fmax (GHz)", 1.1, None),
    "restart": ("restart (GHz)", 0.5, None),
    "hold": ("hold (V)", None, 0.05),
    "ring_supply": ("ring current at 1 GHz (mA)", None, 1.0),
    "kvco_linearity": ("Kvco spread", None, 1.5),
}


class StudyError(Exception):
    pass


def read_values(path, corner):
    """The figures of one corner from the values.csv that `signoff sim` leaves: row -> value.
    A missing file, a file without the header, or a line that names another corner or
    holds no number fails; a row that the bench did not print is absent."""
    if not path.is_file():
        raise StudyError(f"{corner}: {path} not found; did signoff sim run?")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise StudyError(f"{corner}: {path} does not start with the row,where,value header")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 3:
            raise StudyError(f"{corner}: {path} line {number} is cut short: {line}")
        row, where, value = line[:3]
        if where != corner:
            raise StudyError(f"{corner}: {path} line {number} is for {where}")
        try:
            values[row] = float(value)
        except ValueError:
            raise StudyError(f"{corner}: {path} line {number} holds no number: {value!r}") from None
    return values


ELEMENT = re.compile(r"^([RC]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def scaled(text, resistance, capacitance):
    """An extracted netlist with every resistor and capacitor value multiplied by the
    factors. A resistor or capacitor line that does not read as name, two nodes and a
    number fails."""
    lines, counts = [], {"R": 0, "C": 0}
    for number, line in enumerate(text.splitlines(), 1):
        kind = line[:1].upper()
        if kind not in counts:
            lines.append(line)
            continue
        match = ELEMENT.match(line)
        if not match:
            raise StudyError(f"extracted netlist line {number} is not a plain R or C: {line!r}")
        name, a, b, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise StudyError(f"extracted netlist line {number} holds no number: {line!r}") from None
        factor = resistance if kind == "R" else capacitance
        lines.append(f"{name} {a} {b} {value * factor:.6g}")
        counts[kind] += 1
    if not counts["R"] or not counts["C"]:
        raise StudyError("the extracted netlist holds no resistor or no capacitor")
    return "\n".join(lines) + "\n"


def wiring_runs(names):
    """The vco deck on scaled copies of the extracted ring: name -> row -> value."""
    done = subprocess.run(["signoff", "extract", "signoff/pd.toml", "ring_vco"], cwd=ROOT,
                          capture_output=True, text=True)
    netlist = ROOT / "build" / "extracted" / "ring_vco.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise StudyError(f"signoff extract failed: {done.stdout[-400:]}{done.stderr[-400:]}")
    _, kit = load_design(ROOT / "designs" / "pd.json", CELLS)
    corners = decks.corners(ROOT)
    deck = (ROOT / "benches" / "vco.sp").read_text()
    paths = []
    for name in names:
        corner, resistance, capacitance = WIRING[name]
        folder = BUILD / name
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / "ring_vco.spice"
        copy.write_text(scaled(netlist.read_text(), resistance, capacitance))
        paths.append(decks.write_deck(folder, deck, decks.header(corners[corner], kit, [copy]), name="vco.sp"))
    runs = decks.run(paths, workers=len(paths))
    for name, run in zip(names, runs):
        ran_through(run.stdout, name, run.deck.parent / "run.log")
    figures = {"vco_low": "fmin_ghz", "vco_high": "fmax_ghz", "restart": "restart_ghz",
               "hold": "hold_swing_v", "ring_supply": "ring_idd_ma", "kvco_linearity": "kvco_spread"}
    return {name: {row: run.figures[figure] for row, figure in figures.items() if figure in run.figures}
            for name, run in zip(names, runs)}


def verdict(row, value):
    """met, missed or none, against the row's limits."""
    if value is None:
        return "none"
    _, low, high = ROWS[row]
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def run(corner):
    out = BUILD / corner
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "vco", "--corner", corner, "--out",
               str(out.relative_to(ROOT))]
    # signoff sim exits non-zero when a row is missed, which a study records, so the run
    # is judged by the values it leaves
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"{corner}.log").write_text(done.stdout + done.stderr)
    # a voided run leaves values.csv without its rows, which would read as no value; the
    # deck always prints stuck_swing_v once its transient has run
    log = out / "spec" / "vco" / corner / "run.log"
    ran_through(log.read_text() if log.is_file() else "", corner, log)
    return read_values(out / "spec" / "values.csv", corner)


def ran_through(text, corner, where):
    """A run whose deck did not reach its first figure fails, so that a crash or a voided
    run is not recorded as a ring that printed nothing."""
    if not re.search(r"^stuck_swing_v = \S", text, re.MULTILINE):
        raise StudyError(f"{corner}: the vco deck printed no stuck_swing_v; see {where}")


def table(results):
    lines = ["| Corner | " + " | ".join(name for name, _, _ in ROWS.values()) + " |",
             "|---|" + "---|" * len(ROWS)]
    for corner, values in results.items():
        cells = []
        for row in ROWS:
            value = values.get(row)
            text = "no value" if value is None else f"{value:.4g}"
            state = verdict(row, value)
            cells.append(text if state == "met" else f"{text} ({state})")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=CORNERS + list(WIRING))
    args = parser.parse_args(argv)
    unknown = sorted(set(args.corners) - set(CORNERS) - set(WIRING))
    if unknown:
        raise StudyError(f"no such corner in {CONFIG.name} or the wiring corners: {', '.join(unknown)}")
    subprocess.run(["delay-window", "layout", "pd"], cwd=ROOT, check=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    own = [c for c in args.corners if c in CORNERS]
    wiring = [c for c in args.corners if c in WIRING]
    results = {}
    if own:
        with ThreadPoolExecutor(max_workers=len(own)) as pool:
            results.update(zip(own, pool.map(run, own)))
    if wiring:
        results.update(wiring_runs(wiring))
    text = "\n".join([
        "# The ring at the crossings",
        "",
        "Written by `python3 studies/crossings/run.py " + " ".join(args.corners) + "`, which runs",
        "`signoff sim studies/crossings/pd_crossings.toml vco --corner C` on the extracted ring",
        "for each corner C of that file, one ngspice thread a corner. The wiring corners run",
        "`benches/vco.sp` on a copy of the ring from `signoff extract` with every resistor and",
        "capacitor scaled (" + "; ".join(f"{n}: {c}, R x {r:g}, C x {k:g}" for n, (c, r, k) in WIRING.items()) + ").",
        "A missed row is marked; no value means that the deck printed none.",
        "",
        table(results),
        "",
    ])
    RESULTS.write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (StudyError, decks.DeckError, subprocess.CalledProcessError) as error:
        sys.exit(f"crossings: {error}")
