"""The measurements of the sizing and scale studies"""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from delay_window import decks
from delay_window.cells import CELLS, ring_vco
from delay_window.design import load_design
from delay_window.netlist import render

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


def test_scaled_roles_alone_move():
    base, _ = load_design(ROOT / "designs" / "pd.json", CELLS)
    tile = base["vco_stage"]
    tile["stage_n"] = {"w": 4.8, "l": 0.15, "nf": 4}
    tile["stage_p"] = {"w": 3.02, "l": 0.15, "nf": 4}
    core = scale.scaled(base, 0.75, ("stage_n", "stage_p"))["vco_stage"]
    # 4.8 um in four fingers goes to 3.6 um; 3.02 um to 2.265 um, whose fingers of
    # 0.56625 um land on the 5 nm grid at 0.565 um, 2.26 um in all
    assert core["stage_n"] == {"w": 3.6, "l": 0.15, "nf": 4}
    assert core["stage_p"] == {"w": 2.26, "l": 0.15, "nf": 4}
    # the starving devices and the latch stay
    assert core["starve_p"] == tile["starve_p"]
    assert core["latch_n"] == tile["latch_n"]
    # the dummies follow the stage finger
    assert (core["dummy_n"]["w"], core["dummy_p"]["w"]) == (0.9, 0.565)


def run_of(lines):
    text = "\n".join(lines) + "\n"
    return SimpleNamespace(figures=decks.figures(text), deck=Path("case/ring_points.sp"))


def point_lines(k, vctrl, ghz, ring=1.0, blend=0.5, crossings=8, drift=0.0):
    return [f"vctrl_{k} = {vctrl}", f"crossings_{k} = {crossings}", f"ghz_{k} = {ghz}",
            f"drift_{k} = {drift}", f"ring_ma_{k} = {ring}", f"blend_ma_{k} = {blend}"]


def points(high_at_1ghz=True, **changes):
    lines = []
    # 0.3 V: 0.5 GHz; 0.8 V: 0.9 GHz; 1.0 V: 1.1 GHz; 1.5 V: 1.3 GHz
    for k, (v, f, ring, blend) in enumerate([(0.3, 0.5, 0.4, 0.2), (0.8, 0.9, 0.9, 0.4),
                                             (1.0, 1.1, 1.1, 0.6), (1.5, 1.3, 1.3, 0.7)]):
        # changes apply to the point at 1.0 V
        lines += point_lines(k, v, f, ring, blend, **(changes if k == 2 else {}))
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
        lines += point_lines(k, v, f)
    row = sizing.summary(run_of(lines))
    assert row[:2] == [1.05, 1.5]
    assert row[2:] == [None] * 6


def test_a_ring_below_1ghz_at_every_point_fails():
    lines = []
    for k, (v, f) in enumerate([(0.3, 0.5), (1.5, 0.9)]):
        lines += point_lines(k, v, f)
    with pytest.raises(decks.DeckError, match="straddle 1 GHz"):
        sizing.summary(run_of(lines))


@pytest.mark.parametrize("drift", [0.00101, -0.00101])
def test_a_point_that_drifts_just_past_the_limit_fails(drift):
    with pytest.raises(decks.DeckError, match="within its window"):
        sizing.summary(points(drift=drift))


@pytest.mark.parametrize("drift", [0.00099, -0.00099])
def test_a_point_that_drifts_just_inside_the_limit_is_read(drift):
    assert sizing.summary(points(drift=drift))[2] == pytest.approx(0.9)


def test_a_point_with_two_crossings_fails():
    with pytest.raises(decks.DeckError, match="2 rising crossings at vctrl = 1 V"):
        sizing.summary(points(crossings=2))


def test_a_point_with_three_crossings_is_read():
    assert sizing.summary(points(crossings=3))[2] == pytest.approx(0.9)


@pytest.mark.parametrize("name", ["crossings_2", "drift_2", "ghz_2", "blend_ma_2"])
def test_a_point_missing_a_figure_fails(name):
    run = points()
    del run.figures[name]
    with pytest.raises(decks.DeckError, match=f"no figure {name}"):
        sizing.summary(run)


def test_a_garbled_drift_fails():
    with pytest.raises(decks.DeckError, match="cannot read figure drift_2"):
        run_of(point_lines(2, 1.0, 1.1)[:3] + ["drift_2 = settled"])


def test_a_run_with_no_point_fails():
    with pytest.raises(decks.DeckError, match="gave no point"):
        sizing.summary(run_of(["fmax = 1.2"]))


def test_the_deck_takes_other_levels():
    text = sizing.deck_text([0.7, 0.75])
    assert text.count(sizing.LEVELS) == 1
    assert "\ncompose level values 0.7 0.75\n" in text
    assert sizing.deck_text() == sizing.DECK.read_text()


