#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ring  # noqa: E402
from benches.common import STDCELLS, Environment, check_temperature, report  # noqa: E402
from meas import MeasError  # noqa: E402
from meas.duty import duty_pct, shortest_phase  # noqa: E402
from meas.edges import crossings, period_and_frequency  # noqa: E402
from meas.ring import band_periods, bank_units, window_rate  # noqa: E402
from meas.spice import RUNS, Session, read_wrdata  # noqa: E402

F_TARGET = 500e6
F_BYP = 600e6
EDGE = 60e-12
RING_START = 0.2e-9
BYP_DELAY = 0.3e-9       # from the start of each BYP period
RESET_RELEASE = 1e-9     # from BYP's start
TAKEOVER_CHECKS = (5e-9, 6e-9, 7e-9, 8e-9, 9e-9, 10e-9, 12e-9, 15e-9)  # from BYP's start, until CLK shows a loop cycle
BAND_SETTLE_CYCLES = 1.5 # after the band lines move to the chosen band
MEASURE_CYCLES = 8
SWITCH_TIME = 9e-9       # two ring and two BYP falling edges, with margin
BYP_CYCLES = 6
STEP = 30e-12            # 67 points a cycle at 500 MHz; within 0.05 % and 0.1 ps of 20 ps at tt and slow
BAND_LINES = ("band4", "band3", "band2", "band1", "band0")
RUN_LIMIT = 150e-9       # the transient's own end; every part stops it earlier

# BAND SEARCH
CAL_CODE = "00001111"    # st1 to st4 ZERO and st5 to st8 ONE, as the converter holds them under cal
SEARCH_BAND = 16         # the band the IP powers up in
PREDICTION_MARGIN = 1.06 # band 16 to the ends of the search, against the bank's shape at typical
SEARCH_AGREEMENT = 0.008 # output part against search window; the ring's supply still settles at slow_cold
START_SPEEDS = (1.6, 1.45, 1.3, 1.2, 1.1, 1.0, 0.92, 0.85, 0.78, 0.72, 0.66, 0.6)  # of typical, tried in turn
START_SKIP = 3           # the ring's first edge after en, then a whole cycle
WINDOW_REACH = (2.35, 2.6, 2.85, 3.1)  # predicted periods from a window's count to its stop, tried in turn
SEARCH_WINDOWS = 4       # bands measured toward the target at most


def band_levels(band, vdd):
    return [vdd if (band >> bit) & 1 else 0.0 for bit in (4, 3, 2, 1, 0)]


