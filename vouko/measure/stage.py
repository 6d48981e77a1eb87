# ------------------------------------------------------------------------------
# stage.py  stage currents of lna found by net, both modes
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from vouko import pdk
from vouko.measure.figures import MeasureError, figure, parse
from vouko.probe import ProbeError, instance, read_cards

MODES   = ("comm", "radar")
SIDES   = ("p", "n")
DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
TOP     = "lna"
DUT     = "xdut"

# Devices of each stage by drain, gate and source net inside the cell that
# holds them. STG4 counts both halves, MC and MR, on the shared drain and s4.
STAGES = {"STG1": [("d1{side}", "g1{side}", "vss")],
          "STG2": [("d2{side}", "g2{side}", "vss")],
          "STG3": [("d3{side}", "g3{side}", "vss")],
          "STG4": [("d4{side}", "g4{side}", "s4{side}"), ("d4{side}", "gr{side}", "s4{side}")]}

PARAMETERS = ("ids", "vds", "vdss")


@dataclass(frozen=True)
class Device:
    path:   str       # instance path from the bench's top, xdut.xcore.xm1np
    model:  str
    nets:   tuple     # drain, gate, source and bulk, as named inside the cell that holds it
    w:      float = 0.0   # total width in um, m included

    @property
    def operating(self):
        """Name of the kit's model instance in ngspice's show table."""
        return f"n.{self.path}.n{self.model}"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subcircuits(text, source="netlist"):
    """Ports and element cards of every subcircuit of a netlist."""
    found, current = {}, None
    try:
        cards = read_cards(text, source)
    except ProbeError as error:
        raise MeasureError(str(error)) from None
    for card in cards:
        if card.comment:
            continue
        words = card.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{source} line {card.number}: .subckt inside {current}")
            if len(words) < 2:
                raise MeasureError(f"{source} line {card.number}: .subckt with no name")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{source} line {card.number}: .ends with no .subckt")
            current = None
        elif current is not None and keyword[0] == "x":
            found[current][1].append(card)
    if current is not None:
        raise MeasureError(f"{source}: subcircuit {current} has no .ends")
    return found


def width(parameters, card, source):
    """Total width in um of a device card, w times m."""
    try:
        w = pdk.length("w", parameters.get("w", ""), "2")
        count = float(parameters.get("m", "1"))
    except ValueError as error:
        raise MeasureError(f"{source} line {card.number}: {error}") from None
    return w * count


def devices(text, top=TOP, path=DUT, source="netlist"):
    """Every kit MOS device below top, with its instance path and its nets."""
    cells = subcircuits(text, source)
    if top not in cells:
        raise MeasureError(f"{source} holds no subcircuit {top}")
    found = []

    def walk(cell, prefix, binding, depth):
        if depth > 20:
            raise MeasureError(f"{source}: subcircuit {cell} nests itself")
        ports, cards = cells[cell]
        for card in cards:
            try:
                name, positional, parameters = instance(card, source)
            except ProbeError as error:
                raise MeasureError(str(error)) from None
            if not positional:
                raise MeasureError(f"{source} line {card.number}: instance {name} names no subcircuit")
            model, nets = positional[-1].lower(), [net.lower() for net in positional[:-1]]
            where = f"{prefix}.{name.lower()}"
            outer = tuple(binding.get(net, f"{prefix}.{net}") for net in nets)
            if model in DEVICES:
                if len(nets) != 4:
                    raise MeasureError(f"{source} line {card.number}: {name} has {len(nets)} terminals, not 4")
                found.append(Device(where, model, tuple(nets), width(parameters, card, source)))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nets):
                    raise MeasureError(f"{source} line {card.number}: {name} gives {len(nets)} nets to "
                                       f"{model}, which has {len(inner_ports)} ports")
                walk(model, where, dict(zip(inner_ports, outer)), depth + 1)

    walk(top, path, {port: port for port in cells[top][0]}, 0)
    if not found:
        raise MeasureError(f"{source}: no kit MOS device below {top}")
    return found


