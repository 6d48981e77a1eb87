# ------------------------------------------------------------------------------
# mirror.py  ratio error of a current mirror
# ------------------------------------------------------------------------------

import math

from vouko.measure.figures import MeasureError, parse

REFERENCE = "i_ref"
RATIO     = "ratio_"
CURRENT   = "i_"


def ratio_errors(currents, ratios, reference=REFERENCE):
    """Signed error in percent of every output ratio against its design ratio."""
    if not ratios:
        raise MeasureError("no output ratios given")
    if reference not in currents:
        raise MeasureError(f"reference current {reference} is missing")
    i_ref = currents[reference]
    if i_ref == 0:
        raise MeasureError(f"reference current {reference} is zero")

    errors = {}
    for name, ratio in ratios.items():
        if not math.isfinite(ratio) or ratio <= 0:
            raise MeasureError(f"design ratio of {name} must be positive, got {ratio}")
        if name not in currents:
            raise MeasureError(f"output current {name} is missing")
        i_out = currents[name]
        if i_out * i_ref < 0:
            raise MeasureError(f"{name} ({i_out:g} A) and {reference} ({i_ref:g} A) "
                               "flow in opposite directions")
        errors[name] = ((i_out / i_ref) / ratio - 1) * 100
    return errors


def ratio_err_pct(currents, ratios, reference=REFERENCE):
    """Largest magnitude of the output ratio errors, in percent."""
    return max(abs(error) for error in ratio_errors(currents, ratios, reference).values())


def errors_from_log(text, reference=REFERENCE):
    """Output ratio errors of a bench log that prints i_ref, i_outN and ratio_outN."""
    figures = parse(text)
    ratios = {CURRENT + name[len(RATIO):]: value
              for name, value in figures.items() if name.startswith(RATIO)}
    if not ratios:
        raise MeasureError("the log prints no design ratio (ratio_out1 = ...)")

    outputs = [name for name in figures if name.startswith(CURRENT) and name != reference]
    unmatched = sorted(set(outputs) - set(ratios))
    if unmatched:
        raise MeasureError("no design ratio printed for " + ", ".join(unmatched))
    return ratio_errors(figures, ratios, reference)


def from_log(text, reference=REFERENCE):
    """ratio_err_pct of a bench log."""
    return max(abs(error) for error in errors_from_log(text, reference).values())
