# ------------------------------------------------------------------------------
# gmid.py  gm/ID lookup in the lv MOS tables
# ------------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from vouko import pdk

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS = (0.13, 0.26, 0.5, 1.0, 2.0)
CORNERS = ("tt", "ss", "ff")
ALIASES = {"typ": "tt", "slow": "ss", "fast": "ff"}
TABLES  = Path(__file__).parent / "tables"

# field, column label, unit
COLUMNS = (("l",      "l",      "um"),
           ("vgs",    "vgs",    "V"),
           ("gm_id",  "gm_id",  "1/V"),
           ("id_w",   "id_w",   "uA/um"),
           ("ft_ghz", "ft",     "GHz"),
           ("gds_id", "gds_id", "1/V"),
           ("gmb_gm", "gmb_gm", "1"),
           ("cgg_w",  "cgg_w",  "fF/um"),
           ("cgd_w",  "cgd_w",  "fF/um"),
           ("cdb_w",  "cdb_w",  "fF/um"),
           ("vdsat",  "vdsat",  "V"),
           ("gamma",  "gamma",  "1"))
FIELDS = tuple(name for name, _, _ in COLUMNS)
HEADER = tuple(f"{label}({unit})" for _, label, unit in COLUMNS)

KEYS = {"gm_id": ("gm/ID", "1/V"), "id_w": ("ID/W", "uA/um")}


class GmidError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    device: str
    l:      float  # um
    corner: str
    vgs:    float  # V, magnitude
    gm_id:  float  # 1/V
    id_w:   float  # uA/um, magnitude
    ft_ghz: float  # GHz
    gds_id: float  # 1/V
    gmb_gm: float
    cgg_w:  float  # fF/um
    cgd_w:  float  # fF/um
    cdb_w:  float  # fF/um
    vdsat:  float  # V, magnitude
    gamma:  float


# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

def corner_name(corner):
    """Table corner of a corner name, also from typ, slow and fast."""
    name = ALIASES.get(corner, corner)
    if name not in CORNERS:
        aliases = ", ".join(f"{alias} = {ALIASES[alias]}" for alias in ALIASES)
        raise GmidError(f"unknown corner {corner!r}; the tables hold {', '.join(CORNERS)} ({aliases})")
    return name


def table_name(device, corner):
    return f"{device}.{corner}.txt"


def table_length(l):
    """The table length equal to l, or None."""
    for length in LENGTHS:
        if math.isclose(l, length, rel_tol=1e-9):
            return length
    return None


def check_length(l):
    """The table length equal to l; any other L fails."""
    length = table_length(_number("L", l))
    if length is None:
        raise GmidError(f"L {l:g} um is not a table length; the tables hold "
                        + ", ".join(f"{length:g}" for length in LENGTHS) + " um")
    return length


def check_device(device):
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")


