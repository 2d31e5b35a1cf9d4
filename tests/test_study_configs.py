"""Study decks and configurations against the cells they run"""

import re
import tomllib
from pathlib import Path

import pytest

from delay_window.cells import by_name

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted(list((ROOT / "benches").glob("*.sp")) + list((ROOT / "studies").rglob("*.sp")))
INSTANCE = re.compile(r"^X\S+((?:\s+[^\s=]+)+)\s*$")


def instances(text, cell):
    """The net lists of every instance of cell in a deck."""
    found = []
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1).split()[-1] == cell:
            found.append(match.group(1).split()[:-1])
    return found


@pytest.mark.parametrize("path", DECKS, ids=lambda p: str(p.relative_to(ROOT)))
def test_every_deck_gives_the_ring_all_its_ports(path):
    text = path.read_text()
    for nets in instances(text, "ring_vco"):
        # the sizing study feeds the blends from a supply vddb of their own
        extra = 1 if "vddb" in nets else 0
        assert len(nets) == len(by_name("ring_vco").PORTS) + extra, nets


def test_the_reader_finds_an_instance_with_too_few_nets():
    text = "Xdut vdd 0 vctrl en ck0 ck1 ring_vco\nCload ck0 0 1f\n"
    assert instances(text, "ring_vco") == [["vdd", "0", "vctrl", "en", "ck0", "ck1"]]
    assert instances(text, "blend") == []


def test_crossings_sign_off_the_same_cells():
    ours = tomllib.loads((ROOT / "signoff" / "pd.toml").read_text())
    study = tomllib.loads((ROOT / "studies" / "crossings" / "pd_crossings.toml").read_text())
    assert study["library"]["cells"] == ours["library"]["cells"]
