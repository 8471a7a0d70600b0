import csv
import math
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.blocks import instance, ports
from benches.common import STDCELLS, check_temperature
from meas import MeasError
from meas.spice import RUNS, read_wrdata, run
from model.loop import bandwidth_hz, lock_point, loop_poles
from model.noise import (DIVIDE, F_OUT, FREQUENCIES, choose_band, edge_sources, edge_time_psd, integrate_jitter,
                         loop_transfer, phase_noise_dbc, ring_time_psd, shaped_jitter, summary)

PAIRS = 12                   # kick pairs on n1, one per ISF sample: +q, then -q a whole number of cycles later
KICK_CHARGE = 1e-15          # shifts near 1 ps
KICK_WIDTH = 20e-12
PAIR_CYCLES = 2              # ring cycles from the +q kick to the -q kick
PAIR_GAP = 1.5               # ring cycles from a pair's -q kick to the next pair
SETTLE_AFTER_KICK = 1.25     # ring cycles excluded after a kick
SUPPLY_CHARGE = 20e-15       # a pair of kicks on the header node vring, half a cycle apart
SUPPLY_CYCLES = 3.5
SUPPLY_SETTLE = 2.5
RING_SETTLE = 8e-9           # from the held operating point to a steady cycle
STEPS_PER_CYCLE = 50         # edge times scatter by 0.4 ps at 30
BIAS_POINTS = 24             # static points of the ring across one cycle
NOISE_SWEEP = (2, 1e3, 2e9)  # points a decade, from, to

SIDE_BY_SIDE = threading.BoundedSemaphore(2)    # ngspice runs of the estimate at once

BAND_NAMES = ("band4", "band3", "band2", "band1", "band0")
LINE_NAMES = tuple(f"st{k}" for k in range(1, 9))


# DECK PIECES

def simulate(text, folder, name, timeout_s):
    with SIDE_BY_SIDE:
        return run(text, folder, name, timeout_s=timeout_s)


def line_levels(code, vdd):
    """Soft thermometer code as line voltages: st1 goes to ZERO first."""
    if not 0 <= code <= 8:
        raise MeasError(f"code {code} is outside 0 to 8 lines")
    levels = []
    for index in range(8):
        zero = min(max(code - index, 0.0), 1.0)
        levels.append(vdd * (1 - zero))
    return levels


def band_levels(band, vdd):
    if not 0 <= band < 32:
        raise MeasError(f"band {band} is outside 0 to 31")
    return [vdd if (band >> bit) & 1 else 0.0 for bit in (4, 3, 2, 1, 0)]


def trapezoids(kicks, width):
    """Current PWL for charge kicks [(time, charge)], each a trapezoid of the given width."""
    edge = width / 4
    points = [(0.0, 0.0)]
    for time, charge in sorted(kicks):
        level = charge / (width - edge)
        points += [(time, 0.0), (time + edge, level), (time + width - edge, level), (time + width, 0.0)]
    return "PWL(" + " ".join(f"{t:.9e} {i:.6e}" for t, i in points) + ")"


