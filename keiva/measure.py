# ----------------------------------------------------------------------------
# measure.py -- waveform measurements for the KEIVA benches
# ----------------------------------------------------------------------------

import math
import operator
from collections.abc import Mapping
from pathlib import Path

import numpy as np

SETTLE_GUARD   = 0.05      # last fraction of a record where settling is undecided
PM_START_LIMIT = 90.0      # deg, loop-gain phase at the lowest frequency must be inside
THD_MIN_POINTS = 256       # resampled points a period
EDGE_SLACK     = 1e-9      # relative rounding allowed at the ends of a record


class MeasureError(Exception):
    """A record that cannot be read or a figure that cannot be decided."""


class Waveforms(dict):
    """Vectors of one wrdata file by name, the scale first."""

    def __init__(self, source):
        super().__init__()
        self.source = source

    def __missing__(self, name):
        folded = str(name).lower()
        if folded != name and folded in self:
            return self[folded]
        raise MeasureError(f"{self.source}: unknown vector {name!r} "
                           f"(file holds {', '.join(self)})")


# -- Reading -----------------------------------------------------------------

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames set.

    Returns a Waveforms dict of float arrays keyed by vector name. Repeated
    scale columns are checked and dropped. A complex vector in a frequency
    record becomes one complex array.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header of vector names "
                           f"(the deck must set wr_vecnames)")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data")

    # Data rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns "
                               f"under a header of {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse "
                               f"{' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    table = np.array(rows)

    # Columns to vectors
    scale = names[0]
    vectors = Waveforms(path)
    vectors[scale] = table[:, 0]
    column = 1
    while column < len(names):
        name = names[column]
        values = table[:, column]

        # Without wr_singlescale every vector brings its own copy of the scale.
        if name == scale:
            if not np.array_equal(values, table[:, 0]):
                raise MeasureError(f"{path}: scale in column {column + 1} "
                                   f"differs from column 1")
            column += 1
            continue

        if name in vectors:
            raise MeasureError(f"{path}: vector {name!r} appears twice")

        # ngspice writes a complex vector as two columns under one name, real
        # part first. Only .ac and other frequency records can hold one.
        paired = column + 1 < len(names) and names[column + 1] == name
        if paired and scale == "frequency":
            values = values + 1j * table[:, column + 1]
            column += 1

        vectors[name] = values
        column += 1
    return vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# -- Argument checks ---------------------------------------------------------

def _trace(scale, values, caller):
    try:
        scale = np.asarray(scale)
        values = np.asarray(values)
        if np.iscomplexobj(scale) or np.iscomplexobj(values):
            raise MeasureError(f"{caller}: complex data where a real trace is needed")
        scale = scale.astype(float)
        values = values.astype(float)
    except (TypeError, ValueError):
        raise MeasureError(f"{caller}: scale and vector must be numeric") from None

    if scale.ndim != 1 or values.shape != scale.shape:
        raise MeasureError(f"{caller}: scale and vector must be 1-D and of equal "
                           f"length, not {scale.shape} and {values.shape}")
    if scale.size < 2:
        raise MeasureError(f"{caller}: record holds {scale.size} points")
    if not (np.isfinite(scale).all() and np.isfinite(values).all()):
        raise MeasureError(f"{caller}: NaN or infinite value in the record")
    if np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
        raise MeasureError(f"{caller}: scale does not increase")
    return scale, values


def _real(value, what, caller):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{caller}: {what} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{caller}: {what} is {number}")
    return number


def _positive(value, what, caller):
    number = _real(value, what, caller)
    if number <= 0:
        raise MeasureError(f"{caller}: {what} must be positive, not {number:g}")
    return number


def _whole(value, what, least, caller):
    if isinstance(value, (bool, np.bool_)):
        raise MeasureError(f"{caller}: {what} must be a whole number, not {value!r}")
    try:
        number = operator.index(value)
    except TypeError:
        raise MeasureError(f"{caller}: {what} must be a whole number, "
                           f"not {value!r}") from None
    if number < least:
        raise MeasureError(f"{caller}: {what} must be at least {least}, not {number}")
    return number


