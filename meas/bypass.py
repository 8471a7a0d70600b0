import numpy as np

from meas import MeasError
from meas.edges import crossings

TAIL_EDGES = 3          # edges of each kind at the end of the record that fix the path delay
DELAY_SPREAD = 20e-12   # largest spread of the path delay over those edges
MATCH = 25e-12          # an output edge within this of a source edge plus the delay follows it
FOLLOWING_EDGES = 3     # the first edge from the new source and a whole phase after it


def _sorted_times(times, what):
    try:
        times = np.asarray(times, dtype=float)
    except (TypeError, ValueError):
        raise MeasError(f"{what} is not an array of numbers") from None
    if times.ndim != 1:
        raise MeasError(f"{what} is not a list of times")
    if not np.all(np.isfinite(times)):
        raise MeasError(f"{what} holds NaN or infinite times")
    if np.any(np.diff(times) <= 0):
        raise MeasError(f"{what} is not increasing")
    return times


def _preceding(source, times):
    """Latest source edge before each time, or NaN."""
    index = np.searchsorted(source, times, side="left") - 1
    found = np.full(len(times), np.nan)
    valid = index >= 0
    found[valid] = source[index[valid]]
    return found


# PATH DELAY

def path_delay(source, output):
    """Delay from source edges to the output edges they make, from the last edges of the record."""
    source = _sorted_times(source, "source edges")
    output = _sorted_times(output, "output edges")
    if len(output) < TAIL_EDGES:
        raise MeasError(f"only {len(output)} output edges, {TAIL_EDGES} needed at the end of the record")
    tail = output[-TAIL_EDGES:]
    delays = tail - _preceding(source, tail)
    if np.any(np.isnan(delays)):
        raise MeasError("an output edge at the end of the record has no source edge before it")
    if np.ptp(delays) > DELAY_SPREAD:
        raise MeasError(f"the output does not follow the source at the end of the record "
                        f"(delays {np.round(delays * 1e12, 1)} ps)")
    return float(np.mean(delays))


# FIRST EDGE FROM THE NEW SOURCE

def first_following_edge(source_rises, source_falls, output_rises, output_falls, least=FOLLOWING_EDGES):
    """First output edge of the unbroken run of edges, up to the end of the record, that follow the source.

    Rises follow rises and falls follow falls, each kind with its own path delay, taken from the last
    output edge of its kind. The run must hold at least `least` edges, so that one edge of each kind
    is checked against the other's delay. Returns (time, kind, rise delay, fall delay).
    """
    source = {"rise": _sorted_times(source_rises, "source rises"),
              "fall": _sorted_times(source_falls, "source falls")}
    output = {"rise": _sorted_times(output_rises, "output rises"),
              "fall": _sorted_times(output_falls, "output falls")}
    if least < 3:
        raise MeasError(f"at least 3 following edges are needed to check the path delay, not {least}")
    delay = {}
    for kind in ("rise", "fall"):
        if len(output[kind]) == 0:
            raise MeasError(f"no output {kind} in the record")
        before = _preceding(source[kind], output[kind][-1:])[0]
        if np.isnan(before):
            raise MeasError(f"the last output {kind} has no source {kind} before it")
        delay[kind] = float(output[kind][-1] - before)

    merged = sorted([(time, kind) for kind in ("rise", "fall") for time in output[kind]])
    kinds = [kind for _, kind in merged]
    if any(a == b for a, b in zip(kinds, kinds[1:])):
        raise MeasError("output rises and falls do not alternate")

    following = []
    for time, kind in reversed(merged):
        candidates = source[kind]
        expected = time - delay[kind]
        nearest = np.min(np.abs(candidates - expected)) if len(candidates) else np.inf
        if nearest > MATCH:
            break
        following.append((time, kind))
    if len(following) < least:
        raise MeasError(f"the output does not follow the source: {len(following)} edges at the end of "
                        f"the record fit it, {least} needed")
    first = following[-1]
    return first[0], first[1], delay["rise"], delay["fall"]


# SWITCH TIME

def switch_periods(ref_rises, first_edge, period):
    """Time from the last REF rise to the first edge of the new source at the output, in periods."""
    ref_rises = _sorted_times(ref_rises, "REF rises")
    if not period > 0:
        raise MeasError(f"nominal period must be positive, not {period}")
    before = ref_rises[ref_rises < first_edge]
    if len(before) == 0:
        raise MeasError("no REF edge before the first bypass edge at the output")
    if len(before) < len(ref_rises):
        raise MeasError("REF still runs after the output moved to the bypass clock")
    return float((first_edge - before[-1]) / period)


# SHORTEST PHASE

def shortest_phase(t, v, level, start, stop):
    """Shortest whole high or low phase between start and stop, as (width, kind, its start)."""
    if not stop > start:
        raise MeasError(f"empty window {start} to {stop}")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    marks = sorted([(time, "high") for time in rises] + [(time, "low") for time in falls])
    marks = [(time, kind) for time, kind in marks if start <= time <= stop]
    if len(marks) < 2:
        raise MeasError("no whole high or low phase in the window")
    widths = [(later[0] - earlier[0], earlier[1], earlier[0]) for earlier, later in zip(marks, marks[1:])]
    return min(widths)


# AGREEMENT WITH THE LOGIC'S OWN RUN

def switch_agreement(periods, rtl_periods, tolerance):
    """Difference of the transistor switch time from the RTL's, in periods; fails beyond tolerance."""
    for value, what in ((periods, "transistor switch time"), (rtl_periods, "RTL switch time"),
                        (tolerance, "tolerance")):
        if not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
            raise MeasError(f"{what} is not a finite number: {value!r}")
    difference = float(periods - rtl_periods)
    if abs(difference) > tolerance:
        raise MeasError(f"the transistor switch time ({periods:.3f} periods) lies {difference:+.3f} periods "
                        f"from the RTL's ({rtl_periods:.3f}), more than {tolerance:g}")
    return difference


# REF AHEAD OF FB

def ref_lead(ref_rises, fb_rises, intended, tolerance):
    """Time from the first REF rise to the first FB rise; fails if FB comes first or the lead is off."""
    ref_rises = _sorted_times(ref_rises, "REF rises")
    fb_rises = _sorted_times(fb_rises, "FB rises")
    if len(ref_rises) == 0 or len(fb_rises) == 0:
        raise MeasError("no REF or no FB rise in the record")
    if fb_rises[0] <= ref_rises[0]:
        raise MeasError(f"FB rises at {fb_rises[0] * 1e9:.3f} ns, before the first REF rise at "
                        f"{ref_rises[0] * 1e9:.3f} ns")
    lead = float(fb_rises[0] - ref_rises[0])
    if abs(lead - intended) > tolerance:
        raise MeasError(f"REF leads FB by {lead * 1e9:.3f} ns, not {intended * 1e9:.3f} ns within "
                        f"{tolerance * 1e9:.3f} ns")
    return lead