def ring_bench(env, band, code, title, extra=""):
    """Ring with its bias, loaded as in the loop (div8 and the gfmux pll input), on the grid supply."""
    netlist = env.netlist.read_text()
    lines = [env.preamble(title, STDCELLS).rstrip(), "", "* SUPPLIES",
             "Vsup vsup 0 {vdd}", "Rgrid vsup vdd 1", "Xdecap vdd 0 decap", "Vdrv vdrv 0 {vdd}", "",
             "* ENABLE THROUGH A KIT BUFFER",
             "Xen en vdrv vdrv 0 sg13g2_buf_1", "",
             "* BIAS, RING AND ITS LOADS",
             instance("Xbias", "bias", netlist, {"en": "en", "vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "0"}),
             instance("Xring", "ring", netlist, {**{name: name for name in LINE_NAMES + BAND_NAMES},
                                                 "en": "en", "vbp": "vbp", "out": "out", "vdd": "vdd", "vss": "0"}),
             instance("Xdiv", "div8", netlist, {"in": "out", "d2": "d2", "d4": "d4", "d8": "d8", "vdd": "vdd",
                                                "vss": "0"}),
             instance("Xmux", "gfmux", netlist, {"pll": "out", "byp": "0", "sel": "0", "clr_pll": "0",
                                                 "clr_byp": "0", "rstn": "vdd", "out": "mux_out", "vdd": "vdd",
                                                 "vss": "0"}),
             "Cmux mux_out 0 8f", "", "* CODE AND BAND LINES"]
    for name, level in zip(LINE_NAMES, line_levels(code, env.vdd)):
        lines.append(f"V{name} {name} 0 {level:.6g}")
    for name, level in zip(BAND_NAMES, band_levels(band, env.vdd)):
        lines.append(f"V{name} {name} 0 {level:.6g}")
    # Start from the operating point with n1 pulled low, so the bias needs no start-up transient
    lines += ["", ".ic v(xring.n1)=0"]
    return "\n".join(lines) + "\n" + extra


def transient_end(step, stop, name, vectors):
    return "\n".join([
        "", ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
        "set wr_vecnames", f"save {' '.join(vectors)}", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata {name}.txt {' '.join(vectors)}", ".endc", ".end", ""])


RING_VECTORS = ["v(xring.n1)", "v(xring.n2)", "v(xring.n3)", "v(xring.vring)"]


# EDGE TIMES

def fine_crossings(t, v, level, edge):
    """Crossing times by a cubic through the four samples around each crossing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if edge == "rise":
        index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    elif edge == "fall":
        index = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    else:
        raise MeasError(f"edge must be rise or fall, not {edge!r}")
    times = []
    for k in index:
        if k < 1 or k + 2 >= len(t):
            continue
        window = slice(k - 1, k + 3)
        origin = t[k]
        coefficients = np.polyfit(t[window] - origin, v[window], 3)
        roots = np.roots(coefficients)
        span = t[k + 1] - origin
        real = [r.real for r in roots if abs(r.imag) < 1e-3 * span and -1e-3 * span <= r.real <= span * 1.001]
        if len(real) != 1:
            real = [origin - v[k] * span / (v[k + 1] - v[k])]
        times.append(origin + real[0])
    return np.array(times)


def ring_edges(t, waves, vdd):
    """Rising and falling mid-supply crossings of the three ring nodes, as six series."""
    series = []
    for node in ("v(xring.n1)", "v(xring.n2)", "v(xring.n3)"):
        for edge in ("rise", "fall"):
            series.append(fine_crossings(t, waves[node], vdd / 2, edge))
    return series


def ring_period(series, start, stop):
    periods = []
    for times in series:
        inside = times[(times > start) & (times < stop)]
        if len(inside) < 3:
            raise MeasError(f"{len(inside)} ring edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns: "
                            "the ring does not run")
        periods.append((inside[-1] - inside[0]) / (len(inside) - 1))
    return float(np.mean(periods))


# IMPULSE SENSITIVITY

def kick_shifts(series, kicks, period, start):
    """Least-squares time shift of the ring for each kick [(time, settle)].

    Every settled edge of series s is t0[s] + j T + a u^2 + b u^3 + (the shifts of the kicks settled
    before it), u being the time scaled to the run; edges inside a kick's settling time are left out.
    The drift terms take up the bias's slow settling. Returns the shifts and the rms residual.
    """
    kicks = sorted(kicks)
    if not kicks:
        raise MeasError("no kicks")
    length = kicks[-1][0] - start
    drift = 2
    columns = len(series) + 1 + drift + len(kicks)
    rows, values = [], []
    for index, times in enumerate(series):
        times = np.asarray(times, dtype=float)
        times = times[times > start]
        if len(times) < 2:
            raise MeasError(f"edge series {index} has {len(times)} edges after {start * 1e9:.2f} ns")
        cycles = np.round((times - times[0]) / period)
        for time, cycle in zip(times, cycles):
            if any(0 <= time - kick < settle for kick, settle in kicks):
                continue
            row = np.zeros(columns)
            row[index] = 1.0
            row[len(series)] = cycle
            row[len(series) + 1] = ((time - start) / length) ** 2
            row[len(series) + 2] = ((time - start) / length) ** 3
            for k, (kick, settle) in enumerate(kicks):
                if time >= kick + settle:
                    row[len(series) + 1 + drift + k] = 1.0
            rows.append(row)
            values.append(time)
    matrix = np.array(rows)
    values = np.array(values)
    seen = matrix[:, len(series) + 1 + drift:].sum(axis=0)
    unseen = [k for k in range(len(kicks)) if seen[k] == 0 or seen[k] == len(values)]
    if unseen:
        raise MeasError(f"kicks {unseen} have no settled edges on both sides")
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < columns:
        raise MeasError("the kick fit is singular: kicks too close together")
    residual = values - matrix @ solution
    return solution[len(series) + 1 + drift:], float(np.sqrt(np.mean(residual ** 2)))


def phase_in_cycle(time, reference_edges, period):
    """Phase 0..1 of a time after the last n1 rising edge before it."""
    before = reference_edges[reference_edges <= time]
    if len(before) == 0:
        raise MeasError(f"no n1 rising edge before {time * 1e9:.3f} ns")
    return ((time - before[-1]) / period) % 1.0


# RING RUNS

def kick_schedule(period):
    """Kicks [(time, sign)] on n1 in pairs of opposite sign at one phase, then a pair on vring."""
    first = RING_SETTLE + 3 * period
    node = []
    for k in range(PAIRS):
        time = first + k * (PAIR_CYCLES + PAIR_GAP + 1 / PAIRS) * period
        node += [(time, 1.0), (time + PAIR_CYCLES * period, -1.0)]
    start = node[-1][0] + PAIR_GAP * period
    supply = [(start, 1.0), (start + (SUPPLY_CYCLES + 0.5) * period, -1.0)]
    return node, supply, supply[-1][0] + SUPPLY_CYCLES * period


def ring_free_run(env, folder, band, code, guess):
    """Kick-free run: the ring's period and one steady cycle of its node voltages."""
    stop = RING_SETTLE + 5 * guess
    step = guess / STEPS_PER_CYCLE
    text = ring_bench(env, band, code, f"ring free run, band {band}") + transient_end(step, stop, "free", RING_VECTORS)
    log = simulate(text, folder, "free", 1200)
    check_temperature(log, env.temp)
    t, waves = read_wrdata(folder / "free.txt", RING_VECTORS)
    series = ring_edges(t, waves, env.vdd)
    period = ring_period(series, RING_SETTLE, stop)
    return {"period": period, "t": t, "waves": waves, "series": series}


def ring_kick_run(env, folder, band, code, period):
    """One transient with PAIRS kick pairs on n1 across the cycle and a pair on the header node.

    Each pair puts +q and then -q at the same phase, so h = (shift+ - shift-) / 2q: a shift common to
    both (the fit's trade of a step against the period, or a square-law term) drops out.
    """
    node_kicks, supply_kicks, stop = kick_schedule(period)
    node_pwl = trapezoids([(time, sign * KICK_CHARGE) for time, sign in node_kicks], KICK_WIDTH)
    supply_pwl = trapezoids([(time, sign * SUPPLY_CHARGE) for time, sign in supply_kicks], KICK_WIDTH)
    extra = "\n".join(["* CHARGE KICKS", f"Ikick 0 xring.n1 {node_pwl}", f"Ikickv 0 xring.vring {supply_pwl}", ""])
    step = period / STEPS_PER_CYCLE
    text = ring_bench(env, band, code, f"ring impulse sensitivity, band {band}", extra)
    text += transient_end(step, stop, "kicks", RING_VECTORS)
    log = simulate(text, folder, "kicks", 2400)
    check_temperature(log, env.temp)
    t, waves = read_wrdata(folder / "kicks.txt", RING_VECTORS)
    series = ring_edges(t, waves, env.vdd)
    settle = [(time, SETTLE_AFTER_KICK * period) for time, _ in node_kicks]
    settle += [(time, SUPPLY_SETTLE * period) for time, _ in supply_kicks]
    shifts, residual = kick_shifts(series, settle, period, RING_SETTLE + period)
    plus, minus = shifts[0:2 * PAIRS:2], shifts[1:2 * PAIRS:2]
    # the kick's centre, where half its charge is in
    phases = np.array([phase_in_cycle(time + KICK_WIDTH / 2, series[0], period) for time, _ in node_kicks])
    mismatch = np.abs((phases[1::2] - phases[0::2] + 0.5) % 1.0 - 0.5)
    if np.max(mismatch) > 0.5 / PAIRS:
        raise MeasError(f"a kick pair lands {np.max(mismatch):.3f} of a cycle apart: the period has moved")
    phases = phases[0::2]
    ordered = np.sort(phases)
    gap = float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1]]))))
    if gap > 3 / PAIRS:
        raise MeasError(f"the kicks leave {gap:.2f} of the cycle unsampled")
    return {"phase": phases, "h": (plus - minus) / (2 * KICK_CHARGE),
            "supply_h": np.array([(shifts[-2] - shifts[-1]) / (2 * SUPPLY_CHARGE)]),
            "even": (plus + minus) / 2, "residual": residual, "shift_rms": float(np.sqrt(np.mean(shifts ** 2))),
            "period": period}


