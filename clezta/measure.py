"""Clezta waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform that cannot give the figure asked of it."""


def read_table(path, columns):
    """Read an ngspice wrdata file and return its columns as arrays.

    wrdata writes an x column before every vector, so a file of n vectors has 2 n columns.
    A missing, empty, short or non-numeric file raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if len(values) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: the x column goes backwards")
    return [time] + [data[:, 2 * index + 1] for index in range(columns)]


def crrc2(time, tau, amplitude=1.0, start=0.0):
    """CR-RC^2 response to a step of the given amplitude at `start` (peak 0.2707 at 2 tau)."""
    x = np.clip((np.asarray(time) - start) / tau, 0.0, None)
    return amplitude * 0.5 * x * x * np.exp(-x)


def level(time, value, start, stop):
    """Time-weighted mean of a waveform between two times.

    ngspice crowds its time points around every clock edge, so a plain mean of the samples would
    weigh the clock's kickback many times over.
    """
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g}")
    t = time[mask]
    v = value[mask]
    if t[-1] <= t[0]:
        raise MeasureError(f"no time passes between {start:g} and {stop:g}")
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def period_means(time, value, start, stop, period):
    """Time-weighted means over each whole period between two times, in order."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"no whole period of {period:g} between {start:g} and {stop:g}")
    return np.array([level(time, value, start + n * period, start + (n + 1) * period) for n in range(count)])


def pulse_peak(time, value, start, stop, baseline, sign):
    """Peak of a pulse of the given sign above a baseline, within [start, stop].

    sign is +1 for a positive pulse and -1 for a negative one. The peak is returned with its sign,
    so a pulse of the wrong sign gives a value of the wrong sign instead of a plausible magnitude.
    The peak is refined with a parabola through the three samples around the extreme.
    """
    if sign not in (1, -1):
        raise MeasureError(f"sign must be +1 or -1, not {sign}")
    mask = (time >= start) & (time <= stop)
    index = np.flatnonzero(mask)
    if index.size < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g}")
    segment = sign * (value[index] - baseline)
    top = int(np.argmax(segment))
    peak = segment[top]
    if 0 < top < index.size - 1:
        left, middle, right = segment[top - 1], segment[top], segment[top + 1]
        curvature = left - 2 * middle + right
        if curvature < 0:
            peak = middle - 0.125 * (left - right) ** 2 / curvature
    return float(sign * peak)


def largest_excursion(time, value, start, stop, baseline):
    """Signed value of the largest distance from a baseline within [start, stop]."""
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 3:
        raise MeasureError(f"fewer than three points between {start:g} and {stop:g}")
    offset = value[mask] - baseline
    return float(offset[np.argmax(np.abs(offset))])


def crossing(time, value, threshold, start, direction):
    """First time after `start` at which the waveform crosses `threshold` going up (+1) or down (-1)."""
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")
    mask = time >= start
    t, v = time[mask], direction * (value[mask] - threshold)
    above = v >= 0
    hits = np.flatnonzero(~above[:-1] & above[1:])
    if hits.size == 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {threshold:g} after {start:g}")
    k = hits[0]
    return float(t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def rise_time(time, value, start, before, after):
    """10-90 % time of a step that starts after `start`.

    The levels are the means over `before` (a (t0, t1) window ahead of the step) and `after` (a window
    once it has settled). The step may go either way.
    """
    low = level(time, value, *before)
    high = level(time, value, *after)
    step = high - low
    if step == 0:
        raise MeasureError("no step")
    direction = 1 if step > 0 else -1
    t10 = crossing(time, value, low + 0.1 * step, start, direction)
    t90 = crossing(time, value, low + 0.9 * step, t10, direction)
    return t90 - t10, step


def settle_time(time, value, final, tolerance, start=0.0):
    """Time after which the waveform stays within `tolerance` of `final` (from `start`)."""
    mask = time >= start
    t, v = time[mask], value[mask]
    outside = np.flatnonzero(np.abs(v - final) > tolerance)
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        raise MeasureError("the waveform has not settled by the end of the run")
    return float(t[outside[-1] + 1] - start)


def nonlinearity_percent(charges, peaks, full_scale):
    """Largest distance of the peaks from one straight line, in % of the line's full-scale peak.

    charges and peaks may carry both signs; the line is a least-squares fit with an offset.
    """
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.size != peaks.size or charges.size < 3:
        raise MeasureError("need at least three charge and peak pairs of equal number")
    if np.ptp(charges) == 0:
        raise MeasureError("the charges are all equal")
    slope, offset = np.polyfit(charges, peaks, 1)
    if slope == 0:
        raise MeasureError("the fitted gain is zero")
    residual = peaks - (slope * charges + offset)
    return float(100.0 * np.max(np.abs(residual)) / abs(slope * full_scale)), float(slope)


def rising_edges(time, value, threshold):
    """Times at which a logic waveform rises through `threshold`."""
    above = value >= threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def count_errors(edges, windows):
    """Events missed plus events extra.

    windows is a list of (start, stop, expected) with expected the number of edges that must fall
    inside; edges outside every window are extra.
    """
    edges = np.asarray(edges, dtype=float)
    errors = 0
    claimed = np.zeros(edges.size, dtype=bool)
    for start, stop, expected in windows:
        inside = (edges >= start) & (edges < stop)
        claimed |= inside
        errors += abs(int(np.count_nonzero(inside)) - int(expected))
    return errors + int(np.count_nonzero(~claimed))


# every pin that draws the channel's current
SUPPLY_PINS = ("VDDP", "VDDA", "VDDD", "IREF")


def supply_current(time, currents, start, stop):
    """Mean current into the channel from every supply pin between two times, in amperes.

    currents maps each name of SUPPLY_PINS to the current that its source delivers; a pin left
    out, or one that is not a supply pin, raises MeasureError.
    """
    missing = [name for name in SUPPLY_PINS if name not in currents]
    unknown = [name for name in currents if name not in SUPPLY_PINS]
    if missing or unknown:
        raise MeasureError(f"supply currents: missing {missing or 'none'}, unknown {unknown or 'none'}")
    return sum(level(time, np.asarray(currents[name]), start, stop) for name in SUPPLY_PINS)


def print_figure(name, value):
    """Print a figure in the form that the sign-off reads."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
