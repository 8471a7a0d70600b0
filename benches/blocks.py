import math
import re

import numpy as np

from benches.common import STDCELLS, check_temperature
from meas import MeasError
from meas.edges import crossings
from meas.spice import read_wrdata, run
from model.params import LINES, CornerParams

F_REF = 62.5e6
EDGE = 50e-12
BIAS_SETTLE = 80e-9          # the bias starts within 67 ns at slow
LINE_NAMES = [f"st{k}" for k in range(1, LINES + 1)]
BAND_NAMES = ["band4", "band3", "band2", "band1", "band0"]
SEARCH_BAND = 16             # band while cal holds the loop open at power-up

# converter sweep
WIDTHS = [0.2e-9 + 0.33e-9 * k for k in range(31)]
LONG_WIDTH = 9.6e-9
SHORT_WIDTH = 0.15e-9
RECOVERY = 4.5e-9            # UP fall to the next pulse, above the chain's recovery at every corner
CHECK_HOLD = 16e-9           # three ring cycles at band 0, slow corner
CHECK_EVERY = 8
CONVERTER_BAND = 0           # the slowest ring, so the converter run takes the fewest time steps, when every
                             # band is measured; a run for one band loads the lines as that band does
                             # and its ring rate at the lowest code sizes the ring windows
CONVERTER_STEP = 100e-12

# PFD
PFD_START = 10e-9            # the converter only loads UP here, so the bias need not have settled
PFD_SPACING = 12e-9
PFD_STEP = 40e-12

# ring windows
SETTLE_CYCLES = 1
COUNT_CYCLES = 3
WINDOW_MARGIN = 1.1          # slowest() already sits below the band; this covers the edges' phase
LINE_EDGE = 100e-12
STEPS_PER_CYCLE = 20
CODE_SPACING = 0.1           # least code step between fine windows: every hold of the sweep, because
                             # the code switches' threshold shapes f within each line
RING_SETTLE = {"tt": 45e-9, "slow": 80e-9, "fast": 30e-9}   # bias start-up of 30, 67 and 9 ns, with margin
SLOWEST = {"tt": 200e6, "slow": 140e6, "fast": 250e6}    # below band 0 at all ONE, sizes the band_for windows
RANGE_LOW = 3.0              # band 31 against band 0, at least
RANGE_HIGH = 3.7             # and at most
FINE_BANDS = (0, 16, 31)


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


def control_block(vdd):
    return "\n".join([
        "* SUPPLIES AND ENABLE",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        f"Ven en_src 0 PWL(0 0 0.5n 0 0.58n {vdd:.4g})",
        "Xen en en_src vdrv 0 sg13g2_buf_1",
        "Xbias en vbn vbp vdd 0 bias",
    ])


