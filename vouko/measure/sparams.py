# ------------------------------------------------------------------------------
# sparams.py  mixed-mode S-parameters, stability and gain bands
# ------------------------------------------------------------------------------

import math
import numbers
import os
from pathlib import Path

import numpy as np

from vouko.measure.figures import MeasureError

SCALES    = ("frequency", "time", "v-sweep", "i-sweep", "temp-sweep", "res-sweep")
TOLERANCE = 1e-6
PORTS     = 4

# single-ended ports (1 in p, 2 in n, 3 out p, 4 out n) to d1, d2, c1, c2
MODES = np.array([[1, -1, 0,  0],
                  [0,  0, 1, -1],
                  [1,  1, 0,  0],
                  [0,  0, 1,  1]]) / math.sqrt(2)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _sweep(frequency, least=2):
    try:
        frequency = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("frequency axis is not a list of numbers") from None
    if frequency.ndim != 1:
        raise MeasureError(f"frequency axis must be one-dimensional, got shape {frequency.shape}")
    if len(frequency) < least:
        raise MeasureError(f"frequency axis holds {len(frequency)} points, needs {least} or more")
    if not np.all(np.isfinite(frequency)):
        raise MeasureError("frequency axis holds a non-finite value")
    if frequency[0] <= 0:
        raise MeasureError(f"frequency axis must be positive, starts at {frequency[0]:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency axis does not rise strictly")
    return frequency


def _along(values, frequency, name="values", infinite=False, flat=True):
    values = np.asarray(values)
    if values.dtype.kind not in "biufc":
        raise MeasureError(f"{name} are not numbers")
    if flat and values.ndim > 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {values.shape}")
    if values.ndim == 0 or len(values) != len(frequency):
        raise MeasureError(f"{name} hold {values.size if values.ndim == 0 else len(values)} "
                           f"points for {len(frequency)} frequencies")
    if np.any(np.isnan(values)) or (not infinite and not np.all(np.isfinite(values))):
        raise MeasureError(f"{name} hold a non-finite value")
    return values


def _band(frequency, low, high):
    try:
        low, high = float(low), float(high)
    except (TypeError, ValueError):
        raise MeasureError(f"band {low!r} to {high!r} is not a pair of frequencies") from None
    if not (math.isfinite(low) and math.isfinite(high)) or not 0 < low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is not a rising pair of positive frequencies")
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise MeasureError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                           f"{low:g} to {high:g} Hz")
    return (frequency >= low * (1 - TOLERANCE)) & (frequency <= high * (1 + TOLERANCE))


def _matrices(s, size):
    try:
        s = np.asarray(s, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError("S-matrix is not numeric") from None
    if s.ndim != 3 or s.shape[1:] != (size, size) or len(s) == 0:
        raise MeasureError(f"S-matrices must have shape (N, {size}, {size}), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasureError("S-matrix holds a non-finite value")
    return s


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(source):
    """Scale and vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    Vectors are keyed by lower-case name. A name written twice in a row is a
    complex vector (real, then imaginary column), a name written once is real."""
    if isinstance(source, os.PathLike) or (isinstance(source, str) and "\n" not in source):
        path = Path(source)
        if not path.is_file():
            raise MeasureError(f"wrdata file {path.name} does not exist")
        text = path.read_text(errors="replace")
    elif isinstance(source, str):
        text = source
    else:
        raise MeasureError("wrdata source must be a path or the text of the file")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError("wrdata file is empty")

    # header
    header = [name.lower() for name in lines[0][1]]
    scale = header[0]
    if scale not in SCALES:
        if _number(scale) is not None:
            raise MeasureError("wrdata file has no header line (set wr_vecnames)")
        raise MeasureError(f"wrdata file has no scale column, first column is {scale}")
    if scale in header[1:]:
        raise MeasureError(f"scale {scale} is repeated in the header (set wr_singlescale)")

    columns, index = {}, 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasureError(f"vector {name} is written twice")
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        columns[name] = (index, width)
        index += width
    if not columns:
        raise MeasureError("wrdata file holds a scale and no vector")

    # data
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"line {number} has {len(fields)} columns, header has {len(header)}")
        row = [_number(field) for field in fields]
        if None in row:
            field = fields[row.index(None)]
            raise MeasureError(f"line {number} is garbled, {field!r} is not a finite number")
        rows.append(row)
    if not rows:
        raise MeasureError("wrdata file holds a header and no data")

    data = np.array(rows)
    axis = data[:, 0]
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"scale {scale} does not rise strictly")

    vectors = {}
    for name, (index, width) in columns.items():
        vectors[name] = data[:, index] + 1j * data[:, index + 1] if width == 2 else data[:, index]
    return axis, vectors


