import math
import re

import numpy as np

from meas import MeasError
from meas.duty import edges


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


# WINDOWS AND BANK

def window_rate(t, v, level, start, stop, cycles=2, drift=0.01):
    """Frequency over whole cycles from the first crossing of either sense after start.

    Each edge is paired with the edge of the same sense one cycle later, so a duty cycle away
    from 50 % does not enter. Periods that spread by more than drift of their mean fail.
    """
    times, _ = edges(t, v, level, start, stop)
    needed = 2 * cycles + 1
    if len(times) < needed:
        raise MeasError(f"{len(times)} edges in the window, {needed} needed")
    times = times[:needed]
    periods = times[2:] - times[:-2]
    spread = (np.max(periods) - np.min(periods)) / np.mean(periods)
    if spread > drift:
        raise MeasError(f"the period moves by {spread:.2%} in the window, not settled")
    return cycles / (times[-1] - times[0]), float(times[0]), float(times[-1])


def _subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise MeasError(f"no .subckt {name} in the netlist")
    return match.group(0)


def _length(key, line):
    match = re.search(rf"\b{key}=([0-9.eE+-]+)([a-zA-Z]*)", line)
    if match is None:
        raise MeasError(f"no {key}= on: {line.strip()}")
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}.get(match.group(2).lower())
    if scale is None:
        raise MeasError(f"unknown unit {match.group(2)!r} on: {line.strip()}")
    return float(match.group(1)) * scale


def bank_units(netlist_text, bits=5):
    """Capacitor gate area of each band bit (XU of ring_bitK), in units of bit 0's."""
    areas = []
    for bit in range(bits):
        lines = [line for line in _subckt(netlist_text, f"ring_bit{bit}").splitlines()
                 if re.match(r"^XU\s", line, re.IGNORECASE)]
        if len(lines) != 1:
            raise MeasError(f"ring_bit{bit} holds {len(lines)} XU capacitors, expected one")
        device = lines[0].split(";")[0]
        areas.append(_length("w", device) * _length("l", device))
    if areas[0] <= 0:
        raise MeasError("bit 0 capacitor has no area")
    return [area / areas[0] for area in areas]


def band_periods(units, period_0, period_31):
    """Period of every band at one code, linear in the bank capacitance that each band leaves in.

    A band bit at 1 takes its unit out, so band 0 carries every unit and band 31 none. The two
    measured bands fix the line, and the units place the others on it.
    """
    units = np.asarray(units, dtype=float)
    if units.ndim != 1 or len(units) == 0 or np.any(units <= 0):
        raise MeasError(f"bank units must be positive: {units}")
    if not (np.isfinite(period_0) and np.isfinite(period_31)) or not period_0 > period_31 > 0:
        raise MeasError(f"band 0 period {period_0:.4g} s must exceed band 31's {period_31:.4g} s")
    bands = np.arange(2 ** len(units))
    left_in = np.array([sum(units[k] for k in range(len(units)) if not (band >> k) & 1) for band in bands])
    return period_31 + (period_0 - period_31) * left_in / left_in[0]
