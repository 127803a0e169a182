#---------------------------------------------------------------------
# response.py  Gain, corner and polarity of a frequency response
#---------------------------------------------------------------------
import numpy as np

from spar_measure.clocked import HALF_POWER_DB, falling_crossing
from spar_measure.errors import MeasureError, PolarityError

# The DC gain is the first point, so the record must start in the flat
# passband: its first points may differ by no more than this.
FLAT_POINTS = 3
FLAT_DB     = 0.01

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
    """Frequency where the gain has fallen to half power below its DC value."""
    frequency, h = sorted_response(frequency, h)
    if len(frequency) < FLAT_POINTS + 1:
        raise MeasureError(f"a corner needs at least {FLAT_POINTS + 1} frequencies")
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(np.abs(h))
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the response is zero at some frequency")

    passband = gain[:FLAT_POINTS]
    if np.ptp(passband) > FLAT_DB:
        raise MeasureError(
            f"the gain moves {np.ptp(passband):.3g} dB over the first {FLAT_POINTS} points "
            f"({frequency[0]:g} to {frequency[FLAT_POINTS - 1]:g} Hz), so the record does "
            f"not start in the passband"
        )
    target = gain[0] - HALF_POWER_DB
    where, _ = falling_crossing(np.log10(frequency), gain, target, f"half power ({target:.3f} dB)")
    return float(10 ** where)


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
