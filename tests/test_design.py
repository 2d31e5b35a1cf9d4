"""Size tables"""

import json

import pytest

from conftest import ROOT
from delay_window.cli import main
from delay_window.cells import CELLS
from delay_window.design import DesignError, load_design, with_sizes
from delay_window.kit import KitError


def write(tmp_path, design):
    path = tmp_path / "pd.json"
    path.write_text(json.dumps(design))
    return path


@pytest.fixture
def design():
    return json.loads((ROOT / "designs" / "pd.json").read_text())


def test_project_sizes_load():
    design, kit = load_design(ROOT / "designs" / "pd.json", CELLS)
    assert kit.name == "sky130"
    assert {"vco_stage", "blend", "ring_vco"} <= set(design)


# table files

def test_missing_size_table_fails(tmp_path):
    with pytest.raises(DesignError, match="pd.json not found"):
        load_design(tmp_path / "pd.json", CELLS)


def test_missing_size_table_fails_in_the_command(tmp_path, capsys):
    assert main(["layout", "pd", "--sizes", str(tmp_path / "pd.json"), "--root", str(tmp_path)]) == 2
    assert "pd.json not found" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_garbled_size_table_fails(tmp_path):
    path = tmp_path / "pd.json"
    path.write_text('{"kit": "sky130", "vco_stage": {')
    with pytest.raises(DesignError, match="not valid JSON"):
        load_design(path, CELLS)


def test_table_that_is_not_an_object_fails(tmp_path):
    with pytest.raises(DesignError, match="does not hold a table"):
        load_design(write(tmp_path, [1, 2]), CELLS)


@pytest.mark.parametrize("name", ["vco_stage", "blend", "ring_vco"])
def test_missing_cell_section_fails(tmp_path, design, name):
    del design[name]
    with pytest.raises(DesignError, match=f"no {name} section"):
        load_design(write(tmp_path, design), CELLS)


def test_dummy_without_the_blend_inputs_fails(tmp_path, design):
    # the dummy takes its sizes from the blend's section, which must then hold its roles
    del design["blend"]["half_p"]
    with pytest.raises(DesignError, match="blend sizes missing for: half_p"):
        load_design(write(tmp_path, design), CELLS)


def test_dummy_with_a_section_of_its_own_fails(tmp_path, design):
    design["blend_dummy"] = {"half_n": {"w": 5.0, "l": 0.15, "nf": 1}}
    with pytest.raises(DesignError, match="blend_dummy takes its sizes from the blend section"):
        load_design(write(tmp_path, design), CELLS)


def test_cell_section_that_is_not_an_object_fails(tmp_path, design):
    design["blend"] = [0.42, 0.15, 1]
    with pytest.raises(DesignError, match="no blend section"):
        load_design(write(tmp_path, design), CELLS)


# kit

def test_unknown_kit_fails(tmp_path, design):
    design["kit"] = "nokit"
    with pytest.raises(KitError, match="'nokit' is not supported"):
        load_design(write(tmp_path, design), CELLS)


