import numpy as np

from meas import MeasError
from meas.edges import crossings


def _window(start, stop):
    try:
        start, stop = float(start), float(stop)
    except (TypeError, ValueError):
        raise MeasError(f"window bounds are not numbers: {start!r}, {stop!r}") from None
    if not (np.isfinite(start) and np.isfinite(stop)):
        raise MeasError("window bound is not finite")
    if stop <= start:
        raise MeasError(f"empty window: {start:.4g} to {stop:.4g}")
    return start, stop


def edges(t, v, level, start, stop):
    """Crossings of level inside the window, in time order, with +1 for a rise and -1 for a fall."""
    start, stop = _window(start, stop)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    times = np.concatenate([rises, falls])
    senses = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    order = np.argsort(times, kind="stable")
    times, senses = times[order], senses[order]
    inside = (times >= start) & (times <= stop)
    times, senses = times[inside], senses[inside]
    if np.any(senses[1:] == senses[:-1]):
        raise MeasError("rises and falls do not alternate")
    return times, senses


def phases(t, v, level, start, stop):
    """High and low phases between neighbouring crossings inside the window, with their start times."""
    times, senses = edges(t, v, level, start, stop)
    if len(times) < 2:
        raise MeasError("no whole high or low phase in the window")
    lengths = np.diff(times)
    high = senses[:-1] > 0
    return {"high": lengths[high], "low": lengths[~high],
            "high_start": times[:-1][high], "low_start": times[:-1][~high]}


def duty_pct(t, v, level, start, stop, least_cycles=1):
    """High share of the whole cycles, rise to rise, inside the window."""
    times, senses = edges(t, v, level, start, stop)
    first = np.flatnonzero(senses > 0)
    if len(first) < 2:
        raise MeasError("no whole cycle in the window")
    times, senses = times[first[0]:first[-1] + 1], senses[first[0]:first[-1] + 1]
    cycles = (len(times) - 1) // 2
    if cycles < least_cycles:
        raise MeasError(f"{cycles} whole cycles in the window, need {least_cycles}")
    high = np.sum(times[1::2] - times[0:-1:2])
    return float(100.0 * high / (times[-1] - times[0])), cycles


def shortest_phase(t, v, level, start, stop):
    """Shortest high or low phase in the window: its length, 'high' or 'low', and its start."""
    found = phases(t, v, level, start, stop)
    best = None
    for kind in ("high", "low"):
        if len(found[kind]):
            index = int(np.argmin(found[kind]))
            candidate = (float(found[kind][index]), kind, float(found[f"{kind}_start"][index]))
            if best is None or candidate[0] < best[0]:
                best = candidate
    return best
