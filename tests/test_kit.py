# Kit access tests
import pytest

from aeglay import kit
from conftest import progress


def test_layers_and_rules_come_from_the_kit():
    progress("Metal1 and the Metal1 space rule")
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.rule("M1_b") == pytest.approx(0.18)
    assert kit.grid_dbu() == 5


def test_grid():
    progress("grid snapping")
    assert kit.snap_up(0.163) == 165
    assert kit.snap_up(0.165) == 165
    assert kit.dbu(0.165) == 165
    with pytest.raises(kit.KitError, match="grid"):
        kit.dbu(0.163)


def test_unknown_names_fail():
    progress("unknown layer, rule and model")
    with pytest.raises(kit.KitError, match="Metal9"):
        kit.layer("Metal9")
    with pytest.raises(kit.KitError, match="M9_a"):
        kit.rule("M9_a")
    with pytest.raises(kit.KitError, match="npn99"):
        kit.model_terminals("npn99")


def test_missing_kit_fails():
    progress("kit nokit")
    with pytest.raises(kit.KitError, match="not installed"):
        kit.kit_root("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    progress("PDK_ROOT unset")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()
