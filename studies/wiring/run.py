#!/usr/bin/env python3
"""Wiring of the ring nodes"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from delay_window.wiring import capacitance, capacitors, nodes  # noqa: E402

# extract the ring as the sign-off does
print("extracting ring_vco")
subprocess.run(["signoff", "extract", "signoff/pd.toml", "ring_vco"], cwd=ROOT, check=True)
text = (ROOT / "build" / "extracted" / "ring_vco.spice").read_text()
totals = capacitance(text)
ring = nodes(totals, [f"p{j}" for j in range(8)])

print("| Node | Wiring (fF) |")
print("|---|---|")
for name, value in ring.items():
    print(f"| {name} | {value:.2f} |")
print(f"mean {sum(ring.values()) / 8:.2f} fF, spread {max(ring.values()) - min(ring.values()):.2f} fF")
print(f"all capacitors: {sum(value for _, _, value in capacitors(text)):.1f} fF")
