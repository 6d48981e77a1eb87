# ------------------------------------------------------------------------------
# test_pdk.py  kit discovery and technology data
# ------------------------------------------------------------------------------

import pytest

from vouko import pdk


def test_unknown_kit_names_the_variable():
    with pytest.raises(pdk.KitError, match="PDK_ROOT"):
        pdk.kit_root("nokit")


def test_unset_root_names_the_variable(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT is not set"):
        pdk.kit_root()


def test_rules_and_layers_come_from_the_kit():
    tech = pdk.tech()
    assert tech.dbu > 0
    assert tech.grid > 0
    assert tech.rule("Cnt_a") > 0
    assert tech.area("M1_d") > tech.rule("M1_a") ** 2 // 2
    assert tech.layer("Metal1.drawing") != tech.layer("Metal2.drawing")


def test_missing_rule_and_layer_fail():
    tech = pdk.tech()
    with pytest.raises(pdk.KitError):
        tech.rule("nokit_rule")
    with pytest.raises(pdk.KitError):
        tech.layer("Nothing.drawing")


@pytest.mark.parametrize("text, value", [("2u", 2.0), ("150n", 0.15), ("0.5", 0.5), ("-1u", -1.0)])
def test_lengths(text, value):
    assert pdk.parse_length(text) == pytest.approx(value)


def test_garbled_length_fails():
    with pytest.raises(ValueError):
        pdk.parse_length("2x")


@pytest.mark.parametrize("value, expected", [("1n", 0.001), (0.13, 0.13), ("8u", 8.0)])
def test_positive_length_passes(value, expected):
    assert pdk.length("w", value, 8) == pytest.approx(expected)


@pytest.mark.parametrize("value, words", [
    (0,             "w=0 must be positive"),
    ("-1n",         "must be positive"),
    (float("inf"),  "must be positive"),
    (float("nan"),  "is not a length"),
    ("8x",          "w='8x' is not a length; give micrometres (8 or '8u')"),
    (True,          "is not a length"),
    (None,          "is not a length"),
])
def test_length_past_its_limit_or_garbled_fails(value, words):
    with pytest.raises(ValueError) as error:
        pdk.length("w", value, 8)
    assert words in str(error.value)


def test_library_loads():
    assert "nmos" in pdk.load_library().layout().pcell_names()
