import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.common import STDCELLS, check_temperature
from meas import MeasError
from meas.edges import crossings
from meas.spice import read_wrdata, run
from model.params import LINES, PLAN_F_BOTTOM, PLAN_F_TOP, PLAN_SPAN, CornerParams

F_REF = 62.5e6
EDGE = 50e-12
RING_EN = 0.5e-9             # the bias starts at its operating point, the ring this much later
LINE_NAMES = [f"st{k}" for k in range(1, LINES + 1)]
BAND_NAMES = ["band4", "band3", "band2", "band1", "band0"]
SEARCH_BAND = 16             # band while cal holds the loop open at power-up
THREADS = int(os.environ.get("LAUPEL_THREADS", "3"))   # ngspice runs side by side, one thread each

# converter sweep
FIRST_PULSE = 4e-9
WIDTHS = [0.2e-9 + 0.33e-9 * k for k in range(31)]
LONG_WIDTH = 9.6e-9
SHORT_WIDTH = 0.15e-9
RECOVERY = 4.5e-9            # UP fall to the next pulse, above the chain's recovery at every corner
CHECK_HOLD = 16e-9           # three ring cycles at band 0, slow corner
MIDDLE_CHECK = 12            # sweep width (4.16 ns) whose hold is long too: the ring's rate near mid code,
                             # where the loop locks; the model's figures were taken with this hold
CONVERTER_BAND = 0           # the slowest ring, so the converter run takes the fewest time steps, when every
                             # band is measured; a run for one band loads the lines as that band does
                             # and its ring rates size that band's windows
CONVERTER_STEP = 100e-12

# PFD
PFD_START = 3e-9
PFD_SPACING = 12e-9
PFD_STEP = 40e-12

# start-up from a supply ramp
RAMP = 5e-9
STARTUP_STOP = 200e-9
STARTUP_STEP = 100e-12
STARTUP_TAIL = 20e-9         # end of the run that gives the settled values
STARTUP_TOLERANCE = 0.01
STARTUP_CYCLES = 4           # ring periods averaged, against the coarse step's edge error

# ring windows
PHASE_CYCLES = 0.6           # wait for a window's first edge, of either kind
SETTLE_CYCLES = 1
COUNT_CYCLES = 2
STEPS_PER_CYCLE = 50
WINDOW_MARGIN = 1.05         # on a period taken from measured windows of the same deck
RATE_MARGIN = 1.06           # on a period from the converter run's two long holds, whose ring
                             # drives a lighter load
BANK_RATIO = (2.0, 3.0)      # band 31 against band 0 at one code, bounds for a band's first windows
PLAN_SPEED = (0.6, 1.7)      # the ring against the plan, bounds for band_for's first window
GROUP_SPREAD = 1.15          # fastest against slowest expected rate of one run
CODE_SPACING = 0.1           # least code step between fine windows: every hold of the sweep, because
                             # the code switches' threshold shapes f within each line
LINE_EDGE = 100e-12
FINE_BANDS = (0, 31)
MAX_PASSES = 1               # passes over the bands that the caller wants at every code


# DECK PIECES

def ports(netlist_text, cell):
    """Port names of a subcircuit, as the netlist under test has them."""
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasError(f"no .subckt {cell} in the netlist")
    return [word.lower() for word in match.group(1).split() if "=" not in word and word.lower() != "params:"]


def instance(name, cell, netlist_text, nets):
    names = ports(netlist_text, cell)
    missing = [port for port in names if port not in nets]
    if missing:
        raise MeasError(f"{cell}: no net for ports {missing}")
    return f"{name} {' '.join(nets[port] for port in names)} {cell}"


def band_levels(band, vdd):
    return {name: vdd if (band >> bit) & 1 else 0.0 for name, bit in zip(BAND_NAMES, (4, 3, 2, 1, 0))}


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.5g}" for t, v in points) + ")"


def steps(levels, times, first):
    """PWL holding each level from its time, with LINE_EDGE transitions."""
    points = [(0.0, first)]
    for time, level in zip(times, levels):
        points += [(time, points[-1][1]), (time + LINE_EDGE, level)]
    return pwl(points)


def pulses(starts_widths, vdd):
    points = [(0.0, 0.0)]
    for start, width in starts_widths:
        points += [(start, 0.0), (start + EDGE, vdd), (start + EDGE + width, vdd), (start + 2 * EDGE + width, 0.0)]
    return pwl(points)


def control_block(vdd, ring=True):
    """Supplies, and the bias enabled from power-up so that it starts at its operating point."""
    lines = [
        "* SUPPLIES AND ENABLE",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "Xen_bias en_bias vdrv vdrv 0 sg13g2_buf_1",
        "Xbias en_bias vbn vbp vdd 0 bias",
    ]
    if ring:
        # The ring starts a little after the operating point, from the state that en parks it in
        lines += [f"Ven en_src 0 PWL(0 0 {RING_EN:.4g} 0 {RING_EN + 80e-12:.4g} {vdd:.4g})",
                  "Xen en en_src vdrv 0 sg13g2_buf_1"]
    return "\n".join(lines)


def control_end(step, stop, name, vectors):
    return "\n".join([
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(vectors)}",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata {name}.txt {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


def simulate(env, folder, name, text, vectors, timeout_s=1800):
    log = run(text, folder, name, timeout_s=timeout_s)
    check_temperature(log, env.temp)
    return read_wrdata(folder / f"{name}.txt", vectors)


def mean_between(t, v, start, stop):
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, t, v)))


