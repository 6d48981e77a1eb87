# ------------------------------------------------------------------------------
# pelgrom.py  hand sigma of mirror ratios from the kit
# ------------------------------------------------------------------------------

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from vouko import pdk
from vouko.pdk import KitError

MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"
KINDS = ("nmos", "pmos")
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")


@dataclass(frozen=True)
class Sigmas:
    delvto: float  # V um
    factuo: float  # um
    dw:     float  # m
    dl:     float  # m


def mismatch_file(kit=pdk.KIT):
    return pdk.models_dir(kit) / MISMATCH_FILE


def mismatch_params(kind, path=None):
    """One-sigma mismatch parameters of an lv device, read from the kit's file."""
    _check_kind(kind)
    path = mismatch_file() if path is None else Path(path)
    if not path.is_file():
        raise KitError(f"mismatch file {path} is missing")
    text = path.read_text()

    params = {}
    for line in text.splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in PARAM.findall(line):
                params[name.lower()] = value

    values = {}
    for field in ("delvto", "factuo", "dw", "dl"):
        name = f"sg13g2_lv_{kind}_{field}_mm"
        if name not in params:
            raise KitError(f"parameter {name} is missing from {path}")
        try:
            values[field] = float(params[name])
        except ValueError:
            raise KitError(f"parameter {name} in {path} is not a number: {params[name]}") from None
    return Sigmas(**values)


# ------------------------------------------------------------------------------
# Drain current and ratio sigma
# ------------------------------------------------------------------------------

def unit_sigma_pct(kind, w_um, l_um, gm_over_id, m=1, path=None):
    """Sigma of one unit's drain current in percent at the given gm/ID (1/V).

    The kit scales delvto and factuo with m*W*L but draws w and l once per
    instance, so m narrows only the first two terms.
    """
    for name, value in (("w_um", w_um), ("l_um", l_um), ("gm_over_id", gm_over_id), ("m", m)):
        _check_positive(name, value)
    sigmas = mismatch_params(kind, path)

    root_area = math.sqrt(m * w_um * l_um)
    threshold = gm_over_id * sigmas.delvto / root_area
    beta = sigmas.factuo / root_area
    width = sigmas.dw / (w_um * 1e-6)
    length = sigmas.dl / (l_um * 1e-6)
    return math.sqrt(threshold ** 2 + beta ** 2 + width ** 2 + length ** 2) * 100


def ratio_sigma_pct(kind, w_um, l_um, gm_over_id, n_out, n_ref, path=None):
    """Sigma in percent of the ratio error of n_out units against n_ref units."""
    _check_positive("n_out", n_out)
    _check_positive("n_ref", n_ref)
    unit = unit_sigma_pct(kind, w_um, l_um, gm_over_id, path=path)
    return unit * math.sqrt(1 / n_out + 1 / n_ref)


def _check_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, got {kind!r}")


def _check_positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
