"""Size tables"""

import json

import pytest

from delay_window.cli import main
from delay_window.design import DesignError, load_design


def write(tmp_path, design):
    path = tmp_path / "pd.json"
    path.write_text(json.dumps(design))
    return path


@pytest.fixture
def design(root):
    return json.loads((root / "designs" / "pd.json").read_text())


def test_project_sizes_load(root):
    design, kit = load_design(root / "designs" / "pd.json")
    assert kit.name == "sky130"
    assert design["ring_vco"]["stage_n"]["nf"] % 2 == 0


def test_missing_size_table_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        load_design(tmp_path / "pd.json")


def test_missing_size_table_fails_in_the_command(tmp_path, capsys):
    assert main(["layout", "pd", "--sizes", str(tmp_path / "pd.json"), "--root", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


def test_garbled_size_table_fails(tmp_path):
    path = tmp_path / "pd.json"
    path.write_text('{"kit": "sky130", "ring_vco": {')
    with pytest.raises(DesignError, match="not valid JSON"):
        load_design(path)


def test_unknown_kit_in_size_table_fails(tmp_path, design, capsys):
    design["kit"] = "nokit"
    path = write(tmp_path, design)
    assert main(["layout", "pd", "--sizes", str(path), "--root", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_finger_at_kit_minimum_passes(tmp_path, design):
    design["ring_vco"]["tap1_n"] = {"w": 0.42, "l": 0.15, "nf": 1}
    load_design(write(tmp_path, design))


def test_finger_just_below_kit_minimum_fails(tmp_path, design):
    design["ring_vco"]["tap1_n"] = {"w": 0.415, "l": 0.15, "nf": 1}
    with pytest.raises(DesignError, match="tap1_n.*below the kit's minimum"):
        load_design(write(tmp_path, design))


def test_split_fingers_below_kit_minimum_fail(tmp_path, design):
    design["ring_vco"]["latch_n"] = {"w": 0.8, "l": 0.15, "nf": 2}
    with pytest.raises(DesignError, match="latch_n"):
        load_design(write(tmp_path, design))


def test_length_just_below_kit_minimum_fails(tmp_path, design):
    design["ring_vco"]["stage_p"]["l"] = 0.145
    with pytest.raises(DesignError, match="stage_p.*L = 0.145"):
        load_design(write(tmp_path, design))


def test_odd_fingers_on_a_split_device_fail(tmp_path, design):
    design["ring_vco"]["stage_n"] = {"w": 3.0, "l": 0.15, "nf": 3}
    with pytest.raises(DesignError, match="even"):
        load_design(write(tmp_path, design))


def test_missing_role_fails(tmp_path, design):
    del design["ring_vco"]["floor_n"]
    with pytest.raises(DesignError, match="floor_n"):
        load_design(write(tmp_path, design))


def test_unknown_role_fails(tmp_path, design):
    design["ring_vco"]["spare_n"] = {"w": 1.0, "l": 0.15, "nf": 1}
    with pytest.raises(DesignError, match="spare_n"):
        load_design(write(tmp_path, design))


def test_size_off_the_grid_fails(tmp_path, design):
    design["ring_vco"]["tap2_n"] = {"w": 1.002, "l": 0.15, "nf": 1}
    with pytest.raises(DesignError, match="5 nm"):
        load_design(write(tmp_path, design))


def test_garbled_size_entry_fails(tmp_path, design):
    design["ring_vco"]["tap2_n"] = {"w": "wide", "l": 0.15, "nf": 1}
    with pytest.raises(DesignError, match="tap2_n"):
        load_design(write(tmp_path, design))


def test_shared_gate_pair_with_unequal_fingers_fails(tmp_path, design):
    fingers = design["ring_vco"]["stage_n"]["nf"]
    design["ring_vco"]["stage_p"] = {"w": 0.6 * (fingers + 2), "l": 0.15, "nf": fingers + 2}
    with pytest.raises(DesignError, match="stage_n and stage_p"):
        load_design(write(tmp_path, design))


def test_pair_with_unequal_length_fails(tmp_path, design):
    design["ring_vco"]["starve_p"]["l"] = 0.2
    with pytest.raises(DesignError, match="starve_n and starve_p"):
        load_design(write(tmp_path, design))
