#---------------------------------------------------------------------
# clocked.py  Figures from transients with clock ripple
#---------------------------------------------------------------------
import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from spar_measure.errors import MeasureError
from spar_measure.thd import whole_number

HALF_POWER_DB   = 10 * np.log10(2.0)
WHOLE_PERIODS   = 1e-6
EDGE_SLACK      = 1e-9
GAUSS_POINTS    = 4
SPLINE_MARGIN   = 3
NEAR_POINTS     = 3
STEP_CHANGE     = 16.0


#---------------------------------------------------------------------
# Means
#---------------------------------------------------------------------
def window_mean(time, wave, stop, period, periods):
    """Mean of the piecewise-linear record over whole periods ending at stop."""
    time, wave = record(time, wave)
    period = positive(period, "period")
    periods = whole_number(periods, "periods", 1)
    stop = finite(stop, "stop")
    start = stop - periods * period
    start, stop = inside(time, start, stop)
    integral = Integral(time, wave)
    return float(integral.mean(np.array([start]), np.array([stop]))[0])


def running_mean(time, wave, period):
    """(t, m) with m the mean over [t - period, t], from one period on."""
    time, wave = record(time, wave)
    period = positive(period, "period")
    first = time[0] + period * (1 - EDGE_SLACK)
    ends = time[time >= first]
    if len(ends) == 0:
        raise MeasureError(
            f"record of {time[-1] - time[0]:g} s is shorter than one period of {period:g} s"
        )
    starts = np.maximum(ends - period, time[0])
    integral = Integral(time, wave)
    return ends.copy(), integral.mean(starts, ends)


class Integral:
    """Exact integral of the piecewise-linear record between any two times."""

    def __init__(self, time, wave):
        # Taken about the first value, to keep the running sums small.
        self.time = time
        self.level = wave[0]
        self.wave = wave - self.level
        steps = np.diff(time)
        self.slope = np.diff(self.wave) / steps
        self.sums = np.concatenate([[0.0], np.cumsum(steps * (self.wave[1:] + self.wave[:-1]) / 2)])

    def at(self, points):
        index = np.clip(np.searchsorted(self.time, points, side="right") - 1, 0, len(self.time) - 2)
        offset = points - self.time[index]
        value = self.wave[index] + self.slope[index] * offset
        return self.sums[index] + offset * (self.wave[index] + value) / 2

    def mean(self, starts, stops):
        return self.level + (self.at(stops) - self.at(starts)) / (stops - starts)


#---------------------------------------------------------------------
# Settling
#---------------------------------------------------------------------
def settle_time(time, wave, final, tolerance, start=0.0):
    """Time after which the record stays within tolerance of final."""
    time, wave = record(time, wave)
    final = finite(final, "final value")
    tolerance = positive(tolerance, "tolerance")
    start = finite(start, "start")
    if start < time[0] - EDGE_SLACK * (time[-1] - time[0]) or start >= time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    start = max(start, time[0])

    error = wave - final
    if abs(error[-1]) > tolerance:
        raise MeasureError(
            f"the record ends {error[-1]:.4g} from {final:.6g}, outside the tolerance of {tolerance:.4g}"
        )

    # the record from start on, with the value at start itself
    later = time > start
    times = np.concatenate([[start], time[later]])
    errors = np.concatenate([[np.interp(start, time, error)], error[later]])
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if len(outside) == 0:
        return start

    # last exit from the band, on the straight segment that leaves it
    last = outside[-1]
    bound = np.copysign(tolerance, errors[last])
    share = (errors[last] - bound) / (errors[last] - errors[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]))


#---------------------------------------------------------------------
# Tones
#---------------------------------------------------------------------
def phasor(time, wave, frequency, start, stop):
    """Complex amplitude A of the tone, wave ~ Re(A exp(j 2 pi f t))."""
    return complex(phasors(time, wave, [frequency], start, stop)[0])


def phasors(time, wave, frequencies, start, stop):
    """Complex amplitudes of several tones over one window."""
    time, wave = record(time, wave)
    frequencies = np.atleast_1d(np.asarray(frequencies))
    if frequencies.ndim != 1 or len(frequencies) == 0:
        raise MeasureError("frequencies must be a non-empty 1-D array")
    frequencies = [positive(frequency, "frequency") for frequency in frequencies]
    start, stop = finite(start, "start"), finite(stop, "stop")
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    for frequency in frequencies:
        cycles = (stop - start) * frequency
        if round(cycles) < 1 or abs(cycles - round(cycles)) > WHOLE_PERIODS:
            raise MeasureError(
                f"window of {stop - start:g} s holds {cycles:.7g} periods of {frequency:g} Hz, "
                f"not a whole number"
            )
    start, stop = inside(time, start, stop)

    # The steps are not uniform, so the record is drawn as a cubic spline
    # through its points and integrated by a Gauss-Legendre rule on every
    # step. A few points beyond the window keep its ends away from the
    # spline's end conditions.
    first = max(int(np.searchsorted(time, start, side="right")) - 1 - SPLINE_MARGIN, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 1 + SPLINE_MARGIN, len(time))
    time, wave = time[first:last], wave[first:last]

    edges = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    nodes, weights = np.polynomial.legendre.leggauss(GAUSS_POINTS)
    middle = (edges[1:] + edges[:-1]) / 2
    half = (edges[1:] - edges[:-1]) / 2
    points = middle[:, None] + half[:, None] * nodes[None, :]
    values = np.empty_like(points)
    owner = np.searchsorted(time, middle, side="right") - 1
    for low, high in spline_pieces(time):
        chosen = slice(*np.searchsorted(owner, [low, high]))
        if chosen.stop > chosen.start:
            values[chosen] = CubicSpline(time[low:high + 1], wave[low:high + 1])(points[chosen])
    weighted = (half[:, None] * weights[None, :] * values).ravel()
    points = points.ravel()

    scale = 2 / (stop - start)
    return np.array([scale * np.sum(weighted * np.exp(-2j * np.pi * frequency * points)) for frequency in frequencies])


