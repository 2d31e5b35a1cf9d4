"""Gate truth tables and driver current"""

import itertools

import pytest

import truth
from conftest import CASES, ROOT
from delay_window import decks
from delay_window.cells import CELLS, by_name
from delay_window.design import load_design
from delay_window.kit import Kit
from delay_window.netlist import parse, render

VDD = truth.CORNER["vdd"]
PATCH = CASES / "ao22_swapped_pulldown.patch"


def ao22(a1, a2, b1, b2):
    return (a1 and a2) or (b1 and b2)


def and2(a, b):
    return a and b


def swapped_pulldown(a1, a2, b1, b2):
    """Whether the pull-down of the patched AO22 conducts."""
    return (a1 and b1) or (a2 and b2)


def inverter(a):
    return not a


def driver(a):
    return a


GATES = {"ao22": (["a1", "a2", "b1", "b2"], ao22), "and2": (["a", "b"], and2),
         "inverter": (["a"], inverter), "driver": (["a"], driver)}


@pytest.fixture(scope="module")
def design():
    return load_design(ROOT / "designs" / "pd.json", CELLS)


def table(folder, kit, name, netlist):
    """The gate's output level at each combination, in Gray order."""
    inputs, function = GATES[name]
    order = truth.gray(len(inputs))
    levels = truth.run(folder, kit, name, netlist, by_name(name).PORTS, inputs, "y", order)
    for combination, level in zip(order, levels):
        print(f"{name} {' '.join(map(str, combination))} -> y = {level:.3f} V, expected {int(function(*combination))}")
    return order, levels


@pytest.mark.parametrize("name", GATES)
def test_gate_follows_its_truth_table(design, tmp_path, name):
    sizes, kit = design
    order, levels = table(tmp_path / name, kit, name, render(by_name(name), sizes, kit))
    assert truth.wrong(levels, order, GATES[name][1], VDD) == []

    # check the output reaches the rails
    assert all(level < 0.1 * VDD or level > 0.9 * VDD for level in levels), levels


def test_order_leaves_no_floating_output_behind_its_previous_state():
    order = truth.gray(4)
    assert sorted(order) == sorted(itertools.product((0, 1), repeat=4))
    assert all(sum(x != y for x, y in zip(before, after)) == 1 for before, after in zip(order, order[1:]))

    # The patched cell's x floats where its pull-up is off (y = 1) and its pull-down is off
    # too, and keeps the level it had. Each such combination must follow one whose x the
    # pull-up alone drove high (y = 0), so that a floating x reads y = 0, not the 1 expected.
    floating = [index for index, combination in enumerate(order)
                if ao22(*combination) and not swapped_pulldown(*combination)]
    print("floating combinations:", [order[index] for index in floating])
    assert len(floating) == 2
    for index in floating:
        previous = order[index - 1]
        assert index > 0 and not ao22(*previous) and not swapped_pulldown(*previous), previous


def test_patch_swaps_the_pulldown_of_the_rendered_ao22_only(design):
    sizes, kit = design
    netlist = render(by_name("ao22"), sizes, kit)
    patched = truth.apply_patch(netlist, PATCH.read_text())
    changed = [(old, new) for old, new in zip(netlist.splitlines(), patched.splitlines()) if old != new]
    assert len(changed) == 2 and len(patched.splitlines()) == len(netlist.splitlines())

    # check the branches now run a1 to b1 and a2 to b2, with every size kept
    devices = {d.name: d for d in parse(patched)["ao22"][1]}
    assert (devices["NA1"].drain, devices["NA1"].source, devices["NB1"].drain) == ("x", "na", "na")
    assert (devices["NA2"].drain, devices["NA2"].source, devices["NB2"].drain) == ("x", "nb", "nb")
    assert (devices["NB1"].source, devices["NB2"].source) == ("vss", "vss")
    original = {d.name: (d.model, d.w, d.l, d.nf) for d in parse(netlist)["ao22"][1]}
    assert {name: (d.model, d.w, d.l, d.nf) for name, d in devices.items()} == original

    # check a patch that no longer matches raises
    with pytest.raises(truth.TruthError, match="matches 0 netlist lines"):
        truth.apply_patch(patched, PATCH.read_text())
    with pytest.raises(truth.TruthError, match="matches 0 netlist lines"):
        truth.apply_patch(render(by_name("and2"), sizes, kit), PATCH.read_text())
    with pytest.raises(truth.TruthError, match="no replacement"):
        truth.apply_patch(netlist, "# only a comment\n")


