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
