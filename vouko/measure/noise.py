# ------------------------------------------------------------------------------
# noise.py  noise figure and mode power difference
# ------------------------------------------------------------------------------

import math

import numpy as np

from vouko.measure.figures import MeasureError, positive

BOLTZMANN = 1.380649e-23
T0        = 290.0

# NF may read this far below 0 dB from rounding of the printed vectors
FLOOR_DB  = -0.01


def _positive(value, name):
    try:
        value = np.asarray(value)
        size = abs(value.astype(complex))
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if size.size == 0:
        raise MeasureError(f"{name} holds no value")
    if not np.all(np.isfinite(size)):
        raise MeasureError(f"{name} holds a non-finite value")
    if np.any(size <= 0) or (not np.iscomplexobj(value) and np.any(value <= 0)):
        raise MeasureError(f"{name} must be positive")
    return size.astype(float)


def noise_figure_db(onoise, gain, source_ohm, source_kelvin=T0):
    """Noise figure in dB from the output noise density and the EMF-to-output gain.

    onoise is in V/sqrt(Hz) and gain is a voltage ratio (complex or magnitude).
    source_kelvin is the temperature at which the source resistor was simulated,
    0 for a noiseless one. Its noise is replaced by that of a source at T0, so a
    bench may hold its source at any known temperature."""
    density = _positive(onoise, "onoise")
    gain = _positive(gain, "gain")
    if density.shape != gain.shape and density.size != 1 and gain.size != 1:
        raise MeasureError(f"onoise holds {density.size} points and gain {gain.size}")
    source_ohm = positive(source_ohm, "source resistance")
    source_kelvin = _kelvin(source_kelvin)

    reference = 4 * BOLTZMANN * T0 * source_ohm * gain ** 2
    source = reference * source_kelvin / T0
    factor = (density ** 2 - source + reference) / reference
    if np.any(factor < 10 ** (FLOOR_DB / 10)):
        raise MeasureError(f"output noise is below that of the source alone "
                           f"(F = {np.min(factor):.4g}), the bench is wrong")

    figure = 10 * np.log10(factor)
    return float(figure) if figure.ndim == 0 else figure


def _kelvin(value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"source temperature must be a number, got {value!r}") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"source temperature must be 0 K or more, got {value!r}")
    return value


def power_delta_pct(p_comm, p_radar):
    """Difference of the two mode powers in percent of the smaller."""
    p_comm = positive(p_comm, "comm power")
    p_radar = positive(p_radar, "radar power")
    return abs(p_radar - p_comm) / min(p_radar, p_comm) * 100
