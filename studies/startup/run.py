#!/usr/bin/env python3
"""ring_vco start-up study"""

import subprocess
import sys
from pathlib import Path

from delay_window import decks
from delay_window.kit import KitError, load_kit

ROOT = Path(__file__).resolve().parents[2]
DECK = Path(__file__).resolve().parent / "startup_en_high.sp"
# the deck runs nine cases, set by its compose lists
CASES = 9


def main(names):
    corners = decks.corners(ROOT)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise decks.DeckError(f"unknown corners: {', '.join(unknown)}")

    # write the schematic netlist of every cell
    print("writing the netlists with delay-window layout pd")
    if subprocess.run(["delay-window", "layout", "pd"], cwd=ROOT).returncode != 0:
        raise decks.DeckError("delay-window layout pd failed")
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not netlists:
        raise decks.DeckError("build/netlist/ holds no netlist")

    # run one deck a corner, four at a time
    kit = load_kit("sky130")
    paths = [decks.write_deck(ROOT / "build" / "startup" / name, DECK.read_text(),
                              decks.header(corners[name], kit, netlists), name=DECK.name)
             for name in names]
    runs = decks.run(paths, workers=4)

    # print the findings and fail on a corner that did not finish every case
    unfinished = []
    for name, done in zip(names, runs):
        print(f"== {name}")
        lines = [line for line in done.stdout.splitlines() if line.startswith("case ")]
        print("\n".join(lines))
        if sum(" end: " in line for line in lines) != CASES:
            unfinished.append(f"{name} (see {done.deck.parent / 'run.log'})")
    if unfinished:
        raise decks.DeckError(f"not every case finished at {', '.join(unfinished)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["tt", "ss_hot", "ff_cold"])
    except (decks.DeckError, KitError) as error:
        sys.exit(f"startup: {error}")