def _slack(time):
    return EDGE_SLACK * (time[-1] - time[0])


def _from(time, values, t0, caller):
    """Record from t0 on, its first point interpolated at t0."""
    t0 = _real(t0, "t0", caller)
    if t0 < time[0] - _slack(time) or t0 >= time[-1]:
        raise MeasureError(f"{caller}: t0 = {t0:.6g} s lies outside the record "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    later = time > t0
    start = np.interp(t0, time, values)
    return (t0, np.concatenate(([t0], time[later])),
            np.concatenate(([start], values[later])))


def _trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1])) / 2)


# -- Transient figures -------------------------------------------------------

def window_mean(t, y, t_start, t_end):
    """Time average of y from t_start to t_end by trapezoid integration."""
    time, values = _trace(t, y, "window_mean")
    t_start = _real(t_start, "t_start", "window_mean")
    t_end = _real(t_end, "t_end", "window_mean")
    if not t_end > t_start:
        raise MeasureError(f"window_mean: window end {t_end:.6g} s is not after "
                           f"its start {t_start:.6g} s")

    slack = _slack(time)
    if t_start < time[0] - slack or t_end > time[-1] + slack:
        raise MeasureError(f"window_mean: window {t_start:.6g} s to {t_end:.6g} s "
                           f"lies outside the record ({time[0]:.6g} s to "
                           f"{time[-1]:.6g} s)")
    t_start = max(t_start, time[0])
    t_end = min(t_end, time[-1])

    inside = (time >= t_start) & (time <= t_end)
    count = int(np.count_nonzero(inside))
    if count < 3:
        raise MeasureError(f"window_mean: window {t_start:.6g} s to {t_end:.6g} s "
                           f"holds {count} points, at least 3 are needed")

    # Window edges interpolated
    grid = np.concatenate(([t_start], time[inside], [t_end]))
    trace = np.concatenate(([np.interp(t_start, time, values)], values[inside],
                            [np.interp(t_end, time, values)]))
    return _trapezoid(grid, trace) / (t_end - t_start)


def thd_db(t, y, f0, cycles, harmonics=9):
    """THD in dB of y over its last whole cycles of f0, harmonics 2 up to harmonics."""
    time, values = _trace(t, y, "thd_db")
    f0 = _positive(f0, "f0", "thd_db")
    cycles = _whole(cycles, "cycles", 1, "thd_db")
    harmonics = _whole(harmonics, "harmonics", 2, "thd_db")

    span = cycles / f0
    start = time[-1] - span
    if start < time[0] - _slack(time):
        raise MeasureError(f"thd_db: record of {time[-1] - time[0]:.6g} s is shorter "
                           f"than {cycles} cycles of {f0:.6g} Hz ({span:.6g} s)")

    # Uniform resampling
    native = np.count_nonzero(time >= start) / cycles
    per_period = max(THD_MIN_POINTS, math.ceil(native))
    if harmonics >= per_period / 2:
        raise MeasureError(f"thd_db: harmonic {harmonics} lies above the Nyquist "
                           f"frequency of {per_period} points a period")
    count = cycles * per_period
    samples = start + span * np.arange(count) / count
    wave = np.interp(samples, time, values)
    wave -= wave.mean()

    # DFT at exact multiples of f0
    turn = -2j * np.pi * cycles * np.arange(count) / count
    amplitude = np.array([2 / count * abs(np.sum(wave * np.exp(turn * k)))
                          for k in range(1, harmonics + 1)])

    fundamental = amplitude[0]
    if not fundamental > 1e-9 * np.max(np.abs(wave)):
        raise MeasureError(f"thd_db: no fundamental at {f0:.6g} Hz in the last "
                           f"{cycles} cycles")
    distortion = math.sqrt(float(np.sum(amplitude[1:] ** 2)))
    if distortion == 0:
        raise MeasureError("thd_db: harmonics are exactly zero, THD has no dB value")
    return 20 * math.log10(distortion / fundamental)


