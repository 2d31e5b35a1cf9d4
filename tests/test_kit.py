"""Kit lookup"""

import pytest

from delay_window.kit import KitError, load_kit


def test_known_kit_loads():
    kit = load_kit("sky130")
    assert kit.nfet == "sky130_fd_pr__nfet_01v8"
    assert kit.models_lib().is_file()


def test_unknown_kit_fails_with_its_name():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit("sky130")


def test_pdk_root_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        load_kit("sky130")
