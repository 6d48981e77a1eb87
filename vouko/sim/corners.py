# ------------------------------------------------------------------------------
# corners.py  gating corners and deck headers for runs outside sign-off
# ------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from vouko import pdk

LIMITS    = Path("signoff/lna.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS   = ("typ", "bcs", "wcs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"

    def header(self, mismatch=False, kit=pdk.KIT):
        """Model sections, temperature and supply of this corner, as deck lines."""
        models = pdk.models_dir(kit)
        suffix = "_mismatch" if mismatch else ""
        return [f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}{suffix}",
                f".lib {models / 'cornerRES.lib'} res_{self.res}{suffix}",
                f".lib {models / 'cornerCAP.lib'} cap_{self.cap}{suffix}",
                f".lib {models / 'cornerHBT.lib'} hbt_{self.hbt}{suffix}",
                f".temp {self.temp:g}",
                f".param vdd={self.vdd:g}"]


def read_limits(path=LIMITS, error=CornerError):
    """The parsed limits file; a missing or garbled file raises the caller's error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"limits file {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as failure:
        raise error(f"limits file {path} is not valid TOML: {failure}") from None


def load(path=LIMITS):
    """Every [[corner]] of a limits file, by name, in the file's order."""
    entries = read_limits(path).get("corner", [])
    if not entries:
        raise CornerError(f"limits file {path} holds no [[corner]]")

    corners = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"a corner of {path} has no name")
        process = entry.get("process")
        if process not in PROCESSES:
            raise CornerError(f"corner {name}: process {process!r} is not one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CornerError(f"corner {name}: {key} must be a number, got {value!r}")
        spreads = {}
        for key in ("res", "cap", "hbt"):
            value = entry.get(key, "typ")
            if value not in SPREADS:
                raise CornerError(f"corner {name}: {key} {value!r} is not one of {', '.join(SPREADS)}")
            spreads[key] = value
        corners[name] = Corner(name, process, float(entry["vdd"]), float(entry["temp"]), **spreads)
    return corners


def pick(names, path=LIMITS):
    """The named corners, in the order given; an unknown name fails."""
    corners = load(path)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CornerError(f"unknown corner {unknown[0]}; the limits hold {', '.join(corners)}")
    return [corners[name] for name in names]
