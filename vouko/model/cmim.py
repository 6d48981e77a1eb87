# ------------------------------------------------------------------------------
# cmim.py  cap_cmim plate capacitance and square plates
# ------------------------------------------------------------------------------

import math
import numbers
import re
from dataclasses import dataclass

from vouko import design, pdk
from vouko.pdk import KitError

# kit key of every constant; the kit gives F/m2, F/m, m, um2 and um
KEYS = {
    "area":      "cmim_caspec",
    "perimeter": "cmim_cpspec",
    "side":      "cmim_minLW",
    "largest":   "Mim_g",
    "grid":      "grid",
}

SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
VALUE  = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnumk]?)$")

# relative slack on the limits, for sides and areas that are exact in decimal
SLACK = 1e-9


class PlateError(ValueError):
    pass


@dataclass(frozen=True)
class Mim:
    area:      float  # fF/um2
    perimeter: float  # fF/um
    side:      float  # um, smallest side
    largest:   float  # um2, largest plate
    grid:      float  # um


def _si(text, key):
    """A kit value such as '1.5m' or 5625.0 as a plain float."""
    if isinstance(text, bool):
        raise KitError(f"kit value {key} is not a number: {text!r}")
    if isinstance(text, numbers.Real):
        value = float(text)
    else:
        match = VALUE.match(str(text).strip())
        if not match:
            raise KitError(f"kit value {key} is not a number: {text!r}")
        value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"kit value {key} must be positive, got {text!r}")
    return value


def constants(rules=None):
    """Plate constants of cap_cmim from the kit's technology parameters."""
    rules = pdk.tech().rules if rules is None else rules
    values = {}
    for field, key in KEYS.items():
        if key not in rules:
            raise KitError(f"kit value {key} is missing from the technology parameters")
        values[field] = _si(rules[key], key)

    # kit units to fF and um
    return Mim(area=values["area"] * 1e3, perimeter=values["perimeter"] * 1e9,
               side=values["side"] * 1e6, largest=values["largest"], grid=values["grid"])


# ------------------------------------------------------------------------------
# Capacitance and plates
# ------------------------------------------------------------------------------

def _length(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise PlateError(f"{name} must be a finite number, got {value!r}")
    return float(value)


# The ngspice model of cap_cmim takes no line-width delta, so cmim_lwd of the
# PCell is left out to stay with what the simulator sees.
def capacitance_ff(w, l, rules=None):
    """Capacitance in fF of one cap_cmim plate of w by l um."""
    mim = constants(rules)
    w, l = _length(w, "plate width"), _length(l, "plate length")
    if min(w, l) < mim.side * (1 - SLACK):
        raise PlateError(f"cap_cmim plate {w:g} x {l:g} um has a side below cmim_minLW ({mim.side:g} um)")
    if w * l > mim.largest * (1 + SLACK):
        raise PlateError(f"cap_cmim plate {w:g} x {l:g} um is larger than Mim_g ({mim.largest:g} um2)")
    return mim.area * w * l + 2 * mim.perimeter * (w + l)


def largest_side(rules=None):
    """Side of the largest square plate on the grid."""
    mim = constants(rules)
    return round(math.floor(math.sqrt(mim.largest) / mim.grid + SLACK) * mim.grid, 6)


def plate(c_ff, rules=None):
    """The square plate nearest c_ff, its side on the kit grid."""
    mim = constants(rules)
    c_ff = _length(c_ff, "capacitance")
    low = capacitance_ff(mim.side, mim.side, rules)
    top = largest_side(rules)
    high = capacitance_ff(top, top, rules)
    if c_ff < low:
        raise PlateError(f"{c_ff:g} fF is below the smallest cap_cmim plate "
                         f"({mim.side:g} x {mim.side:g} um, {low:.3f} fF)")
    if c_ff > high:
        raise PlateError(f"{c_ff:g} fF is above the largest cap_cmim plate "
                         f"({top:g} x {top:g} um, {high:.1f} fF)")

    # area a s^2 + perimeter 4 p s = C, solved for s
    a, p = mim.area, mim.perimeter
    side = (-2 * p + math.sqrt(4 * p * p + a * c_ff)) / a
    side = round(round(side / mim.grid) * mim.grid, 6)
    side = min(max(side, mim.side), top)
    return design.Plate(side, side)
