"""The measurements of the sizing and scale studies"""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from delay_window import decks
from delay_window.cells import CELLS
from delay_window.design import load_design

ROOT = Path(__file__).resolve().parents[1]


def study(name):
    path = ROOT / "studies" / name / "run.py"
    spec = importlib.util.spec_from_file_location(f"study_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


scale = study("scale")
sizing = study("sizing")


def test_current_is_interpolated_between_the_points_around_1ghz():
    # 0.8 GHz at 1.0 mA and 1.2 GHz at 2.0 mA: 1 GHz lies halfway, at 1.5 mA
    points = [(0.7, 0.5, 0.6), (0.8, 0.8, 1.0), (0.9, 1.2, 2.0), (1.0, 1.4, 2.5)]
    assert scale.at_1ghz(points, "case") == pytest.approx(1.5)


def test_a_ring_that_never_reaches_1ghz_gives_no_current():
    with pytest.raises(decks.DeckError, match="straddle 1 GHz"):
        scale.at_1ghz([(0.7, 0.5, 0.6), (0.8, 0.9, 1.0)], "case")


def test_scaled_core_keeps_fingers_within_the_kit():
    base, _ = load_design(ROOT / "designs" / "pd.json", CELLS)
    small = scale.scaled(base, 0.1)["vco_stage"]
    for role in ("stage_n", "stage_p", "latch_n", "latch_p", "switch_n", "switch_p"):
        assert small[role]["w"] / small[role]["nf"] >= 0.42 - 1e-9, role
    assert small["starve_n"]["w"] == 2.0 * small["starve_n"]["nf"]
    same = scale.scaled(base, 1.0)["vco_stage"]
    assert same["stage_p"] == base["vco_stage"]["stage_p"]
    assert same["starve_p"] == base["vco_stage"]["starve_p"]


def run_of(lines):
    text = "\n".join(lines) + "\n"
    return SimpleNamespace(figures=decks.figures(text), deck=Path("case/ring_points.sp"))


def points(high_at_1ghz=True):
    lines = []
    # 0.3 V: 0.5 GHz; 0.8 V: 0.9 GHz; 1.0 V: 1.1 GHz; 1.5 V: 1.3 GHz
    for k, (v, f, ring, blend) in enumerate([(0.3, 0.5, 0.4, 0.2), (0.8, 0.9, 0.9, 0.4),
                                             (1.0, 1.1, 1.1, 0.6), (1.5, 1.3, 1.3, 0.7)]):
        lines += [f"vctrl_{k} = {v}", f"ghz_{k} = {f}", f"ring_ma_{k} = {ring}", f"blend_ma_{k} = {blend}"]
        if high_at_1ghz or k != 2:
            lines += [f"b_high_{k} = 0.45", f"ck_high_{k} = 0.55"]
    return run_of(lines)


def test_high_time_is_given_in_eighths_of_the_period():
    row = sizing.summary(points())
    # 1 GHz halfway between 0.8 V and 1.0 V: 1.0 mA + 0.5 mA; b0 high 50 ps short of T/2
    assert row[:6] == pytest.approx([0.5, 1.3, 0.9, 1.0, 0.5, 1.5])
    assert row[6:] == pytest.approx([-0.4, 0.4])


def test_a_missing_high_time_next_to_1ghz_fails():
    with pytest.raises(decks.DeckError, match="b_high next to 1 GHz"):
        sizing.summary(points(high_at_1ghz=False))


def test_a_ring_above_1ghz_at_every_point_has_no_1ghz_figures():
    lines = []
    for k, (v, f) in enumerate([(0.3, 1.05), (1.0, 1.3), (1.5, 1.5)]):
        lines += [f"vctrl_{k} = {v}", f"ghz_{k} = {f}", f"ring_ma_{k} = 1", f"blend_ma_{k} = 0.5"]
    row = sizing.summary(run_of(lines))
    assert row[:2] == [1.05, 1.5]
    assert row[2:] == [None] * 6


def test_a_ring_below_1ghz_at_every_point_fails():
    lines = []
    for k, (v, f) in enumerate([(0.3, 0.5), (1.5, 0.9)]):
        lines += [f"vctrl_{k} = {v}", f"ghz_{k} = {f}", f"ring_ma_{k} = 1", f"blend_ma_{k} = 0.5"]
    with pytest.raises(decks.DeckError, match="straddle 1 GHz"):
        sizing.summary(run_of(lines))


crossings = study("crossings")


def write_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_crossings_read_the_values_of_their_corner(tmp_path):
    path = write_values(tmp_path, "row,where,value,unit,netlist\nvco_high,ff_100c_1v62,1.32,GHz,layout\n"
                                  "hold,ff_100c_1v62,0.002,V,layout\n")
    assert crossings.read_values(path, "ff_100c_1v62") == {"vco_high": 1.32, "hold": 0.002}


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("vco_high,tt,1.32,GHz,layout\n", "header"),
    ("row,where,value,unit,netlist\nvco_high,tt,fast,GHz,layout\n", "no number"),
    ("row,where,value,unit,netlist\nvco_high,tt\n", "cut short"),
    ("row,where,value,unit,netlist\nvco_high,ss_hot,1.32,GHz,layout\n", "is for ss_hot"),
])
def test_crossings_refuse_a_missing_or_garbled_values_file(tmp_path, text, message):
    path = tmp_path / "values.csv" if text is None else write_values(tmp_path, text)
    with pytest.raises(crossings.StudyError, match=message):
        crossings.read_values(path, "tt")


@pytest.mark.parametrize("row, value, state", [
    ("vco_high", 1.0999, "missed"), ("vco_high", 1.1001, "met"),
    ("vco_low", 0.9001, "missed"), ("vco_low", 0.8999, "met"),
    ("hold", 0.0501, "missed"), ("hold", 0.0499, "met"),
    ("ring_supply", 1.0001, "missed"), ("restart", 0.4999, "missed"),
    ("vco_high", None, "none"),
])
def test_crossings_judge_each_row_just_either_side_of_its_limit(row, value, state):
    assert crossings.verdict(row, value) == state


def test_crossings_scale_every_resistor_and_capacitor():
    text = ".subckt ring_vco a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\nRw0 a b 100\nCw0 a b 2e-15\n.ends\n"
    lines = crossings.scaled(text, 1.5, 0.5).splitlines()
    assert lines[2] == "Rw0 a b 150" and lines[3] == "Cw0 a b 1e-15"
    assert lines[1].startswith("X0 a b c d")


@pytest.mark.parametrize("text, message", [
    ("Rw0 a b\nCw0 a b 1f\n", "not a plain R or C"),
    ("Rw0 a b ten\nCw0 a b 1e-15\n", "holds no number"),
    ("Rw0 a b 10\n", "no resistor or no capacitor"),
])
def test_crossings_refuse_a_garbled_extraction(text, message):
    with pytest.raises(crossings.StudyError, match=message):
        crossings.scaled(text, 1.5, 0.5)


def test_crossings_refuse_a_run_that_did_not_reach_its_first_figure(tmp_path):
    crossings.ran_through("stuck_swing_v = 0.03\nfmax_ghz = 1.2\n", "tt", tmp_path)
    for text in ("", "Error: no such vector\n", "stuck_swing_v = \n"):
        with pytest.raises(crossings.StudyError, match="printed no stuck_swing_v"):
            crossings.ran_through(text, "tt", tmp_path)