def control_end(step, stop, name, vectors):
    return "\n".join([
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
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
    time. Every CHECK_EVERY-th hold is long, so the ring's rate with its real held lines can be read.
    """
    train, marks = [], {}
    start = BIAS_SETTLE
    for _ in range(2):
        train.append((start, 4e-9))
        start += 12e-9
    marks["release"] = start - 3e-9
    for _ in range(3):
        train.append((start, SHORT_WIDTH))
        start += SHORT_WIDTH + RECOVERY
    for index, width in enumerate(WIDTHS):
        train.append((start, width))
        start += width + (CHECK_HOLD if index % CHECK_EVERY == 0 else RECOVERY)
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
    cal_window = (t > BIAS_SETTLE - 1e-9) & (t < marks["release"])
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
             control_block(vdd), "",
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


def ring_run(env, folder, name, cases, netlist_text, slowest, fastest):
    """cases: (band, lines). slowest(band) is a frequency at or below the band's lowest, which sets the
    window, and fastest is at or above every case, which sets the time step."""
    windows, time = [], RING_SETTLE.get(env.corner, BIAS_SETTLE)
    for band, levels in cases:
        length = (SETTLE_CYCLES + COUNT_CYCLES + 1) * WINDOW_MARGIN / slowest(band)
        windows.append((band, levels, time, time + length))
        time += length
    step = 1 / fastest / STEPS_PER_CYCLE
    text, vectors = ring_deck(env, windows, step, name, netlist_text)
    t, w = simulate(env, folder, name, text, vectors)
    d8_rises = crossings(t, w["v(d8)"], env.vdd / 2, "rise")
    results = []
    for band, levels, start, stop in windows:
        try:
            frequency, delay = window_figures(t, w["v(out)"], d8_rises, start, stop, env.vdd)
        except MeasError as error:
            raise MeasError(f"{name}: band {band}, code {code_of(levels, env.vdd):.2f}: {error}") from None
        results.append({"band": band, "code": code_of(levels, env.vdd), "f": frequency, "divider_delay": delay})
    return results


def window_figures(t, out, d8_rises, start, stop, vdd):
    """Ring frequency in one window, past its first two edges, and the delay from a ring edge to d8."""
    inside = (t >= start) & (t <= stop)
    rises = crossings(t[inside], out[inside], vdd / 2, "rise")
    settled = rises[1:]
    if len(settled) < 3:
        raise MeasError(f"{len(rises)} ring edges in the window, too few to settle and count")
    periods = np.diff(settled)
    if np.ptp(periods) > 0.02 * np.mean(periods):
        raise MeasError(f"the period drifts by {np.ptp(periods) / np.mean(periods):.1%}")
    frequency = (len(settled) - 1) / (settled[-1] - settled[0])
    divided = d8_rises[(d8_rises > settled[0]) & (d8_rises < settled[-1])]
    delays = [edge - settled[settled < edge][-1] for edge in divided]
    return float(frequency), float(np.mean(delays)) if delays else math.nan


def band_guess(f_bottom):
    """Frequency bounds per band from band 0's lowest, to size windows and time steps.

    The low bound assumes a capacitor bank (1/f linear in the band) spanning RANGE_LOW, the high bound
    a geometric spread of RANGE_HIGH and the widest code span. A window too short for its band fails.
    """
    def slowest(band):
        return 0.9 / (1 / f_bottom - band / 31 * (1 / f_bottom - 1 / (RANGE_LOW * f_bottom)))

    def highest(band):
        return 1.2 * f_bottom * RANGE_HIGH ** (band / 31)

    return slowest, highest


def ring_cases(env, folder, name, cases, netlist_text, slowest, highest):
    """Ring windows in one run for the lower bands and one for the upper, each at its own time step.

    The upper run's windows are sized from the lower run's measured bands, taking 1/f as linear in
    the band (a capacitor bank), less 20 %.
    """
    low = [case for case in cases if case[0] < 16]
    high = [case for case in cases if case[0] >= 16]
    rows = []
    if low:
        rows += ring_run(env, folder, f"{name}_low", low, netlist_text, slowest,
                         max(highest(band) for band, _ in low))
        lowest = {}
        for row in rows:
            lowest[row["band"]] = min(row["f"], lowest.get(row["band"], math.inf))
        if len(lowest) >= 2:
            bands = sorted(lowest)
            slope, offset = np.polyfit(bands, [1 / lowest[b] for b in bands], 1)
            measured = slowest

            def slowest(band):
                return max(measured(band), 0.8 / (offset + slope * band))
    if high:
        rows += ring_run(env, folder, f"{name}_high", high, netlist_text, slowest,
                         max(highest(band) for band, _ in high))
    return rows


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

def measure(env, folder=None, bands=None, f_ref=F_REF, source=None):
    """Every block the model needs, at env's corner. bands: None for every band at a few codes and the
    fine bands at every code, or a list of bands, each measured at every code."""
    folder = env.folder if folder is None else folder
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = env.netlist.read_text()
    vdd = env.vdd

    # The code switches that a band puts in load the lines, so a run for one band drives its converter
    # into that band; the every-band run uses band 0.
    single = bands is not None and len(set(bands)) == 1
    converter_band = int(bands[0]) if single else CONVERTER_BAND
    conv = converter(env, folder, netlist_text, converter_band)
    timing = pfd(env, folder, netlist_text)
    lo_threshold, hi_threshold = flag_thresholds(conv)

    holds = conv["holds"]
    codes = np.array([h["code"] for h in holds])
    if holds[0]["ring"] is None:
        raise MeasError("the converter run read no ring rate at its lowest code")
    if single:
        # the converter run read this band's own rates: windows from its lowest, and a time step as
        # fine as band_guess gives this band in the every-band run
        rates = [h["ring"] for h in holds if h["ring"] is not None]
        low, top = min(rates), max(rates)

        def slowest(band):
            return 0.9 * low

        def highest(band):
            return 1.3 * top
    else:
        slowest, highest = band_guess(holds[0]["ring"])

    # coarse codes at the flag thresholds; fine codes at least CODE_SPACING apart, rails included
    coarse_index = sorted({int(np.argmin(np.abs(codes - target))) for target in (lo_threshold, hi_threshold)})
    fine_index = []
    for k in np.argsort(codes):
        if not fine_index or codes[k] - codes[fine_index[-1]] >= CODE_SPACING:
            fine_index.append(int(k))
    fine_index[-1] = int(np.argmax(codes))
    fine_index = sorted(set(fine_index) | set(coarse_index), key=lambda k: codes[k])
    all_bands = list(range(32)) if bands is None else sorted(set(bands))
    fine_bands = list(FINE_BANDS) if bands is None else all_bands

    cases = [(band, holds[k]["lines"]) for band in fine_bands for k in fine_index]
    rest = [band for band in all_bands if band not in fine_bands]
    cases += [(band, holds[k]["lines"]) for band in rest for k in coarse_index]
    ring_rows = ring_cases(env, folder, "ring", cases, netlist_text, slowest, highest)
    fine_rows = [row for row in ring_rows if row["band"] in fine_bands]
    coarse_rows = [row for row in ring_rows if row["band"] not in fine_bands]

    fine = {band: [(r["code"], r["f"]) for r in fine_rows if r["band"] == band] for band in fine_bands}
    coarse_codes = {round(holds[k]["code"], 9) for k in coarse_index}
    coarse = {band: [(c, f) for c, f in fine[band] if round(c, 9) in coarse_codes] for band in fine_bands}
    for band in rest:
        coarse[band] = [(r["code"], r["f"]) for r in coarse_rows if r["band"] == band]

    grid = np.array(sorted(codes[fine_index]))
    table = build_table(coarse, fine, all_bands, grid)
    shape_error = shape_check(coarse, fine, grid, lo_threshold, hi_threshold) if rest and len(fine) > 1 else None

    # divider delay at the window nearest the loop's frequency
    rows = [r for r in fine_rows + coarse_rows if math.isfinite(r["divider_delay"])]
    if not rows:
        raise MeasError("no divider edge in any ring window")
    nearest = min(rows, key=lambda r: abs(r["f"] - 8 * f_ref))

    # the ring in the converter run, with its real held lines, against the replayed lines
    checked = [k for k, h in enumerate(holds) if h["ring"] is not None]
    replay_error = None
    if converter_band in all_bands:
        row = table[all_bands.index(converter_band)]
        replay_error = max(abs(np.interp(codes[k], grid, row) / holds[k]["ring"] - 1) for k in checked) * 100

    notes = {
        "carry_from_top": conv["carry_from_top"], "carry_from_bottom": conv["carry_from_bottom"],
        "cal_lines_v": conv["cal_levels"], "short_up_s": timing["short_up"],
        "short_pulse_codes": [h["code"] for h in conv["short"]],
        "fine_bands": fine_bands, "coarse_codes": sorted(coarse_codes),
        "shape_error_pct": shape_error, "replay_error_pct": replay_error,
        "divider_delay_at_mhz": nearest["f"] / 1e6,
        "code_seen": conv["code_seen"].tolist(), "converter_band": converter_band,
    }
    params = CornerParams(
        corner=env.corner, source=source or str(folder), f_ref=f_ref,
        pfd_delay=timing["pfd_delay"], pfd_reset=timing["pfd_reset"], divider_delay=nearest["divider_delay"],
        strobe_delay=conv["strobe_delay"], up_width=conv["up_width"].tolist(), code=conv["code"].tolist(),
        carry_over=conv["carry_over"], cal_code=conv["cal_code"], lo_threshold=lo_threshold,
        hi_threshold=hi_threshold, ring_code=grid.tolist(), ring_frequency=table.tolist(),
        ring_bands=all_bands, notes=notes)
    return params, {"converter": conv, "pfd": timing, "fine": fine_rows, "coarse": coarse_rows}


# BAND FOR A TARGET

def band_for(env, f_target, folder=None):
    """The band whose cal code (lines 1 to 4 ZERO, 5 to 8 ONE) lies nearest f_target, from a few windows."""
    folder = (env.folder if folder is None else folder) / "band_for"
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = env.netlist.read_text()
    cal_lines = [0.0] * 4 + [env.vdd] * 4
    slowest, highest = band_guess(SLOWEST.get(env.corner, min(SLOWEST.values())) / 0.9)
    probes = ring_run(env, folder, "band_probe", [(band, cal_lines) for band in (0, 8, 16, 24, 31)],
                      netlist_text, slowest, highest(31))
    known = {row["band"]: row["f"] for row in probes}
    ordered = sorted(known)
    logs = [math.log(known[band]) for band in ordered]
    if np.any(np.diff(logs) <= 0):
        raise MeasError(f"bands out of order at cal code: {[round(known[b] / 1e6, 1) for b in ordered]} MHz")
    estimate = int(round(np.interp(math.log(f_target), logs, ordered)))

    # a probe within half a band step of the target needs no second run
    closest = nearest_band(known, f_target)
    step = (known[ordered[-1]] / known[ordered[0]]) ** (1 / 31) - 1
    near = [band for band in range(estimate - 2, estimate + 3) if 0 <= band < 32 and band not in known]
    if near and abs(known[closest] / f_target - 1) > step / 2:
        below = [known[b] for b in known if b < min(near)]
        above = [known[b] for b in known if b > max(near)]
        floor = 0.9 * (max(below) if below else min(known.values()))
        top = 1.2 * (min(above) if above else max(known.values()))
        rows = ring_run(env, folder, "band_near", [(band, cal_lines) for band in near], netlist_text,
                        lambda band: floor, top)
        known.update({row["band"]: row["f"] for row in rows})
    band = nearest_band(known, f_target)
    return band, known[band], known


def nearest_band(known, f_target):
    """The band whose frequency lies nearest f_target; the lower band on a tie."""
    if not known:
        raise MeasError("no band was measured")
    return min(sorted(known), key=lambda band: abs(known[band] - f_target))
