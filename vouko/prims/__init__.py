# ------------------------------------------------------------------------------
# __init__.py  layout primitives
# ------------------------------------------------------------------------------

from vouko.prims.cell import Cell, Device, Pin
from vouko.prims.devices import LayoutError
from vouko.prims.mirror import Unit, mirror, parse_ratio
from vouko.prims.pair import diff_pair
from vouko.prims.patterns import PatternError
from vouko.prims.ring import guard_ring

__all__ = ["Cell", "Device", "Pin", "LayoutError", "PatternError", "Unit", "mirror", "parse_ratio",
           "diff_pair", "guard_ring"]
