"""Truth-table decks"""

import math
import re
from pathlib import Path

from delay_window import decks

CORNER = dict(name="tt", process="tt", vdd=1.8, temp=27)

# each combination is held for STEP and read READ before the next change
STEP = 1e-9
EDGE = 50e-12
READ = 50e-12
# about one AO22 input (studies/load) on the output
LOAD = 3e-15

LEVEL = re.compile(r"^level(\d+)\b")
LEVEL_LINE = re.compile(r"^level(\d+)\s*=\s*(\S+)\s*$")


class TruthError(Exception):
    pass


def gray(count):
    """Every combination of count inputs, one input changing at each step, the first
    input as the most significant bit."""
    codes = [index ^ (index >> 1) for index in range(2 ** count)]
    return [tuple((code >> (count - 1 - bit)) & 1 for bit in range(count)) for code in codes]


def source(name, values, vdd):
    """A PWL source that takes each value in turn, one STEP each."""
    points = [(0.0, values[0] * vdd)]
    for step in range(1, len(values)):
        start = step * STEP
        points += [(start, values[step - 1] * vdd), (start + EDGE, values[step] * vdd)]
    return f"V{name} {name} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(cell, ports, inputs, output, order, vdd):
    """A deck that applies every combination of order to the inputs of cell and measures
    the output at the end of each step."""
    stop = len(order) * STEP
    lines = [
        f"* {cell} truth table",
        f"Vdd vdd 0 {vdd:g}",
        "Vss vss 0 0",
    ]

    # apply the combinations
    for index, name in enumerate(inputs):
        lines.append(source(name, [combination[index] for combination in order], vdd))
    lines.append(f"X{cell} {' '.join(ports)} {cell}")
    lines.append(f"Cload {output} 0 {LOAD:g}")

    # read the output at the end of each step
    lines += [".control", "set num_threads=1", f"tran 5p {stop:.6g}"]
    for step in range(len(order)):
        lines.append(f"meas tran level{step} find v({output}) at={(step + 1) * STEP - READ:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_levels(text, count):
    """The output levels level0 to level(count-1) that the deck printed, each exactly once."""
    levels = {}
    for line in text.splitlines():
        if not LEVEL.match(line):
            continue
        match = LEVEL_LINE.match(line)
        if not match:
            raise TruthError(f"cannot read level line {line!r}")
        index, value = int(match.group(1)), match.group(2)
        try:
            level = float(value)
        except ValueError:
            raise TruthError(f"cannot read level line {line!r}") from None
        if not math.isfinite(level):
            raise TruthError(f"level{index} is not a finite number: {value!r}")
        if index in levels:
            raise TruthError(f"level{index} was printed twice")
        if index >= count:
            raise TruthError(f"level{index} is past the {count} combinations")
        levels[index] = level
    missing = [index for index in range(count) if index not in levels]
    if missing:
        raise TruthError(f"{len(missing)} of {count} levels missing, first level{missing[0]}")
    return [levels[index] for index in range(count)]


def run(folder, kit, cell, netlist, ports, inputs, output, order):
    """The output level of cell at each combination of order, from its own run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    included = folder / f"{cell}.spice"
    included.write_text(netlist)
    header = decks.header(CORNER, kit, includes=[included])
    path = decks.write_deck(folder, deck(cell, ports, inputs, output, order, CORNER["vdd"]), header,
                            name="truth.sp")
    [done] = decks.run([path])
    return read_levels(done.stdout, len(order))


def wrong(levels, order, function, vdd):
    """The combinations whose level is on the wrong side of vdd/2."""
    return [combination for combination, level in zip(order, levels, strict=True)
            if (level > vdd / 2) != bool(function(*combination))]


def apply_patch(netlist, patch):
    """The netlist with each patch line's device replaced: a line 'old => new' names a device
    and its drain, gate, source and bulk as rendered, and as they become; its model and size
    stay. A line that does not match exactly one device of the netlist raises."""
    lines = netlist.splitlines(keepends=True)
    replaced = 0
    for number, entry in enumerate(patch.splitlines(), 1):
        if not entry.strip() or entry.startswith("#"):
            continue
        old, arrow, new = entry.partition("=>")
        old, new = old.split(), new.split()
        if not arrow or len(old) != 5 or len(new) != 5 or old[0] != new[0]:
            raise TruthError(f"patch line {number}: cannot read {entry!r}")
        hits = [index for index, line in enumerate(lines) if line.split()[:5] == old]
        if len(hits) != 1:
            raise TruthError(f"patch line {number}: {' '.join(old)} matches {len(hits)} netlist lines")
        fields = lines[hits[0]].split()
        lines[hits[0]] = " ".join(new + fields[5:]) + "\n"
        replaced += 1
    if not replaced:
        raise TruthError("patch holds no replacement")
    return "".join(lines)