def test_a_deck_of_one_level_fails():
    with pytest.raises(decks.DeckError, match="two vctrl points or more, not 1"):
        sizing.deck_text([0.7])


@pytest.mark.parametrize("count", [0, 2])
def test_a_deck_without_exactly_one_line_of_levels_fails(tmp_path, monkeypatch, count):
    deck = tmp_path / "ring_points.sp"
    deck.write_text("* title\n" + "compose level values 0.3 1.5\n" * count + ".end\n")
    monkeypatch.setattr(sizing, "DECK", deck)
    with pytest.raises(decks.DeckError, match=f"holds {count} lines"):
        sizing.deck_text([0.7, 0.75])


def rendered():
    base, kit = load_design(ROOT / "designs" / "pd.json", CELLS)
    return "".join(render(cell, base, kit) for cell in CELLS)


def test_every_blend_position_moves_to_vddb():
    text = sizing.with_stand_ins(rendered(), 22.0)
    ring = text[text.index(".subckt ring_vco"):]
    assert ring.split()[:4] == [".subckt", "ring_vco", "vdd", "vddb"]
    placed = {fields[0]: (fields[1], fields[-1]) for fields in map(str.split, ring.splitlines())
              if fields and fields[-1] in sizing.BLENDS}
    assert sorted(placed) == sorted(sizing.POSITIONS)
    assert {supply for supply, _ in placed.values()} == {"vddb"}
    # three whole blends and five dummies
    kinds = [kind for _, kind in placed.values()]
    assert kinds.count("blend") == 3 and kinds.count("blend_dummy") == 5


def test_a_ring_missing_a_blend_position_fails():
    text = "\n".join(line for line in rendered().splitlines() if not line.startswith("XJ2 "))
    with pytest.raises(decks.DeckError, match="expected XNS, XPS and XJ1"):
        sizing.with_stand_ins(text, 22.0)


def test_a_blend_on_another_supply_fails():
    text = rendered().replace("XI1 vdd ", "XI1 vpwr ")
    with pytest.raises(decks.DeckError, match="blend_dummy XI1 takes vpwr"):
        sizing.with_stand_ins(text, 22.0)


def ideal_run(tmp_path, levels=None, **changes):
    # f = 0.4 + 1.0 x GHz with x = vctrl - 0.3, so 1 GHz at 0.9 V; 0.2 + 0.3 f mA from vdd
    # and 0.1 + 0.2 f mA from vddb; b0 high for 0.45 of a period
    params = dict(f0=0.4e9, kv=1e9, settle=8.0, ton=2.05e-9, tau=1.2e-9, bhigh=0.45,
                  i0=0.2e-3, ci=0.3e-12, ib0=0.1e-3, cb=0.2e-12)
    params.update(changes)
    header = "\n".join([".param vdd=1.8", ".param " + " ".join(f"{k}={v:g}" for k, v in params.items()),
                        f'.include "{ROOT / "tests" / "cases" / "fake_ring_points.spice"}"'])
    deck = decks.write_deck(tmp_path, sizing.deck_text(levels), header, name=sizing.DECK.name)
    [done] = decks.run([deck])
    return done


def test_the_deck_reads_an_ideal_ring_once_it_has_settled(tmp_path):
    # The ideal ring's period starts nine times long at en and settles with tau = 1.2 ns,
    # about as the schematic ring does at ss_hot. The deck of commit 1fe1889, with its ports
    # and loads moved to this ring, read it from 6 ns and rounded its count of periods from
    # the first one: at 0.9 V it counted 6 periods for 7 and read 0.831 GHz, and its row
    # gave fmax 1.404 GHz, 1 GHz at 1.078 V and 0.540 mA. From 14 ns the period is within
    # 0.04% of its end value.
    row = sizing.summary(ideal_run(tmp_path))
    assert row[:2] == pytest.approx([0.4, 1.6], rel=1e-3)
    assert row[2] == pytest.approx(0.9, abs=1e-3)
    assert row[3:6] == pytest.approx([0.5, 0.3, 0.8], rel=1e-3)
    assert row[6:] == pytest.approx([-0.4, 0.0], abs=0.01)


def test_the_deck_refuses_an_ideal_ring_still_settling(tmp_path):
    # with tau = 3 ns the period is still 15% long at 14 ns and 1% at 22 ns
    with pytest.raises(decks.DeckError, match="within its window"):
        sizing.summary(ideal_run(tmp_path, levels=[0.3, 0.9, 1.5], tau=3e-9))


def test_the_deck_refuses_a_point_too_slow_for_three_crossings(tmp_path):
    # 0.14 GHz at 0.5 V runs one period in the 8 ns window; 0.1 GHz at 0.3 V runs three in 32 ns
    with pytest.raises(decks.DeckError, match="rising crossings at vctrl = 0.5 V"):
        sizing.summary(ideal_run(tmp_path, levels=[0.3, 0.5, 1.5], f0=0.1e9, kv=0.2e9))