def code_of(levels, vdd):
    return float(sum(1 - level / vdd for level in levels))


def first_after(times, time, what):
    later = times[times > time]
    if len(later) == 0:
        raise MeasError(f"no {what} after {time * 1e9:.2f} ns")
    return float(later[0])


def ring_rate(t, out, vdd, start, stop, what):
    """Frequency from the rising edges of out between start and stop."""
    inside = (t >= start) & (t <= stop)
    rises = crossings(t[inside], out[inside], vdd / 2, "rise")
    if len(rises) < 3:
        raise MeasError(f"{what}: {len(rises)} ring edges, the ring does not run")
    return (len(rises) - 1) / (rises[-1] - rises[0]), rises


# CONVERTER

def converter_schedule():
    """UP pulses: two blocked by cal, three shortest, the sweep, then carry-over steps from both rails.

    The sweep spaces pulses by their width and RECOVERY, far below a reference period, to save run
    time. The first, a middle and the last holds are long, so the ring's rate with its real held
    lines can be read at both ends of the code and near mid code.
    """
    train, marks = [], {}
    start = FIRST_PULSE
    for _ in range(2):
        train.append((start, 4e-9))
        start += 12e-9
    marks["release"] = start - 3e-9
    for _ in range(3):
        train.append((start, SHORT_WIDTH))
        start += SHORT_WIDTH + RECOVERY
    for index, width in enumerate(WIDTHS):
        train.append((start, width))
        start += width + (CHECK_HOLD if index in (0, MIDDLE_CHECK, len(WIDTHS) - 1) else RECOVERY)
    middle = 4.1e-9
    for width in [LONG_WIDTH, middle, middle, middle, SHORT_WIDTH, middle, middle, middle]:
        train.append((start, width))
        start += width + RECOVERY
    return train, marks, start


def converter_deck(env, train, release, stop, netlist_text, band=CONVERTER_BAND):
    vdd = env.vdd
    nets = {port: port for port in ["up", "cal", "lo", "hi", "vbn", "vdd"] + LINE_NAMES + BAND_NAMES}
    nets.update({"vss": "0", "en": "en", "vbp": "vbp", "out": "ring_out"})
    bands = band_levels(band, vdd)
    lines = [env.preamble("model bench, converter c(PW) and carry-over", STDCELLS).rstrip(), "",
             control_block(vdd), "",
             "* UP THROUGH A KIT BUFFER",
             f"Vsrc src 0 {pulses(train, vdd)}",
             "Rsrc src src_r 50",
             "Xdrv up src_r vdrv 0 sg13g2_buf_2",
             "Cw_up up 0 6f",
             "",
             "* CAL FROM A KIT BUFFER",
             f"Vcal cal_src 0 PWL(0 {vdd:.4g} {release:.6g} {vdd:.4g} {release + 0.1e-9:.6g} 0)",
             "Xcal cal cal_src vdrv 0 sg13g2_buf_1",
             "",
             f"* BAND {band}"]
    lines += [f"V{name} {name} 0 {level:.4g}" for name, level in bands.items()]
    lines += ["", "* CONVERTER, ITS LINES AND THE RING THEY LOAD",
              instance("Xdut", "tstc", netlist_text, nets),
              instance("Xring", "ring", netlist_text, nets),
              "Xout ring_out_n ring_out vdrv 0 sg13g2_inv_2",
              "Cw_out ring_out 0 20f",
              "Xlo lo_n lo vdrv 0 sg13g2_inv_1",
              "Xhi hi_n hi vdrv 0 sg13g2_inv_1"]
    lines += [f"Cw_{line} {line} 0 8f" for line in LINE_NAMES]
    lines.append("")
    vectors = ["v(up)", "v(xdut.s)", "v(lo)", "v(hi)", "v(ring_out)"] + [f"v({line})" for line in LINE_NAMES]
    return "\n".join(lines) + "\n" + control_end(CONVERTER_STEP, stop, "converter", vectors), vectors