def _number(field):
    try:
        value = float(field)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# ------------------------------------------------------------------------------
# Mixed-mode S-parameters
# ------------------------------------------------------------------------------

def four_port(vectors):
    """(N, 4, 4) single-ended S-matrices from the vectors s_1_1 to s_4_4."""
    names = [f"s_{row}_{column}" for row in range(1, PORTS + 1) for column in range(1, PORTS + 1)]
    vectors = {str(name).lower(): value for name, value in vectors.items()}
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError("S-parameters missing: " + ", ".join(missing))

    length = None
    for name in names:
        value = np.asarray(vectors[name])
        if value.ndim != 1 or value.dtype.kind not in "biufc":
            raise MeasureError(f"{name} is not a one-dimensional numeric vector")
        if length is None:
            length = len(value)
        if len(value) != length or length == 0:
            raise MeasureError(f"{name} holds {len(value)} points, s_1_1 holds {length}")
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} holds a non-finite value")

    s = np.empty((length, PORTS, PORTS), dtype=complex)
    for row in range(PORTS):
        for column in range(PORTS):
            s[:, row, column] = vectors[f"s_{row + 1}_{column + 1}"]
    return s


def mixed_mode(s):
    """Sdd, Scc, Sdc and Scd, each (N, 2, 2), of single-ended four-port S-matrices.

    Ports 1 and 2 are the p and n inputs, 3 and 4 the p and n outputs. All four
    ports share one real Z0, so the differential reference is 2 Z0 and the
    common-mode reference Z0 / 2."""
    s = _matrices(s, PORTS)
    mixed = MODES @ s @ MODES.T
    return mixed[:, :2, :2], mixed[:, 2:, 2:], mixed[:, :2, 2:], mixed[:, 2:, :2]


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def _ratio(numerator, denominator, name):
    if np.any((denominator == 0) & (numerator == 0)):
        raise MeasureError(f"{name} is undefined (0/0) at some frequency")
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator == 0, np.copysign(np.inf, numerator),
                        numerator / np.where(denominator == 0, 1, denominator))


def rollett_k(s2):
    """Rollett factor K of (N, 2, 2) S-matrices, +inf where S12 S21 is zero."""
    s2 = _matrices(s2, 2)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    return _ratio(numerator, 2 * abs(s12 * s21), "K")


def mu(s2):
    """Edwards-Sinsky factor mu of (N, 2, 2) S-matrices, +inf where its denominator is zero."""
    s2 = _matrices(s2, 2)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = abs(s22 - delta * np.conj(s11)) + abs(s12 * s21)
    return _ratio(1 - abs(s11) ** 2, denominator, "mu")


# ------------------------------------------------------------------------------
# Figures over a band
# ------------------------------------------------------------------------------