def deck(env):
    vdd = "{vdd}"
    byp_period = 1 / F_BYP
    lines = [env.preamble("clkout bench: ring, gfmux and outbuf into the fabric", os.path.expandvars(STDCELLS)).rstrip()]
    lines.append(f"""
* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS THROUGH KIT BUFFERS
* The bias gets en from power-up and starts at its operating point. The ring gets its own en
* edge, so it starts from a known state instead of waiting on metastability. The search holds
* the mux in reset with sel low and BYP stopped, so that only the ring and the divider switch.
Xen_bias en_bias vdd vdd 0 sg13g2_buf_1
Ven en_src 0 pwl(0 0 {RING_START:.4g} 0 {RING_START + EDGE:.4g} {vdd})
Xen en en_src vdd 0 sg13g2_buf_1
Vrstn rstn_src 0 pwl(0 0)
Xrstn rstn rstn_src vdd 0 sg13g2_buf_1
Vsel sel_src 0 pwl(0 0)
Xsel sel sel_src vdd 0 sg13g2_buf_1
Xclr_pll clr_pll 0 vdd 0 sg13g2_buf_1
Xclr_byp clr_byp 0 vdd 0 sg13g2_buf_1

* CODE LINES AT MID CODE
* Four lines at ZERO and four at ONE, as the converter holds them under cal.
Xst1 st1 0 vdd 0 sg13g2_buf_1
Xst2 st2 0 vdd 0 sg13g2_buf_1
Xst3 st3 0 vdd 0 sg13g2_buf_1
Xst4 st4 0 vdd 0 sg13g2_buf_1
Xst5 st5 vdd vdd 0 sg13g2_buf_1
Xst6 st6 vdd vdd 0 sg13g2_buf_1
Xst7 st7 vdd vdd 0 sg13g2_buf_1
Xst8 st8 vdd vdd 0 sg13g2_buf_1

* BAND LINES, BAND {SEARCH_BAND} UNTIL THE SEARCH STEPS THEM
""")
    for level, name in zip(band_levels(SEARCH_BAND, env.vdd), BAND_LINES):
        lines.append(f"V{name}_src {name}_src 0 pwl(0 {level:.4g})")
        lines.append(f"X{name} {name} {name}_src vdd 0 sg13g2_buf_1")
    lines.append(f"""
* BYP PIN, 600 MHZ FROM A KIT BUFFER
* BYP starts before the output part, because the mux's BYP enable is not cleared by rstn and can
* come up set; the BYP side then drops it on its first falling edge and the loop side follows.
* Until then the pulse runs at 0 V with its own timing. An alter of a pulse's timing during a run
* loses ngspice's breakpoints at its corners, so the bench only raises the high level.
Vbyp byp_src 0 pulse(0 0 {BYP_DELAY:.7g} {EDGE:.7g} {EDGE:.7g} {byp_period / 2 - EDGE:.7g} {byp_period:.7g})
Xbyp_drv byp byp_src vdd 0 sg13g2_buf_4
Cw_byp byp 0 50f

* BIAS, RING AND DIVIDER
Xbias en_bias vbn vbp vdd 0 bias
Xring st1 st2 st3 st4 st5 st6 st7 st8 band4 band3 band2 band1 band0 en vbp rout vdd 0 ring
Xdiv rout d2 d4 d8 vdd 0 div8
Xload_d2 nd2 d2 vdd 0 sg13g2_inv_1
Xload_d4 nd4 d4 vdd 0 sg13g2_inv_1
Xload_d8 nd8 d8 vdd 0 sg13g2_inv_1

* MUX AND OUTPUT BUFFER INTO THE FABRIC
Xmux rout byp sel clr_pll clr_byp rstn mux_out vdd 0 gfmux
Xbuf mux_out clk vdd 0 outbuf
XCclk clk 0 cap_cmim w=14.1u l=14.1u

* ESTIMATED WIRE LOADS
Cw_st1 st1 0 8f
Cw_st2 st2 0 8f
Cw_st3 st3 0 8f
Cw_st4 st4 0 8f
Cw_st5 st5 0 8f
Cw_st6 st6 0 8f
Cw_st7 st7 0 8f
Cw_st8 st8 0 8f
Cw_fb d8 0 10f
Cw_mux mux_out 0 8f
Cw_vbn vbn 0 10f
Cw_vbp vbp 0 10f

.options method=trap
* Source stepping alone, as in the ring bench: about 90 iterations to the operating point
.options noopiter gminsteps=0
.save v(rout) v(clk) v(byp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
""")
    return "\n".join(lines)


# STIMULUS BY ALTER

def _vector(points):
    return "[ " + " ".join(f"{value:.7g}" for value in points) + " ]"


def band_sources(env, segments):
    """alter lines that step the band lines through the segments, (band, from time) in order."""
    windows = [("", band, CAL_CODE, begin, begin, begin) for band, begin in segments]
    lines = []
    for bit, name in zip((4, 3, 2, 1, 0), BAND_LINES):
        source = ring.pwl(windows, lambda band, code, bit=bit: env.vdd if (band >> bit) & 1 else 0.0)
        lines.append(f"alter @v{name}_src[pwl] = {_vector(float(word) for word in source[4:-1].split())}")
    return lines


def mux_sources(env, start):
    """alter lines that raise BYP's high level now and release rstn RESET_RELEASE after start. BYP's
    pulses keep their timing from 0 s, so the first one is short when the alter falls in a high phase."""
    period = 1 / F_BYP
    return [f"alter @vbyp[pulse] = {_vector([0, env.vdd, BYP_DELAY, EDGE, EDGE, period / 2 - EDGE, period])}",
            f"alter @vrstn[pwl] = {_vector([0, 0, start + RESET_RELEASE, 0, start + RESET_RELEASE + EDGE, env.vdd])}"]


