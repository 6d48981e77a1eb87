# ------------------------------------------------------------------------------
# pdk.py  kit discovery, layers, rules and PCell library
# ------------------------------------------------------------------------------

import json
import math
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Kit location
# ------------------------------------------------------------------------------

def kit_root(kit=KIT):
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds " + kit)
    root = Path(base) / kit
    if not (root / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({base}); set PDK_ROOT to the folder that holds it")
    return root


def klayout_dir(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


def models_dir(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def spiceinit(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"


# ------------------------------------------------------------------------------
# Technology data
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Tech:
    dbu: float
    rules: dict
    layers: dict

    def rule(self, name):
        """A rule of the kit in database units."""
        if name not in self.rules:
            raise KitError(f"rule {name} is missing from the kit's technology file")
        return round(float(self.rules[name]) / self.dbu)

    def area(self, name):
        """An area rule of the kit in square database units."""
        if name not in self.rules:
            raise KitError(f"rule {name} is missing from the kit's technology file")
        return round(float(self.rules[name]) / self.dbu ** 2)

    def size(self, name):
        """A size parameter such as nmos_minW ('0.15u') in database units."""
        return to_dbu(self.rules[name], self.dbu)

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"layer {name} is missing from the kit's layer properties")
        return self.layers[name]

    @property
    def grid(self):
        return self.rule("grid")


def to_dbu(text, dbu=0.001):
    """Parse '2u', '150n' or '0.5' (micrometres) into database units."""
    value = parse_length(text)
    return round(value / dbu)


def parse_length(text):
    """A length in micrometres from '2u', '150n' or '0.5'."""
    raw = str(text).strip()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    if raw and raw[-1].lower() in scale and raw[:-1]:
        number, factor = raw[:-1], scale[raw[-1].lower()]
    else:
        number, factor = raw, 1.0
    return float(number) * factor


def length(name, value, example, error=ValueError):
    """A positive length in micrometres from a number or a string such as '2u'; error names name."""
    hint = f"give micrometres ({example} or '{example}u')"
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise error(f"{name}={value!r} is not a length; {hint}")
    try:
        result = parse_length(value)
    except ValueError:
        raise error(f"{name}={value!r} is not a length; {hint}") from None
    if not math.isfinite(result) or result <= 0:
        raise error(f"{name}={value!r} must be positive")
    return result


def whole(name, value, least, error=ValueError):
    """A whole number of at least least from an int or a string of digits; error names name."""
    text = str(value).strip()
    if isinstance(value, (bool, float)) or not text.lstrip("-").isdigit():
        raise error(f"{name} {value!r} is not a whole number")
    if int(text) < least:
        raise error(f"{name} must be {least} or more, got {value}")
    return int(text)


@lru_cache(maxsize=None)
def tech(kit=KIT):
    base = klayout_dir(kit)
    params = json.loads((base / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json").read_text())
    rules = params["techParams"]

    lyt = ElementTree.parse(base / "tech" / "sg13g2.lyt").getroot()
    dbu = float(lyt.findtext("dbu"))

    layers = {}
    for props in ElementTree.parse(base / "tech" / "sg13g2.lyp").getroot().iter("properties"):
        name = props.findtext("name")
        source = props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(number), int(datatype))
    return Tech(dbu=dbu, rules=rules, layers=layers)


# ------------------------------------------------------------------------------
# PCell library
# ------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def load_library(kit=KIT):
    base = klayout_dir(kit) / "python"
    for folder in (base, base / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    import klayout.db as db

    # The kit's library writes preprocessed modules under fixed names in the
    # temp folder and deletes them, so two builds that start together collide.
    # Each process imports it with a temp folder of its own.
    private = tempfile.mkdtemp(prefix="vouko-pycell-")
    saved, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise KitError(f"the kit's PCell library {LIBRARY} did not register")
    return library
