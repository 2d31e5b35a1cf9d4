"""Deck runner"""

from pathlib import Path

import pytest

from delay_window.decks import DeckError, corners, figures, header, run, write_deck
from delay_window.kit import Kit

CORNER = dict(name="ss_hot", process="ss", vdd=1.8, temp=100,
              params=dict(vctrl_lo=0.3, vctrl_hi=1.5, rate=1e9))

ECHO = """* echo {value}
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
echo "x = {value}"
.endc
.end
"""


def fake_kit(folder):
    return Kit("sky130", Path(folder), "nfet", "pfet", 0.42, 0.15)


def test_header_holds_every_corner_parameter_and_the_include(tmp_path):
    netlist = tmp_path / "ring_vco.spice"
    netlist.write_text(".subckt ring_vco a\n.ends\n")
    lines = header(CORNER, fake_kit(tmp_path), includes=[netlist]).splitlines()
    assert lines == [
        f'.lib "{tmp_path}/libs.tech/combined/sky130.lib.spice" ss',
        ".temp 100",
        ".param vdd=1.8",
        ".param vctrl_lo=0.3 vctrl_hi=1.5 rate=1000000000",
        f'.include "{netlist}"',
    ]


def test_write_deck_puts_the_title_first(tmp_path):
    path = write_deck(tmp_path / "tt", "* the title\nR1 a 0 1k\n.end\n", ".temp 27\n", name="r.sp")
    assert path == tmp_path / "tt" / "r.sp"
    assert path.read_text().splitlines() == ["* the title", ".temp 27", "R1 a 0 1k", ".end"]


def test_figures_reads_values_and_meas_lines():
    text = "\n".join(["x = 1.5", "tref                =  1.2e-08",
                      "tdel = 6.9e-11 targ=  1.07e-09 trig=  1.0e-09", "No. of Data Rows : 1"])
    assert figures(text) == {"x": 1.5, "tref": 1.2e-08, "tdel": 6.9e-11}


@pytest.mark.parametrize("line", ["fmax_ghz = 1.2x", "fmax_ghz = ", "fmax_ghz = nan",
                                  "fmax_ghz = 1.2 GHz"])
def test_figures_refuses_a_bad_value(line):
    with pytest.raises(DeckError, match="fmax_ghz"):
        figures(f"x = 1.5\n{line}")


def test_run_raises_on_a_deck_ngspice_rejects(tmp_path):
    # a broken expression stops ngspice with exit code 1, unlike a bad device line, which it skips
    deck = write_deck(tmp_path / "bad", "* broken\n.param x=(1+\nR1 a 0 1k\n.end\n", "")
    with pytest.raises(DeckError, match=r"exited 1 on .*deck\.sp; see .*run\.log"):
        run([deck])
    assert "error" in (tmp_path / "bad" / "run.log").read_text().lower()


def test_two_decks_run_side_by_side_with_their_own_logs(tmp_path):
    paths = [write_deck(tmp_path / name, ECHO.format(value=value), "")
             for name, value in (("one", 1.5), ("two", 2.5))]
    runs = run(paths, workers=2)
    assert [done.figures["x"] for done in runs] == [1.5, 2.5]
    assert [done.deck for done in runs] == paths
    for path, value in zip(paths, ("1.5", "2.5")):
        assert f"x = {value}" in (path.parent / "run.log").read_text()
        assert (path.parent / ".spiceinit").read_text() == "set num_threads=1\n"


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeckError, match="ngspice is not on the PATH"):
        run([write_deck(tmp_path, ECHO.format(value=1), "")])


def test_corners_of_the_project_and_of_a_missing_file(root, tmp_path):
    assert corners(root)["ss_hot"]["params"]["vctrl_hi"] == 1.5
    with pytest.raises(DeckError, match="no corner file"):
        corners(tmp_path)