def converter(env, folder, netlist_text, band=CONVERTER_BAND):
    train, marks, stop = converter_schedule()
    text, vectors = converter_deck(env, train, marks["release"], stop, netlist_text, band)
    t, w = simulate(env, folder, "converter", text, vectors)
    vdd = env.vdd
    half = vdd / 2
    rises = crossings(t, w["v(up)"], half, "rise")
    falls = crossings(t, w["v(up)"], half, "fall")
    strobe_falls = crossings(t, w["v(xdut.s)"], half, "fall")
    if len(rises) != len(train):
        raise MeasError(f"{len(rises)} UP pulses at the converter for {len(train)} sent")

    def hold(index):
        """Lines, code, flags and ring rate while the strobe after pulse index holds."""
        fall = first_after(falls, rises[index], "UP fall")
        strobe = first_after(strobe_falls, fall, "strobe end")
        start = strobe + 1e-9
        stop_at = (rises[index + 1] if index + 1 < len(rises) else stop) - 0.3e-9
        levels = [mean_between(t, w[f"v({line})"], start, stop_at) for line in LINE_NAMES]
        rate = None
        if stop_at - start > 0.6 * CHECK_HOLD:
            rate, _ = ring_rate(t, w["v(ring_out)"], vdd, start, stop_at, f"hold after pulse {index}")
        return {
            "width": fall - rises[index], "strobe_delay": strobe - fall, "lines": levels,
            "code": code_of(levels, vdd), "lo": mean_between(t, w["v(lo)"], start, stop_at) > half,
            "hi": mean_between(t, w["v(hi)"], start, stop_at) > half, "ring": rate,
        }

    # cal holds its code and blocks the strobe; the code after release, before the first strobe
    cal_levels = [mean_between(t, w[f"v({line})"], marks["release"] + 0.5e-9, rises[2] - 0.3e-9)
                  for line in LINE_NAMES]
    cal_window = (t > FIRST_PULSE - 1e-9) & (t < marks["release"])
    if np.max(w["v(xdut.s)"][cal_window]) > 0.2 * vdd:
        raise MeasError("cal does not block the strobe")

    sweep_first = 2 + 3
    holds = [hold(sweep_first + k) for k in range(len(WIDTHS))]
    short = [hold(2 + k) for k in range(3)]
    tail = [hold(sweep_first + len(WIDTHS) + k) for k in range(8)]

    # carry-over from both rails
    from_top = carry_from_step(*(tail[k]["code"] for k in (0, 1, 3)))
    from_bottom = carry_from_step(*(tail[k]["code"] for k in (4, 5, 7)))
    carry = 0.5 * (from_top + from_bottom)
    if not 0 <= carry < 0.6:
        raise MeasError(f"carry-over {from_top:.3f} and {from_bottom:.3f} outside 0 to 0.6")

    # each sweep step held one strobe, so take the old code's share back out
    widths = np.array([h["width"] for h in holds])
    seen = np.array([h["code"] for h in holds])
    settled = settled_codes(seen, short[-1]["code"], carry)

    return {
        "holds": holds, "short": short, "tail": tail, "cal_levels": cal_levels,
        "cal_code": code_of(cal_levels, vdd), "carry_from_top": from_top, "carry_from_bottom": from_bottom,
        "carry_over": carry, "up_width": widths, "code_seen": seen, "code": settled,
        "strobe_delay": float(np.median([h["strobe_delay"] for h in holds])),
    }


def carry_from_step(rail, first, settled):
    """Share of the old code kept by one strobe: first = m rail + (1 - m) settled."""
    if abs(rail - settled) < 2:
        raise MeasError(f"the carry-over step is too small ({rail:.2f} to {settled:.2f} lines)")
    return (first - settled) / (rail - settled)


def settled_codes(seen, before, carry):
    """Codes each pulse would settle at, from codes each held after one strobe."""
    seen = np.asarray(seen, dtype=float)
    previous = np.concatenate([[before], seen[:-1]])
    return (seen - carry * previous) / (1 - carry)


def flag_thresholds(conv):
    """Codes at which lo and hi change along the sweep, between the two holds that straddle each."""
    holds = conv["holds"]
    codes = np.array([h["code"] for h in holds])
    lo = np.array([h["lo"] for h in holds])
    hi = np.array([h["hi"] for h in holds])
    if not lo[0] or lo[-1] or hi[0] or not hi[-1]:
        raise MeasError(f"flags at the sweep's ends: lo {lo[0]}, {lo[-1]}, hi {hi[0]}, {hi[-1]}")
    k_lo = int(np.flatnonzero(~lo)[0])
    k_hi = int(np.flatnonzero(hi)[0])
    if np.any(lo[k_lo:]) or not np.all(hi[k_hi:]):
        raise MeasError("a rail flag toggles more than once along the sweep")
    return 0.5 * (codes[k_lo - 1] + codes[k_lo]), 0.5 * (codes[k_hi - 1] + codes[k_hi])


# PFD

def pfd_deck(env, edges_ref, edges_fb, stop, netlist_text):
    vdd = env.vdd
    nets = {port: port for port in ["up", "cal", "lo", "hi", "vbn", "vdd"] + LINE_NAMES + BAND_NAMES}
    nets["vss"] = "0"

    def clock(times):
        points = [(0.0, 0.0)]
        for time in times:
            points += [(time, 0.0), (time + 60e-12, vdd), (time + 3e-9, vdd), (time + 3.06e-9, 0.0)]
        return pwl(points)

    lines = [env.preamble("model bench, PFD delay and reset pulse", STDCELLS).rstrip(), "",
             control_block(vdd, ring=False), "",
             "* REF AND FB THROUGH KIT BUFFERS",
             f"Vref ref_src 0 {clock(edges_ref)}",
             "Rref ref_src ref_pin 50",
             "Xref ref ref_pin vdrv 0 sg13g2_buf_2",
             f"Vfb fb_src 0 {clock(edges_fb)}",
             "Rfb fb_src fb_pin 50",
             "Xfb fb fb_pin vdrv 0 sg13g2_buf_2",
             "Cw_fb fb 0 10f",
             "Xpfd ref fb up dn vdd 0 pfd",
             "Cw_up up 0 6f",
             "Xdn dn_n dn vdrv 0 sg13g2_inv_1",
             "",
             "* THE CONVERTER AS UP LOAD, HELD AT CAL",
             "Vcal cal 0 {vdd}"]
    lines += [f"V{name} {name} 0 {level:.4g}" for name, level in band_levels(SEARCH_BAND, vdd).items()]
    lines += [instance("Xload", "tstc", netlist_text, nets)]
    lines += [f"Cw_{line} {line} 0 80f" for line in LINE_NAMES]
    lines.append("")
    vectors = ["v(ref)", "v(fb)", "v(up)"]
    return "\n".join(lines) + "\n" + control_end(PFD_STEP, stop, "pfd", vectors), vectors


