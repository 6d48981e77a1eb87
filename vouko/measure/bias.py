# ------------------------------------------------------------------------------
# bias.py  ratio errors of the bias generator in both modes
# ------------------------------------------------------------------------------

import math

from vouko.measure.figures import MeasureError, figure, parse

MODES = ("comm", "radar")


def ratio_errors(figures, ratios, mode_ratios):
    """Signed error in percent of every ratio of Section 8.2, by name.

    ratios[mode][output] is the design ratio of I_output to I_ref in each mode
    in which the output conducts, and mode_ratios[output] the design ratio of
    its radar current to its comm current."""
    errors = {}
    for mode in MODES:
        if not ratios.get(mode):
            raise MeasureError(f"no design ratio given for {mode} mode")
        i_ref = figure(figures, f"i_ref_{mode}")
        if i_ref <= 0:
            raise MeasureError(f"i_ref_{mode} must be a positive current, got {i_ref:g} A")
        for output, ratio in ratios[mode].items():
            if not math.isfinite(ratio) or ratio <= 0:
                raise MeasureError(f"design ratio of {output} in {mode} mode must be positive, got {ratio}")
            current = figure(figures, f"i_{output}_{mode}")
            if current <= 0:
                raise MeasureError(f"i_{output}_{mode} flows the wrong way or not at all ({current:g} A)")
            errors[f"{output}_{mode}"] = ((current / i_ref) / ratio - 1) * 100

    for output, ratio in mode_ratios.items():
        if not math.isfinite(ratio) or ratio <= 0:
            raise MeasureError(f"mode ratio of {output} must be positive, got {ratio}")
        comm = figure(figures, f"i_{output}_comm")
        radar = figure(figures, f"i_{output}_radar")
        if comm <= 0 or radar <= 0:
            raise MeasureError(f"{output} must conduct in both modes for its mode ratio")
        errors[f"{output}_mode"] = ((radar / comm) / ratio - 1) * 100
    return errors


def ratio_err_pct(errors):
    """Largest magnitude of the ratio errors."""
    if not errors:
        raise MeasureError("no ratio errors to judge")
    return max(abs(value) for value in errors.values())


def start_pct(figures):
    """Largest start-up branch current of the two modes, in percent of I_ref."""
    worst = 0.0
    for mode in MODES:
        i_ref = figure(figures, f"i_ref_{mode}")
        if i_ref <= 0:
            raise MeasureError(f"i_ref_{mode} must be a positive current, got {i_ref:g} A")
        worst = max(worst, abs(figure(figures, f"i_start_{mode}")) / i_ref * 100)
    return worst


def off_pct(figures, ratios):
    """Current of every output in the mode in which it is off, in percent of I_ref, by output."""
    result = {}
    for mode in MODES:
        if not ratios.get(mode):
            raise MeasureError(f"no design ratio given for {mode} mode")
    for mode in MODES:
        off = [output for other in MODES if other != mode for output in ratios[other]
               if output not in ratios[mode]]
        if not off:
            continue
        i_ref = figure(figures, f"i_ref_{mode}")
        if i_ref <= 0:
            raise MeasureError(f"i_ref_{mode} must be a positive current, got {i_ref:g} A")
        for output in off:
            result[output] = abs(figure(figures, f"i_{output}_{mode}")) / i_ref * 100
    return result


def from_log(text, bias):
    """Every figure of the bias bench from its log and the design point."""
    figures = parse(text)
    ratios = bias.ratios()
    errors = ratio_errors(figures, ratios, bias.mode_ratios())
    result = {f"err_{name}_pct": value for name, value in errors.items()}
    result["ratio_err_pct"] = ratio_err_pct(errors)
    result["start_pct"] = start_pct(figures)
    for output, value in off_pct(figures, ratios).items():
        result[f"{output}_off_pct"] = value
    return result
