# ------------------------------------------------------------------------------
# __init__.py  figures measured from bench logs
# ------------------------------------------------------------------------------

from vouko.measure import compression, figures, fom, mirror, noise, sparams
from vouko.measure.figures import MeasureError

__all__ = ["MeasureError", "compression", "figures", "fom", "mirror", "noise", "sparams"]
