"""delay-window command"""

import argparse
import sys
from pathlib import Path

from .decks import DeckError
from .design import DesignError
from .kit import KitError
from .layout_cmd import layout_pd
from .phases import run, table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="delay-window")
    commands = parser.add_subparsers(dest="command", required=True)
    layout = commands.add_parser("layout", help="write the netlists and layouts of every cell")
    layout.add_argument("design", choices=["pd"])
    layout.add_argument("--sizes", default="designs/pd.json", help="size table")
    layout.add_argument("--root", default=".", help="project root; outputs go to its build/")
    phases = commands.add_parser("phases", help="phase spacing of the extracted ring")
    phases.add_argument("design", choices=["pd"])
    phases.add_argument("--corners", default="tt,ss_hot,ff_cold")
    phases.add_argument("--vctrl", type=float, default=1.0, help="control voltage, V")
    phases.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    try:
        if args.command == "layout":
            layout_pd(Path(args.root), Path(args.sizes))
        elif args.command == "phases":
            results = run(Path(args.root), args.corners.split(","), args.vctrl)
            print(table(results, args.vctrl))
            for name, result in results.items():
                for key, label in (("nodes", "ring node"), ("outputs", "ck"), ("blends", "b")):
                    steps = " ".join(f"{value:.4f}" for value in result[key])
                    print(f"{name}: {label} spacings in T/8: {steps}")
    except (DeckError, DesignError, KitError) as error:
        print(f"delay-window: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
