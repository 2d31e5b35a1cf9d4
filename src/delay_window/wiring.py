"""Wiring capacitance of an extracted netlist"""

import math
import re
from collections import Counter

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
VALUE = re.compile(r"^([0-9.eE+-]+)([afpn]?)$")


class WiringError(Exception):
    pass


def capacitors(text):
    """Every capacitor of a netlist as (net, net, fF), with pieces of one net (net__piece)
    named as the net."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WiringError(f"line {number}: cannot read capacitor {line!r}")
        match = VALUE.match(fields[3])
        if not match:
            raise WiringError(f"line {number}: cannot read value {fields[3]!r}")
        try:
            value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
        except ValueError:
            raise WiringError(f"line {number}: cannot read value {fields[3]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise WiringError(f"line {number}: value {fields[3]!r} is not a capacitance")
        found.append((fields[1].split("__")[0], fields[2].split("__")[0], value * 1e15))
    if not found:
        raise WiringError("the netlist holds no capacitor")
    return found


def capacitance(text):
    """The sum of the parasitic capacitors on each net, in fF. A capacitor between two nets
    counts for both."""
    totals = Counter()
    for first, second, value in capacitors(text):
        for net in {first, second}:
            totals[net] += value
    return dict(totals)


def nodes(totals, names):
    """The wiring of each named net; a net that the netlist does not hold fails."""
    missing = [name for name in names if name not in totals]
    if missing:
        raise WiringError(f"no capacitance on {', '.join(missing)}")
    return {name: totals[name] for name in names}