def stage_devices(found):
    """Devices of every stage and side, found by drain, gate and source net."""
    result = {}
    for stage, patterns in STAGES.items():
        for side in SIDES:
            wanted = {tuple(net.format(side=side) for net in pattern) for pattern in patterns}
            chosen = [device for device in found if device.model == "sg13_lv_nmos" and device.nets[:3] in wanted]
            if not chosen:
                raise MeasureError(f"no device of {stage} on side {side} (drain, gate and source "
                                   f"{', '.join(' '.join(item) for item in sorted(wanted))})")
            result[(stage, side)] = chosen
    return result


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def show_list(text, mode):
    """Parameters of every device from the output of show with altshow set.

    With altshow, show gives each device as a line of its full name and a
    colon, then one line a parameter, where the table form would cut every
    name to 20 characters."""
    table, name = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if not line[0].isspace():
            if len(words) != 1 or not line.rstrip().endswith(":"):
                raise MeasureError(f"show list of {mode} mode, line {number}: not a device name: "
                                   f"{line.strip()!r}")
            name = words[0][:-1].lower()
            if name in table:
                raise MeasureError(f"show list of {mode} mode gives {name} twice")
            table[name] = {}
            continue
        if name is None:
            raise MeasureError(f"show list of {mode} mode, line {number}: a value before any device")
        if words[0] not in PARAMETERS:
            continue
        if len(words) != 2:
            raise MeasureError(f"show list of {mode} mode gives {words[0]} of {name} as "
                               f"{' '.join(words[1:])!r}")
        if words[1].startswith("?"):
            continue
        try:
            table[name][words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"show list of {mode} mode gives {words[0]} of {name} as {words[1]!r}") from None
    if not table:
        raise MeasureError(f"show list of {mode} mode holds no device")
    return table


def stage_currents(tables, chosen):
    """Drain current of every stage, both sides summed, by mode."""
    currents = {mode: {} for mode in MODES}
    for (stage, side), group in chosen.items():
        for mode in MODES:
            total = 0.0
            for device in group:
                values = tables[mode].get(device.operating)
                if values is None or "ids" not in values:
                    raise MeasureError(f"the show list of {mode} mode holds no ids of {device.operating}")
                total += values["ids"]
            currents[mode][stage] = currents[mode].get(stage, 0.0) + total
    for mode in MODES:
        for stage, value in currents[mode].items():
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"{stage} draws {value:g} A in {mode} mode")
    return currents


def stage_errors(currents, ratios):
    """Signed error in percent of the radar over comm current of every stage against its design ratio."""
    errors = {}
    for stage in STAGES:
        ratio = ratios.get(stage)
        if ratio is None or not math.isfinite(ratio) or ratio <= 0:
            raise MeasureError(f"no positive design ratio for {stage}, got {ratio!r}")
        errors[stage] = ((currents["radar"][stage] / currents["comm"][stage]) / ratio - 1) * 100
    return errors


def design_ratios(core, bias):
    """Radar over comm current of every stage as the bias generator sets it."""
    modes = bias.mode_ratios()
    radar = bias.ratios()["radar"]
    second = radar["i5"] * core.ratio("sink_mr", bias) / (radar["i4"] * core.ratio("sink_mc", bias))
    return {"STG1": modes["i1"], "STG2": modes["i2"], "STG3": modes["i3"], "STG4": 1 + second}


def drain_step_mv(figures):
    """Largest change of the STG4 drain voltage between the modes, either side, in mV."""
    return max(abs(figure(figures, f"stg4_drain_{side}_radar") - figure(figures, f"stg4_drain_{side}_comm")) * 1e3
               for side in SIDES)


def read_lists(folder):
    """The show output of each mode that the stage bench wrote into folder."""
    lists = {}
    for mode in MODES:
        path = Path(folder) / f"stage_{mode}.txt"
        if not path.is_file():
            raise MeasureError(f"the bench wrote no {path.name} in {path.parent}")
        lists[mode] = path.read_text(errors="replace")
    return lists


def measure(log, lists, netlist_text, core, bias, source="netlist", chain=True):
    """Figures of one run, and the rows of the STG4 bias chain where chain is set.

    The figures are stage_ratio_pct, the error of each stage, the stage
    currents and stg4_drain_step_mv; lists[mode] is the show output of that mode."""
    found = devices(netlist_text, source=source)
    tables = {}
    for mode in MODES:
        if mode not in lists:
            raise MeasureError(f"no show list of {mode} mode")
        tables[mode] = show_list(lists[mode], mode)
    currents = stage_currents(tables, stage_devices(found))
    errors = stage_errors(currents, design_ratios(core, bias))
    result = {f"err_{stage.lower()}_pct": value for stage, value in errors.items()}
    result["stage_ratio_pct"] = max(abs(value) for value in errors.values())
    result["stg4_drain_step_mv"] = drain_step_mv(parse(log))
    for mode in MODES:
        for stage, value in currents[mode].items():
            result[f"i_{stage.lower()}_{mode}_ma"] = value * 1e3
    return result, chain_rows(tables, found) if chain else None


