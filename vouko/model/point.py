# ------------------------------------------------------------------------------
# point.py  hand design point and optimiser bounds of the LNA
# ------------------------------------------------------------------------------

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from vouko import design as design_file
from vouko.model import gmid
from vouko.model import lna as model

GRID         = 0.01    # um, sizes are rounded to this
FINGER       = 5.0     # um, widest finger of a stage device
WIDE_FINGER  = 10.0    # um, widest lv MOS finger of the kit
SPREAD       = 2.0     # each size may move by this factor either way

# The switches only change the mode, and their gate resistance does not matter.
# They take the kit's widest finger because every finger is a device of its own
# in the extracted netlist. The sinks carry DC too but keep the stage finger,
# because the kit's model ties their current to the finger width. Against its
# 3 um master, a sink in 14 fingers carries about 18 % more than in 27 at typ.
WIDE_DEVICES = ("mr_pass_n", "mr_pass_p", "mr_ground", "sink_pass_n", "sink_pass_p", "sink_ground",
                "load_switch")

MATCH_BAND  = (1e9, 2.4e9, 3e9)
MATCH_RANGE = (1.0, 20.0)   # um of the 2 um wide Rf bar


@dataclasses.dataclass(frozen=True)
class Targets:
    """What the designer asks of each stage, per side, at the typical corner."""
    stg1_current_ma: float = 3.0
    stg1_n_gm_id:    float = 8.0
    match_db:        float = -12.0
    stg2_current_ma: float = 1.0
    stg2_drain_v:    float = 0.65
    stg3_current_ma: float = 1.2
    stg3_drain_v:    float = 0.55
    stg4_current_ma: float = 1.7
    stg4_gm_id:      float = 9.5
    degeneration:    float = 1.0     # gm Rdeg / 2
    load4_ohm:       float = 115.0

    def check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "match_db":
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value < 0:
                    raise model.ModelError(f"target match_db must be a negative number of dB, got {value!r}")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise model.ModelError(f"target {field.name} must be a positive number, got {value!r}")


def _round(value):
    return round(round(value / GRID) * GRID, 4)


def widest_finger(name):
    """Widest finger of a core device."""
    return WIDE_FINGER if name in WIDE_DEVICES else FINGER


def fingers(w, finger):
    """Fewest fingers of at most finger um that make up w."""
    return max(1, math.ceil(w / finger - 1e-9))


def _mos(mos, w, finger=FINGER):
    width = _round(w)
    return dataclasses.replace(mos, w=width, ng=fingers(width, finger))


def _bar_for(bar, ohm, corner):
    """The bar of the same width whose resistance at the corner is ohm."""
    low, high = 0.5, 200.0
    for _ in range(60):
        middle = (low + high) / 2
        if model.rppd_ohm(design_file.Bar(bar.w, middle), corner) < ohm:
            low = middle
        else:
            high = middle
    return design_file.Bar(bar.w, _round((low + high) / 2))


def size(corner, targets=Targets(), core=None, bias=None):
    """Core sizes from the targets; the bias generator and its masters are kept."""
    targets.check()
    core = design_file.load_core() if core is None else core
    bias = design_file.load() if bias is None else bias
    device, resistor = dict(core.device), dict(core.resistor)
    outputs = {name: ratio * model.reference_current(bias, corner)
               for name, ratio in bias.ratios()["comm"].items()}
    master = bias.master

    # STG1: the pmos copies the i1 master, the nmos sits at its gm/ID
    current = targets.stg1_current_ma * 1e-3
    device["stg1_p"] = _mos(device["stg1_p"], master["i1"].w * current / outputs["i1"])
    density = gmid.lookup(model.NMOS, device["stg1_n"].l, corner.process, gm_id=targets.stg1_n_gm_id).id_w
    device["stg1_n"] = _mos(device["stg1_n"], current / density * 1e6)

    # STG2 and STG3 copy their masters, and each load leaves the drain at its target
    for stage, output, load, drain in (("stg2", "i2", "load2", targets.stg2_drain_v),
                                      ("stg3", "i3", "load3", targets.stg3_drain_v)):
        current = getattr(targets, f"{stage}_current_ma") * 1e-3
        device[stage] = _mos(device[stage], master[output].w * current / outputs[output])
        resistor[load] = _bar_for(resistor[load], (corner.vdd - drain) / current, corner)

    # STG4: sinks copy i4, MC at its gm/ID, Rdeg from gm Rdeg / 2
    current = targets.stg4_current_ma * 1e-3
    for half, output in (("mc", "i4"), ("mr", "i4")):
        device[f"sink_{half}"] = _mos(device[f"sink_{half}"], master[output].w * current / outputs[output])
    point = gmid.lookup(model.NMOS, device["stg4_mc"].l, corner.process, gm_id=targets.stg4_gm_id)
    device["stg4_mc"] = _mos(device["stg4_mc"], current / point.id_w * 1e6)
    device["stg4_mr"] = device["stg4_mc"]
    resistor["degeneration"] = _bar_for(resistor["degeneration"],
                                        2 * targets.degeneration / (point.gm_id * current), corner)
    resistor["load4"] = _bar_for(resistor["load4"], targets.load4_ohm, corner)
    resistor["load4_radar"] = resistor["load4"]
    sized = dataclasses.replace(core, device=device, resistor=resistor)

    # Rf as large as the match allows, for gain and noise; the match is the
    # worst |S11| of 1, 2.4 and 3 GHz
    operating = model.operating_point(sized, bias, corner, "comm")

    def worst(length):
        trial = dataclasses.replace(sized, resistor={**sized.resistor,
                                                     "feedback": design_file.Bar(resistor["feedback"].w, length)})
        return max(model.small_signal(trial, bias, corner, "comm", frequency=frequency, point=operating).s11_db
                   for frequency in MATCH_BAND)

    lengths = [_round(MATCH_RANGE[0] * (MATCH_RANGE[1] / MATCH_RANGE[0]) ** (step / 60)) for step in range(61)]
    matched = [length for length in lengths if worst(length) <= targets.match_db]
    chosen = max(matched) if matched else min(lengths, key=worst)
    resistor["feedback"] = design_file.Bar(resistor["feedback"].w, chosen)
    return dataclasses.replace(core, device=device, resistor=resistor)


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