def pfd(env, folder, netlist_text):
    leads = [2e-9, 5e-9, -2e-9, -2e-9]        # FB after REF; the last two lead
    ref, fb = [], []
    start = PFD_START
    for lead in leads:
        ref.append(start + max(0.0, -lead))
        fb.append(start + max(0.0, lead))
        start += PFD_SPACING
    text, vectors = pfd_deck(env, ref, fb, start, netlist_text)
    t, w = simulate(env, folder, "pfd", text, vectors)
    half = env.vdd / 2
    ref_rises = crossings(t, w["v(ref)"], half, "rise")
    fb_rises = crossings(t, w["v(fb)"], half, "rise")
    up_rises = crossings(t, w["v(up)"], half, "rise")
    up_falls = crossings(t, w["v(up)"], half, "fall")
    if len(ref_rises) != len(leads) or len(fb_rises) != len(leads):
        raise MeasError(f"{len(ref_rises)} REF and {len(fb_rises)} FB edges at the PFD for {len(leads)} sent")
    delays, resets, short = [], [], []
    for k, lead in enumerate(leads):
        first = min(ref_rises[k], fb_rises[k])
        rise = first_after(up_rises, first - 0.1e-9, "UP rise")
        fall = first_after(up_falls, rise, "UP fall")
        if lead > 0:
            delays.append(rise - ref_rises[k])
            resets.append((fall - rise) - (fb_rises[k] - ref_rises[k]))
        else:
            short.append(fall - rise)
    if max(resets) - min(resets) > 30e-12:
        raise MeasError(f"the reset pulse depends on the lead: {[round(r * 1e12) for r in resets]} ps")
    return {"pfd_delay": float(np.mean(delays)), "pfd_reset": float(np.mean(resets)),
            "short_up": float(np.mean(short))}


# START-UP

def startup_deck(env, netlist_text):
    vdd = env.vdd
    nets = {port: port for port in ["up", "cal", "lo", "hi", "vbn", "vdd", "en", "vbp"] + LINE_NAMES + BAND_NAMES}
    nets.update({"vss": "0", "out": "out"})
    lines = [env.preamble("model bench, start-up from a supply ramp", STDCELLS).rstrip(), "",
             "* SUPPLY RAMP",
             f"Vdd vdd 0 PWL(0 0 {RAMP:.4g} {vdd:.4g})",
             "",
             "* EN, CAL AND BAND 16 FROM POWER-UP, UP LOW",
             "Xen en vdd vdd 0 sg13g2_buf_1",
             "Xcal cal vdd vdd 0 sg13g2_buf_1",
             "Xup up 0 vdd 0 sg13g2_buf_1"]
    for name, level in band_levels(SEARCH_BAND, vdd).items():
        lines.append(f"X{name} {name} {'vdd' if level else '0'} vdd 0 sg13g2_buf_1")
    lines += ["",
              "* BIAS, CONVERTER AND RING WITH ITS LOADS",
              "Xbias en vbn vbp vdd 0 bias",
              instance("Xdut", "tstc", netlist_text, nets),
              instance("Xring", "ring", netlist_text, nets),
              "Xdiv out d2 d4 d8 vdd 0 div8",
              "Xmux out byp 0 0 0 vdd mux_out vdd 0 gfmux",
              "Vbyp byp 0 0",
              "Cmux mux_out 0 8f"]
    lines += [f"Cw_{line} {line} 0 8f" for line in LINE_NAMES]
    lines.append("")
    vectors = ["v(vbn)", "v(xdut.vbt)", "v(out)"]
    return "\n".join(lines) + "\n" + control_end(STARTUP_STEP, STARTUP_STOP, "startup", vectors), vectors


def settled_after(t, v, tail_start, tolerance):
    """Last time v lies outside tolerance of its mean over the tail, and that mean."""
    final = float(np.mean(v[t >= tail_start]))
    outside = np.flatnonzero(np.abs(v - final) > tolerance * abs(final))
    return (float(t[outside[-1]]) if len(outside) else float(t[0])), final


def startup_figures(t, vbn, vbt, out, vdd, stop=STARTUP_STOP):
    """Time from the start of the supply ramp until vbn, vbt and the ring period hold within STARTUP_TOLERANCE."""
    tail = stop - STARTUP_TAIL
    bias_at, vbn_final = settled_after(t, vbn, tail, STARTUP_TOLERANCE)
    chain_at, vbt_final = settled_after(t, vbt, tail, STARTUP_TOLERANCE)
    for name, value in (("vbn", vbn_final), ("vbt", vbt_final)):
        if not 0.15 * vdd < value < 0.85 * vdd:
            raise MeasError(f"{name} ends at {value:.3f} V: the bias did not start")
    rises = crossings(t, out, vdd / 2, "rise")
    late = rises[rises >= tail]
    if len(late) < STARTUP_CYCLES + 1:
        raise MeasError(f"{len(late)} ring edges in the last {STARTUP_TAIL * 1e9:.0f} ns: the ring does not run")
    period = (late[-1] - late[0]) / (len(late) - 1)
    averaged = (rises[STARTUP_CYCLES:] - rises[:-STARTUP_CYCLES]) / STARTUP_CYCLES
    off = np.flatnonzero(np.abs(averaged / period - 1) > STARTUP_TOLERANCE)
    ring_at = float(rises[off[-1] + STARTUP_CYCLES]) if len(off) else float(rises[0])
    startup = max(bias_at, chain_at, ring_at)
    if startup > tail:
        raise MeasError(f"not settled {tail * 1e9:.0f} ns after the supply ramp began")
    return {"startup_ns": startup * 1e9, "startup_bias_ns": bias_at * 1e9, "startup_chain_ns": chain_at * 1e9,
            "startup_ring_ns": ring_at * 1e9, "startup_ring_mhz": 1e-6 / period, "startup_vbn": vbn_final,
            "startup_vbt": vbt_final}


