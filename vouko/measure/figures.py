# ------------------------------------------------------------------------------
# figures.py  named figures printed by a bench log
# ------------------------------------------------------------------------------

import math
import re

NAME   = r"[A-Za-z_][A-Za-z0-9_.]*"
FIGURE = re.compile(rf"^\s*({NAME})\s*=(.*)$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# The memory report at the end of every ngspice batch log holds the line
# "Stack = 0 bytes.", which has the shape of a figure. That name is skipped.
REPORT = {"Stack"}


class MeasureError(ValueError):
    pass


def parse(text):
    """Every `name = number` line of a log as a dict of floats."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1) in REPORT:
            continue
        name, raw = match.group(1), match.group(2).strip()

        if not NUMBER.fullmatch(raw):
            raise MeasureError(f"line {number} is not a figure: {line.strip()!r}")
        value = float(raw)
        if not math.isfinite(value):
            raise MeasureError(f"line {number} holds no finite value: {line.strip()!r}")

        if name in figures and figures[name] != value:
            raise MeasureError(f"{name} is printed twice with different values "
                               f"({figures[name]:g} and {value:g}), line {number}")
        figures[name] = value
    return figures


def figure(figures, name):
    """One figure of a parsed log, or a MeasureError naming it."""
    if name not in figures:
        raise MeasureError(f"{name} is missing from the bench log")
    return number(figures[name], name)


def number(value, name):
    """value as a finite float, or a MeasureError naming it."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value!r}")
    return value


def positive(value, name):
    value = number(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value:g}")
    return value
