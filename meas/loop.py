import numpy as np

from meas import MeasError
from meas.edges import _number, _times


def _pair(ref, fb):
    # Each REF edge owns the span up to halfway to its neighbours
    gaps = np.diff(ref)
    low = ref - np.concatenate([[gaps[0]], gaps]) / 2
    high = ref + np.concatenate([gaps, [gaps[-1]]]) / 2
    first = np.searchsorted(fb, low, side="left")
    stop = np.searchsorted(fb, high, side="left")
    counts = stop - first

    widths = np.full(len(ref), np.nan)
    for k in np.flatnonzero(counts > 0):
        candidates = fb[first[k]:stop[k]]
        widths[k] = candidates[np.argmin(np.abs(candidates - ref[k]))] - ref[k]
    return widths, counts


def _edges(ref_rise, fb_rise):
    return _times(ref_rise, 2), _times(fb_rise, 1)


def pulse_widths(ref_rise, fb_rise):
    ref, fb = _edges(ref_rise, fb_rise)
    widths, counts = _pair(ref, fb)
    lonely = np.flatnonzero(counts == 0)
    if len(lonely):
        raise MeasError(f"{len(lonely)} REF edges have no FB edge within half a period, "
                        f"first at {ref[lonely[0]]:.6e} s")
    return widths


def slips(ref_rise, fb_rise):
    ref, fb = _edges(ref_rise, fb_rise)
    return int(np.sum(_pair(ref, fb)[1] != 1))


def lock_verdict(ref_rise, fb_rise, step_time, tau, window=16, tolerance=20e-12):
    ref, fb = _edges(ref_rise, fb_rise)
    step_time = _number(step_time, "step_time")
    tau = _number(tau, "tau")
    tolerance = _number(tolerance, "tolerance")
    if tau <= 0 or tolerance <= 0:
        raise MeasError("tau and tolerance must be positive")
    if not isinstance(window, (int, np.integer)) or window < 2:
        raise MeasError(f"window must be an integer of at least 2, not {window!r}")
    window = int(window)

    widths, counts = _pair(ref, fb)

    # The record can end between the last REF edge and its lagging FB edge, so one
    # unpaired REF edge after the last FB edge is dropped. More than one is a dead loop.
    if len(ref) > 2 and counts[-1] == 0 and ref[-1] > fb[-1] and counts[-2] > 0:
        ref, widths, counts = ref[:-1], widths[:-1], counts[:-1]

    after = ref >= step_time
    if np.sum(after) < window:
        raise MeasError(f"{np.sum(after)} REF edges after the step, the window needs {window}")
    ref, widths, counts = ref[after], widths[after], counts[after]

    # Last window
    tail = widths[-window:]
    paired = tail[np.isfinite(tail)]
    if len(paired) < 2:
        raise MeasError("fewer than two paired edges in the lock window")
    final = float(np.mean(paired))
    slip_count = int(np.sum(counts[-window:] != 1))
    run_taus = (ref[-1] - step_time) / tau
    steady = len(paired) == window and bool(np.all(np.abs(paired - final) <= tolerance))
    locked = int(steady and slip_count == 0 and run_taus >= 5)

    # Settling against the final width
    threshold = max(0.05 * abs(widths[0] - final), 2 * tolerance) if np.isfinite(widths[0]) else 2 * tolerance
    outside = ~np.isfinite(widths) | (np.abs(widths - final) > threshold)
    settle = ref[np.flatnonzero(outside)[-1]] - step_time if np.any(outside) else 0.0

    return {
        "locked": locked,
        "pw_lock_ns": final * 1e9,
        "pw_spread_ps": float(np.max(paired) - np.min(paired)) * 1e12,
        "slips": slip_count,
        "settle_ns": float(settle) * 1e9,
        "run_taus": float(run_taus),
    }