# STATIC RING FOR .NOISE

def subckt_text(netlist_text, cell):
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"^\s*\.subckt\s+{cell}\s.*?^\s*\.ends\b[^\n]*$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasError(f"no .subckt {cell} in the netlist")
    return match.group(0).strip()


def split_ring(netlist_text):
    """Copy of the ring whose n1 pull-up drains and header drain get nodes of their own.

    The copy lets a static deck sense the noise current of the pull-up, of everything else on n1 and of
    the header separately, because their flicker noise is not correlated and falls in different parts of
    the cycle.
    """
    body = subckt_text(netlist_text, "ring").strip()
    lines, pull_ups, headers = [], 0, 0
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x" and len(words) > 5:
            model = [w for w in words[1:] if "=" not in w][-1].lower()
            drain, gate = words[1].lower(), words[2].lower()
            if model.endswith("pmos") and drain == "n1":
                words[1] = "n1p"
                pull_ups += 1
            elif model.endswith("pmos") and gate == "vbp" and drain == "vring":
                words[1] = "vhead"
                headers += 1
            line = " ".join(words)
        lines.append(line)
    if pull_ups == 0 or headers == 0:
        raise MeasError(f"ring: found {pull_ups} pull-up drains on n1 and {headers} header drains on vring, "
                        "expected at least one of each")
    lines[0] = re.sub(r"^(\s*\.subckt\s+)ring\b", r"\1ring_split", lines[0], flags=re.IGNORECASE)
    lines[-1] = ".ends ring_split"
    return "\n".join(lines) + "\n"


