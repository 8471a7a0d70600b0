import numpy as np

from meas import MeasError
from meas.edges import _number, _series


def average_power_mw(t, i_supply, vdd, start, stop):
    t, i_supply = _series(t, i_supply)
    vdd = _number(vdd, "vdd")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if vdd <= 0:
        raise MeasError(f"supply voltage must be positive, not {vdd}")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasError(f"window {start:.4e} to {stop:.4e} s is not inside the record")

    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    currents = np.interp(times, t, i_supply)
    charge = np.sum((currents[1:] + currents[:-1]) * np.diff(times)) / 2

    # ngspice counts current into the source's positive terminal, so a supply that
    # delivers power shows a negative current. A positive mean means a swapped probe.
    if charge >= 0:
        raise MeasError("mean supply current is not negative, the probe does not follow the ngspice sign")
    return float(-vdd * charge / (stop - start) * 1e3)
