# ------------------------------------------------------------------------------
# bias.py  hand sigma of the bias generator ratio errors
# ------------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

from vouko.design import TYPES
from vouko.model import pelgrom

FACTOR = 1.3

# The bench prints currents to seven digits, so a ratio that the circuit holds
# at exactly 1 reads back as a few 1e-5 % at most. A zero hand sigma is met by
# a simulated sigma under this floor.
FLOOR = 1e-3


# ------------------------------------------------------------------------------
# Hand model
# ------------------------------------------------------------------------------

def unit_sigmas(bias, gm_over_id, path=None):
    """Drain current sigma in percent of one pmos and one nmos unit."""
    if not isinstance(gm_over_id, dict):
        raise ValueError(f"gm/ID must be given per unit type, got {gm_over_id!r}")
    units = {"pmos": bias.pmos_unit, "nmos": bias.nmos_unit}
    sigmas = {}
    for kind in TYPES:
        if kind not in gm_over_id:
            raise ValueError(f"gm/ID of the {kind} unit is missing")
        unit = units[kind]
        sigmas[kind] = pelgrom.unit_sigma_pct(kind, unit.w, unit.l, gm_over_id[kind], path=path)
    return sigmas


def ratio_sigmas(bias, gm_over_id, path=None):
    """Hand sigma in percent of every err_*_pct figure of the bias bench.

    Every unit is its own instance and draws its own mismatch, so a group of k
    units averages the unit sigma down by sqrt(k). The I3 mode ratio compares
    the i3 units with the i3 and i3_comm units together, which share the i3
    units, so only the difference of the two averages is left. The other mode
    ratios compare a group with itself.
    """
    sigma = unit_sigmas(bias, gm_over_id, path)
    p, n = bias.pmos, bias.nmos

    def pmos(units):
        return sigma["pmos"] * math.sqrt(1 / units + 1 / p["ref"])

    nmos_stage = sigma["nmos"] * math.sqrt(1 / n["i1"] + 1 / n["sink"])
    i1 = math.hypot(nmos_stage, pmos(p["sink"]))
    i3_comm = p["i3"] + p["i3_comm"]
    units = {"comm":  {"i2": p["i2"], "i3": i3_comm, "i4": p["i4"]},
             "radar": {"i2": p["i2"], "i3": p["i3"], "i4": p["i4"], "i5": p["i5"]}}

    sigmas = {}
    for mode, groups in units.items():
        sigmas[f"err_i1_{mode}_pct"] = i1
        for output, count in groups.items():
            sigmas[f"err_{output}_{mode}_pct"] = pmos(count)
    for output in ("i1", "i2", "i4"):
        sigmas[f"err_{output}_mode_pct"] = 0.0
    sigmas["err_i3_mode_pct"] = sigma["pmos"] * math.sqrt(1 / p["i3"] - 1 / i3_comm)
    return sigmas


# ------------------------------------------------------------------------------
# Hand against simulation
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Agreement:
    figure:    str
    hand:      float
    simulated: float
    passed:    bool

    def line(self):
        verdict = "agrees" if self.passed else "DIFFERS"
        ratio = f"{self.simulated / self.hand:6.3f}" if self.hand > 0 else "     -"
        return (f"{self.figure:<18} hand {self.hand:7.4f} %  simulated {self.simulated:7.4f} %  "
                f"ratio {ratio}  {verdict}")


def compare(hand, simulated, factor=FACTOR, floor=FLOOR):
    """One Agreement per figure of the hand model, in its order."""
    _check_sigma("factor", factor)
    if factor <= 1:
        raise ValueError(f"factor must be above 1, got {factor}")
    if not isinstance(hand, dict) or not isinstance(simulated, dict):
        raise ValueError("hand and simulated sigmas must be dicts of figure names")
    if not hand:
        raise ValueError("no hand sigma to compare")
    missing = [name for name in hand if name not in simulated]
    if missing:
        raise ValueError(f"simulated sigma of {', '.join(missing)} missing")
    unknown = [name for name in simulated if name not in hand]
    if unknown:
        raise ValueError(f"no hand sigma for {', '.join(unknown)}")

    results = []
    for name, expected in hand.items():
        _check_sigma(f"hand sigma of {name}", expected)
        _check_sigma(f"simulated sigma of {name}", simulated[name])
        value = simulated[name]
        if expected == 0:
            passed = value <= floor
        else:
            passed = 1 / factor <= value / expected <= factor
        results.append(Agreement(name, float(expected), float(value), passed))
    return results


def _check_sigma(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and not negative, got {value}")