SENSES = ("pu", "pd", "head")       # n1 pull-up, rest of n1, header


def static_deck(env, band, code, points, split_text):
    """The ring held at each point [(n1, n2, n3, vring)], with one .noise per sensed current."""
    text = ring_bench(env, band, code, f"static ring noise, band {band}")
    text = text.replace(".ic v(xring.n1)=0", "")
    # The divider and mux sit behind the ring's output buffer and put no current into the held nodes.
    # Leaving them out spares each operating point a gmin stepping.
    text = "\n".join(line for line in text.splitlines()
                     if not line.startswith(("Xdiv ", "Xmux ", "Xdecap ", "Cmux "))) + "\n"
    text = re.sub(r"^(Xring .*) ring$", r"\1 ring_split", text, flags=re.MULTILINE)
    first = points[0]
    holds = [
        split_text, "* HOLDS, EACH SENSED THROUGH A 1 V/A TRANSRESISTANCE",
        f"Vhpd hpd 0 dc {first[0]:.6f}", "Vspd hpd xring.n1 0", "Hpd sense_pd 0 Vspd 1",
        f"Vhpu hpu 0 dc {first[0]:.6f}", "Vspu hpu xring.n1p 0", "Hpu sense_pu 0 Vspu 1",
        f"Vh2 xring.n2 0 dc {first[1]:.6f}", f"Vh3 xring.n3 0 dc {first[2]:.6f}",
        f"Vhring xring.vring 0 dc {first[3]:.6f}",
        f"Vhhead hhead 0 dc {first[3]:.6f}", "Vshead hhead xring.vhead 0", "Hhead sense_head 0 Vshead 1",
        "Vnoise nin 0 dc 0 ac 1", "Rnoise nin 0 1k", ""]
    control = ["* KLU breaks .noise, so the default solver stays", ".control", "set num_threads=1",
               "set wr_singlescale", "set wr_vecnames"]
    plot = 0
    per_decade, start, stop = NOISE_SWEEP
    for index, (n1, n2, n3, vring) in enumerate(points):
        control += [f"alter vhpd dc = {n1:.6f}", f"alter vhpu dc = {n1:.6f}", f"alter vh2 dc = {n2:.6f}",
                    f"alter vh3 dc = {n3:.6f}", f"alter vhring dc = {vring:.6f}", f"alter vhhead dc = {vring:.6f}"]
        senses = SENSES if index % 4 == 0 else SENSES[:2]
        for sense in senses:
            plot += 1
            control += [f"noise v(sense_{sense}) vnoise dec {per_decade} {start:.4g} {stop:.4g}",
                        f"setplot noise{2 * plot - 1}", f"wrdata static_{index}_{sense}.txt onoise_spectrum"]
    control += [".endc", ".end", ""]
    return text + "\n".join(holds) + "\n" + "\n".join(control)


def static_noise(env, folder, band, code, points):
    split_text = split_ring(env.netlist.read_text())
    log = simulate(static_deck(env, band, code, points, split_text), folder, "static", 1800)
    check_temperature(log, env.temp)
    if re.search(r"using klu", log, re.IGNORECASE):
        raise MeasError("the static noise deck ran with KLU, which breaks .noise")
    spectra = {}
    for index in range(len(points)):
        senses = SENSES if index % 4 == 0 else SENSES[:2]
        for sense in senses:
            f, data = read_wrdata(folder / f"static_{index}_{sense}.txt", ["onoise_spectrum"])
            spectra[index, sense] = (f, data["onoise_spectrum"] ** 2)
    return spectra