def spline_pieces(time):
    """(first, last) point of every stretch drawn by one spline."""
    # At a clock edge the simulator cuts its step from long to very short.
    # A spline carried across the edge rings over the long steps before
    # it, so the spline is broken wherever the step changes sharply.
    steps = np.diff(time)
    change = steps[1:] / steps[:-1]
    breaks = 1 + np.nonzero((change > STEP_CHANGE) | (change < 1 / STEP_CHANGE))[0]
    bounds = np.concatenate([[0], breaks, [len(time) - 1]])
    return list(zip(bounds[:-1], bounds[1:]))


#---------------------------------------------------------------------
# Corner
#---------------------------------------------------------------------
def corner_hz(frequencies, gains_db, reference_db):
    """Frequency where the gain falls to half power below reference_db."""
    frequency, gain = sorted_points(frequencies, gains_db, "gain")
    if np.iscomplexobj(gain):
        raise MeasureError("gains in dB must be real")
    reference_db = finite(reference_db, "reference gain")
    target = reference_db - HALF_POWER_DB
    where, _ = falling_crossing(np.log10(frequency), gain, target, f"{target:.3f} dB")
    return float(10 ** where)


def falling_crossing(x, y, level, what):
    """First x where y falls through level, on a spline through the points near it."""
    if len(x) < 3:
        raise MeasureError(f"a crossing needs at least three points, not {len(x)}")
    if y[0] <= level:
        raise MeasureError(f"already at or below {what} at the lowest frequency, {10 ** x[0]:g} Hz")
    below = np.nonzero(y <= level)[0]
    if len(below) == 0:
        raise MeasureError(f"never falls to {what} up to {10 ** x[-1]:g} Hz")

    upper = below[0]
    lower = upper - 1
    first = max(lower - NEAR_POINTS, 0)
    last = min(upper + NEAR_POINTS, len(x) - 1)
    chosen = slice(first, last + 1)
    curve = CubicSpline(x[chosen], y[chosen])

    # The spline can miss the level at the upper point by rounding alone.
    if curve(x[upper]) >= level:
        return x[upper], chosen
    return brentq(lambda point: curve(point) - level, x[lower], x[upper], xtol=1e-12), chosen


#---------------------------------------------------------------------
# Input checks
#---------------------------------------------------------------------
def record(time, wave):
    time = np.asarray(time)
    wave = np.asarray(wave)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasureError(
            f"time and wave must be equal 1-D arrays of two points or more, "
            f"not {time.shape} and {wave.shape}"
        )
    if np.iscomplexobj(time) or np.iscomplexobj(wave):
        raise MeasureError("time and wave must be real")
    if time.dtype.kind not in "iuf" or wave.dtype.kind not in "iuf":
        raise MeasureError("time or wave is not numeric")
    time, wave = time.astype(float), wave.astype(float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("time or wave holds a non-finite value")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time must rise strictly")
    return time, wave


def sorted_points(frequencies, values, name):
    frequency = np.asarray(frequencies)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) == 0:
        raise MeasureError(
            f"frequencies and {name} must be equal, non-empty 1-D arrays, "
            f"not {frequency.shape} and {values.shape}"
        )
    if np.iscomplexobj(frequency):
        raise MeasureError("frequencies must be real")
    try:
        frequency = frequency.astype(float)
        values = values.astype(complex if np.iscomplexobj(values) else float)
    except (TypeError, ValueError):
        raise MeasureError(f"frequencies or {name} are not numeric") from None
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasureError("frequencies must be finite and positive")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a non-finite value")

    order = np.argsort(frequency, kind="stable")
    frequency, values = frequency[order], values[order]
    if np.any(np.diff(frequency) == 0):
        raise MeasureError("a frequency is given twice")
    return frequency, values


def inside(time, start, stop):
    """The window, clipped to the record when it overhangs by rounding only."""
    slack = EDGE_SLACK * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:g} to {stop:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)"
        )
    return max(start, time[0]), min(stop, time[-1])


def finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} must be finite, not {value!r}")
    return number


def positive(value, name):
    number = finite(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, not {value!r}")
    return number
