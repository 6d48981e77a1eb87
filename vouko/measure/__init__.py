# ------------------------------------------------------------------------------
# __init__.py  figures measured from bench logs
# ------------------------------------------------------------------------------

from vouko.measure import figures, mirror
from vouko.measure.figures import MeasureError

__all__ = ["MeasureError", "figures", "mirror"]
