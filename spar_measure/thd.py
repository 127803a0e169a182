#---------------------------------------------------------------------
# thd.py  Harmonic distortion of a transient record
#---------------------------------------------------------------------
import operator

import numpy as np
from scipy.interpolate import CubicSpline

from spar_measure.errors import MeasureError

SAMPLES_PER_PERIOD = 1024

# Power beside the fundamental and between the harmonics, against the
# fundamental, above which the tone is taken to be off the frequency given.
# A 51 Hz tone read as 50 Hz over two periods leaks 6.3 % there.
LEAK_BOUND = 1e-3


def thd_pct(time, signal, f0, periods=2, harmonics=9):
    """THD in % over the last whole periods of a record, up to a harmonic."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    periods = whole_number(periods, "periods", 1)
    harmonics = whole_number(harmonics, "harmonics", 2)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError(
            f"time and signal must be equal 1-D arrays of two points or more, "
            f"not {time.shape} and {signal.shape}"
        )
    if np.iscomplexobj(signal):
        raise MeasureError("signal must be real")
    signal = signal.astype(float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("time or signal holds a non-finite value")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time must rise strictly")
    if not (np.isfinite(f0) and f0 > 0):
        raise MeasureError(f"bad fundamental frequency {f0!r}")
    if 2 * harmonics >= SAMPLES_PER_PERIOD:
        raise MeasureError(f"{harmonics} harmonics need more than {SAMPLES_PER_PERIOD} samples a period")

    # window of whole periods ending at the last time point
    span = periods / f0
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(
            f"record of {time[-1] - time[0]:g} s is shorter than "
            f"{periods} periods of {f0:g} Hz ({span:g} s)"
        )

    # The simulator's steps are not uniform, so the window is resampled
    # on a uniform, half-open grid before the FFT. A sample at both ends
    # would leak the end value into every harmonic.
    count = periods * SAMPLES_PER_PERIOD
    grid = start + span * np.arange(count) / count
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    spline = CubicSpline(time[first:], signal[first:])
    samples = spline(np.clip(grid, time[0], stop))

    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError(f"no tone at {f0:g} Hz")
    distortion = spectrum[periods * np.arange(2, harmonics + 1)]

    # bins that are no harmonic, from the fundamental's neighbour to the last harmonic's
    bins = np.arange(1, periods * harmonics + periods)
    between = spectrum[bins[bins % periods != 0]]
    leak = np.sqrt(np.sum(between ** 2)) / fundamental
    if leak > LEAK_BOUND:
        raise MeasureError(
            f"{100 * leak:.3g} % of the fundamental lies between the harmonics of {f0:g} Hz, "
            f"so the tone is not at {f0:g} Hz or the record has not settled"
        )
    return float(100 * np.sqrt(np.sum(distortion ** 2)) / fundamental)


def whole_number(value, name, least):
    try:
        number = operator.index(value)
    except TypeError:
        raise MeasureError(f"{name} must be a whole number, not {value!r}") from None
    if number < least:
        raise MeasureError(f"{name} must be at least {least}, not {number}")
    return number
