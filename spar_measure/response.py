#---------------------------------------------------------------------
# response.py  Gain, corner and polarity of a frequency response
#---------------------------------------------------------------------
import numpy as np

from spar_measure.errors import MeasureError, PolarityError

# The corner is taken 3.0 dB below the DC gain, as the ac bench measures
# it, not at the half-power point (3.01 dB).
CORNER_DROP_DB = 3.0

# polarity bounds on the low-frequency phase
IN_PHASE_DEG   = 45.0
INVERTED_DEG   = 135.0


def dc_gain_db(frequency, h):
    """Gain in dB at the lowest frequency."""
    frequency, h = sorted_response(frequency, h)
    magnitude = abs(h[0])
    if magnitude == 0:
        raise MeasureError(f"no response at {frequency[0]:g} Hz")
    return float(20 * np.log10(magnitude))


def corner_hz(frequency, h):
    """Frequency where the gain has fallen 3 dB below its DC value."""
    frequency, h = sorted_response(frequency, h)
    if len(frequency) < 2:
        raise MeasureError("a corner needs at least two frequencies")
    target = dc_gain_db(frequency, h) - CORNER_DROP_DB
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(np.abs(h))

    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasureError(
            f"the gain never falls {CORNER_DROP_DB:g} dB below its DC value "
            f"up to {frequency[-1]:g} Hz"
        )

    # linear in dB against log frequency between the two points around it
    point = below[0]
    upper, lower = gain[point - 1], gain[point]
    fraction = (upper - target) / (upper - lower)
    log_start, log_stop = np.log10(frequency[point - 1]), np.log10(frequency[point])
    return float(10 ** (log_start + fraction * (log_stop - log_start)))


def check_polarity(frequency, h):
    """Low-frequency phase in degrees; PolarityError when it is near 180."""
    frequency, h = sorted_response(frequency, h)
    if h[0] == 0:
        raise MeasureError(f"no response at {frequency[0]:g} Hz")
    phase = float(np.degrees(np.angle(h[0])))
    if abs(phase) >= INVERTED_DEG:
        raise PolarityError(
            f"phase {phase:.1f} deg at {frequency[0]:g} Hz, the output pair is swapped"
        )
    if abs(phase) > IN_PHASE_DEG:
        raise MeasureError(
            f"phase {phase:.1f} deg at {frequency[0]:g} Hz is near neither 0 nor 180 deg"
        )
    return phase


#---------------------------------------------------------------------
# Input checks
#---------------------------------------------------------------------
def sorted_response(frequency, h):
    frequency = np.asarray(frequency)
    h = np.asarray(h)
    if frequency.ndim != 1 or frequency.shape != h.shape or len(frequency) == 0:
        raise MeasureError(
            f"frequency and response must be equal, non-empty 1-D arrays, "
            f"not {frequency.shape} and {h.shape}"
        )
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise MeasureError("frequency has an imaginary part")
        frequency = frequency.real
    frequency = frequency.astype(float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasureError("frequencies must be finite and positive")
    if not np.all(np.isfinite(h)):
        raise MeasureError("response holds a non-finite value")

    order = np.argsort(frequency, kind="stable")
    frequency, h = frequency[order], h[order]
    if np.any(np.diff(frequency) == 0):
        raise MeasureError("a frequency is given twice")
    return frequency, h
