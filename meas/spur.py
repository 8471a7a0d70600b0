import numpy as np

from meas import MeasError
from meas.edges import _number, _times


def reference_spur_dbc(edges, f_ref):
    edges = _times(edges, 4)
    f_ref = _number(f_ref, "f_ref")
    if f_ref <= 0:
        raise MeasError(f"reference frequency must be positive, not {f_ref}")

    # Whole reference periods only, so the f_ref bin does not leak
    periods = int(np.floor((edges[-1] - edges[0]) * f_ref * (1 + 1e-9)))
    if periods < 2:
        raise MeasError(f"record spans {periods} reference periods, at least 2 are needed")
    span = periods / f_ref
    edges = edges[edges < edges[0] + span * (1 - 1e-9)]

    index = np.arange(len(edges))
    slope, offset = np.polyfit(index, edges, 1)
    f_out = 1.0 / slope
    if f_out < 4 * f_ref:
        raise MeasError(f"output at {f_out:.4e} Hz is too slow to sample the {f_ref:.4e} Hz spur")
    ideal = offset + slope * index
    error = edges - ideal

    component = 2.0 / len(edges) * np.sum(error * np.exp(-2j * np.pi * f_ref * (ideal - ideal[0])))
    amplitude = abs(component)
    if amplitude == 0:
        raise MeasError("time-interval error has no component at the reference frequency")
    beta = 2 * np.pi * f_out * amplitude
    return float(20 * np.log10(beta / 2))