def test_swapped_pulldown_fails_the_truth_table(design, tmp_path):
    sizes, kit = design
    patched = truth.apply_patch(render(by_name("ao22"), sizes, kit), PATCH.read_text())
    order, levels = table(tmp_path / "ao22_swapped", kit, "ao22", patched)
    wrong = truth.wrong(levels, order, ao22, VDD)
    print("wrong outputs:", wrong)
    assert wrong, "the AO22 with swapped pull-down branches passed its truth table"

    # check the floating combinations are caught through the order
    floating = [c for c in order if ao22(*c) and not swapped_pulldown(*c)]
    assert set(floating) <= set(wrong)


LEVELS = "level0              =  1.799991e+00\nlevel1 = -2.1e-05\nlevel2 = 1.8\n"


def test_reader_takes_every_level():
    assert truth.read_levels("Note: other output\n" + LEVELS, 3) == [1.799991, -2.1e-05, 1.8]


@pytest.mark.parametrize("line", ["level1 = 1.8x", "level1 =", "level1 = nan", "level1 = 1.8 V",
                                  "level1 failed"])
def test_reader_refuses_a_garbled_line(line):
    text = LEVELS.replace("level1 = -2.1e-05", line)
    with pytest.raises(truth.TruthError, match="level1"):
        truth.read_levels(text, 3)


def test_reader_refuses_a_missing_extra_or_repeated_level():
    with pytest.raises(truth.TruthError, match="1 of 3 levels missing, first level1"):
        truth.read_levels(LEVELS.replace("level1 = -2.1e-05\n", ""), 3)
    with pytest.raises(truth.TruthError, match="level2 is past the 2 combinations"):
        truth.read_levels(LEVELS, 2)
    with pytest.raises(truth.TruthError, match="level0 was printed twice"):
        truth.read_levels(LEVELS + "level0 = 0.0\n", 3)
    with pytest.raises(truth.TruthError, match="3 of 3 levels missing"):
        truth.read_levels("", 3)


def test_wrong_counts_levels_against_combinations():
    order = truth.gray(2)
    assert truth.wrong([0.0, 0.1, 1.7, 0.2], order, and2, VDD) == []
    assert truth.wrong([0.0, 0.1, 0.2, 0.2], order, and2, VDD) == [(1, 1)]
    with pytest.raises(ValueError):
        truth.wrong([0.0, 0.1, 1.7], order, and2, VDD)


def test_run_without_ngspice_raises(design, tmp_path, monkeypatch):
    sizes, kit = design
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(decks.DeckError, match="ngspice is not on the PATH"):
        table(tmp_path / "and2", kit, "and2", render(by_name("and2"), sizes, kit))


def test_run_raises_where_ngspice_stops(design, tmp_path):
    sizes, _ = design
    # a kit folder without models stops ngspice at the .lib line
    nokit = Kit("sky130", tmp_path / "nokit", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                0.42, 0.15)
    with pytest.raises(decks.DeckError, match="exited 1"):
        table(tmp_path / "and2", nokit, "and2", render(by_name("and2"), sizes, nokit))