def startup(env, folder, netlist_text):
    text, vectors = startup_deck(env, netlist_text)
    t, w = simulate(env, folder, "startup", text, vectors)
    return startup_figures(t, w["v(vbn)"], w["v(xdut.vbt)"], w["v(out)"], env.vdd)


# RING

def ring_deck(env, windows, step, name, netlist_text):
    """windows: (band, lines, start, stop). One ring run through every window."""
    vdd = env.vdd
    nets = {port: port for port in LINE_NAMES + BAND_NAMES + ["en", "vbp", "vdd"]}
    nets.update({"out": "out", "vss": "0", "vdd": "vdd_ring"})
    lines = [env.preamble(f"model bench, ring windows {name}", STDCELLS).rstrip(), "",
             control_block(vdd), "Vring vdd_ring 0 {vdd}", "",
             "* RING, LOADED BY THE DIVIDER AND THE MUX",
             instance("Xring", "ring", netlist_text, nets),
             "Xdiv out d2 d4 d8 vdd 0 div8",
             "Xmux out byp 0 0 0 vdd mux_out vdd 0 gfmux",
             "Vbyp byp 0 0",
             "Cmux mux_out 0 8f",
             "", "* HELD LINES AND BAND BITS, STEPPED BETWEEN WINDOWS"]
    times = [window[2] for window in windows[1:]]
    for k, line in enumerate(LINE_NAMES):
        levels = [window[1][k] for window in windows]
        lines.append(f"V{line} {line} 0 {steps(levels[1:], times, levels[0])}")
    for name_bit, bit in zip(BAND_NAMES, (4, 3, 2, 1, 0)):
        levels = [vdd if (window[0] >> bit) & 1 else 0.0 for window in windows]
        lines.append(f"V{name_bit} {name_bit} 0 {steps(levels[1:], times, levels[0])}")
    lines.append("")
    vectors = ["v(out)", "v(d8)"]
    return "\n".join(lines) + "\n" + control_end(step, windows[-1][3], name, vectors), vectors


def window_plan(cases):
    """Windows and time step for cases (band, lines, low, high), low and high bounding each ring frequency.

    A window waits for its first edge, lets one cycle settle and counts two, all at the low bound; the
    step gives STEPS_PER_CYCLE points a cycle at the highest bound of the run.
    """
    length = PHASE_CYCLES + SETTLE_CYCLES + COUNT_CYCLES
    time = RING_EN + 1 / cases[0][2]
    windows = []
    for band, levels, low, _ in cases:
        windows.append((band, levels, time, time + length / low))
        time += length / low
    step = 1 / (STEPS_PER_CYCLE * max(case[3] for case in cases))
    return windows, step


def ring_run(env, folder, name, cases, netlist_text):
    """cases: (band, lines, low, high). One run through a window for each case."""
    windows, step = window_plan(cases)
    text, vectors = ring_deck(env, windows, step, name, netlist_text)
    t, w = simulate(env, folder, name, text, vectors)
    d8_rises = crossings(t, w["v(d8)"], env.vdd / 2, "rise")
    results = []
    for band, levels, start, stop in windows:
        try:
            frequency, delay = window_figures(t, w["v(out)"], d8_rises, start, stop, env.vdd)
        except MeasError as error:
            raise MeasError(f"{name}: band {band}, code {code_of(levels, env.vdd):.2f}: {error}") from None
        results.append({"band": band, "code": code_of(levels, env.vdd), "f": frequency, "divider_delay": delay,
                        "step": step, "points_per_cycle": 1 / (frequency * step)})
    return results


def window_figures(t, out, d8_rises, start, stop, vdd):
    """Ring frequency over two cycles after a settling one, and the delay from a ring rising edge to d8.

    The cycles are counted on edges of the kind that comes first in the window.
    """
    inside = (t >= start) & (t <= stop)
    rises = crossings(t[inside], out[inside], vdd / 2, "rise")
    falls = crossings(t[inside], out[inside], vdd / 2, "fall")
    edges = min(rises, falls, key=lambda times: times[0] if len(times) else math.inf)
    if len(edges) < 1 + SETTLE_CYCLES + COUNT_CYCLES:
        raise MeasError(f"{len(edges)} ring edges of a kind in the window, too few to settle and count")
    counted = edges[SETTLE_CYCLES:]
    periods = np.diff(counted)
    if np.ptp(periods) > 0.02 * np.mean(periods):
        raise MeasError(f"the period drifts by {np.ptp(periods) / np.mean(periods):.1%}")
    frequency = (len(counted) - 1) / (counted[-1] - counted[0])
    divided = d8_rises[(d8_rises > counted[0]) & (d8_rises < counted[-1])]
    delays = [edge - rises[rises < edge][-1] for edge in divided if np.any(rises < edge)]
    return float(frequency), float(np.mean(delays)) if delays else math.nan


