import math
from dataclasses import dataclass

import numpy as np

from meas import MeasError
from meas.edges import _array, _number, _times


@dataclass
class Pairs:
    ref: np.ndarray          # REF edge of each comparison
    fb: np.ndarray           # FB edge of each comparison
    widths: np.ndarray       # fb - ref, negative when FB came first
    slip_times: np.ndarray   # the edge that found its own side's pulse still open
    slip_signs: np.ndarray   # +1 when REF gained a cycle, -1 when FB did


# PFD PAIRING

def _open_pulse(state):
    if state is None:
        return 0, 0.0
    try:
        side, opened = state
    except (TypeError, ValueError):
        raise MeasError(f"PFD state must be (side, time) or None, not {state!r}") from None
    if side not in (1, -1):
        raise MeasError(f"PFD side must be +1 (UP) or -1 (DN), not {side!r}")
    return side, _number(opened, "time of the open pulse")


def pfd_pairs(ref_rise, fb_rise, state=None):
    """Walk the merged edge stream through a tri-state PFD.

    An edge that arrives while its own side's pulse is still open is swallowed, as the PFD's
    flip-flop is already set, and counts as a slip. The pulse keeps the time of the edge that
    opened it, so the width after a slip is longer than a reference period. state gives a pulse
    already open before the first edge: (+1, REF time) for UP, (-1, FB time) for DN.
    """
    ref = _times(ref_rise, 1)
    fb = _times(fb_rise, 1)
    side, opened = _open_pulse(state)
    if side and opened > min(ref[0], fb[0]):
        raise MeasError("the open pulse starts after the first edge")

    # REF sorts first at a tie, which pairs the two as a zero width
    times = np.concatenate([ref, fb])
    is_ref = np.concatenate([np.ones(len(ref), bool), np.zeros(len(fb), bool)])
    order = np.lexsort((~is_ref, times))

    pair_ref, pair_fb, slip_times, slip_signs = [], [], [], []
    state = side
    for index in order:
        time, from_ref = times[index], is_ref[index]
        side = 1 if from_ref else -1
        if state == 0:
            state, opened = side, time
        elif state == side:
            slip_times.append(time)
            slip_signs.append(side)
        elif from_ref:
            pair_ref.append(time)
            pair_fb.append(opened)
            state = 0
        else:
            pair_ref.append(opened)
            pair_fb.append(time)
            state = 0

    ref_times = np.array(pair_ref, dtype=float)
    fb_times = np.array(pair_fb, dtype=float)
    return Pairs(ref_times, fb_times, fb_times - ref_times,
                 np.array(slip_times, dtype=float), np.array(slip_signs, dtype=int))


def slips(ref_rise, fb_rise, start=None, state=None):
    pairs = pfd_pairs(ref_rise, fb_rise, state)
    if start is None:
        return len(pairs.slip_times)
    return int(np.sum(pairs.slip_times >= _number(start, "start")))


# RAIL CYCLES