def bias_points(t, waves, period, n1_rises, count):
    """Node voltages at count evenly spaced phases of the last whole cycle."""
    start = n1_rises[n1_rises < t[-1] - period * 1.05][-1]
    times = start + np.arange(count) * period / count
    names = ("v(xring.n1)", "v(xring.n2)", "v(xring.n3)", "v(xring.vring)")
    return [tuple(float(np.interp(time, t, waves[name])) for name in names) for time in times]


# EDGE-TIME NOISE OF THE TIMING PATH

EDGE = 60e-12
REF_EDGE_AT = 4e-9
TIMING_STOP = 18.5e-9        # the divider's output rises once in any 16 ns
TIMING_STEP = 10e-12
MOVING = 0.02                # a node that moves more than this share of vdd is held in the static deck
LINE_LOAD = "20f"            # code line: wire and the ring's code-load gates
DRIVEN = {"refsrc", "fbsrc", "clksrc", "vdd", "vsup", "vdrv", "nin", "time", "frequency"}


def subckt_library(texts):
    """Subcircuit name -> (ports, [(instance, nets, cell)]) from netlist texts."""
    library, current = {}, None
    for text in texts:
        for raw in re.sub(r"\n\+", " ", text).splitlines():
            words = raw.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                plain = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
                current = words[1].lower()
                library[current] = (plain, [])
            elif head.startswith(".ends"):
                current = None
            elif current is not None and head[0] == "x":
                plain = [w.lower() for w in words[1:] if "=" not in w]
                library[current][1].append((head, plain[:-1], plain[-1]))
    return library


def hierarchy_nodes(library, cell, prefix):
    """Every node inside an instance of cell, by the hierarchical name ngspice gives it."""
    if cell not in library:
        return set()
    pins, children = library[cell]
    found = set()
    for name, nets, child in children:
        for net in nets:
            if net not in pins and net not in ("0", "gnd"):
                found.add(f"{prefix}{net}")
        found |= hierarchy_nodes(library, child, f"{prefix}{name}.")
    return found


def timing_deck(env, pw_lock):
    """REF and FB edges into the PFD, its UP into the converter, and the divider on a 500 MHz clock."""
    netlist = env.netlist.read_text()
    vdd = env.vdd
    fb_at = REF_EDGE_AT + pw_lock
    vectors = " ".join(f"v({node})" for node in timing_nodes(netlist))
    lines = [env.preamble("timing path noise", STDCELLS).rstrip(), "",
             "* SUPPLIES", "Vsup vsup 0 {vdd}", "Rgrid vsup vdd 1", "Vdrv vdrv 0 {vdd}",
             "Xen en vdrv vdrv 0 sg13g2_buf_1", "Xbias en vbn vbp vdd 0 bias", "",
             "* REF AND FB THROUGH A SOURCE IMPEDANCE AND KIT BUFFERS",
             f"Vref refsrc 0 PWL(0 0 {REF_EDGE_AT:.6g} 0 {REF_EDGE_AT + EDGE:.6g} {vdd:.4g})",
             "Rref refsrc refpin 50", "Xrefbuf ref refpin vdrv 0 sg13g2_buf_2",
             f"Vfb fbsrc 0 PWL(0 0 {fb_at:.6g} 0 {fb_at + EDGE:.6g} {vdd:.4g})",
             "Rfb fbsrc fbpin 50", "Xfbbuf fb fbpin vdrv 0 sg13g2_buf_2", "",
             "* PHASE DETECTOR AND CONVERTER",
             instance("Xpfd", "pfd", netlist, {"ref": "ref", "fb": "fb", "up": "up", "dn": "dn",
                                               "vdd": "vdd", "vss": "0"}),
             "Xdnload ndn dn vdrv 0 sg13g2_inv_1", "Xcal cal 0 vdrv 0 sg13g2_buf_1"]
    nets = {"up": "up", "cal": "cal", "lo": "lo", "hi": "hi", "vbn": "vbn", "vdd": "vdd", "vss": "0"}
    nets.update({name: name for name in LINE_NAMES})
    for port in ports(netlist, "tstc"):
        if port.startswith("band"):
            nets[port] = "0"
    lines.append(instance("Xtstc", "tstc", netlist, nets))
    lines += [f"Cline_{name} {name} 0 {LINE_LOAD}" for name in LINE_NAMES]
    lines += ["Xloload nlo lo vdrv 0 sg13g2_inv_1", "Xhiload nhi hi vdrv 0 sg13g2_inv_1", "",
              "* DIVIDER ON A RING-LIKE CLOCK, LOADED BY THE PFD INPUT",
              f"Vclk clksrc 0 PULSE(0 {vdd:.4g} 0.2n {EDGE:.3g} {EDGE:.3g} {1 / F_OUT / 2 - EDGE:.6g} {1 / F_OUT:.6g})",
              "Xclkbuf clk clksrc vdrv 0 sg13g2_buf_4",
              instance("Xdiv", "div8", netlist, {"in": "clk", "d2": "d2", "d4": "d4", "d8": "d8",
                                                 "vdd": "vdd", "vss": "0"}),
              "Xd8load d8 nd8 vdd 0 pfd_schmitt", "Cd2 d2 0 5f", "Cd4 d4 0 5f",
              "", ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {vectors}", f"tran {TIMING_STEP:.4g} {TIMING_STOP:.6g} 0 {TIMING_STEP:.4g}",
              f"wrdata timing.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def timing_nodes(netlist):
    library = subckt_library([netlist, Path(STDCELLS.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "")))
                              .read_text()])
    nodes = {"ref", "fb", "up", "dn", "clk", "d2", "d4", "d8", "lo", "hi", "vbn", "vbp", "cal", "en"}
    nodes |= set(LINE_NAMES)
    for name, cell in (("xpfd", "pfd"), ("xtstc", "tstc"), ("xdiv", "div8"), ("xbias", "bias")):
        inside = hierarchy_nodes(library, cell, f"{name}.")
        if not inside:
            raise MeasError(f"no nodes found inside {cell}")
        nodes |= inside
    return sorted(nodes)