def ring_groups(cases):
    """Cases split into runs whose expected rates lie within GROUP_SPREAD, each in band and code order."""
    def middle(case):
        return math.sqrt(case[2] * case[3])

    groups = []
    for case in sorted(cases, key=middle):
        if groups and middle(case) <= GROUP_SPREAD * middle(groups[-1][0]):
            groups[-1].append(case)
        else:
            groups.append([case])
    # lines at ZERO raise the code, so a falling sum of levels is a rising code
    return [sorted(group, key=lambda case: (case[0], -sum(case[1]))) for group in groups]


def side_by_side(jobs):
    """Run callables at most THREADS at a time and return their results in order."""
    if len(jobs) == 1:
        return [jobs[0]()]
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def ring_cases(env, folder, name, cases, netlist_text):
    """Every case in runs of similar rate, side by side."""
    groups = ring_groups(cases)
    jobs = [lambda group=group, k=k: ring_run(env, folder, f"{name}_{k}", group, netlist_text)
            for k, group in enumerate(groups)]
    return [row for rows in side_by_side(jobs) for row in rows]


# EXPECTED RATES

def rate_curve(points):
    """f(code) through measured (code, f), log-linear between them and carried on beyond."""
    codes, freqs = zip(*sorted(points))
    codes, logs = np.array(codes, dtype=float), np.log(np.array(freqs, dtype=float))

    def rate(code):
        return float(np.exp(through(np.array([float(code)]), codes, logs)[0]))
    return rate


def bank_curve(anchors):
    """f(band, code) from bands measured at a few codes: the period is taken as linear in the band,
    as a bank of equal capacitor units gives it."""
    curves = {band: rate_curve(points) for band, points in anchors.items()}
    bands = sorted(curves)
    if len(bands) < 2:
        raise MeasError(f"the bank needs two measured bands, has {bands}")

    def rate(band, code):
        periods = [1 / curves[b](code) for b in bands]
        period = float(through(np.array([float(band)]), bands, periods)[0])
        if period <= 0:
            raise MeasError(f"band {band} lies beyond the measured bank")
        return 1 / period
    return rate


def bank_bounds(rate, band, from_band=0):
    """Bounds of band's rate from from_band's at the same code, over BANK_RATIO on a period linear in
    the band."""
    def speed(top, index):
        return 1 / (1 - index / 31 * (1 - 1 / top))
    ratios = [speed(top, band) / speed(top, from_band) for top in BANK_RATIO]
    return rate * min(ratios), rate * max(ratios)


# RING TABLE

def through(x, xp, fp):
    """Piecewise-linear through (xp, fp), carried on as straight lines beyond both ends."""
    xp, fp = np.asarray(xp, dtype=float), np.asarray(fp, dtype=float)
    y = np.interp(x, xp, fp)
    if len(xp) > 1:
        low, high = x < xp[0], x > xp[-1]
        y[low] = fp[0] + (x[low] - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0])
        y[high] = fp[-1] + (x[high] - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2])
    return y


def build_table(coarse, fine, bands, grid):
    """f(band, code) on grid: each band's coarse points, with the shape between them from the fine bands.

    For a fine band F, r_F(c) = ln f_F(c) - L_F(c), where L_F joins ln f_F at the coarse codes.
    A band b then has ln f_b = L_b + r, with r taken between the fine bands by band index.
    """
    residual = {}
    for band, points in fine.items():
        codes, freqs = zip(*sorted(points))
        log_fine = np.interp(grid, codes, np.log(freqs))
        coarse_codes, coarse_freqs = zip(*sorted(coarse[band]))
        residual[band] = log_fine - through(grid, coarse_codes, np.log(coarse_freqs))
    fine_bands = sorted(residual)
    table = []
    for band in bands:
        codes, freqs = zip(*sorted(coarse[band]))
        base = through(grid, codes, np.log(freqs))
        shape = np.array([np.interp(band, fine_bands, [residual[f][k] for f in fine_bands])
                          for k in range(len(grid))])
        table.append(np.exp(base + shape))
    return np.array(table)


def shape_check(coarse, fine, grid, low, high):
    """Largest error of the local gain df/dc when a fine band is rebuilt from its coarse points and the
    shape of the other fine bands, over the tracking codes. Returns percent."""
    worst = 0.0
    inside = (grid >= low) & (grid <= high)
    for band in fine:
        others = {f: p for f, p in fine.items() if f != band}
        rebuilt = build_table(coarse, others, [band], grid)[0]
        codes, freqs = zip(*sorted(fine[band]))
        truth = np.exp(np.interp(grid, codes, np.log(freqs)))
        gain_truth = np.gradient(truth, grid)[inside]
        gain_rebuilt = np.gradient(rebuilt, grid)[inside]
        worst = max(worst, float(np.max(np.abs(gain_rebuilt - gain_truth) / np.max(gain_truth))) * 100)
    return worst


# ALL BLOCKS

def code_choice(codes, lo_threshold, hi_threshold):
    """Holds for the coarse codes (nearest each flag threshold) and the fine codes.

    Fine codes are at least CODE_SPACING apart, cover the flag thresholds with a hold to spare on each
    side, and take both rails for the table's ends.
    """
    coarse = sorted({int(np.argmin(np.abs(codes - target))) for target in (lo_threshold, hi_threshold)})
    order = [int(k) for k in np.argsort(codes)]
    spaced = []
    for k in order:
        if not spaced or codes[k] - codes[spaced[-1]] >= CODE_SPACING:
            spaced.append(k)
    spaced[-1] = order[-1]
    inside = [n for n, k in enumerate(spaced) if lo_threshold <= codes[k] <= hi_threshold]
    if not inside:
        raise MeasError(f"no hold between the flag thresholds {lo_threshold:.2f} and {hi_threshold:.2f}")
    first, last = max(inside[0] - 1, 0), min(inside[-1] + 1, len(spaced) - 1)
    fine = set(spaced[first:last + 1]) | {spaced[0], spaced[-1]} | set(coarse)
    return coarse, sorted(fine, key=lambda k: codes[k])