def _check_kit(kit):
    if kit != pdk.KIT:
        raise GmidError(f"kit {kit!r} has no gm/ID tables; they are made for {pdk.KIT}")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise GmidError(f"{name} must be a finite number, got {value!r}")
    return float(value)


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def read_table(path):
    """Blocks of one table file by L in um, each a dict of column arrays.

    Only the format is checked here. A table written for a few lengths reads
    back as those blocks."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"table {path} is missing; make gmid writes it")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise GmidError(f"table {path} holds no column header")

    # header
    number, header = lines[0]
    if tuple(header) != HEADER:
        raise GmidError(f"table {path} line {number}: the column header must read {' '.join(HEADER)}")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(HEADER):
            raise GmidError(f"table {path} line {number}: {len(fields)} columns, the header has {len(HEADER)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise GmidError(f"table {path} line {number}: {field!r} is not a finite number")
            row.append(value)
        rows.append(row)
    if not rows:
        raise GmidError(f"table {path} holds a header and no rows")

    # blocks
    data = np.array(rows)
    blocks = {}
    for length in dict.fromkeys(data[:, 0]):
        block = data[data[:, 0] == length]
        if len(block) < 2 or np.any(np.diff(block[:, 1]) <= 0):
            raise GmidError(f"table {path}: the block of L {length:g} um needs two or more rows "
                            "in one run of rising vgs")
        blocks[float(length)] = {name: block[:, index].copy() for index, name in enumerate(FIELDS)}
    return blocks


@lru_cache(maxsize=None)
def _load(path):
    blocks = read_table(path)
    table = {}
    for length, block in blocks.items():
        known = table_length(length)
        if known is None:
            raise GmidError(f"table {path}: L {length:g} um is not one of the table lengths")
        for column in block.values():
            column.flags.writeable = False
        table[known] = block
    missing = [length for length in LENGTHS if length not in table]
    if missing:
        raise GmidError(f"table {path} has no block for L {missing[0]:g} um")
    return table


def _table(device, corner, kit, folder):
    _check_kit(kit)
    check_device(device)
    corner = corner_name(corner)
    folder = TABLES if folder is None else Path(folder)
    return corner, _load(str((folder / table_name(device, corner)).resolve()))


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def _between(low, high, fraction):
    # this form gives low and high back exactly at the ends
    return (1 - fraction) * low + fraction * high


def _falling(block, where):
    """The rows from where gm/ID starts to fall steadily with vgs to the end."""
    falling = np.diff(block["gm_id"]) < 0
    start = len(falling)
    while start > 0 and falling[start - 1]:
        start -= 1
    if start == len(falling):
        raise GmidError(f"gm/ID of {where} does not fall with vgs at the top of the table")
    return {name: column[start:] for name, column in block.items()}


def _at(block, key, target, where):
    rows = _falling(block, where)
    axis = rows[key]
    if key == "gm_id":
        axis = axis[::-1]
        rows = {name: column[::-1] for name, column in rows.items()}

    label, unit = KEYS[key]
    if np.any(np.diff(axis) <= 0):
        raise GmidError(f"{label} of {where} does not change steadily with vgs")
    low, high = axis[0], axis[-1]
    if not low <= target <= high:
        raise GmidError(f"{label} {target:g} {unit} is outside {low:g} to {high:g} {unit} of {where}")
    index = min(int(np.searchsorted(axis, target, side="right")) - 1, len(axis) - 2)
    fraction = (target - axis[index]) / (axis[index + 1] - axis[index])
    return {name: _between(column[index], column[index + 1], fraction) for name, column in rows.items()}


def lookup(device, l, corner, gm_id=None, id_w=None, kit=pdk.KIT, folder=None):
    """Operating point at one gm/ID (1/V) or one ID/W (uA/um).

    Rows are interpolated linearly along vgs on the strong-inversion side of
    the gm/ID peak, and between table lengths linearly in log L."""
    corner, table = _table(device, corner, kit, folder)
    l = _number("L", l)
    if not LENGTHS[0] <= l <= LENGTHS[-1] and table_length(l) is None:
        raise GmidError(f"L {l:g} um is outside {LENGTHS[0]:g} to {LENGTHS[-1]:g} um of the tables")
    if (gm_id is None) == (id_w is None):
        raise GmidError("give exactly one of gm_id and id_w")
    key = "gm_id" if id_w is None else "id_w"
    target = _number(KEYS[key][0], gm_id if id_w is None else id_w)

    # table lengths around l
    length = table_length(l)
    if length is not None:
        below = above = length
    else:
        above = next(length for length in LENGTHS if length > l)
        below = LENGTHS[LENGTHS.index(above) - 1]

    values = {}
    for side in dict.fromkeys((below, above)):
        values[side] = _at(table[side], key, target, f"{device} at L {side:g} um, {corner}")
    if below == above:
        result = values[below]
    else:
        fraction = math.log(l / below) / math.log(above / below)
        result = {name: _between(values[below][name], values[above][name], fraction) for name in FIELDS}
    result = {name: float(value) for name, value in result.items()}
    result.update(l=l, **{key: target})
    return Point(device=device, corner=corner, **result)


def span(device, l, corner, key="gm_id", kit=pdk.KIT, folder=None):
    """Lowest and highest gm/ID or ID/W that lookup takes at one table length."""
    if key not in KEYS:
        raise GmidError(f"key must be one of {', '.join(KEYS)}, got {key!r}")
    corner, table = _table(device, corner, kit, folder)
    length = check_length(l)
    column = _falling(table[length], f"{device} at L {length:g} um, {corner}")[key]
    return float(column.min()), float(column.max())


def sweep(device, l, corner, kit=pdk.KIT, folder=None):
    """Every column of one table length as numpy arrays, keyed by field name."""
    _, table = _table(device, corner, kit, folder)
    return {name: column.copy() for name, column in table[check_length(l)].items()}
