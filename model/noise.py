import math

import numpy as np

from meas import MeasError

F_OUT = 500e6
DIVIDE = 8
BAND_LOW = 10e3              # integration range of the jitter figure
BAND_HIGH = 20e6

SOURCES = ("ring", "converter", "pfd", "ref_buffer", "divider")
FREQUENCIES = np.geomspace(BAND_LOW, BAND_HIGH, 121)
LEAST_CURRENT = 10e-6        # a crossing driven by less is a stack or keeper node that follows its neighbours


def choose_band(params, f_out=F_OUT):
    """The band whose cal code lies nearest f_out, as band search leaves it."""
    return min(params.bands, key=lambda band: abs(params.frequency(band, params.cal_code) - f_out))


def periodic_interp(x, xp, fp):
    order = np.argsort(xp)
    xp = np.asarray(xp, dtype=float)[order]
    fp = np.asarray(fp, dtype=float)[order]
    xp = np.concatenate([xp - 1, xp, xp + 1])
    fp = np.concatenate([fp, fp, fp])
    return np.interp(np.asarray(x) % 1.0, xp, fp)


def _at(spectrum, frequency):
    f, s = spectrum
    if not f[0] * 0.999 <= frequency <= f[-1] * 1.001:
        raise MeasError(f"{frequency:g} Hz is outside the noise sweep {f[0]:g} to {f[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(frequency), np.log(f), np.log(np.maximum(s, 1e-60)))))


# RING PHASE NOISE

def ring_time_psd(frequencies, isf, spectra, points, f0):
    """One-sided PSD of the free-running ring's time deviation, s^2/Hz, by group.

    Hajimiri and Lee's theory with the impulse sensitivity h(x) in seconds per coulomb: white noise
    near every harmonic adds mean(h^2 S_w), flicker near dc adds mean(h sqrt(S_f))^2, both divided by
    (2 pi df)^2. The three ring nodes are alike a third of a cycle apart, so n1 counts three times.
    The header's noise current is taken as steady over the cycle, with the sensitivity of vring.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    grid = (np.arange(20 * points) + 0.5) / (20 * points)
    x_points = np.arange(points) / points
    h = periodic_interp(grid, isf["phase"], isf["h"])
    omega2 = (2 * math.pi * frequencies) ** 2
    result = {}
    for sense in ("pu", "pd"):
        white = np.array([_at(spectra[k, sense], f0) for k in range(points)])
        base = np.array([[_at(spectra[k, sense], f) for f in frequencies] for k in range(points)])
        flicker = np.clip(base - white[:, None], 0.0, None)
        white_grid = periodic_interp(grid, x_points, white)
        term_white = np.mean(h ** 2 * white_grid)
        term_flicker = np.array([np.mean(h * periodic_interp(grid, x_points, np.sqrt(flicker[:, j]))) ** 2
                                 for j in range(len(frequencies))])
        result[f"ring_{sense}_white"] = 3 * term_white / omega2
        result[f"ring_{sense}_flicker"] = 3 * term_flicker / omega2
    heads = [key for key in spectra if key[1] == "head"]
    header = np.mean([[_at(spectra[key], f) for f in frequencies] for key in heads], axis=0)
    supply_h = float(np.mean(isf["supply_h"]))
    result["ring_header"] = supply_h ** 2 * header / omega2
    return result


# EDGE NOISE OF THE TIMING PATH

def edge_sources(crossings, vdd, frequencies):
    """Per source: white edge-time variance (s^2) and flicker edge-time PSD (s^2/Hz) at the frequencies.

    A node that crosses at slew dv/dt while its devices drive current I into it was ramping for
    t_m = (vdd / 2) / slew. White current noise S_w over that time gives a variance S_w t_m / (2 I^2),
    and slow (flicker) noise moves the crossing by t_m di / I.
    """
    result, skipped = {}, []
    for crossing in crossings:
        slew, current = crossing["slew"], crossing["current"]
        if slew <= 0 or current < LEAST_CURRENT:
            skipped.append(crossing["node"])
            continue
        ramp = vdd / 2 / slew
        f, s = crossing["spectrum"]
        white_at = min(max(1 / (4 * ramp), f[0]), f[-1])
        white = _at(crossing["spectrum"], white_at)
        flicker = np.array([max(_at(crossing["spectrum"], x) - white, 0.0) for x in frequencies])
        entry = result.setdefault(crossing["source"], {"white": 0.0, "flicker": np.zeros(len(frequencies)),
                                                       "nodes": 0})
        entry["white"] += white * ramp / (2 * current ** 2)
        entry["flicker"] = entry["flicker"] + flicker * ramp ** 2 / current ** 2
        entry["nodes"] += 1
    return result, skipped


def edge_time_psd(frequencies, sigma_white, flicker_psd, f_ref):
    """PSD of an edge-time sequence sampled once a reference cycle: white variance spread over 0 to f_ref/2."""
    return 2 * sigma_white ** 2 / f_ref + np.asarray(flicker_psd, dtype=float)


# LOOP

def loop_transfer(frequencies, f_ref, poles, carry_over):
    """Ring (high-pass) and input (low-pass) transfers of the sampled loop, in time units.

    The model's linearised loop has characteristic polynomial P(z) with the given poles. A ring's time
    deviation w enters as (z - 1) X = W - A E and an input time error r as E = X - R, which gives
    H_ring = (z - 1)(z - m) / P(z) and H_input = 1 - H_ring, m being the converter's carry-over.
    """
    z = np.exp(2j * math.pi * np.asarray(frequencies, dtype=float) / f_ref)
    characteristic = np.ones_like(z)
    for pole in poles:
        characteristic = characteristic * (z - pole)
    ring = (z - 1) * (z - carry_over) / characteristic
    return ring, 1 - ring


def shaped_jitter(frequencies, ring_psd, input_psd, f_ref, poles, carry_over):
    """Output time-deviation PSD of each source through the loop, and its rms over the band."""
    ring_gain, input_gain = loop_transfer(frequencies, f_ref, poles, carry_over)
    shaped = {}
    for name, psd in ring_psd.items():
        shaped[name] = np.abs(ring_gain) ** 2 * psd
    for name, psd in input_psd.items():
        shaped[name] = np.abs(input_gain) ** 2 * psd
    rms = {name: integrate_jitter(frequencies, psd) for name, psd in shaped.items()}
    return shaped, rms


# INTEGRATION

def integrate_jitter(frequencies, psd, low=BAND_LOW, high=BAND_HIGH):
    """rms time jitter in s from a one-sided time-deviation PSD, log-trapezoid from low to high."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(psd, dtype=float)
    if f.shape != s.shape or f.ndim != 1 or len(f) < 2:
        raise MeasError("frequency and PSD arrays must be one-dimensional and alike")
    if not (np.all(np.isfinite(s)) and np.all(s >= 0)):
        raise MeasError("PSD holds a negative, NaN or infinite value")
    if np.any(np.diff(f) <= 0) or f[0] > low * 1.0001 or f[-1] < high * 0.9999:
        raise MeasError(f"frequencies must rise and span {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 2001)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-300))))
    return math.sqrt(np.trapezoid(values, grid))


def phase_noise_dbc(psd, f_out):
    """L(f) in dBc/Hz of the output clock for a one-sided time-deviation PSD."""
    return 10 * np.log10((2 * math.pi * f_out) ** 2 * np.asarray(psd, dtype=float) / 2)


def summary(rms):
    """Total rms and each source's share of the variance, in ps and %."""
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    if not total > 0:
        raise MeasError("no noise at all: the estimate has no source")
    figures = {"jitter_ps": total * 1e12}
    for name in SOURCES:
        value = rms.get(name, 0.0)
        figures[f"{name}_ps"] = value * 1e12
        figures[f"share_{name}_pct"] = 100 * value ** 2 / total ** 2
    return figures