# BSIM4 parameters at tt of the bins that hold the driver's devices, nshort_model.40 (W 0.55 to
# 1 um) and pshort_model.32 (W 1 to 3 um), both for L 0.15 to 0.18 um, in
# libs.tech/combined/continuous/models_fet.spice with parameters_fet_tt.spice. Lengths in um,
# capacitances in fF. The drain's junction is its gate-edge sidewall alone (cjswgs, mjswgs,
# pbswgs), because the schematic gives no ad, as, pd or ps and the kit defaults them to 0;
# the area (cjs) and STI sidewall (cjsws) come with the extracted layout, about 2 fF more here
# for drains of one contact (0.285 um).
MODELS = {
    "n": dict(bin=(0.55, 1.0), toxe=4.148e-3, dlc=9.879e-3, cgdo=0.2449, cf=0.0014,
              cjswg=0.2382, mjswg=0.8, pbswg=0.9558),
    "p": dict(bin=(1.0, 3.0), toxe=4.23e-3, dlc=-3.0e-3, cgdo=0.0525, cf=0.012,
              cjswg=0.2401, mjswg=0.9274, pbswg=1.4338),
}
EPS_OX = 3.9 * 8.854e-3
LOAD = 20.0
RATE = 1e9

DRIVER_DECK = """* driver supply current
Vdd vdd 0 {vdd}
Vss vss 0 0
Va a 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Xdriver {ports} driver
Cload y 0 {load}f
.control
set num_threads=1
tran 5p 6n
meas tran idd avg i(vdd) from=2n to=6n
.endc
.end
"""


def junction(c0, pb, m, v):
    """Mean capacitance of a junction whose reverse bias goes from 0 to v."""
    return c0 * pb / ((1 - m) * v) * ((1 + v / pb) ** (1 - m) - 1)


def own_capacitance(sizes):
    """The capacitance that vdd charges once a period in the driver itself, in fF."""
    total = 0.0
    for role in ("in_n", "in_p", "out_n", "out_p"):
        kind, size = role[-1], sizes[role]
        model = MODELS[kind]
        low, high = model["bin"]
        assert low <= size["w"] / size["nf"] < high and 0.15 <= size["l"] < 0.18, \
            f"{role} is outside the bin that the hand figure quotes"
        channel = EPS_OX / model["toxe"] * (size["l"] - 2 * model["dlc"]) * size["w"]
        overlap = (model["cgdo"] + model["cf"]) * size["w"]
        drain = junction(model["cjswg"], model["pbswg"], model["mjswg"], VDD) * size["w"]

        # The drain overlap of each stage couples its output to its input, which swings the
        # other way, so vdd moves twice its charge at each end it drives: at x and y for the
        # output stage, at x only for the input stage, whose input the source drives. The
        # input's own gate is the source's load and is left out.
        if role.startswith("out"):
            part = channel + overlap + 4 * overlap + drain
        else:
            part = 2 * overlap + drain
        print(f"{role}: channel {channel:.3f}, overlap {overlap:.3f} a side, drain {drain:.3f}, "
              f"switched {part:.3f} fF")
        total += part
    return total


def test_driver_supply_current_follows_its_switched_capacitance(design, tmp_path):
    sizes, kit = design
    folder = tmp_path / "driver"
    folder.mkdir()
    netlist = folder / "driver.spice"
    netlist.write_text(render(by_name("driver"), sizes, kit))
    text = DRIVER_DECK.format(vdd=VDD, ports=" ".join(by_name("driver").PORTS), load=LOAD)
    deck = decks.write_deck(folder, text, decks.header(truth.CORNER, kit, includes=[netlist]), name="driver.sp")
    [done] = decks.run([deck])
    if "idd" not in done.figures:
        raise truth.TruthError(f"the deck printed no idd; see {folder / 'run.log'}")
    measured = -done.figures["idd"] * 1e6

    own = own_capacitance(sizes["driver"])
    hand = (LOAD + own) * 1e-15 * VDD * RATE * 1e6
    print(f"driver: own {own:.2f} fF, hand {hand:.2f} uA, measured {measured:.2f} uA, "
          f"ratio {measured / hand:.3f}")

    # The channel reads about 20% under its hand figure (studies/load/ao22_input.sp), near
    # 5% of the total here, and the short-circuit current moved the mean by under 2% for
    # input edges of 5 to 100 ps, so 10% holds both and still catches a factor of 2.
    assert measured == pytest.approx(hand, rel=0.10)