def test_unknown_kit_fails_in_the_command(tmp_path, design, capsys):
    design["kit"] = "nokit"
    path = write(tmp_path, design)
    assert main(["layout", "pd", "--sizes", str(path), "--root", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, design):
    del design["kit"]
    with pytest.raises(KitError, match="not supported"):
        load_design(write(tmp_path, design), CELLS)


# roles

def test_missing_role_fails(tmp_path, design):
    del design["vco_stage"]["floor_n"]
    with pytest.raises(DesignError, match="vco_stage sizes missing for: floor_n"):
        load_design(write(tmp_path, design), CELLS)


def test_unknown_role_fails(tmp_path, design):
    design["blend"]["spare_n"] = {"w": 1.0, "l": 0.15, "nf": 1}
    with pytest.raises(DesignError, match="blend sizes for unknown roles: spare_n"):
        load_design(write(tmp_path, design), CELLS)


# finger width limits

@pytest.mark.parametrize("w, nf", [(0.42, 1), (0.84, 2)])
def test_finger_at_kit_minimum_passes(tmp_path, design, w, nf):
    design["blend"]["half_n"] = {"w": w, "l": 0.15, "nf": nf}
    design["blend"]["half_p"]["nf"] = nf
    design["blend"]["half_p"]["w"] = nf * 1.0
    load_design(write(tmp_path, design), CELLS)


@pytest.mark.parametrize("w, nf", [(0.415, 1), (0.83, 2)])
def test_finger_just_below_kit_minimum_fails(tmp_path, design, w, nf):
    design["blend"]["half_n"] = {"w": w, "l": 0.15, "nf": nf}
    design["blend"]["half_p"]["nf"] = nf
    design["blend"]["half_p"]["w"] = nf * 1.0
    with pytest.raises(DesignError, match="blend.half_n: W per finger = 0.415 um is below the kit's minimum"):
        load_design(write(tmp_path, design), CELLS)


@pytest.mark.parametrize("w, nf", [(2.0, 1), (16.0, 8)])
def test_finger_at_two_microns_passes(tmp_path, design, w, nf):
    design["vco_stage"]["switch_p"] = {"w": w, "l": 0.15, "nf": nf}
    load_design(write(tmp_path, design), CELLS)


@pytest.mark.parametrize("w, nf", [(2.005, 1), (16.04, 8)])
def test_finger_just_over_two_microns_fails(tmp_path, design, w, nf):
    design["vco_stage"]["switch_p"] = {"w": w, "l": 0.15, "nf": nf}
    with pytest.raises(DesignError, match="vco_stage.switch_p: W per finger = 2.005 um is over 2.0 um"):
        load_design(write(tmp_path, design), CELLS)


# length and finger count limits

def test_length_at_kit_minimum_passes(tmp_path, design):
    design["ring_vco"]["bias_floor_n"]["l"] = 0.15
    load_design(write(tmp_path, design), CELLS)


def test_length_just_below_kit_minimum_fails(tmp_path, design):
    design["ring_vco"]["bias_floor_n"]["l"] = 0.145
    with pytest.raises(DesignError, match="ring_vco.bias_floor_n: L = 0.145 um is below"):
        load_design(write(tmp_path, design), CELLS)


def test_zero_fingers_fail(tmp_path, design):
    design["vco_stage"]["floor_n"]["nf"] = 0
    with pytest.raises(DesignError, match="vco_stage.floor_n: nf must be 1 or more"):
        load_design(write(tmp_path, design), CELLS)


@pytest.mark.parametrize("name", ["stage", "latch"])
def test_odd_fingers_on_a_split_role_fail(tmp_path, design, name):
    # change both devices of the shared-gate pair, so that only the split rule is broken
    for role in (f"{name}_n", f"{name}_p"):
        size = design["vco_stage"][role]
        design["vco_stage"][role] = {"w": round(3 * size["w"] / size["nf"], 3), "l": 0.15, "nf": 3}
    with pytest.raises(DesignError, match=f"vco_stage.{name}_n: nf must be 1 or even"):
        load_design(write(tmp_path, design), CELLS)


@pytest.mark.parametrize("name", ["stage", "latch"])
def test_one_finger_on_a_split_role_is_drawn_whole(tmp_path, design, name):
    # one finger cannot be halved, so the device stands whole, as in the line stage
    for role in (f"{name}_n", f"{name}_p"):
        size = design["vco_stage"][role]
        design["vco_stage"][role] = {"w": round(size["w"] / size["nf"], 3), "l": 0.15, "nf": 1}
    load_design(write(tmp_path, design), CELLS)


# pairs drawn together

@pytest.mark.parametrize("cell, role, pair", [
    ("vco_stage", "stage_n", "stage_n and stage_p"), ("vco_stage", "stage_p", "stage_n and stage_p"),
    ("vco_stage", "latch_p", "latch_n and latch_p"), ("blend", "half_n", "half_n and half_p"),
    ("blend", "latch_p", "latch_n and latch_p"), ("ring_vco", "enable_n", "enable_n and enable_p"),
    ("ring_vco", "enable_p", "enable_n and enable_p"),
])
def test_shared_gate_pair_with_unequal_fingers_fails(tmp_path, design, cell, role, pair):
    size = design[cell][role]
    design[cell][role] = {"w": size["w"] / size["nf"] * (size["nf"] + 2), "l": size["l"], "nf": size["nf"] + 2}
    with pytest.raises(DesignError, match=f"{cell}: {pair} share their gates and need one nf"):
        load_design(write(tmp_path, design), CELLS)


@pytest.mark.parametrize("cell, roles, pair", [
    ("vco_stage", ["stage_n", "stage_p", "latch_n"], "latch_n and latch_p"),
    ("vco_stage", ["latch_p"], "latch_n and latch_p"),
    ("vco_stage", ["stage_n", "latch_n", "latch_p"], "stage_n and stage_p"),
    ("vco_stage", ["stage_p"], "stage_n and stage_p"),
    ("vco_stage", ["stage_n", "stage_p"], "stage_n and latch_n"),
    ("vco_stage", ["latch_n", "latch_p"], "stage_n and latch_n"),
    ("vco_stage", ["switch_n"], "switch_n and switch_p"), ("vco_stage", ["switch_p"], "switch_n and switch_p"),
    ("vco_stage", ["dummy_n"], "dummy_n and dummy_p"), ("vco_stage", ["dummy_p"], "dummy_n and dummy_p"),
    ("blend", ["half_p"], "half_n and half_p"), ("blend", ["latch_n"], "latch_n and latch_p"),
    ("ring_vco", ["bias_n"], "bias_n and bias_p"), ("ring_vco", ["bias_p"], "bias_n and bias_p"),
    ("ring_vco", ["enable_p"], "enable_n and enable_p"),
])
def test_pair_with_unequal_length_fails(tmp_path, design, cell, roles, pair):
    for role in roles:
        design[cell][role]["l"] = 0.2
    with pytest.raises(DesignError, match=f"{cell}: {pair} are drawn together and need one L"):
        load_design(write(tmp_path, design), CELLS)


# grid and garbled entries

@pytest.mark.parametrize("size", [{"w": 1.002, "l": 0.15, "nf": 1}, {"w": 1.0, "l": 0.152, "nf": 1},
                                  {"w": 2.005, "l": 0.15, "nf": 2}], ids=["w", "l", "finger"])
def test_size_off_the_grid_fails(tmp_path, design, size):
    design["vco_stage"]["floor_n"] = size
    with pytest.raises(DesignError, match="vco_stage.floor_n: W per finger and L must be multiples of 5 nm"):
        load_design(write(tmp_path, design), CELLS)


@pytest.mark.parametrize("size", [{"w": "wide", "l": 0.15, "nf": 1}, {"w": 1.0, "l": 0.15}, 1.0, None],
                         ids=["text", "missing", "number", "null"])
def test_garbled_size_entry_fails(tmp_path, design, size):
    design["vco_stage"]["floor_n"] = size
    with pytest.raises(DesignError, match="vco_stage.floor_n: needs numbers w, l and nf"):
        load_design(write(tmp_path, design), CELLS)


@pytest.mark.parametrize("size", [{"w": "0.8", "l": 0.15, "nf": 1}, {"w": 0.8, "l": "0.15", "nf": 1},
                                  {"w": 0.8, "l": 0.15, "nf": "1"}], ids=["w", "l", "nf"])
def test_size_written_as_text_fails(tmp_path, design, size):
    design["vco_stage"]["floor_n"] = size
    with pytest.raises(DesignError, match="vco_stage.floor_n"):
        load_design(write(tmp_path, design), CELLS)


def test_fractional_finger_count_fails(tmp_path, design):
    design["vco_stage"]["floor_n"] = {"w": 2.5, "l": 1.0, "nf": 2.5}
    with pytest.raises(DesignError, match="vco_stage.floor_n"):
        load_design(write(tmp_path, design), CELLS)


@pytest.mark.parametrize("size", [{"w": float("nan"), "l": 0.15, "nf": 1}, {"w": 0.8, "l": float("inf"), "nf": 1}],
                         ids=["nan", "inf"])
def test_size_that_is_not_finite_fails(tmp_path, design, size):
    design["vco_stage"]["floor_n"] = size
    with pytest.raises(DesignError, match="vco_stage.floor_n"):
        load_design(write(tmp_path, design), CELLS)


def test_a_size_change_replaces_width_and_fingers_of_one_role_in_a_copy():
    design, _ = load_design(ROOT / "designs" / "pd.json", CELLS)
    changed = with_sizes(design, ["ao22.out_n=2.52,3"])
    assert changed["ao22"]["out_n"] == dict(design["ao22"]["out_n"], w=2.52, nf=3)
    assert changed["ao22"]["out_p"] == design["ao22"]["out_p"]
    assert design["ao22"]["out_n"]["nf"] != 3


@pytest.mark.parametrize("change", ["ao22.out_n=2.52", "ao22out_n=2.52,3", "ao22.out_n 2.52,3",
                                    "ao22.nosuch=1,1", "nocell.out_n=1,1", "ao22.out_n=wide,2",
                                    "ao22.out_n=1.0,2.5"])
def test_a_garbled_size_change_fails(change):
    design, _ = load_design(ROOT / "designs" / "pd.json", CELLS)
    with pytest.raises(DesignError, match="size change"):
        with_sizes(design, [change])
