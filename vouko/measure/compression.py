# ------------------------------------------------------------------------------
# compression.py  fundamental tone and 1 dB compression point
# ------------------------------------------------------------------------------

import math

import numpy as np

from vouko.measure.figures import MeasureError, number, positive

RESAMPLE  = 64
RAW_LEAST = 4
WHOLE     = 1e-3


def _count(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasureError(f"{name} must be a whole number of {least} or more, got {value!r}")
    return int(value)


def _trace(time, wave):
    try:
        time = np.asarray(time, dtype=float)
        wave = np.asarray(wave, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("time and wave must be real numbers") from None
    if time.ndim != 1 or wave.shape != time.shape:
        raise MeasureError(f"time {time.shape} and wave {wave.shape} must be equal one-dimensional arrays")
    if len(time) < 2:
        raise MeasureError(f"waveform holds {len(time)} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise strictly")
    return time, wave


def _levels(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be real numbers") from None
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a non-finite value")
    return values


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def fundamental(time, wave, frequency, start, stop):
    """Peak amplitude (V) and phase (degrees, cosine at t = 0) of one tone in start..stop.

    The window must hold a whole number of periods. Transient points are not
    evenly spaced, so the window is resampled by linear interpolation before
    the DFT bin is taken. The linear interpolant reads a tone low by about
    sinc^2(f dt) (normalized sinc) for a raw step dt, which is 0.11 dB at 16
    points per period. A bench that needs absolute power must cap the step."""
    time, wave = _trace(time, wave)
    frequency = positive(frequency, "frequency")
    period = 1 / frequency
    try:
        start, stop = float(start), float(stop)
    except (TypeError, ValueError):
        raise MeasureError(f"window {start!r} to {stop!r} is not a pair of times") from None
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s does not rise")

    periods = (stop - start) / period
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > WHOLE:
        raise MeasureError(f"window holds {periods:.4f} periods, not a whole number")
    slack = WHOLE * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data "
                           f"{time[0]:g} to {time[-1]:g} s")

    # raw density over the window, counting the steps that straddle its edges
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    step = np.max(np.diff(time[first:last + 1]))
    if step > period / RAW_LEAST * (1 + WHOLE):
        raise MeasureError(f"raw data holds fewer than {RAW_LEAST} samples per period "
                           f"(step {step:g} s, period {period:g} s)")

    count = RESAMPLE * whole
    grid = start + np.arange(count) * (whole * period / count)
    samples = np.interp(grid, time, wave)
    tone = 2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))
    return float(abs(tone)), float(np.degrees(np.angle(tone)))


def levels(time, wave, frequency, step_seconds, count, periods=5):
    """Fundamental amplitude of each power step, read over its last periods."""
    time, wave = _trace(time, wave)
    frequency = positive(frequency, "frequency")
    step_seconds = positive(step_seconds, "step length")
    count = _count(count, "step count")
    periods = _count(periods, "read periods")
    if periods / frequency > step_seconds * (1 + WHOLE):
        raise MeasureError(f"{periods} periods do not fit in a step of {step_seconds:g} s")
    if count * step_seconds > time[-1] + WHOLE / frequency:
        raise MeasureError(f"{count} steps of {step_seconds:g} s run past the data end {time[-1]:g} s")

    amplitudes = []
    for index in range(count):
        stop = (index + 1) * step_seconds
        amplitudes.append(fundamental(time, wave, frequency, stop - periods / frequency, stop)[0])
    return np.array(amplitudes)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def _dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def _power_dbm(amplitude, ohm, divisor, what):
    values = _levels(np.atleast_1d(amplitude), f"{what} amplitude")
    if np.any(values <= 0):
        raise MeasureError(f"{what} amplitude must be positive")
    power = _dbm(values ** 2 / (divisor * positive(ohm, f"{what} resistance")))
    return float(power[0]) if np.ndim(amplitude) == 0 else power


def available_dbm(amplitude_volts, source_ohm):
    """Available power of a source of peak EMF amplitude_volts, in dBm."""
    return _power_dbm(amplitude_volts, source_ohm, 8, "source")


def output_dbm(amplitude, load_ohm):
    """Power of a peak amplitude across a load, in dBm."""
    return _power_dbm(amplitude, load_ohm, 2, "output")


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def ip1db(pin_dbm, pout_dbm, small_signal=3):
    """Input and output power (dBm) where the gain is 1 dB below small-signal.

    The small-signal gain is the mean of the lowest small_signal levels. The
    gain may rise before it falls, so the crossing is the first level at or
    below that gain less 1 dB, interpolated linearly against the level below."""
    pin = _levels(pin_dbm, "input levels")
    pout = _levels(pout_dbm, "output levels")
    small_signal = _count(small_signal, "small-signal level count")
    if len(pin) != len(pout):
        raise MeasureError(f"{len(pin)} input levels against {len(pout)} output levels")
    if len(pin) < small_signal + 2:
        raise MeasureError(f"{len(pin)} levels, needs {small_signal + 2} or more")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input levels do not rise strictly")

    gain = pout - pin
    linear = np.mean(gain[:small_signal])
    reached = _crossing(pin, gain, linear - 1)
    if reached < small_signal:
        raise MeasureError(f"small-signal levels spread by 1 dB or more (level {reached})")
    return _interpolated(pin, gain, linear - 1, reached)


def ip1db_bracketed(pin_dbm, pout_dbm, linear_db):
    """Input and output power (dBm) where the gain is 1 dB below linear_db.

    The levels are those of a fine staircase around the 1 dB point, so the
    crossing must lie after their first level and before their last."""
    pin = _levels(pin_dbm, "input levels")
    pout = _levels(pout_dbm, "output levels")
    linear_db = number(linear_db, "small-signal gain")
    if len(pin) != len(pout):
        raise MeasureError(f"{len(pin)} input levels against {len(pout)} output levels")
    if len(pin) < 2:
        raise MeasureError(f"{len(pin)} levels, needs 2 or more")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input levels do not rise strictly")

    gain = pout - pin
    reached = _crossing(pin, gain, linear_db - 1)
    if reached == 0:
        raise MeasureError(f"the gain is 1 dB below {linear_db:.2f} dB at the first level, {pin[0]:g} dBm, "
                           f"so the levels start past the 1 dB point")
    return _interpolated(pin, gain, linear_db - 1, reached)


def _crossing(pin, gain, target):
    """The first level at or below target; the gain may rise before it falls."""
    reached = np.flatnonzero(gain <= target)
    if len(reached) == 0:
        raise MeasureError(f"gain never falls 1 dB below {target + 1:.2f} dB up to {pin[-1]:g} dBm")
    return int(reached[0])


def _interpolated(pin, gain, target, index):
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    point = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    return float(point), float(point + target)