SIZED_DEVICES   = ("stg1_n", "stg1_p", "stg2", "stg3", "stg4_mc", "sink_mc")
SIZED_RESISTORS = ("feedback", "load2", "load3", "degeneration", "load4")
SIZED_COUNTS    = ("i2", "i3", "i3_comm", "i4")


def bounds(core, bias, spread=SPREAD):
    """Range of every size that the optimiser may move, around a point.

    The MR half and its sink follow MC, and load4_radar follows load4, so the
    two halves of STG4 stay equal."""
    if not spread > 1:
        raise model.ModelError(f"spread must be above 1, got {spread}")
    found = {}
    for name in SIZED_DEVICES:
        w = core.device[name].w
        found[f"core.device.{name}.w"] = (_round(max(w / spread, 0.15)), _round(w * spread))
    for name in SIZED_RESISTORS:
        length = core.resistor[name].l
        found[f"core.resistor.{name}.l"] = (_round(max(length / spread, 0.5)), _round(length * spread))
    for name in SIZED_COUNTS:
        count = bias.pmos[name]
        found[f"bias.pmos.{name}"] = (max(1, math.floor(count / spread)), math.ceil(count * spread))
    return found


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def _entry(value):
    if isinstance(value, design_file.Mos):
        return f'{{ type = "{value.type}", w = {value.w:g}, l = {value.l:g}, ng = {value.ng} }}'
    if isinstance(value, design_file.Bar):
        return f"{{ w = {value.w:g}, l = {value.l:g} }}"
    raise model.ModelError(f"no design file entry for {value!r}")


def _current(line, table):
    """The size that one line of the design file holds."""
    entry = tomllib.loads(line.strip())
    (name, value), = entry.items()
    if table == "core.device":
        return design_file._mos(value, name)
    return design_file._bar(value, name)


def _count_line(line, counts):
    entry = re.match(r"(\s*)(\w+)(\s*=\s*)(\d+)(\s*)$", line)
    if entry and entry.group(2) in counts and counts[entry.group(2)] != int(entry.group(4)):
        return f"{entry.group(1)}{entry.group(2)}{entry.group(3)}{counts[entry.group(2)]}{entry.group(5)}"
    return line


def point_text(core, source=design_file.DEFAULT, note="", bias=None, banner=None):
    """design/lna.toml with the core devices and resistors of core in place.

    With bias given, the pmos unit counts and the bias devices follow it too."""
    source = Path(source)
    if not source.is_file():
        raise model.ModelError(f"design file {source} is missing")
    table, lines = None, []
    for line in source.read_text().splitlines():
        header = re.fullmatch(r"\s*\[([\w.]+)\]\s*", line)
        if header:
            table = header.group(1)
        if bias is not None and table == "bias.pmos":
            line = _count_line(line, bias.pmos)
        entry = re.match(r"(\s*)(\w+)(\s*=\s*)\{.*\}\s*$", line)
        sources = {"core.device": core.device, "core.resistor": core.resistor}
        if bias is not None:
            sources["bias.device"] = bias.device
        if entry and table in sources:
            values = sources[table]
            name = entry.group(2)
            kind = "core.device" if table == "bias.device" else table
            if name in values and values[name] != _current(line, kind):
                line = f"{entry.group(1)}{name}{entry.group(3)}{_entry(values[name])}"
        lines.append(line)
    if banner is None:
        banner = f"# Written by vouko model lna --point from {source.name}: the hand-model point.{note}"
    kept = [line for line in lines if not line.startswith(("# Written by vouko ", "# Core sizes and bias counts "))]
    # the note goes under the ruled banner of the file, where there is one
    ruled = [index for index, line in enumerate(kept[:3]) if re.fullmatch(r"# -{20,}", line)]
    at = 3 if len(ruled) == 2 and ruled == [0, 2] else 0
    text = "\n".join(kept[:at] + [banner] + kept[at:]) + "\n"
    data = tomllib.loads(text)
    design_file.core(data["core"], "design point")
    design_file.bias(data["bias"], "design point")
    return text


def quoted(name):
    return f'"{name}"'


def bounds_text(found, corner):
    lines = [f"# Written by vouko model lna --bounds: optimiser range of every size, around the",
             f"# hand-model point at corner {corner.name}. Widths and lengths in um, counts in units.",
             "", "[bounds]"]
    width = max(len(name) for name in found) + 2
    for name, (low, high) in found.items():
        lines.append(f'{quoted(name):<{width}} = [{low:g}, {high:g}]')
    return "\n".join(lines) + "\n"
