"""The measurements of the sizing and scale studies"""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from delay_window import decks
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
    base, _ = load_design(ROOT / "designs" / "pd.json")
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
