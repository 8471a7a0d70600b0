import numpy as np

from meas import MeasError


def _array(values, what):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasError(f"{what} is not an array of numbers") from None


def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasError(f"{what} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise MeasError(f"{what} is not finite")
    return value


def _series(t, v):
    t = _array(t, "time")
    v = _array(v, "value")
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("NaN or infinite sample")
    if np.any(np.diff(t) < 0):
        raise MeasError("time is not monotonic")
    return t, v


def _times(times, least):
    times = _array(times, "edge times")
    if times.ndim != 1 or len(times) < least:
        raise MeasError(f"need at least {least} edge times, got {times.size}")
    if not np.all(np.isfinite(times)):
        raise MeasError("NaN or infinite edge time")
    if np.any(np.diff(times) <= 0):
        raise MeasError("edge times are not increasing")
    return times


def crossings(t, v, level, edge):
    t, v = _series(t, v)
    level = _number(level, "level")

    # A sample exactly at the level counts as high, so rises and falls alternate
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise MeasError(f"edge must be 'rise' or 'fall', not {edge!r}")
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def period_and_frequency(times):
    times = _times(times, 2)
    period = (times[-1] - times[0]) / (len(times) - 1)
    return float(period), float(1.0 / period)


def duty(t, v, level, start=None):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if start is not None:
        start = _number(start, "start")
        rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasError("no whole cycle for the duty cycle")

    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1:
        raise MeasError("rises and falls do not alternate")
    high = np.sum(falls - rises[:-1])
    return float(100.0 * high / (rises[-1] - rises[0]))


def min_phase(t, v, level):
    edges = np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))
    if len(edges) < 2:
        raise MeasError("no whole high or low phase in the record")
    return float(np.min(np.diff(edges)))
