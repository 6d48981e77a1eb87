# ------------------------------------------------------------------------------
# test_cmim.py  cap_cmim capacitance and plates from the kit
# ------------------------------------------------------------------------------

import pytest

from vouko import pdk
from vouko.model import cmim

# the kit's values in its own units
RULES = {"cmim_caspec": "1.5m", "cmim_cpspec": "40p", "cmim_minLW": "1.14u", "Mim_g": 5625.0,
         "grid": 0.005}

SMALLEST = 1.5 * 1.14 ** 2 + 0.04 * 4 * 1.14
LARGEST  = 1.5 * 75.0 ** 2 + 0.04 * 4 * 75.0


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def test_constants_are_read_from_the_kit():
    mim = cmim.constants()
    assert (mim.area, mim.perimeter, mim.side, mim.largest, mim.grid) == \
           pytest.approx((1.5, 0.04, 1.14, 5625.0, 0.005))
    assert cmim.constants(pdk.tech().rules) == cmim.constants(RULES)


def test_hand_value_of_a_10_um_plate():
    assert cmim.capacitance_ff(10.0, 10.0) == pytest.approx(150.0 + 1.6)
    assert cmim.capacitance_ff(20.0, 5.0, RULES) == pytest.approx(150.0 + 2.0)


def test_plate_inverts_the_capacitance_on_the_grid():
    assert cmim.plate(151.6) == cmim.plate(151.6, RULES)
    assert (cmim.plate(151.6).w, cmim.plate(151.6).l) == (10.0, 10.0)
    for wanted in (3.0, 17.4, 87.2, 999.0):
        found = cmim.plate(wanted, RULES)
        assert found.w == found.l
        assert round(found.w / 0.005) * 0.005 == pytest.approx(found.w, abs=1e-9)
        assert cmim.capacitance_ff(found.w, found.l, RULES) == pytest.approx(wanted, abs=0.05 * 1.5 * found.w)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_smallest_plate_is_the_lower_limit():
    assert cmim.plate(SMALLEST + 0.001, RULES).w == 1.14
    with pytest.raises(cmim.PlateError, match="below the smallest cap_cmim plate"):
        cmim.plate(SMALLEST - 0.001, RULES)


def test_largest_plate_is_the_upper_limit():
    assert cmim.plate(LARGEST - 0.1, RULES).w == 75.0
    with pytest.raises(cmim.PlateError, match="above the largest cap_cmim plate"):
        cmim.plate(LARGEST + 0.1, RULES)


@pytest.mark.parametrize("w, l, words", [
    (1.135, 10.0, "below cmim_minLW"),
    (10.0, 1.135, "below cmim_minLW"),
    (75.0, 75.005, "larger than Mim_g"),
    (float("nan"), 10.0, "finite number"),
    ("10", 10.0, "finite number"),
])
def test_illegal_plates_are_refused(w, l, words):
    with pytest.raises(cmim.PlateError, match=words):
        cmim.capacitance_ff(w, l, RULES)


def test_legal_edges_are_accepted():
    assert cmim.capacitance_ff(1.14, 10.0, RULES) > 0
    assert cmim.capacitance_ff(75.0, 75.0, RULES) == pytest.approx(LARGEST)


def test_refusal_is_one_line_and_a_value_error():
    with pytest.raises(ValueError) as caught:
        cmim.plate(1.0, RULES)
    assert "\n" not in str(caught.value)


# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", sorted(RULES))
def test_missing_kit_value_fails(key):
    rules = {name: value for name, value in RULES.items() if name != key}
    with pytest.raises(pdk.KitError, match=f"{key} is missing"):
        cmim.plate(100.0, rules)


@pytest.mark.parametrize("key, value", [
    ("cmim_caspec", "1.5x"),
    ("cmim_caspec", "m"),
    ("cmim_cpspec", ""),
    ("cmim_minLW", "-1.14u"),
    ("Mim_g", "lots"),
    ("Mim_g", True),
    ("grid", 0),
])
def test_garbled_kit_value_fails(key, value):
    with pytest.raises(pdk.KitError, match=key):
        cmim.capacitance_ff(10.0, 10.0, {**RULES, key: value})