def select_source(env, at):
    return f"alter @vsel[pwl] = {_vector([0, 0, at, 0, at + EDGE, env.vdd])}"


# BAND SEARCH

def search_periods(netlist_text, f_start):
    """Every band's period at cal code, scaled from the start band by the bank's shape at typical."""
    shape = band_periods(bank_units(netlist_text), ring.typical_period(0, CAL_CODE),
                         ring.typical_period(31, CAL_CODE))
    return shape / shape[SEARCH_BAND] / f_start


def choose_band(found, target):
    """The measured band nearest target, and its step to the neighbour on the side of target.

    A neighbour that could lie nearer but was not measured fails the search.
    """
    if not found:
        raise MeasError("no band was measured")
    band = min(sorted(found), key=lambda b: abs(found[b] - target))
    toward = band - 1 if found[band] > target else band + 1
    if toward < 0 or toward > 31:
        toward = band + 1 if toward < 0 else band - 1
    elif toward not in found:
        shown = ", ".join(f"band {b} {found[b] / 1e6:.1f} MHz" for b in sorted(found))
        raise MeasError(f"{shown}: the search does not bracket {target / 1e6:.0f} MHz")
    if toward not in found:
        raise MeasError(f"band {band} has no measured neighbour")
    return band, abs(found[toward] / found[band] - 1)


def start_rate(t, v, level):
    """The start band's frequency over its last two whole cycles, once the ring has made START_SKIP
    crossings after en; None while the record holds too few crossings or the period still moves."""
    times = np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))
    times = times[times > RING_START]
    if len(times) < START_SKIP + 5:
        return None
    try:
        f, _, _ = window_rate(t, v, level, (times[-6] + times[-5]) / 2, t[-1])
    except MeasError:
        return None
    return f


def switched_in(previous, band):
    """Bank units that a band change switches in, which settle slower than units switched out."""
    return sum(2 ** bit for bit in range(5) if (previous >> bit) & 1 and not (band >> bit) & 1)


def next_band(found, band):
    """The unmeasured neighbour of band toward F_TARGET, or the other one at an end of the bank."""
    toward = band - 1 if found[band] > F_TARGET else band + 1
    if not 0 <= toward <= 31:
        toward = band + 1 if toward < 0 else band - 1
    return None if toward in found else toward


class Search:
    """Where the transient stands: its last time, the band lines' segments and BYP's start."""

    def __init__(self, step):
        self.step = step
        self.now = 0.0
        self.segments = [(SEARCH_BAND, 0.0)]
        self.mux_start = None


def find_band(env, spice, netlist_text, state):
    """Band nearest F_TARGET at cal code. The start band runs until two settled cycles are counted,
    its frequency predicts the band, and the bands from there toward F_TARGET run until two
    neighbours bracket it. BYP starts and rstn is released with the second of those windows."""
    level = env.vdd / 2
    typical = ring.typical_period(SEARCH_BAND, CAL_CODE)
    commands = [f"tran {state.step:.4g} {RUN_LIMIT:.4g} 0 {state.step:.4g}"]

    # START BAND
    start = None
    for speed in START_SPEEDS:
        t, waves = spice.advance(commands, RING_START + 4 * ring.WINDOW_MARGIN * typical / speed, "band_search")
        start = start_rate(t, waves["v(rout)"], level)
        if start is not None:
            break
        commands = ["resume"]
    if start is None:
        raise MeasError(f"band {SEARCH_BAND} holds no two settled cycles by {t[-1]:.3g} s, "
                        f"below {START_SPEEDS[-1]} of its typical speed")
    if 1 / start < ring.STEPS_PER_CYCLE * state.step:
        raise MeasError(f"band {SEARCH_BAND}: {1 / start / state.step:.1f} points a cycle")

    # BANDS TOWARD THE TARGET
    predicted = search_periods(netlist_text, start)
    band = int(np.argmin(np.abs(1 / predicted - F_TARGET)))
    found = {}
    while True:
        begin = t[-1] + state.step
        period = predicted[band] * PREDICTION_MARGIN * ring.WINDOW_MARGIN
        carry = ring.CARRY_CYCLES if switched_in(state.segments[-1][0], band) > ring.CARRY_UNITS else 0
        count_from = begin + (ring.SETTLE_CYCLES + carry) * period
        state.segments.append((band, begin))
        commands = band_sources(env, state.segments)
        if found and state.mux_start is None:
            state.mux_start = begin
            commands += mux_sources(env, begin)
        commands.append("resume")
        for reach in WINDOW_REACH:
            t, waves = spice.advance(commands, count_from + reach * predicted[band], "band_search")
            commands = ["resume"]
            try:
                f, _, _ = window_rate(t, waves["v(rout)"], level, count_from, t[-1])
                break
            except MeasError as error:
                if "needed" not in str(error) or reach == WINDOW_REACH[-1]:
                    raise MeasError(f"band {band}: {error}") from None
        if 1 / f < ring.STEPS_PER_CYCLE * state.step:
            raise MeasError(f"band {band}: {1 / f / state.step:.1f} points a cycle")
        found[band] = f
        try:
            chosen, band_step = choose_band(found, F_TARGET)
            break
        except MeasError:
            band = next_band(found, band)
            if len(found) == SEARCH_WINDOWS or band is None:
                raise
    state.now = t[-1]
    print(f"band search at cal code: band {SEARCH_BAND} {start / 1e6:.1f} MHz, then "
          + ", ".join(f"band {b} {f / 1e6:.1f} MHz" for b, f in found.items()))
    return chosen, found, band_step