def measure(env, folder=None, bands=None, f_ref=F_REF, source=None, complete=None):
    """Every block the model needs, at env's corner.

    bands: None for every band at the coarse codes and the fine bands at every code, or a list of one
    band, measured at every code. complete: with bands None, a function of the parameters that names bands
    wanted at every code (the bands of the extreme bandwidths); up to MAX_PASSES passes measure them.
    """
    folder = env.folder if folder is None else folder
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = env.netlist.read_text()
    vdd = env.vdd

    # Converter, PFD and start-up side by side. The code switches that a band puts in load the lines,
    # so a run for one band drives its converter into that band; the every-band run uses band 0.
    single = bands is not None
    if single and len(set(bands)) != 1:
        raise MeasError(f"bands must name one band, or be None for every band, not {bands}")
    converter_band = int(bands[0]) if single else CONVERTER_BAND
    jobs = [lambda: converter(env, folder, netlist_text, converter_band), lambda: pfd(env, folder, netlist_text)]
    if bands is None:
        jobs.append(lambda: startup(env, folder, netlist_text))
    results = side_by_side(jobs)
    conv, timing = results[0], results[1]
    start_up = results[2] if bands is None else None
    lo_threshold, hi_threshold = flag_thresholds(conv)

    holds = conv["holds"]
    codes = np.array([h["code"] for h in holds])
    checked = [k for k, h in enumerate(holds) if h["ring"] is not None]
    if len(checked) < 2:
        raise MeasError("the converter run read the ring rate at fewer than two holds")
    converter_rate = rate_curve([(codes[k], holds[k]["ring"]) for k in checked])

    coarse_index, fine_index = code_choice(codes, lo_threshold, hi_threshold)
    all_bands = list(range(32)) if bands is None else sorted(set(bands))
    fine_bands = list(FINE_BANDS) if bands is None else list(all_bands)
    rest = [band for band in all_bands if band not in fine_bands]

    def lines(k):
        return holds[k]["lines"]

    # First windows: the converter's band from its own rates, the top band from the bank's bounds
    first = [(converter_band, lines(k), converter_rate(codes[k]) / RATE_MARGIN,
              converter_rate(codes[k]) * RATE_MARGIN) for k in fine_index if converter_band in all_bands]
    top = max(all_bands)
    if top != converter_band:
        for k in coarse_index:
            low, high = bank_bounds(converter_rate(codes[k]), top, converter_band)
            first.append((top, lines(k), low, high))
    ring_rows = ring_cases(env, folder, "ring_first", first, netlist_text)

    # The rest from the bands measured so far
    known = {(row["band"], round(row["code"], 9)) for row in ring_rows}
    anchors = {}
    for row in ring_rows:
        anchors.setdefault(row["band"], []).append((row["code"], row["f"]))
    if len(anchors) >= 2:
        expected = bank_curve(anchors)
        cases = [(band, lines(k)) for band in fine_bands for k in fine_index]
        cases += [(band, lines(k)) for band in rest for k in coarse_index]
        cases = [(band, levels, expected(band, code_of(levels, vdd)) / WINDOW_MARGIN,
                  expected(band, code_of(levels, vdd)) * WINDOW_MARGIN) for band, levels in cases
                 if (band, round(code_of(levels, vdd), 9)) not in known]
        if cases:
            ring_rows += ring_cases(env, folder, "ring", cases, netlist_text)

    coarse_codes = {round(codes[k], 9) for k in coarse_index}
    grid = np.array(sorted(codes[fine_index]))

    def assemble():
        fine = {band: sorted((r["code"], r["f"]) for r in ring_rows if r["band"] == band) for band in fine_bands}
        coarse = {band: [(c, f) for c, f in fine[band] if round(c, 9) in coarse_codes] for band in fine_bands}
        for band in rest:
            coarse[band] = sorted((r["code"], r["f"]) for r in ring_rows if r["band"] == band)
        return fine, coarse, build_table(coarse, fine, all_bands, grid)

    def corner_params(table, notes):
        rows = [r for r in ring_rows if math.isfinite(r["divider_delay"])]
        if not rows:
            raise MeasError("no divider edge in any ring window")
        nearest = min(rows, key=lambda r: abs(r["f"] - 8 * f_ref))
        notes["divider_delay_at_mhz"] = nearest["f"] / 1e6
        return CornerParams(
            corner=env.corner, source=source or str(folder), f_ref=f_ref,
            pfd_delay=timing["pfd_delay"], pfd_reset=timing["pfd_reset"], divider_delay=nearest["divider_delay"],
            strobe_delay=conv["strobe_delay"], up_width=conv["up_width"].tolist(), code=conv["code"].tolist(),
            carry_over=conv["carry_over"], cal_code=conv["cal_code"], lo_threshold=lo_threshold,
            hi_threshold=hi_threshold, ring_code=grid.tolist(), ring_frequency=table.tolist(),
            ring_bands=all_bands, notes=notes)

    # Passes over the bands the caller wants at every code, sized from the table so far
    fine, coarse, table = assemble()
    passes = 0
    wanted = []
    while complete is not None and rest:
        wanted = sorted(set(complete(corner_params(table, {}))) & set(rest))
        if not wanted or passes == MAX_PASSES:
            break
        passes += 1
        cases = []
        for band in wanted:
            row = table[all_bands.index(band)]
            for k in fine_index:
                if round(codes[k], 9) in coarse_codes:
                    continue
                rate = float(np.interp(codes[k], grid, row))
                cases.append((band, lines(k), rate / WINDOW_MARGIN, rate * WINDOW_MARGIN))
        ring_rows += ring_cases(env, folder, f"ring_pass{passes}", cases, netlist_text)
        fine_bands += wanted
        rest = [band for band in rest if band not in wanted]
        fine, coarse, table = assemble()

    shape_error = shape_check(coarse, fine, grid, lo_threshold, hi_threshold) if rest and len(fine) > 1 else None

    # the ring in the converter run, with its real held lines, against the replayed lines. At the
    # converter run's 100 ps step the ring reads 0.6 to 1 % slow against the windows; at the windows'
    # step the two agree within 0.07 % (runs build/h_replay/base and step, slow), so this is a note
    # on the run's step and nothing uses it as a ratio
    replay_error = None
    replay = []
    if converter_band in all_bands:
        row = table[all_bands.index(converter_band)]
        replay = [[float(codes[k]), float(holds[k]["ring"] / np.interp(codes[k], grid, row))] for k in checked]
        replay_error = max(abs(1 / ratio - 1) for _, ratio in replay) * 100

    steps_used = sorted({r["step"] for r in ring_rows})
    notes = {
        "carry_from_top": conv["carry_from_top"], "carry_from_bottom": conv["carry_from_bottom"],
        "cal_lines_v": conv["cal_levels"], "short_up_s": timing["short_up"],
        "short_pulse_codes": [h["code"] for h in conv["short"]],
        "fine_bands": sorted(fine_bands), "coarse_codes": sorted(coarse_codes),
        "passes": passes, "rebuilt_wanted": wanted,
        "shape_error_pct": shape_error, "replay_error_pct": replay_error, "replay_ratio": replay,
        "ring_windows": len(ring_rows), "ring_step_ps": [step * 1e12 for step in steps_used],
        "least_points_per_cycle": min(r["points_per_cycle"] for r in ring_rows),
        "code_seen": conv["code_seen"].tolist(), "converter_band": converter_band,
    }
    if start_up is not None:
        notes.update(start_up)
    params = corner_params(table, notes)
    return params, {"converter": conv, "pfd": timing, "startup": start_up,
                    "fine": [r for r in ring_rows if r["band"] in fine_bands],
                    "coarse": [r for r in ring_rows if r["band"] not in fine_bands]}