def figures(log, lists, netlist_text, core, bias, source="netlist"):
    return measure(log, lists, netlist_text, core, bias, source, chain=False)[0]


# ------------------------------------------------------------------------------
# Bias chain of STG4
# ------------------------------------------------------------------------------

# Devices of the chain by drain, gate and source net, and the device whose
# current, scaled by width, is the design current of each: the feed copies
# the STG1 master, the replica halves carry their masters' currents and the
# sinks mirror their masters.
#  role            model           drain  gate   source  reference            scaled
CHAIN = (
    ("feed",         "sg13_lv_pmos", "vg4", "i1",  "vdd",  ("i1", "i1", "vdd"),  True),
    ("gate replica", "sg13_lv_nmos", "vg4", "vg4", "xg",   None,                 False),
    ("replica i4",   "sg13_lv_nmos", "i4",  "vg4", "x4",   ("x4", "i4", "vss"),  False),
    ("replica i5",   "sg13_lv_nmos", "i5",  "vg4", "x5",   ("x5", "i5", "vss"),  False),
    ("master i4",    "sg13_lv_nmos", "x4",  "i4",  "vss",  None,                 False),
    ("master i5",    "sg13_lv_nmos", "x5",  "i5",  "vss",  None,                 False),
    ("sink MC p",    "sg13_lv_nmos", "s4p", "i4",  "vss",  ("x4", "i4", "vss"),  True),
    ("sink MC n",    "sg13_lv_nmos", "s4n", "i4",  "vss",  ("x4", "i4", "vss"),  True),
    ("sink MR p",    "sg13_lv_nmos", "s4p", "sr",  "vss",  ("x5", "i5", "vss"),  True),
    ("sink MR n",    "sg13_lv_nmos", "s4n", "sr",  "vss",  ("x5", "i5", "vss"),  True),
)
MARGIN_MV = 50


@dataclass(frozen=True)
class ChainRow:
    role:      str
    mode:      str
    vds:       float
    vdsat:     float
    current:   float
    design:    float = None

    @property
    def margin_mv(self):
        return (abs(self.vds) - self.vdsat) * 1e3

    @property
    def error_pct(self):
        return None if not self.design else (self.current / self.design - 1) * 100


def _group(found, model, nets):
    return [device for device in found if device.model == model and device.nets[:3] == nets]


def chain_rows(tables, found):
    """VDS, VDSsat and current against design of every device of the STG4 bias chain, by mode.

    The design current of a mirror is its reference's current scaled by
    width, and a replica half carries its master's current. In comm mode the
    MR sinks, the i5 replica and its master carry no design current."""
    rows = []
    for role, model, drain, gate, source, reference, scaled in CHAIN:
        group = _group(found, model, (drain, gate, source))
        if not group:
            raise MeasureError(f"no device of the STG4 bias chain as {role} ({drain} {gate} {source})")
        for mode in MODES:
            values = [tables[mode].get(device.operating) for device in group]
            if any(value is None or not {"ids", "vds", "vdss"} <= set(value) for value in values):
                raise MeasureError(f"the show list of {mode} mode lacks ids, vds or vdss of the {role}")
            current = sum(value["ids"] for value in values)
            design = None
            off = mode == "comm" and (gate in ("sr", "i5") or drain in ("i5", "x5"))
            if reference is not None and not off:
                kind = "sg13_lv_pmos" if reference[2] == "vdd" else "sg13_lv_nmos"
                masters = _group(found, kind, reference)
                if not masters:
                    raise MeasureError(f"no reference device ({' '.join(reference)}) for the {role}")
                design = sum(tables[mode][device.operating]["ids"] for device in masters)
                if scaled:
                    design *= sum(device.w for device in group) / sum(device.w for device in masters)
            rows.append(ChainRow(role, mode, max(value["vds"] for value in values),
                                 min(value["vdss"] for value in values), current, design))
    return rows
