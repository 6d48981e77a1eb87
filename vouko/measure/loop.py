# ------------------------------------------------------------------------------
# loop.py  loop gain and phase margin by Tian's method
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from vouko.measure.figures import MeasureError
from vouko.measure.sparams import read_wrdata

MODES = ("comm", "radar")

# The phase of a negative-feedback loop starts near 0 degrees. A start beyond
# this is a loop of the wrong sign or a cut in the wrong place.
START_DEG = 90.0


def _vector(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} must be a sweep of two or more points")
    if not np.issubdtype(array.dtype, np.number) or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not a finite number")
    return array.astype(complex)


def tian(voltage_run, current_run):
    """Loop gain T from the two runs of Tian's method.

    Each run gives (v, i): the voltage on the driving side of the cut and the
    current from the driving side to the loaded side. The first run injects a
    unit voltage in series at the cut, the second a unit current into the
    driving side. 1 + T is then the ratio of the driving-point admittance of
    the closed loop to that of the cut loop."""
    a, b = (_vector(values, f"voltage run {name}") for values, name in zip(voltage_run, "vi"))
    c, d = (_vector(values, f"current run {name}") for values, name in zip(current_run, "vi"))
    if not a.size == b.size == c.size == d.size:
        raise MeasureError("the two runs of the loop bench differ in length")
    cross = a * d - b * c
    denominator = 2 * (-cross) + a - d + 1
    if np.any(np.abs(denominator) == 0):
        raise MeasureError("the runs of the loop bench give no finite loop gain")
    return (2 * cross - a + d) / denominator


def phase_margin(frequency, gain):
    """Smallest phase margin in degrees over every 0 dB crossing of the loop gain,
    with the frequency of that crossing in Hz."""
    frequency = np.real(_vector(frequency, "frequency"))
    gain = _vector(gain, "loop gain")
    if frequency.size != gain.size:
        raise MeasureError("frequency and loop gain differ in length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > START_DEG:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees, "
                           "so the loop is not negative feedback")

    if level[0] <= 0:
        raise MeasureError(f"the loop gain starts at {level[0]:.2f} dB and never crosses 0 dB")
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if crossings.size == 0:
        raise MeasureError(f"the loop gain stays above 0 dB up to {frequency[-1]:.4g} Hz")

    margins = []
    for index in crossings:
        span = level[index] - level[index + 1]
        share = level[index] / span if span else 0.0
        log_f = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
        at = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + at, 10 ** log_f))
    return min(margins)


def mode_figures(voltage_file, current_file):
    """Phase margin, crossing and low-frequency gain of one mode from its two wrdata files."""
    runs = []
    for path in (voltage_file, current_file):
        frequency, vectors = read_wrdata(path)
        for name in ("v(gl)", "i(vinj)"):
            if name not in vectors:
                raise MeasureError(f"{Path(path).name} holds no {name}")
        # i(vinj) runs from the loaded side to the driving side
        runs.append((frequency, vectors["v(gl)"], -vectors["i(vinj)"]))
    if runs[0][0].size != runs[1][0].size or not np.allclose(runs[0][0], runs[1][0]):
        raise MeasureError("the two runs of the loop bench are on different frequencies")
    gain = tian(runs[0][1:], runs[1][1:])
    margin, crossing = phase_margin(runs[0][0], gain)
    return {"pm_deg": margin, "crossing_hz": crossing, "dc_db": 20 * np.log10(abs(gain[0]))}


def figures(folder):
    """Figures of the loop bench in both modes; phase_margin_deg is the smaller."""
    folder = Path(folder)
    result = {}
    for mode in MODES:
        values = mode_figures(folder / f"loop_{mode}_voltage.txt", folder / f"loop_{mode}_current.txt")
        result[f"pm_{mode}_deg"] = values["pm_deg"]
        result[f"crossing_{mode}_mhz"] = values["crossing_hz"] / 1e6
        result[f"gain_{mode}_db"] = values["dc_db"]
    result["phase_margin_deg"] = min(result[f"pm_{mode}_deg"] for mode in MODES)
    return result
