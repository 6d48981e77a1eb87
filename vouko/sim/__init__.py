# ------------------------------------------------------------------------------
# __init__.py  Monte Carlo runs of the front end
# ------------------------------------------------------------------------------

from vouko.sim import bias, monte_carlo, report

__all__ = ["bias", "monte_carlo", "report"]
