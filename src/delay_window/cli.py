"""delay-window command"""

import argparse
import sys
from pathlib import Path

from .decks import DeckError
from .design import DesignError
from .kit import KitError
from .layout_cmd import layout_pd
from .phases import run, tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="delay-window")
    commands = parser.add_subparsers(dest="command", required=True)
    layout = commands.add_parser("layout", help="write the netlists and layouts of every cell")
    layout.add_argument("design", choices=["pd"])
    layout.add_argument("--sizes", default="designs/pd.json", help="size table")
    layout.add_argument("--root", default=".", help="project root; outputs go to its build/")
    phases = commands.add_parser("phases", help="phases and output edges of the extracted ring at 1 GHz")
    phases.add_argument("design", choices=["pd"])
    phases.add_argument("--corners", default="tt,ss_hot,ff_cold")
    phases.add_argument("--workers", type=int, default=3, help="ngspice runs at a time")
    phases.add_argument("--cload", default="13.4f", help="load on every output")
    phases.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    try:
        if args.command == "layout":
            layout_pd(Path(args.root), Path(args.sizes))
        elif args.command == "phases":
            results = run(Path(args.root), args.corners.split(","), workers=args.workers, cload=args.cload)
            for name, result in results.items():
                print(f"{name}: vctrl = {result['vctrl']:.4f} V, f_ghz = {result['f_ghz']:.4f} "
                      f"after {result['runs']} search runs")
            point, edges = tables(results)
            print(point)
            print()
            print(edges)
            for name, result in results.items():
                steps = " ".join(f"{value:.4f}" for value in result["nodes"])
                print(f"{name}: ring node spacings in T/8: {steps}")
    except (DeckError, DesignError, KitError) as error:
        print(f"delay-window: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