# the ends and two points either side of 1 GHz at tt with 16 fF on each ring node, which
# lies at 0.759 V (studies/sizing/results_16fF.md)
LEVELS_TT = [0.3, 0.75, 0.775, 1.5]


@pytest.fixture(scope="module")
def row_at_tt(tmp_path_factory):
    print(f"running the schematic ring at tt, vctrl = {LEVELS_TT} V")
    build = tmp_path_factory.mktemp("sizing")
    [(_, _, deck)] = sizing.write_decks(build, ["signed_off"], ["tt"], 16.0, levels=LEVELS_TT)
    [done] = decks.run([deck])
    return sizing.summary(done)


def test_the_schematic_ring_reaches_1ghz_at_tt_as_in_the_results(row_at_tt):
    assert row_at_tt[2] == pytest.approx(0.759, abs=0.002)


# Hand figure for one whole output (y of a blend) at tt, from the bins of
# libs.tech/combined/continuous/models_fet.spice for the blend's devices:
#   n 0.42/0.15 (nshort_model.48): cgdo 0.245 fF/um + cf 1.4 aF/um, 0.103 fF a side;
#     toxe 4.148 nm, dlc 9.88 nm: 0.455 fF over W x (L - 2 dlc)
#   p 1.0/0.15 (pshort_model.32) and 0.84/0.15 (.40): cgdo 0.052 fF/um + cf 12 aF/um,
#     0.064 and 0.054 fF a side; toxe 4.23 nm, dlc -3 nm: 1.070 fF for the 0.84 um latch
#   load: two AO22 inputs and one driver input                          9.600 fF
#   own drains NA, NB, PA, PB, whose gates swing the other way,
#     overlap counted twice: 2 x 2 x (0.103 + 0.064)                   0.672 fF
#   latch, between y and yn: the drain overlaps of NLB and PLB and the
#     gate-drain overlaps of NLA and PLA, counted twice:
#     2 x 2 x (0.103 + 0.054)                                           0.630 fF
#   latch gates NLA and PLA: 0.455 + 1.070 + source overlaps 0.103 + 0.054  1.683 fF
#   C = 12.585 fF; six outputs at 1.8 V and 1 GHz: 6 x 12.585 fF x 1.8 V x 1 GHz = 0.136 mA
# One output of six is 17% of the figure and a factor of 2 is 50%, so the test allows 12%.
HAND_BLEND_MA = 6 * 12.585e-15 * 1.8 * 1e9 * 1e3


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the blends draw 0.232 mA at tt and 1 GHz "
                   "(studies/sizing/results_16fF.md), 1.7 times C V f: the hand figure holds no "
                   "short-circuit current, and the interpolating blends' inputs lie T/8 apart and fight")
def test_blend_current_at_1ghz_matches_the_hand_figure(row_at_tt):
    # a run without a 1 GHz point gives None, which must error rather than count as the miss
    measured = float(row_at_tt[4])
    print(f"blend current {measured:.3f} mA at 1 GHz against {HAND_BLEND_MA:.3f} mA by hand")
    assert measured == pytest.approx(HAND_BLEND_MA, rel=0.12)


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


wiring = study("wiring")


def wiring_case():
    design, kit = load_design(ROOT / "designs" / "pd.json", CELLS)
    fed = wiring.loads(ring_vco.parse_instances(design, kit))
    ring = {f"p{j}": 18.0 for j in range(8)}
    tile = {"op": 8.0, "on": 7.5, "ip": 2.0, "in": 1.8}
    pins = {"blend": dict.fromkeys(("a", "b", "an", "bn"), 0.5),
            "blend_dummy": dict.fromkeys(("a", "b", "an", "bn"), 0.4)}
    return ring, tile, pins, fed


def test_wiring_parts_add_up_by_hand():
    ring, tile, pins, fed = wiring_case()
    split = wiring.parts(ring, tile, pins, ring_vco.stages(), fed)
    # p0 is stage 1's op and stage 2's ip; it drives I0.a, I3.bn and J1.a and J1.b, all whole
    assert split["p0"] == pytest.approx((18.0, 8.0, 2.0, 2.0, 6.0))
    # p1 is stage 2's on and stage 3's in; I0.b is whole, I1.a and J2's two inputs are dummies
    assert split["p1"] == pytest.approx((18.0, 7.5, 1.8, 1.7, 7.0))
    assert sorted(fed["p1"]) == [("blend", "b"), ("blend_dummy", "a"), ("blend_dummy", "an"),
                                 ("blend_dummy", "bn")]


def test_wiring_of_a_node_that_feeds_no_blend_fails():
    ring, tile, pins, fed = wiring_case()
    del fed["p3"]
    with pytest.raises(wiring.WiringError, match="p3 drives no blend input"):
        wiring.parts(ring, tile, pins, ring_vco.stages(), fed)