def smallest(frequency, values, low, high, per_decade=20):
    """Smallest value in low..high and its frequency.

    Density counts the sweep intervals from the last point at or below low to
    the first at or above high, per decade of that span."""
    frequency = _sweep(frequency)
    values = _along(values, frequency, infinite=True)
    if np.iscomplexobj(values):
        raise MeasureError("values must be real to pick the smallest")
    inside = _band(frequency, low, high)
    if isinstance(per_decade, bool) or not isinstance(per_decade, numbers.Real) \
            or not 0 < per_decade < math.inf:
        raise MeasureError(f"points per decade must be positive, got {per_decade!r}")

    first = np.flatnonzero(frequency <= low * (1 + TOLERANCE))[-1]
    last = np.flatnonzero(frequency >= high * (1 - TOLERANCE))[0]
    density = (last - first) / math.log10(frequency[last] / frequency[first])
    if density < per_decade * (1 - TOLERANCE):
        raise MeasureError(f"sweep holds {density:.3g} points per decade in {low:g} to {high:g} Hz, "
                           f"needs {per_decade}")

    index = np.flatnonzero(inside)[np.argmin(values[inside])]
    return float(values[index]), float(frequency[index])


def value_at(frequency, values, target):
    """Value at the sweep point equal to target, without interpolation."""
    frequency = _sweep(frequency, least=1)
    values = _along(values, frequency, flat=False)
    try:
        target = float(target)
    except (TypeError, ValueError):
        raise MeasureError(f"target frequency {target!r} is not a number") from None
    if not math.isfinite(target) or target <= 0:
        raise MeasureError(f"target frequency must be positive, got {target:g}")
    hits = np.flatnonzero(abs(frequency - target) <= TOLERANCE * target)
    if len(hits) == 0:
        raise MeasureError(f"sweep holds no point at {target:g} Hz")
    return values[hits[0]]


def largest_db(frequency, values, low, high, points=51):
    """Largest 20 log10 |x| in low..high and its frequency."""
    frequency = _sweep(frequency)
    values = _along(values, frequency)
    inside = _band(frequency, low, high)
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 1:
        raise MeasureError(f"least point count must be a whole number of 1 or more, got {points!r}")
    if np.count_nonzero(inside) < points:
        raise MeasureError(f"sweep holds {np.count_nonzero(inside)} points in {low:g} to {high:g} Hz, "
                           f"needs {points}")

    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(abs(values[inside]))
    index = np.argmax(levels)
    return float(levels[index]), float(frequency[inside][index])


def bandwidth_3db(frequency, gain_db):
    """Edges of the span around the peak in which the gain stays within 3 dB of it."""
    frequency = _sweep(frequency, least=3)
    gain_db = _along(gain_db, frequency, name="gain")
    if np.iscomplexobj(gain_db):
        raise MeasureError("gain must be real dB values")
    gain_db = gain_db.astype(float)

    peak = int(np.argmax(gain_db))
    floor = gain_db[peak] - 3

    below = np.flatnonzero(gain_db[:peak] <= floor)
    if len(below) == 0:
        raise MeasureError(f"gain does not fall 3 dB below its peak under {frequency[peak]:g} Hz")
    inner = below[-1] + 1
    f_low = np.interp(floor, gain_db[[inner - 1, inner]], frequency[[inner - 1, inner]])

    above = np.flatnonzero(gain_db[peak:] <= floor)
    if len(above) == 0:
        raise MeasureError(f"gain does not fall 3 dB below its peak over {frequency[peak]:g} Hz")
    outer = peak + above[0]
    f_high = np.interp(floor, gain_db[[outer, outer - 1]], frequency[[outer, outer - 1]])
    return float(f_low), float(f_high)


# ------------------------------------------------------------------------------
# Output balance
# ------------------------------------------------------------------------------

def imbalance(s):
    """Gain (dB) and phase (degrees) imbalance of the outputs under differential drive."""
    s = _matrices(np.asarray(s)[np.newaxis], PORTS)[0]
    positive = s[2, 0] - s[2, 1]
    negative = s[3, 0] - s[3, 1]
    if positive == 0 or negative == 0:
        raise MeasureError("an output carries no signal under differential drive")

    gain = abs(20 * math.log10(abs(positive) / abs(negative)))
    phase = math.degrees(np.angle(positive) - np.angle(negative))
    error = (phase - 180) % 360
    return gain, min(error, 360 - error)