def settle_time(t, y, t0, final, tol):
    """Time from t0 after which |y - final| <= tol holds to the end of the record.

    Returns 0 when y is already inside the band at t0 and stays there.
    """
    time, values = _trace(t, y, "settle_time")
    final = _real(final, "final", "settle_time")
    tol = _positive(tol, "tol", "settle_time")
    t0, time, values = _from(time, values, t0, "settle_time")

    outside = np.abs(values - final) > tol
    if outside[-1]:
        raise MeasureError(f"settle_time: record ends at {values[-1]:.6g}, outside "
                           f"{final:.6g} +- {tol:.6g}")
    if not outside.any():
        return 0.0

    # Last exit from the band
    last = np.flatnonzero(outside)[-1]
    bound = final + tol if values[last] > final else final - tol
    fraction = (values[last] - bound) / (values[last] - values[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])

    if settled - t0 > (1 - SETTLE_GUARD) * (time[-1] - t0):
        raise MeasureError(f"settle_time: settles at {settled:.6g} s, within the "
                           f"last {SETTLE_GUARD:.0%} of the record, too late to decide")
    return settled - t0


def crossing_time(t, y, t0, level, rising=True):
    """Time from t0 to the first crossing of level in the given direction."""
    time, values = _trace(t, y, "crossing_time")
    level = _real(level, "level", "crossing_time")
    if not isinstance(rising, (bool, np.bool_)):
        raise MeasureError(f"crossing_time: rising must be True or False, not {rising!r}")
    t0, time, values = _from(time, values, t0, "crossing_time")

    before, after = values[:-1], values[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    if hits.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"crossing_time: no {edge} crossing of {level:.6g} after "
                           f"t0 = {t0:.6g} s")

    i = hits[0]
    fraction = (level - before[i]) / (after[i] - before[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]) - t0)


# -- Loop gain ---------------------------------------------------------------

def phase_margin_deg(freq, re, im):
    """Phase margin in degrees of the loop gain T = re + j*im.

    T is the return ratio with the feedback sign taken out, large and near
    0 deg at the lowest frequency. The first fall of |T| through 1 is found
    by interpolation in log frequency.
    """
    frequency, real = _trace(freq, re, "phase_margin_deg")
    _, imaginary = _trace(frequency, im, "phase_margin_deg")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("phase_margin_deg: frequency must be positive and "
                           "strictly increasing")

    loop = real + 1j * imaginary
    magnitude = np.abs(loop)
    if not magnitude[0] > 1:
        raise MeasureError(f"phase_margin_deg: |T| = {magnitude[0]:.4g} at "
                           f"{frequency[0]:.4g} Hz, the loop gain must start above 1")

    # np.unwrap assumes the phase moves less than 180 deg between points, so
    # the deck must sample the loop densely enough (20 points a decade will do).
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= PM_START_LIMIT:
        raise MeasureError(f"phase_margin_deg: T has a phase of {phase[0]:.1f} deg "
                           f"at {frequency[0]:.4g} Hz, not near 0 deg (loop gain "
                           f"sign reversed in the deck?)")

    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError(f"phase_margin_deg: |T| stays above 1 up to "
                           f"{frequency[-1]:.4g} Hz (least {magnitude.min():.4g})")

    # Unity crossing in log frequency
    i = below[0] - 1
    upper = math.log(magnitude[i])
    lower = math.log(max(magnitude[i + 1], 1e-300))
    fraction = upper / (upper - lower)
    return float(180 + phase[i] + fraction * (phase[i + 1] - phase[i]))


# -- Corners -----------------------------------------------------------------

def worst_abs(values):
    """Label and value of the entry of largest magnitude, the first on a tie."""
    if not isinstance(values, Mapping) or not values:
        raise MeasureError("worst_abs: needs a non-empty dict of label to value")
    worst = None
    for label, value in values.items():
        number = _real(value, f"value of {label!r}", "worst_abs")
        if worst is None or abs(number) > abs(worst[1]):
            worst = (label, number)
    return worst