def read_all(path):
    """wrdata of every vector: names may hold spaces, so the header is rebuilt from the column count."""
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    text = path.read_text(errors="replace").splitlines()
    if len(text) < 3:
        raise MeasError(f"{path}: too short")
    header = text[0].split()
    try:
        rows = [[float(x) for x in line.split()] for line in text[1:] if line.strip()]
    except ValueError:
        raise MeasError(f"{path}: a row that is not numbers") from None
    if any(len(row) != len(header) for row in rows):
        raise MeasError(f"{path}: a row that does not have the {len(header)} columns of the header")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise MeasError(f"{path}: NaN or infinite value")
    return header, rows


def node_windows(t, waves, vdd):
    """Time windows of the four paths, from the transient's own edges."""
    half = vdd / 2

    def first(name, edge, after=0.0):
        times = fine_crossings(t, waves[name], half, edge)
        times = times[times > after]
        if len(times) == 0:
            raise MeasError(f"timing run: no {edge} crossing of {name} after {after * 1e9:.2f} ns")
        return float(times[0])

    ref_in = first("ref", "rise")
    up_rise = first("up", "rise", ref_in)
    fb_in = first("fb", "rise")
    up_fall = first("up", "fall", up_rise)
    hold = first("xtstc.s", "fall", up_fall - 0.05e-9)
    d8 = first("d8", "rise", 2e-9)
    clock = fine_crossings(t, waves["clk"], half, "rise")
    clock = clock[clock < d8]
    if len(clock) == 0:
        raise MeasError("timing run: no clock edge before the divider's output edge")
    return {"ref_up": (ref_in, up_rise), "fb_up": (fb_in, up_fall), "converter": (up_rise, hold),
            "divider": (float(clock[-1]), d8)}


def source_of(node, path):
    if path == "divider":
        return "divider" if node.startswith("xdiv.") else None
    if path == "converter":
        return "converter" if node.startswith("xtstc.") else None
    if node.startswith("xpfd.xref_st.") or node == "xpfd.refc":
        return "ref_buffer"
    if node.startswith("xpfd."):
        return "pfd"
    return None


def timing_crossings(t, waves, names, vdd):
    """Every crossing of a moving node inside a path's window, with the source it is counted in."""
    windows = node_windows(t, waves, vdd)
    found = []
    for path, (start, stop) in windows.items():
        for name in names:
            source = source_of(name, path)
            if source is None:
                continue
            v = waves[name]
            if np.ptp(v) < MOVING * vdd:
                continue
            for edge in ("rise", "fall"):
                for time in fine_crossings(t, v, vdd / 2, edge):
                    if start - 1e-12 <= time <= stop + 1e-12:
                        slope = (np.interp(time + 2e-12, t, v) - np.interp(time - 2e-12, t, v)) / 4e-12
                        found.append({"node": name, "path": path, "source": source, "time": float(time),
                                      "slew": abs(float(slope))})
    if not found:
        raise MeasError("timing run: no node crosses inside any window")
    return found, windows


BLOCKS = {"pfd": ("Xpfd", ("pfd", "ref_buffer")), "converter": ("Xtstc", ("converter",)),
          "divider": ("Xdiv", ("divider",))}
