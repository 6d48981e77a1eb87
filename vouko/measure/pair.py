# ------------------------------------------------------------------------------
# pair.py  offset and cross capacitances of a differential pair
# ------------------------------------------------------------------------------

import re

from vouko.measure.figures import MeasureError, figure, number, parse

REQUESTED = "neut_requested"

# cross capacitance: bench figure, drain net, gate net
CROSS = (("cross_ab", "da", "gb"), ("cross_ba", "db", "ga"))

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUBCKT = re.compile(r"^\s*\.subckt\s", re.IGNORECASE | re.MULTILINE)
VALUE  = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def offset_pct(i_a, i_b):
    """Signed (I_A / I_B - 1) in percent."""
    i_a, i_b = number(i_a, "i_a"), number(i_b, "i_b")
    if i_a == 0 or i_b == 0:
        raise MeasureError(f"a side of the pair carries no current (i_a {i_a:g} A, i_b {i_b:g} A)")
    if i_a * i_b < 0:
        raise MeasureError(f"the sides carry current in opposite directions (i_a {i_a:g} A, i_b {i_b:g} A)")
    return (i_a / i_b - 1) * 100


# ------------------------------------------------------------------------------
# Wiring between two nets of a netlist
# ------------------------------------------------------------------------------

def spice_value(text):
    """A SPICE number such as 2.8e-15, 2.8f or 2.8fF."""
    match = VALUE.match(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def wiring(netlist, first, second):
    """Sum of the capacitors between any piece of net first and any piece of net second.

    Extraction names the pieces of a net NET__SUFFIX, so a node counts for the
    net before its double underscore."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    total = 0.0
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise MeasureError(f"capacitor line {line.strip()!r} has no two nodes and a value")
        nets = {node.split("__")[0] for node in fields[1:3]}
        if nets == {first, second}:
            total += spice_value(fields[3])
    return total


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def neut(cross_ab, cross_ba, requested, wiring_ab=0.0, wiring_ba=0.0):
    """Balance of the two cross capacitances about their mean, and the larger error
    of either from the requested value plus its own wiring, both in percent."""
    cross_ab, cross_ba = number(cross_ab, "cross_ab"), number(cross_ba, "cross_ba")
    requested = number(requested, REQUESTED)
    wiring_ab, wiring_ba = number(wiring_ab, "wiring_ab"), number(wiring_ba, "wiring_ba")
    if requested <= 0:
        raise MeasureError(f"{REQUESTED} must be positive, got {requested:g}")
    if wiring_ab < 0 or wiring_ba < 0:
        raise MeasureError(f"wiring capacitance cannot be negative ({wiring_ab:g} F, {wiring_ba:g} F)")
    mean = (cross_ab + cross_ba) / 2
    if mean <= 0:
        raise MeasureError(f"the cross capacitances {cross_ab:g} F and {cross_ba:g} F have no positive mean")
    balance = abs(cross_ab - cross_ba) / mean * 100
    error = max(abs(cross_ab / (requested + wiring_ab) - 1),
                abs(cross_ba / (requested + wiring_ba) - 1)) * 100
    return balance, error


def from_log(text, netlist=None):
    """Figures of a pair bench log. Once the log prints the requested cross
    capacitance, both cross capacitances and the netlist that ran are required."""
    figures = parse(text)
    offset = offset_pct(figure(figures, "i_a"), figure(figures, "i_b"))
    result = {"offset_pct": abs(offset), "offset_signed_pct": offset}
    if REQUESTED not in figures:
        return result
    if netlist is None:
        raise MeasureError("the bench asks for the cross capacitances but no netlist was given "
                           "to read their wiring from")

    crosses, wires = [], []
    for name, drain, gate in CROSS:
        crosses.append(figure(figures, name))
        wires.append(wiring(netlist, drain, gate))
    if not SUBCKT.search(netlist):
        # an empty or cut file would otherwise count as a cell without wiring
        raise MeasureError("the netlist of the run holds no .subckt, so its wiring cannot be read")
    balance, error = neut(*crosses, figure(figures, REQUESTED), *wires)
    for (name, _, _), cross, wire in zip(CROSS, crosses, wires):
        result[f"{name}_ff"] = cross * 1e15
        result[f"{name}_wiring_ff"] = wire * 1e15
    result.update(neut_balance_pct=balance, neut_error_pct=error)
    return result
