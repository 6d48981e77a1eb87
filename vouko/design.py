# ------------------------------------------------------------------------------
# design.py  design point of the front end, read from design/lna.toml
# ------------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT = Path("design/lna.toml")
TYPES = ("nmos", "pmos")
PMOS_GROUPS = ("ref", "loop", "sink", "i2", "i3", "i3_comm", "i4", "i5")
NMOS_GROUPS = ("sink", "i1")
DEVICES = ("m1", "m2", "amp_tail", "amp_input", "amp_load", "start_pull", "start_sense",
           "start_kick", "inv_p", "inv_n", "gate_i3_n", "gate_i3_p", "gate_i3c_n",
           "gate_i3c_p", "gate_i5_n", "gate_i5_p")
RESISTORS = ("source", "ref", "shift", "i5")
CAPACITORS = ("comp",)
MASTERS = ("i1", "i2", "i3", "i4", "i5")
MODES = ("comm", "radar")

CORE_DEVICES = ("stg1_n", "stg1_p", "stg2", "stg3", "stg4_mc", "stg4_mr", "sink_mc", "sink_mr",
                "replica", "replica_gate", "feed", "mr_pass_n", "mr_pass_p", "mr_ground",
                "sink_pass_n", "sink_pass_p", "sink_ground", "load_switch", "inv_p", "inv_n")
CORE_RESISTORS = ("feedback", "bias1", "load2", "bias2", "load3", "bias3", "bias_mc", "bias_mr",
                  "degeneration", "load4", "load4_radar", "replica")
CORE_CAPACITORS = ("input", "pmos", "couple2", "couple3", "couple4", "couple_mr", "output")
NEUTRALISED = ("stg1", "stg2", "stg3", "stg4")

# master of every device whose current a bias output sets
CORE_MASTERS = {"stg1_p": "i1", "stg2": "i2", "stg3": "i3", "sink_mc": "i4", "sink_mr": "i5"}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    type: str
    w: float
    l: float
    ng: int = 1


@dataclass(frozen=True)
class Bar:
    w: float
    l: float


@dataclass(frozen=True)
class Plate:
    w: float
    l: float
    count: int = 1


@dataclass(frozen=True)
class Bias:
    pmos_unit: Mos
    nmos_unit: Mos
    pmos: dict
    nmos: dict
    device: dict
    resistor: dict
    capacitor: dict
    master: dict

    def ratios(self):
        """Design ratio of every output to I_ref, per mode in which it conducts."""
        p, n = self.pmos, self.nmos
        i1 = n["i1"] / n["sink"] * p["sink"] / p["ref"]
        return {
            "comm":  {"i1": i1, "i2": p["i2"] / p["ref"], "i3": (p["i3"] + p["i3_comm"]) / p["ref"],
                      "i4": p["i4"] / p["ref"]},
            "radar": {"i1": i1, "i2": p["i2"] / p["ref"], "i3": p["i3"] / p["ref"],
                      "i4": p["i4"] / p["ref"], "i5": p["i5"] / p["ref"]},
        }

    def mode_ratios(self):
        """Design ratio radar over comm of every output that conducts in both modes."""
        ratios = self.ratios()
        return {name: ratios["radar"][name] / ratios["comm"][name]
                for name in ratios["comm"] if name in ratios["radar"]}


@dataclass(frozen=True)
class Core:
    device: dict
    resistor: dict
    capacitor: dict
    neutralisation: dict

    def ratio(self, stage, bias):
        """Width ratio of a stage device to the master that sets its current."""
        return self.device[stage].w / bias.master[CORE_MASTERS[stage]].w


# ------------------------------------------------------------------------------
# Reading and checks
# ------------------------------------------------------------------------------

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None


def load(path=DEFAULT):
    data = _read(path)
    if "bias" not in data:
        raise DesignError(f"design file {path} has no [bias] table")
    return bias(data["bias"], path)