KEEP = ("Vsup ", "Rgrid ", "Vdrv ", "Xen ", "Xbias ", "Xcal ")


def timing_static_deck(env, pw_lock, crossings, held, t, waves, block):
    """One block alone with every moving node held at its value at each of its crossings."""
    instance_name, _ = BLOCKS[block]
    text = timing_deck(env, pw_lock)
    body, _ = text.split(".options method=trap", 1)
    kept, nets = [], set()
    for line in body.splitlines():
        if line.startswith(("*", ".")) or not line.strip() or line.startswith(KEEP):
            kept.append(line)
        elif line.startswith(instance_name + " "):
            kept.append(line)
            nets = set(line.split()[1:-1])
    prefix = instance_name.lower() + "."
    mine = [name for name in held if name.startswith(prefix) or name in nets]
    lines = kept + ["", "* HOLDS"]
    index = {name: k for k, name in enumerate(mine)}
    for name, k in index.items():
        lines.append(f"Vh{k} {name} 0 dc 0")
        lines.append(f"Hs{k} hs{k} 0 Vh{k} 1")
    # Free nodes start from their transient values, which spares each operating point a gmin stepping
    free = [name for name in waves if name not in held and (name.startswith((prefix, "xbias.")) or name in nets)
            and re.fullmatch(r"[a-z0-9_.]+", name) and name not in DRIVEN]
    lines += [f".nodeset v({name})={float(np.interp(crossings[0]['time'], t, waves[name])):.6f}" for name in free]
    lines += ["Vnoise nin 0 dc 0 ac 1", "Rnoise nin 0 1k", "",
              "* KLU breaks .noise, so the default solver stays", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    per_decade, start, stop = NOISE_SWEEP
    for number, crossing in enumerate(crossings):
        for name, k in index.items():
            lines.append(f"alter vh{k} dc = {float(np.interp(crossing['time'], t, waves[name])):.6f}")
        k = index[crossing["node"]]
        lines += ["op", f"print i(vh{k})", f"noise v(hs{k}) vnoise dec {per_decade} {start:.4g} {stop:.4g}",
                  f"setplot noise{2 * number + 1}", f"wrdata {block}_{number}.txt onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def timing_noise(env, folder, pw_lock):
    """Edge-time noise of every timing node, summed per source: white variance per edge and flicker PSD."""
    log = simulate(timing_deck(env, pw_lock), folder, "timing", 1800)
    check_temperature(log, env.temp)
    header, rows = read_all(folder / "timing.txt")
    t = rows[:, 0]
    waves = {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): rows[:, k] for k, name in enumerate(header) if k > 0}
    return timing_statics(env, folder, pw_lock, t, waves)


def timing_statics(env, folder, pw_lock, t, waves):
    names = [name for name in waves if re.fullmatch(r"[a-z0-9_.]+", name) and name not in DRIVEN]
    held = [name for name in names if np.ptp(waves[name]) >= MOVING * env.vdd]
    crossings, windows = timing_crossings(t, waves, held, env.vdd)
    shares = {}
    for block, (_, sources) in BLOCKS.items():
        shares[block] = [crossing for crossing in crossings if crossing["source"] in sources]
        if not shares[block]:
            raise MeasError(f"timing run: no crossing in the {block}")
    with ThreadPoolExecutor(max_workers=len(BLOCKS)) as pool:
        jobs = [pool.submit(block_noise, env, folder, pw_lock, block, mine, held, t, waves)
                for block, mine in shares.items()]
        for job in jobs:
            job.result()
    return crossings, windows


def block_noise(env, folder, pw_lock, block, mine, held, t, waves):
    """Hold current and noise spectrum of each crossing of one block, written into its crossings."""
    name = f"static_{block}"
    log = simulate(timing_static_deck(env, pw_lock, mine, held, t, waves, block), folder, name, 1800)
    check_temperature(log, env.temp)
    if re.search(r"using klu", log, re.IGNORECASE):
        raise MeasError(f"{name} ran with KLU, which breaks .noise")
    currents = [float(value) for value in re.findall(r"^i\(vh\d+\)\s*=\s*(\S+)", log, re.MULTILINE)]
    if len(currents) != len(mine):
        raise MeasError(f"{name}: {len(currents)} hold currents for {len(mine)} crossings")
    for number, crossing in enumerate(mine):
        f, data = read_wrdata(folder / f"{block}_{number}.txt", ["onoise_spectrum"])
        crossing["spectrum"] = (f, data["onoise_spectrum"] ** 2)
        crossing["current"] = abs(currents[number])


def write_spectra(path, frequencies, free_ring, shaped, f_out):
    columns = {"ring_free": free_ring, **shaped, "total": sum(shaped.values())}
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{name}_dbc_hz" for name in columns])
        for k, f in enumerate(frequencies):
            writer.writerow([f"{f:.6g}"] + [f"{phase_noise_dbc(columns[name][k], f_out):.3f}" for name in columns])


def ring_noise(env, folder, band, code, guess):
    """Free run, kick run and static .noise of the ring: its sensitivity and free-running time PSD by group."""
    free = ring_free_run(env, folder, band, code, guess)
    period = free["period"]
    points = bias_points(free["t"], free["waves"], period, free["series"][0], BIAS_POINTS)

    # KICKS AND STATIC NOISE SIDE BY SIDE
    with ThreadPoolExecutor(max_workers=2) as pool:
        kicks = pool.submit(ring_kick_run, env, folder, band, code, period)
        static = pool.submit(static_noise, env, folder, band, code, points)
        isf = kicks.result()
        spectra = static.result()
    if isf["residual"] > 0.25 * isf["shift_rms"]:
        raise MeasError(f"kick fit residual {isf['residual'] * 1e12:.3f} ps is too large against the shifts")
    parts = ring_time_psd(FREQUENCIES, isf, spectra, BIAS_POINTS, 1 / period)
    return {"period": period, "isf": isf, "parts": parts}


def jitter(env, params, folder):
    """Random jitter at CLK from device noise, an estimate: ngspice devices are silent in transient.

    Returns jitter_ps over 10 kHz to 20 MHz and each source's rms and share of the variance.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    f_ref = F_OUT / DIVIDE
    band = choose_band(params)
    code, pw_lock = lock_point(params, band, f_ref)
    poles, gain = loop_poles(params, band, code)
    bandwidth = bandwidth_hz(params, band, code)

    # RING AND TIMING PATH SIDE BY SIDE
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring_job = pool.submit(ring_noise, env, folder / "ring", band, code, 1 / params.frequency(band, code))
        timing_job = pool.submit(timing_noise, env, folder / "timing", pw_lock)
        ring = ring_job.result()
        crossings, _ = timing_job.result()
    period, isf, ring_parts = ring["period"], ring["isf"], ring["parts"]
    ring_free = sum(ring_parts.values())
    edges, skipped = edge_sources(crossings, env.vdd, FREQUENCIES)
    input_psd = {name: edge_time_psd(FREQUENCIES, math.sqrt(entry["white"]), entry["flicker"], f_ref)
                 for name, entry in edges.items()}

    # LOOP
    shaped, rms = shaped_jitter(FREQUENCIES, {"ring": ring_free}, input_psd, f_ref, poles, params.carry_over)
    write_spectra(folder / "phase_noise.csv", FREQUENCIES, ring_free, shaped, 1 / period)
    order = np.argsort(isf["phase"])
    np.savetxt(folder / "isf.csv", np.column_stack([isf["phase"][order], isf["h"][order] * 1e-3]), fmt="%.5f",
               delimiter=",", header="phase after the n1 rising edge (cycles), time shift per charge on n1 (ps/fC)")
    figures = summary(rms)
    ring_gain, _ = loop_transfer(FREQUENCIES, f_ref, poles, params.carry_over)
    for name, psd in ring_parts.items():
        figures[f"{name}_ps"] = integrate_jitter(FREQUENCIES, np.abs(ring_gain) ** 2 * psd) * 1e12
    runs = [cpu for name, cpu, _ in RUNS if Path(name).is_relative_to(folder)]
    figures.update({
        "band": band,
        "code": code,
        "f_ring_mhz": 1e-6 / period,
        "loop_bw_mhz": bandwidth / 1e6,
        "loop_gain": gain,
        "ring_pn_1mhz_dbc": float(phase_noise_dbc(np.interp(1e6, FREQUENCIES, ring_free), 1 / period)),
        "kick_residual_ps": isf["residual"] * 1e12,
        "kick_even_ps": float(np.mean(isf["even"])) * 1e12,
        "isf_rms_ps_per_fc": float(np.sqrt(np.mean(isf["h"] ** 2))) * 1e-3,
        "isf_dc_to_rms": float(np.mean(isf["h"]) / np.sqrt(np.mean(isf["h"] ** 2))),
        "supply_isf_ps_per_fc": float(np.mean(isf["supply_h"])) * 1e-3,
        "timing_nodes": sum(entry["nodes"] for entry in edges.values()),
        "timing_nodes_skipped": len(skipped),
        "runs": len(runs),
        "cpu_min": sum(runs) / 60,
    })
    (folder / "figures.txt").write_text(
        "# random jitter estimated from device noise: schematic sensitivities and .noise, loop from the model\n"
        + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return figures
