import math

import numpy as np

from meas import MeasError


def _bands(f_lo, f_hi):
    try:
        lo = np.asarray(f_lo, dtype=float)
        hi = np.asarray(f_hi, dtype=float)
    except (TypeError, ValueError):
        raise MeasError("band frequencies are not numbers") from None
    if lo.ndim != 1 or hi.ndim != 1 or len(lo) != len(hi):
        raise MeasError(f"band tables of unequal shape: {lo.shape} and {hi.shape}")
    if len(lo) < 2:
        raise MeasError("at least two bands are needed")
    if not (np.all(np.isfinite(lo)) and np.all(np.isfinite(hi))):
        raise MeasError("NaN or infinite band frequency")
    if np.any(lo <= 0):
        raise MeasError("band frequency not positive")
    if np.any(hi <= lo):
        bad = [k for k in range(len(lo)) if hi[k] <= lo[k]]
        raise MeasError(f"all-ZERO frequency not above all-ONE in bands {bad}")
    return lo, hi


def span_pct(f_lo, f_hi):
    """Per band, f(all ZERO) / f(all ONE) - 1, in percent."""
    lo, hi = _bands(f_lo, f_hi)
    return (hi / lo - 1) * 100


def overlap_pct(f_lo, f_hi):
    """For each band k below the top, (f_hi(k) - f_lo(k+1)) / (f_hi(k) - f_lo(k)) in percent."""
    lo, hi = _bands(f_lo, f_hi)
    return (hi[:-1] - lo[1:]) / (hi[:-1] - lo[:-1]) * 100


def overlap_min_pct(f_lo, f_hi):
    return float(np.min(overlap_pct(f_lo, f_hi)))


def step_pct(f_lo, f_hi):
    """For each band k below the top, f_lo(k+1) / f_lo(k) - 1 in percent; negative when not monotonic."""
    lo, _ = _bands(f_lo, f_hi)
    return (lo[1:] / lo[:-1] - 1) * 100


def used_steps(f_lo, f_hi, low_mhz=400.0, high_mhz=600.0):
    """Steps k to k+1 where either band reaches into the output range, so band search can use it."""
    lo, hi = _bands(f_lo, f_hi)
    used = (hi >= low_mhz) & (lo <= high_mhz)
    pairs = used[:-1] | used[1:]
    if not np.any(pairs):
        raise MeasError(f"no band reaches into {low_mhz:g} to {high_mhz:g} MHz")
    return step_pct(lo, hi)[pairs]


def summary(f_lo, f_hi):
    span = span_pct(f_lo, f_hi)
    step = step_pct(f_lo, f_hi)
    used = used_steps(f_lo, f_hi)
    figures = {
        "f_min_mhz": float(f_lo[0]),
        "f_max_mhz": float(f_hi[-1]),
        "overlap_min_pct": overlap_min_pct(f_lo, f_hi),
        "span_min_pct": float(np.min(span)),
        "span_max_pct": float(np.max(span)),
        "band_step_min_pct": float(np.min(step)),
        "band_step_max_pct": float(np.max(step)),
        "band_step_used_min_pct": float(np.min(used)),
        "band_step_used_max_pct": float(np.max(used)),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasError(f"{name} is not finite")
    return figures