# OUTPUT PART

def band_ready(state, band, f_band):
    """When the ring has settled in band, moving the band lines there if the search ended elsewhere."""
    if state.mux_start is None:
        raise MeasError("the search ended before BYP started")
    ready = state.now + state.step
    if state.segments[-1][0] != band:
        carry = ring.CARRY_CYCLES if switched_in(state.segments[-1][0], band) > ring.CARRY_UNITS else 0
        state.segments.append((band, ready))
        ready += (BAND_SETTLE_CYCLES + carry) / f_band
    return ready


def loop_start(t, clk, level, after, period):
    """Midway between the rises of CLK's first loop cycle after BYP's start, so that the duty
    window leaves that cycle out; None while CLK shows no cycle within 8 % of period. BYP pulses,
    which pass while the BYP enable is still up, run 17 % shorter."""
    rises = crossings(t, clk, level, "rise")
    rises = rises[rises > after]
    for first, second in zip(rises[:-1], rises[1:]):
        if abs((second - first) / period - 1) < 0.08:
            return float(first + second) / 2
    return None


def output_times(begin):
    """sel edge and end of the output part for a duty window from begin."""
    select = begin + MEASURE_CYCLES / F_TARGET * 1.1
    return select, select + SWITCH_TIME + BYP_CYCLES / F_BYP * 1.05


def measure(env, t, waves, begin, select, end):
    level = env.vdd / 2
    clk, rout, byp = waves["v(clk)"], waves["v(rout)"], waves["v(byp)"]

    # LOOP PATH AT 500 MHZ
    duty, cycles = duty_pct(t, clk, level, begin, select, least_cycles=MEASURE_CYCLES - 1)
    ring_duty, _ = duty_pct(t, rout, level, begin, select, least_cycles=MEASURE_CYCLES - 1)
    rises = crossings(t, clk, level, "rise")
    rises = rises[(rises >= begin) & (rises <= select)]
    _, f_clk = period_and_frequency(rises)
    periods = np.diff(rises)
    half = len(periods) // 2
    drift = abs(np.mean(periods[half:]) / np.mean(periods[:half]) - 1)
    # At ss and -40 C the ring's supply still settles in the window (0.75 % between its halves) and
    # that moved the duty by 0.04 %, so the check only stops a ring far from its steady state.
    if drift > 0.015:
        raise MeasError(f"the ring's period still moves by {drift:.2%} in the measured window")

    # BYP PATH THROUGH THE SWITCH
    # From the last CLK edge before sel moves, so that the switch's own phases count.
    both = np.sort(np.concatenate([crossings(t, clk, level, "rise"), crossings(t, clk, level, "fall")]))
    before = both[both < select]
    if len(before) == 0:
        raise MeasError("no CLK edge before sel moved")
    shortest, _, at = shortest_phase(t, clk, level, before[-1], end)
    steady_from = select + SWITCH_TIME
    byp_duty, _ = duty_pct(t, clk, level, steady_from, end, least_cycles=BYP_CYCLES - 1)
    rises = crossings(t, clk, level, "rise")
    _, f_byp = period_and_frequency(rises[rises >= steady_from])
    if abs(f_byp / F_BYP - 1) > 0.005:
        raise MeasError(f"CLK runs at {f_byp / 1e6:.1f} MHz after the switch, not on BYP")
    pin_shortest = shortest_phase(t, byp, level, steady_from, end)[0]

    return {
        "duty_pct": duty,
        "ring_duty_pct": ring_duty,
        "f_mhz": f_clk / 1e6,
        "duty_cycles": cycles,
        "byp_min_phase_ns": shortest * 1e9,
        "byp_min_phase_after_select_ns": (at - select) * 1e9,
        "byp_duty_pct": byp_duty,
        "byp_pin_min_phase_ns": pin_shortest * 1e9,
    }