def load_core(path=DEFAULT):
    data = _read(path)
    if "core" not in data:
        raise DesignError(f"design file {path} has no [core] table")
    return core(data["core"], path)


def core(table, where="design"):
    neutralisation = table.get("neutralisation", {})
    if not isinstance(neutralisation, dict):
        raise DesignError(f"{where}: core.neutralisation must be a table")
    unknown = sorted(set(neutralisation) - set(NEUTRALISED))
    if unknown:
        raise DesignError(f"core.neutralisation: unknown stage {unknown[0]}")
    return Core(
        device=_named(_table(table, "device", where), CORE_DEVICES, "core.device", _mos),
        resistor=_named(_table(table, "resistor", where), CORE_RESISTORS, "core.resistor", _bar),
        capacitor=_named(_table(table, "capacitor", where), CORE_CAPACITORS, "core.capacitor",
                         _plate),
        neutralisation={name: _plate(entry, f"core.neutralisation.{name}")
                        for name, entry in neutralisation.items()},
    )


def bias(table, where="design"):
    unit = _table(table, "unit", where)
    return Bias(
        pmos_unit=_mos(_table(unit, "pmos", f"{where} bias.unit"), f"bias.unit.pmos", "pmos"),
        nmos_unit=_mos(_table(unit, "nmos", f"{where} bias.unit"), f"bias.unit.nmos", "nmos"),
        pmos=_counts(_table(table, "pmos", where), PMOS_GROUPS, "bias.pmos"),
        nmos=_counts(_table(table, "nmos", where), NMOS_GROUPS, "bias.nmos"),
        device=_named(_table(table, "device", where), DEVICES, "bias.device", _mos),
        resistor=_named(_table(table, "resistor", where), RESISTORS, "bias.resistor", _bar),
        capacitor=_named(_table(table, "capacitor", where), CAPACITORS, "bias.capacitor", _bar),
        master=_named(_table(table, "master", where), MASTERS, "bias.master", _mos),
    )


def _table(parent, key, where):
    value = parent.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{where}: table {key} is missing")
    return value


def _named(table, names, where, make):
    missing = [name for name in names if name not in table]
    if missing:
        raise DesignError(f"{where}: {', '.join(missing)} missing")
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise DesignError(f"{where}: unknown entry {unknown[0]}")
    return {name: make(table[name], f"{where}.{name}") for name in names}


def _counts(table, names, where):
    counts = {}
    for name in names:
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignError(f"{where}.{name} must be a whole number of units of 1 or more, got {value!r}")
        counts[name] = value
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise DesignError(f"{where}: unknown group {unknown[0]}")
    return counts


def _length(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}.{key} must be a length in um, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}.{key} must be positive, got {value}")
    return float(value)


def _mos(entry, where, kind=None):
    if not isinstance(entry, dict):
        raise DesignError(f"{where} must be a table of type, w, l and ng")
    kind = entry.get("type", kind)
    if kind not in TYPES:
        raise DesignError(f"{where}.type must be nmos or pmos, got {kind!r}")
    ng = entry.get("ng", 1)
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise DesignError(f"{where}.ng must be a whole number of 1 or more, got {ng!r}")
    return Mos(kind, _length(entry, "w", where), _length(entry, "l", where), ng)


def _bar(entry, where):
    if not isinstance(entry, dict):
        raise DesignError(f"{where} must be a table of w and l")
    return Bar(_length(entry, "w", where), _length(entry, "l", where))


def _plate(entry, where):
    if not isinstance(entry, dict):
        raise DesignError(f"{where} must be a table of w, l and count")
    count = entry.get("count", 1)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DesignError(f"{where}.count must be a whole number of 1 or more, got {count!r}")
    unknown = sorted(set(entry) - {"w", "l", "count"})
    if unknown:
        raise DesignError(f"{where}: unknown key {unknown[0]}")
    return Plate(_length(entry, "w", where), _length(entry, "l", where), count)
