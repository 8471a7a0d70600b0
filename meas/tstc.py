import numpy as np

from meas import MeasError
from meas.edges import crossings


def _first_rise(t, v, level, after, what):
    rises = crossings(t, v, level, "rise")
    later = rises[rises > after]
    if len(later) == 0:
        raise MeasError(f"{what} does not rise after {after * 1e9:.3f} ns")
    return float(later[0])


def chain_times(t, up, taps, vdd, after):
    """T_DLY, the eight stage delays and the chain time for the UP pulse that rises after `after`.

    taps holds d0 and the eight taps after it (t2 to t9), in chain order. The chain time is UP
    rising to the last tap rising, so T_DLY + 8 T_stage, each at vdd / 2.
    """
    if len(taps) != 9:
        raise MeasError(f"the chain needs d0 and eight taps, got {len(taps)} signals")
    half = vdd / 2
    start = _first_rise(t, up, half, after, "up")
    times = [start]
    for index, tap in enumerate(taps):
        times.append(_first_rise(t, tap, half, times[-1], f"tap {index}"))
    times = np.array(times)
    stages = np.diff(times[1:])
    if np.any(stages <= 0):
        raise MeasError("taps rise out of order")
    return {
        "t_dly_ns": (times[1] - times[0]) * 1e9,
        "t_stage_ns": float(np.mean(stages)) * 1e9,
        "t_stage_max_ns": float(np.max(stages)) * 1e9,
        "chain_ns": (times[-1] - times[0]) * 1e9,
    }


def _codes(segment, index):
    try:
        codes = np.asarray(segment, dtype=float)
    except (TypeError, ValueError):
        raise MeasError(f"segment {index} holds a code that is not a number") from None
    if codes.ndim != 1 or len(codes) < 2:
        raise MeasError(f"segment {index} needs at least two codes, got {codes.size}")
    if not np.all(np.isfinite(codes)):
        raise MeasError(f"segment {index} holds a NaN or infinite code")
    return codes


def code_memory(segments, names, least_step=1.0, rounds=20):
    """Carry-over and the memory left beyond it, from trains of equal UP pulses.

    segments holds the codes held after each pulse, one list a train, and names the width of each
    train. A train's settled code comes from its last two holds. The carry-over is the share of
    the old code that a train's first pulse leaves, averaged over each step and the same step
    back, as the loop model takes it. Memory is what the first pulse leaves beyond it.
    """
    segments = [_codes(segment, index) for index, segment in enumerate(segments)]
    if len(segments) != len(names):
        raise MeasError(f"{len(segments)} trains for {len(names)} names")
    if len(segments) < 3:
        raise MeasError(f"need at least three trains, got {len(segments)}")
    short = [index for index, codes in enumerate(segments) if len(codes) < 3]
    if short:
        raise MeasError(f"trains {short} hold fewer than three pulses")
    steps = list(zip(names[:-1], names[1:]))
    if any(before == after for before, after in steps):
        raise MeasError("a train follows one of the same width")

    carry = 0.0
    for _ in range(rounds):
        settled = np.array([(codes[-1] - carry * codes[-2]) / (1 - carry) for codes in segments])
        shares = {}
        for index, step in enumerate(steps, 1):
            old = segments[index - 1][-1]
            if abs(old - settled[index]) >= least_step:
                shares.setdefault(step, []).append((segments[index][0] - settled[index]) / (old - settled[index]))
        both = [np.mean(shares[step]) + np.mean(shares[step[::-1]]) for step in shares
                if step[::-1] in shares and step < step[::-1]]
        if not both:
            raise MeasError(f"no step of {least_step} line or more taken both ways")
        carry = float(np.mean(both) / 2)
        if not 0 <= carry < 0.6:
            raise MeasError(f"carry-over {carry:.3f} outside 0 to 0.6")

    settled = np.array([(codes[-1] - carry * codes[-2]) / (1 - carry) for codes in segments])
    memory = [float(codes[0] - carry * previous[-1] - (1 - carry) * target)
              for previous, codes, target in zip(segments[:-1], segments[1:], settled[1:])]
    worst = int(np.argmax(np.abs(memory)))
    return {
        "carry_over": carry,
        "settled": settled.tolist(),
        "memory": memory,
        "worst": worst + 1,
        "memory_lines": memory[worst],
    }


def recovery_time(t, v, rest, start, tolerance, stop=None):
    """Time from start until v stays within tolerance of rest, up to stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasError("time and value arrays differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("NaN or infinite sample")
    if tolerance <= 0:
        raise MeasError(f"tolerance must be positive, got {tolerance}")
    stop = t[-1] if stop is None else stop
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    away = np.flatnonzero(window & (np.abs(v - rest) > tolerance))
    if len(away) == 0:
        return 0.0
    last = away[-1]
    if last >= np.flatnonzero(window)[-1]:
        raise MeasError(f"not back within {tolerance * 1e3:.2f} mV of rest by {stop * 1e9:.2f} ns")
    return float(t[last + 1] - start)


def threshold_voltage(gate, current, target):
    """Gate voltage at which a rising drain current first reaches target."""
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if gate.ndim != 1 or gate.shape != current.shape or len(gate) < 2:
        raise MeasError("gate and current arrays differ in shape or are too short")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise MeasError("NaN or infinite sample")
    if np.any(np.diff(gate) <= 0):
        raise MeasError("the gate sweep does not rise")
    above = np.flatnonzero(current >= target)
    if len(above) == 0 or above[0] == 0:
        raise MeasError(f"the current does not cross {target:.3g} A inside the sweep")
    k = above[0]
    low, high = np.log(np.maximum(current[k - 1:k + 1], 1e-30))
    share = (np.log(target) - low) / (high - low)
    return float(gate[k - 1] + share * (gate[k] - gate[k - 1]))


def window_ratio(t, ramps, vdd, threshold, t_stage, after, top=0.95):
    """UP window over which each line moves the ring, over T_stage.

    A line moves the ring from when its ramp leaves vdd (top of vdd) until it falls through the
    code switch's threshold. On the ramp that span is also the span of UP widths it answers.
    """
    if not 0 < threshold < top * vdd:
        raise MeasError(f"threshold {threshold:.3f} V is not below {top:.2f} vdd")
    if t_stage <= 0:
        raise MeasError(f"T_stage must be positive, got {t_stage}")
    if len(ramps) == 0:
        raise MeasError("no ramps given")
    windows = []
    for index, ramp in enumerate(ramps):
        leaves = crossings(t, ramp, top * vdd, "fall")
        leaves = leaves[leaves > after]
        if len(leaves) == 0:
            raise MeasError(f"ramp {index} does not leave vdd after {after * 1e9:.2f} ns")
        ends = crossings(t, ramp, threshold, "fall")
        ends = ends[ends > leaves[0]]
        if len(ends) == 0:
            raise MeasError(f"ramp {index} does not fall through {threshold:.3f} V")
        windows.append(ends[0] - leaves[0])
    window = float(np.mean(windows))
    return {"window_ns": window * 1e9, "window_each_ns": (np.array(windows) * 1e9).tolist(),
            "window_ratio": window / t_stage}