def output_part(env, spice, state, band, f_band):
    """The record from the search on: the loop side takes CLK, 8 cycles in band, then sel moves to BYP."""
    ready = band_ready(state, band, f_band)

    # LOOP SIDE AT CLK
    level, vectors = env.vdd / 2, ("v(rout)", "v(clk)", "v(byp)")
    commands = band_sources(env, state.segments) + ["resume"]
    for wait in TAKEOVER_CHECKS:
        t, waves = spice.advance(commands, max(ready, state.mux_start + wait), "clkout", vectors)
        commands = ["resume"]
        begin = loop_start(t, waves["v(clk)"], level, state.mux_start, 1 / f_band)
        if begin is not None:
            break
    if begin is None:
        raise MeasError(f"CLK shows no loop cycle {TAKEOVER_CHECKS[-1] * 1e9:.0f} ns after BYP and rstn")
    begin = max(begin, ready)

    # DUTY WINDOW, SWITCH TO BYP AND BYP CYCLES
    select, end = output_times(begin)
    if end > RUN_LIMIT:
        raise MeasError(f"the output part ends at {end:.3g} s, beyond the run's {RUN_LIMIT:.3g} s")
    t, waves = spice.advance([select_source(env, select), "resume"], end, "clkout", vectors)
    print(f"output part: BYP from {state.mux_start * 1e9:.2f} ns, rstn released at "
          f"{(state.mux_start + RESET_RELEASE) * 1e9:.2f} ns, duty window from {begin * 1e9:.2f} ns, "
          f"sel at {select * 1e9:.2f} ns")
    return t, waves, begin, select, end


def main():
    env = Environment()
    env.folder.mkdir(parents=True, exist_ok=True)
    fastest = ring.typical_period(SEARCH_BAND, CAL_CODE) / START_SPEEDS[0]
    state = Search(min(fastest / ring.STEPS_PER_CYCLE, STEP))
    with Session(env.folder, "clkout", deck(env), timeout_s=1200) as spice:
        band, found, band_step = find_band(env, spice, env.netlist.read_text(), state)
        f_search = found[band]
        if abs(f_search / F_TARGET - 1) > band_step / 2:
            raise MeasError(f"band {band} runs at {f_search / 1e6:.1f} MHz at cal code, more than half its band "
                            f"step of {band_step:.2%} from {F_TARGET / 1e6:.0f} MHz")
        t, waves, begin, select, end = output_part(env, spice, state, band, f_search)
        figures = measure(env, t, waves, begin, select, end)
    check_temperature(spice.close(), env.temp)

    if abs(figures["f_mhz"] * 1e6 / f_search - 1) > SEARCH_AGREEMENT:
        raise MeasError(f"band {band} runs at {figures['f_mhz']:.1f} MHz with the mux and buffer, "
                        f"{f_search / 1e6:.1f} MHz in its search window")
    report({
        **figures,
        "band": band,
        "band_search_mhz": f_search / 1e6,
        "band_step_pct": band_step * 100,
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
        "cpu_min": sum(cpu for _, cpu, _ in RUNS) / 60,
    })


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"clkout bench failed: {error}", file=sys.stderr)
        sys.exit(1)