# BAND FOR A TARGET

def band_for(env, f_target, folder=None):
    """The band whose cal code (lines 1 to 4 ZERO, 5 to 8 ONE) lies nearest f_target.

    Band 16 first, in a window wide enough for PLAN_SPEED about the plan's figures; then bands 0 and 31
    from the bank's bounds; then the bands about the estimate from the measured bank, and any
    neighbour of the nearest that is still unmeasured.
    """
    folder = (env.folder if folder is None else folder) / "band_for"
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = env.netlist.read_text()
    cal_lines = [0.0] * 4 + [env.vdd] * 4

    # plan at typical: band 16 at mid code on a bank of equal steps
    step = (PLAN_F_TOP / (PLAN_F_BOTTOM * (1 + PLAN_SPAN))) ** (1 / 31)
    plan = PLAN_F_BOTTOM * step ** SEARCH_BAND * (1 + PLAN_SPAN) ** 0.5
    known = {}

    def probe(name, cases):
        rows = ring_cases(env, folder, name, [(band, cal_lines, low, high) for band, low, high in cases],
                          netlist_text)
        known.update({row["band"]: row["f"] for row in rows})

    probe("band_middle", [(SEARCH_BAND, plan * PLAN_SPEED[0], plan * PLAN_SPEED[1])])
    middle = known[SEARCH_BAND]
    probe("band_ends", [(band, *bank_bounds(middle, band, SEARCH_BAND)) for band in (0, 31)])

    def estimate():
        ordered = sorted(known)
        logs = [math.log(known[band]) for band in ordered]
        if np.any(np.diff(logs) <= 0):
            raise MeasError(f"bands out of order at cal code: {[round(known[b] / 1e6, 1) for b in ordered]} MHz")
        return bank_curve({band: [(0.0, known[band])] for band in ordered})

    for name in ("band_near", "band_side"):
        expected = estimate()
        target = float(np.interp(1 / f_target, [1 / expected(b, 0.0) for b in range(31, -1, -1)],
                                 list(range(31, -1, -1))))
        if name == "band_near":
            near = range(math.floor(target) - 1, math.ceil(target) + 2)
        else:
            best = nearest_band(known, f_target)
            near = (best - 1, best + 1)
        near = [band for band in near if 0 <= band < 32 and band not in known]
        if not near:
            continue
        probe(name, [(band, expected(band, 0.0) / WINDOW_MARGIN, expected(band, 0.0) * WINDOW_MARGIN)
                     for band in near])
    estimate()
    band = nearest_band(known, f_target)
    return band, known[band], known


def nearest_band(known, f_target):
    """The band whose frequency lies nearest f_target; the lower band on a tie."""
    if not known:
        raise MeasError("no band was measured")
    return min(sorted(known), key=lambda band: abs(known[band] - f_target))