def rail_cycles(ref_rise, t, lo, hi, level, start):
    """REF edges after start at which either rail flag of the converter is asserted."""
    ref = _times(ref_rise, 1)
    t = _array(t, "time")
    lo = _array(lo, "lo")
    hi = _array(hi, "hi")
    level = _number(level, "level")
    start = _number(start, "start")
    if t.ndim != 1 or t.shape != lo.shape or t.shape != hi.shape or len(t) < 2:
        raise MeasError("time and flag arrays differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(lo)) and np.all(np.isfinite(hi))):
        raise MeasError("NaN or infinite flag sample")
    if np.any(np.diff(t) < 0):
        raise MeasError("time is not monotonic")

    ref = ref[ref >= start]
    if len(ref) == 0:
        raise MeasError("no REF edge after the start")
    if ref[-1] > t[-1] or ref[0] < t[0]:
        raise MeasError("REF edges reach outside the flag record")
    at_lo = np.interp(ref, t, lo) >= level
    at_hi = np.interp(ref, t, hi) >= level
    if np.any(at_lo & at_hi):
        raise MeasError("both rail flags asserted at once")
    return {"lo": int(np.sum(at_lo)), "hi": int(np.sum(at_hi)), "total": int(np.sum(at_lo | at_hi))}


# DECAY

def decay_ratio(widths, tolerance, near=0.4e-9):
    """Fitted ratio of successive width errors, from the first cycle within near of the final width."""
    widths = _array(widths, "widths")
    tolerance = _number(tolerance, "tolerance")
    near = _number(near, "near")
    if widths.ndim != 1 or len(widths) < 17 or not np.all(np.isfinite(widths)):
        raise MeasError("the decay needs at least 17 finite widths")
    if tolerance <= 0 or near <= 0:
        raise MeasError("tolerance and near must be positive")

    final = np.mean(widths[-16:])
    error = np.abs(widths - final)
    close = np.flatnonzero(error < near)
    if len(close) == 0:
        raise MeasError("the pulse width never came near its final value")
    chosen = [k for k in range(close[0], len(widths)) if error[k] > tolerance / 2]
    if len(chosen) < 3:
        raise MeasError("too few cycles above the noise floor to fit the decay")
    slope = np.polyfit(np.array(chosen, dtype=float), np.log(error[chosen]), 1)[0]
    ratio = math.exp(slope)
    if not 0 < ratio < 1:
        raise MeasError(f"the width error does not decay (ratio {ratio:.3f} per cycle)")
    return ratio


# LOCK VERDICT

def lock_verdict(ref_rise, fb_rise, step_time, window=16, tolerance=20e-12, state=None):
    """Lock on the last window comparisons, slips and settling from step_time on."""
    step_time = _number(step_time, "step_time")
    tolerance = _number(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasError("tolerance must be positive")
    if not isinstance(window, (int, np.integer)) or window < 2:
        raise MeasError(f"window must be an integer of at least 2, not {window!r}")
    window = int(window)

    pairs = pfd_pairs(ref_rise, fb_rise, state)
    after = np.maximum(pairs.ref, pairs.fb) >= step_time
    ref, widths = pairs.ref[after], pairs.widths[after]
    if len(ref) < window:
        raise MeasError(f"{len(ref)} comparisons after the step, the window needs {window}")
    slipped = pairs.slip_times[pairs.slip_times >= step_time]
    signs = pairs.slip_signs[pairs.slip_times >= step_time]

    # Last window
    tail = widths[-window:]
    final = float(np.mean(tail))
    in_window = int(np.sum(slipped >= ref[-window]))
    steady = bool(np.all(np.abs(tail - final) <= tolerance))
    locked = int(steady and in_window == 0)

    # Settling, against the final width, to 5 % of the first error after the step
    last_slip = float(slipped[-1]) if len(slipped) else None
    threshold = max(0.05 * abs(widths[0] - final), 2 * tolerance)
    outside = np.abs(widths - final) > threshold
    settled_at = ref[np.flatnonzero(outside)[-1]] if np.any(outside) else step_time
    if last_slip is not None:
        settled_at = max(settled_at, last_slip)

    return {
        "locked": locked,
        "pw_lock_ns": final * 1e9,
        "pw_spread_ps": float(np.max(tail) - np.min(tail)) * 1e12,
        "slips": len(slipped),
        "slips_ref": int(np.sum(signs > 0)),
        "slips_fb": int(np.sum(signs < 0)),
        "slips_in_window": in_window,
        "last_slip": last_slip,
        "settle_ns": float(settled_at - step_time) * 1e9,
        "first_width_ns": float(widths[0]) * 1e9,
        "ref": ref,
        "widths": widths,
    }


# MODEL AGAINST TRANSISTORS

def _width_sequences(transistor, model):
    """Both REF-to-FB sequences as arrays of one shape, finite."""
    transistor = _array(transistor, "transistor widths")
    model = _array(model, "model widths")
    if transistor.ndim != 1 or model.shape != transistor.shape:
        raise MeasError(f"width sequences differ in shape: {transistor.shape} and {model.shape}")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasError("NaN or infinite width")
    return transistor, model


def step_agreement(transistor, transistor_lock, model, model_lock, tolerance=20e-12):
    """Model against transistors on one phase step, both as REF-to-FB times from the same first comparison.

    The bandwidth error compares the decays fitted to each response (g = 1 - ratio), against the
    transistors. The sequence error is the largest difference of the two width errors until the
    transistors' error has decayed to 5 % of the step, as a share of the step.
    """
    transistor, model = _width_sequences(transistor, model)
    transistor_lock = _number(transistor_lock, "transistor lock width")
    model_lock = _number(model_lock, "model lock width")

    error_t = transistor - transistor_lock
    error_m = model - model_lock
    step = error_t[0]
    if abs(step) < 5 * tolerance:
        raise MeasError(f"a step of {step * 1e12:.1f} ps is too small to compare")
    decayed = np.flatnonzero(np.abs(error_t) <= 0.05 * abs(step))
    stop = int(decayed[0]) if len(decayed) else len(error_t) - 1
    sequence = float(np.max(np.abs(error_t[:stop + 1] - error_m[:stop + 1])) / abs(step) * 100)

    ratio_t = decay_ratio(transistor, tolerance)
    ratio_m = decay_ratio(model, tolerance)
    bandwidth = abs((1 - ratio_m) - (1 - ratio_t)) / (1 - ratio_t) * 100
    return {
        "step_error_pct": max(sequence, bandwidth),
        "sequence_error_pct": sequence,
        "bandwidth_error_pct": bandwidth,
        "ratio_transistor": ratio_t,
        "ratio_model": ratio_m,
        "compared_cycles": stop + 1,
    }


# SHORT RUN IN LOCK

def short_decay(widths, tolerance, least=5):
    """Ratio and final width of a first-order decay, w_k = w_end + A r^k, for a run too short to reach w_end.

    The successive differences d_k = A r^k (r - 1) carry the ratio on their own, so the final width
    need not be known: r from a straight line through log |d_k|, then w_end = w_k - d_k / (r - 1),
    averaged. Differences from the first one below tolerance / 2 on are left out, and the ones kept
    must share one sign, as a first-order loop's do.
    """
    widths = _array(widths, "widths")
    tolerance = _number(tolerance, "tolerance")
    if widths.ndim != 1 or len(widths) < least or not np.all(np.isfinite(widths)):
        raise MeasError(f"the decay needs at least {least} finite widths")
    if tolerance <= 0:
        raise MeasError("tolerance must be positive")
    steps = np.diff(widths)
    small = np.flatnonzero(np.abs(steps) <= tolerance / 2)
    kept = steps[:small[0]] if len(small) else steps
    if len(kept) < 3:
        raise MeasError(f"{len(kept)} width steps above the noise floor, at least 3 are needed")
    if np.any(np.sign(kept) != np.sign(kept[0])):
        raise MeasError("the width steps change sign: the correction overshoots or turns back")
    index = np.arange(len(kept), dtype=float)
    slope = np.polyfit(index, np.log(np.abs(kept)), 1)[0]
    ratio = math.exp(slope)
    if not 0 < ratio < 1:
        raise MeasError(f"the width error does not decay (ratio {ratio:.3f} per cycle)")
    final = float(np.mean(widths[:len(kept)] - kept / (ratio - 1)))
    return ratio, final


def short_step_agreement(transistor, model, model_lock, tolerance=20e-12):
    """Model against transistors on a phase step in lock, each as REF-to-FB times from the same first
    comparison, where the transistor run is too short to settle.

    The transistors' final width and both ratios come from short_decay. The bandwidth error compares
    g = 1 - ratio of the two, against the transistors; the sequence error is the largest difference
    of the two width errors over the run, as a share of the step.
    """
    transistor, model = _width_sequences(transistor, model)
    model_lock = _number(model_lock, "model lock width")

    ratio_t, lock_t = short_decay(transistor, tolerance)
    ratio_m, _ = short_decay(model, tolerance)
    error_t = transistor - lock_t
    error_m = model - model_lock
    step = error_t[0]
    if abs(step) < 5 * tolerance:
        raise MeasError(f"a step of {step * 1e12:.1f} ps is too small to compare")
    sequence = float(np.max(np.abs(error_t - error_m)) / abs(step) * 100)
    bandwidth = abs((1 - ratio_m) - (1 - ratio_t)) / (1 - ratio_t) * 100
    return {
        "step_error_pct": max(sequence, bandwidth),
        "sequence_error_pct": sequence,
        "bandwidth_error_pct": bandwidth,
        "ratio_transistor": ratio_t,
        "ratio_model": ratio_m,
        "lock_transistor": lock_t,
        "step": float(step),
    }


def cycle_counts(ref_rise, fb_rise, clk_rise, divide):
    """FB rises in each REF cycle and CLK rises over the whole run, from the first REF rise to the last.

    The loop runs at the right count when every REF cycle holds one FB rise and the run holds
    `divide` CLK rises a cycle. A CLK edge may sit within picoseconds of a REF edge and fall on either
    side of it as the phase moves, so the CLK total may differ by one.
    """
    ref = _times(ref_rise, 2)
    fb = _times(fb_rise, 0)
    clk = _times(clk_rise, 0)
    if isinstance(divide, bool) or not isinstance(divide, (int, np.integer)) or divide < 1:
        raise MeasError(f"divide must be a positive integer, not {divide!r}")
    fb_counts = np.array([np.sum((fb >= a) & (fb < b)) for a, b in zip(ref[:-1], ref[1:])], dtype=int)
    clk_total = int(np.sum((clk >= ref[0]) & (clk < ref[-1])))
    expected = divide * (len(ref) - 1)
    return {"fb": fb_counts, "clk": clk_total, "clk_expected": expected,
            "right": bool(np.all(fb_counts == 1) and abs(clk_total - expected) <= 1)}


# LOCK RUN AGAINST THE SETTLING RUN

def lock_run_check(widths, settled_lock, bound, tolerance=20e-12):
    """The lock run's correction of a phase step, held against the settling run's own lock width.

    The end width fitted to the short run must lie within bound of settled_lock, and what is left of
    the step at the last cycle must match the fitted ratio to within tolerance. Every cycle whose
    remaining step from settled_lock exceeds bound must move the width toward settled_lock; closer
    than that, the two runs' lock widths differ by more than the step left, so its sign says nothing.
    """
    widths = _array(widths, "widths")
    settled_lock = _number(settled_lock, "settled lock width")
    bound = _number(bound, "bound")
    tolerance = _number(tolerance, "tolerance")
    if bound <= 0 or tolerance <= 0:
        raise MeasError("bound and tolerance must be positive")
    ratio, final = short_decay(widths, tolerance)

    # End width and the share left
    offset = final - settled_lock
    step = widths[0] - final
    left = widths[-1] - final
    left_fit = step * ratio ** (len(widths) - 1)

    # Sign of each correction while the step left exceeds the bound
    remaining = widths - settled_lock
    judged = np.flatnonzero(np.abs(remaining[:-1]) > bound)
    wrong = [int(k) for k in judged if np.sign(widths[k + 1] - widths[k]) != -np.sign(remaining[k])]

    problems = []
    if abs(offset) > bound:
        problems.append(f"the fitted end width is {offset * 1e12:.1f} ps from the settling run's, "
                        f"beyond {bound * 1e12:.0f} ps")
    if abs(left - left_fit) > tolerance:
        problems.append(f"{left * 1e12:.1f} ps of the step is left after {len(widths) - 1} cycles, "
                        f"the fitted ratio gives {left_fit * 1e12:.1f} ps")
    if len(judged) == 0:
        problems.append(f"no cycle is more than {bound * 1e12:.0f} ps from the settling run's lock width")
    if wrong:
        problems.append(f"cycles {wrong} move away from the settling run's lock width")
    return {
        "ratio": ratio,
        "final": final,
        "offset": offset,
        "share_left": left / step,
        "share_fit": left_fit / step,
        "judged": len(judged),
        "wrong": wrong,
        "passed": not problems,
        "problems": problems,
    }
