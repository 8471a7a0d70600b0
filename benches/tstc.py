#!/usr/bin/env python3
"""Converter bench: c(PW), timing, recovery, shortest pulse, cal and hold figures of tstc."""

import argparse
import copy
import csv
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import blocks  # noqa: E402
from benches.common import STDCELLS, Environment, check_temperature, report  # noqa: E402
from meas import MeasError  # noqa: E402
from meas.edges import crossings  # noqa: E402
from meas.spice import RUNS, read_wrdata, run  # noqa: E402
from meas.tstc import chain_times, code_memory, recovery_time, threshold_voltage, window_ratio  # noqa: E402

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.20, 25),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", 1.14, 125),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", 1.26, -40),
}
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
RING_BAND = 16  # by hand; under signoff, the band the loop's band search picks at the corner
F_TARGET = 500e6  # the loop's: its band is the one whose cal code lies nearest

EDGE = 50e-12
SETTLE = 3  # extra shortest pulses that bring the cal code to all ONE before the sweep
LINES = [f"st{k}" for k in range(1, 9)]
TAPS = ["xdut.d0"] + [f"xdut.t{k}" for k in range(2, 10)]
VAS = [f"xdut.va{k}" for k in range(1, 9)]

# UP widths of the memory trains, from the model's c(PW) at tt, slow and fast
MEMORY_WIDTHS = {"lock": 4.2e-9, "two": 2.6e-9, "four": 4.6e-9, "six": 6.2e-9}
# each width after and before the lock width, and two lines against six both ways
MEMORY_ORDER = ["lock", "two", "six", "two", "lock", "six", "lock", "four", "lock"]
MEMORY_PULSES = 3
MEMORY_RATES = {"50mhz": 50e6, "75mhz": 75e6}
VBT_TOLERANCE = 1e-3
SWITCH = "w=1.208u l=0.13u ng=1 ad=0.4108p as=0.4108p pd=3.096u ps=3.096u"  # code switch of ring_fixed


# DECK PIECES

def header(args):
    if args.env is not None:
        return f".include {args.env.header}\n"
    mos, res, cap, vdd, temp = CORNERS[args.corner]
    return (f".lib {MODELS}/cornerMOSlv.lib {mos}\n"
            f".lib {MODELS}/cornerRES.lib {res}\n"
            f".lib {MODELS}/cornerCAP.lib {cap}\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def missing_cells(netlist_path, cells):
    """Schematics of the cells that the netlist under test lacks: the converter's own configuration
    holds tstc alone, so its loads come from their schematics."""
    text = netlist_path.read_text().lower()
    return [ROOT / "analog" / f"{cell}.spice" for cell in cells
            if not re.search(rf"^\.subckt {cell}\b", text, re.MULTILINE)]


def netlist(args):
    if args.env is not None:
        loads = missing_cells(args.env.netlist, ("bias", "ring"))
        return f".include {args.env.netlist}\n" + "".join(f".include {path}\n" for path in loads)
    files = [args.tstc, ROOT / "analog" / "bias.spice"]
    if args.load == "ring":
        files.append(ROOT / "analog" / "ring.spice")
    return "".join(f".include {Path(f).resolve()}\n" for f in files)


def pwl(points):
    return " ".join(f"{t:.6g} {v}" for t, v in points)


def pulse_points(pulses, vdd):
    points = [(0.0, 0)]
    for start, width in pulses:
        points += [(start, 0), (start + EDGE, vdd), (start + EDGE + width, vdd),
                   (start + 2 * EDGE + width, 0)]
    return points


def level_points(changes, vdd, first):
    points = [(0.0, vdd if first else 0)]
    state = first
    for time, value in changes:
        points += [(time, vdd if state else 0), (time + 100e-12, vdd if value else 0)]
        state = value
    return points


def loads(args, vdd):
    if args.load == "ring":
        # the ring at a fixed band, running, with the estimated wire of each code line
        bands = "".join(f"Vband{bit} band{bit} vss {vdd if (args.band >> bit) & 1 else 0}\n" for bit in range(5))
        wires = "".join(f"Cw_st{k} st{k} vss 8f\n" for k in range(1, 9))
        # en rises after the operating point, because a ring held at its balance point starts late
        enable = f"Ven en_src vss pwl(0 0 0.5n 0 0.6n {vdd})\nXen en en_src vdd vss sg13g2_buf_1\n"
        return (bands + wires + enable +
                "Xring st1 st2 st3 st4 st5 st6 st7 st8 band4 band3 band2 band1 band0 en vbp ring_out vdd vss ring\n"
                "Xdivin div_in ring_out vdd vss sg13g2_inv_1\n")
    # Stand-in until the ring is loaded: 80 fF MOS cap per code line (moscap_nmos table, 12.8 fF/um2)
    return "".join(f"XL{k} vss st{k} vss vss sg13_lv_nmos w=2.5u l=2.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u\n"
                   for k in range(1, 9))


def deck(args, name, pulses, cal_changes, stop, vectors):
    vdd = args.vdd
    save = " ".join(f"v({v})" for v in vectors)
    return f"""* tstc bench {name}
{header(args)}.include {os.path.expandvars(STDCELLS)}
{netlist(args)}
Vss vss 0 0
Vdd vdd vss {{vdd}}
Vdut vdd_dut vss {{vdd}}

* REFERENCE PULSE THROUGH A KIT BUFFER
Vsrc src vss pwl({pwl(pulse_points(pulses, vdd))})
Xdrv up src vdd vss sg13g2_buf_2

* BIAS
Xbias vdd vbn vbp vdd vss bias

* CONTROLS
Vcal cal vss pwl({pwl(level_points(cal_changes, vdd, True))})
Xdut up cal st1 st2 st3 st4 st5 st6 st7 st8 lo hi vbn vdd_dut vss tstc
{loads(args, vdd)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6g} 0 40p
wrdata {name}.dat {save} i(Vdut)
.endc
.end
"""


# ANALYSIS HELPERS

def at(t, v, time):
    return float(np.interp(time, t, v))


def mean(t, v, start, stop):
    grid = np.linspace(start, stop, 401)
    return float(np.mean(np.interp(grid, t, v)))


def code(t, w, time, vdd, window=2e-9):
    # averaged over about one ring period, because the ring's switches couple its swing into the lines
    return sum(1.0 - mean(t, w[f"v({line})"], time - window, time) / vdd for line in LINES)


def first_after(times, time, what):
    later = times[times > time]
    if len(later) == 0:
        raise MeasError(f"no {what} after {time * 1e9:.2f} ns")
    return float(later[0])


def simulate(args, name, pulses, cal_changes, stop, vectors):
    text = deck(args, name, pulses, cal_changes, stop, vectors)
    log = run(text, args.folder, name, timeout_s=3600)
    if args.env is not None:
        check_temperature(log, args.env.temp)
    names = [f"v({v})" for v in vectors] + ["i(Vdut)"]
    return read_wrdata(args.folder / f"{name}.dat", names)


# SWEEP OF c(PW)

def sweep(args, vdd):
    period = 1 / 62.5e6
    widths = [0.15e-9] + [k * 0.25e-9 for k in range(1, 41)]
    start = 40e-9
    pulses = [(10e-9 + k * period, 2e-9) for k in range(2)]  # blocked by cal
    for _ in range(SETTLE):
        pulses.append((start, widths[0]))
        start += period
    for width in widths:
        for _ in range(args.repeat):
            pulses.append((start, width))
            start += period
    stop = start + 2e-9
    vectors = ["up", "xdut.s"] + LINES
    t, w = simulate(args, f"sweep_{args.corner}", pulses, [(35e-9, False)], stop, vectors)

    up = w["v(up)"]
    rises = crossings(t, up, vdd / 2, "rise")
    falls = crossings(t, up, vdd / 2, "fall")
    rows = []
    index = 2 + SETTLE
    for width in widths:
        codes = []
        for repeat in range(args.repeat):
            rise = rises[index]
            fall = first_after(falls, rise, "up fall")
            sample = rise + period - 0.5e-9
            codes.append(code(t, w, sample, vdd))
            index += 1
        lines = [mean(t, w[f"v({line})"], sample - 2e-9, sample) for line in LINES]
        rows.append({"pw_set_ns": width * 1e9, "pw_ns": (fall - rise) * 1e9, "c": codes[-1],
                     "c_change_last": codes[-1] - codes[-2], **{line: v for line, v in zip(LINES, lines)}})

    # cal: lines before the first free strobe
    cal_lines = [mean(t, w[f"v({line})"], 37e-9, 39e-9) for line in LINES]
    during = (t > 5e-9) & (t < 35e-9)
    strobe_blocked = int(np.max(w["v(xdut.s)"][during]) < 0.1 * vdd)
    return rows, cal_lines, strobe_blocked, (t, w)


# TIMING, RECOVERY, SHORT PULSE, DROOP, BANDS

def timing(args, vdd):
    p62 = 1 / 62.5e6
    p75 = 1 / 75e6
    pulses = []
    marks = {}
    now = 30e-9
    # short pulses from mid code
    marks["short"] = now
    for _ in range(3):
        pulses.append((now, 0.15e-9))
        now += p62
    # long pulse at 75 MHz, then 4 ns pulses
    marks["long"] = now
    pulses.append((now, args.long_pw))
    now += p75
    marks["after_long"] = now
    for _ in range(3):
        pulses.append((now, 4e-9))
        now += p75
    marks["ref75"] = now
    for _ in range(3):
        pulses.append((now, 4e-9))
        now += p75
    # a second long pulse, for the chain time on a settled bias
    marks["long_again"] = now
    pulses.append((now, args.long_pw))
    now += p62
    # droop after a mid pulse, 25 ns without a pulse
    for _ in range(3):
        pulses.append((now, 4e-9))
        now += p62
    marks["droop"] = now - p62
    now += 25e-9
    stop = now
    vectors = ["up", "xdut.d0", "xdut.s", "xdut.sb", "xdut.vbt"] + LINES + TAPS + VAS + ["lo", "hi"]
    t, w = simulate(args, f"timing_{args.corner}", pulses, [(20e-9, False)], stop, vectors)
    return t, w, marks, pulses


def analyse_timing(t, w, marks, pulses, vdd, args, threshold):
    up = w["v(up)"]
    d0 = w["v(xdut.d0)"]
    s = w["v(xdut.s)"]
    half = vdd / 2
    up_r = crossings(t, up, half, "rise")
    up_f = crossings(t, up, half, "fall")
    d0_r = crossings(t, d0, half, "rise")
    d0_f = crossings(t, d0, half, "fall")
    s_r = crossings(t, s, half, "rise")
    s_f = crossings(t, s, half, "fall")
    out = {}

    # cal release keeps mid code until the first strobe
    out["c_cal"] = code(t, w, marks["short"] - 0.2e-9, vdd)

    # shortest pulse
    short_codes = []
    for k in range(3):
        rise = first_after(up_r, marks["short"] + k / 62.5e6 - 0.1e-9, "short pulse")
        fall = first_after(up_f, rise, "short pulse fall")
        if k == 0:
            out["pw_short_ns"] = (fall - rise) * 1e9
            strobe_rise = first_after(s_r, fall - 0.2e-9, "strobe after the short pulse")
            strobe_fall = first_after(s_f, strobe_rise, "strobe end after the short pulse")
            out["strobe_short_ns"] = (strobe_fall - strobe_rise) * 1e9
        short_codes.append(code(t, w, rise + 1 / 62.5e6 - 0.5e-9, vdd))
    out["c_short"] = short_codes
    out["lo_all_one"] = int(at(t, w["v(lo)"], rise + 1 / 62.5e6 - 0.5e-9) > half)
    out["hi_all_one"] = int(at(t, w["v(hi)"], rise + 1 / 62.5e6 - 0.5e-9) > half)

    # long pulse at band 16: T_DLY, T_FED, strobe, T_stage, tau
    rise = first_after(up_r, marks["long"] - 0.1e-9, "long pulse")
    fall = first_after(up_f, rise, "long pulse fall")
    out["pw_long_ns"] = (fall - rise) * 1e9
    d0rise = first_after(d0_r, rise, "d0 rise")
    out["t_dly_ns"] = (d0rise - rise) * 1e9
    out["t_dly_fall_ns"] = (first_after(d0_f, fall, "d0 fall") - fall) * 1e9
    strobe_rise = first_after(s_r, fall - 0.2e-9, "strobe")
    strobe_fall = first_after(s_f, strobe_rise, "strobe end")
    out["t_strobe_start_ns"] = (strobe_rise - fall) * 1e9
    out["t_fed_ns"] = (strobe_fall - fall) * 1e9
    stage_times = [d0rise]
    for tap in TAPS[1:]:
        stage_times.append(first_after(crossings(t, w[f"v({tap})"], half, "rise"), rise, f"{tap} rise"))
    stages = np.diff(stage_times)
    out["t_stage_each_ns"] = (stages * 1e9).tolist()
    out["t_stage_ns"] = float(np.mean(stages)) * 1e9
    out["t_chain_ns"] = (stage_times[-1] - stage_times[0]) * 1e9
    taus = []
    for va in VAS:
        v = w[f"v({va})"]
        high = first_after(crossings(t, v, 0.9 * vdd, "fall"), rise, f"{va} 90 %")
        low = first_after(crossings(t, v, 0.1 * vdd, "fall"), high, f"{va} 10 %")
        taus.append((low - high) / 0.8)
    out["tau_each_ns"] = (np.array(taus) * 1e9).tolist()
    out["tau_ns"] = float(np.mean(taus)) * 1e9

    # recovery after the long pulse: every tap below 10 %, every va above 95 %
    window = (t > fall) & (t < rise + 1 / 75e6)
    bad = np.zeros_like(t, dtype=bool)
    for tap in TAPS:
        bad |= w[f"v({tap})"] > 0.1 * vdd
    for va in VAS:
        bad |= w[f"v({va})"] < 0.95 * vdd
    late = t[window & bad]
    if len(late) == 0:
        raise MeasError("no recovery interval found")
    out["recovery_ns"] = (late[-1] - fall) * 1e9
    out["recovery_margin_ns"] = (rise + 1 / 75e6 - late[-1]) * 1e9
    out["c_long"] = code(t, w, rise + 1 / 75e6 - 0.3e-9, vdd)
    out["lo_long"] = int(at(t, w["v(lo)"], rise + 1 / 75e6 - 0.3e-9) > half)
    out["hi_long"] = int(at(t, w["v(hi)"], rise + 1 / 75e6 - 0.3e-9) > half)

    # 4 ns pulses right after the long one, against a settled set
    after = code(t, w, marks["after_long"] + 1 / 75e6 - 0.3e-9, vdd)
    settled = code(t, w, marks["ref75"] + 3 / 75e6 - 0.3e-9, vdd)
    out["c_after_long"] = after
    out["c_settled_75"] = settled
    # share of the old code a strobe keeps (charge sharing of the boundary line)
    out["hold_memory"] = (after - settled) / (out["c_long"] - settled)

    # converter power at 75 MHz with 4 ns pulses, near the lock width
    out["power_75_mw"] = power_mw(t, w, vdd, marks["ref75"] - 0.1e-9, marks["ref75"] - 0.1e-9 + 3 / 75e6)

    # chain time, the worse of the two long pulses
    chains = [chain_times(t, up, [w[f"v({tap})"] for tap in TAPS], vdd, marks[mark] - 0.1e-9)
              for mark in ("long", "long_again")]
    worst = max(chains, key=lambda chain: chain["chain_ns"])
    out["chain_ns"] = worst["chain_ns"]
    out["t_stage_max_ns"] = worst["t_stage_max_ns"]

    # hold: charge injection at the rails and droop over 20 ns
    r = first_after(up_r, marks["droop"] - 0.1e-9, "droop pulse")
    f = first_after(up_f, r, "droop pulse fall")
    sr = first_after(s_r, f - 0.2e-9, "droop strobe")
    sf = first_after(s_f, sr, "droop strobe end")
    values = {line: w[f"v({line})"] for line in LINES}
    boundary = min(LINES, key=lambda line: abs(mean(t, values[line], sf + 0.5e-9, sf + 2.5e-9) - vdd / 2))
    out["boundary_line"] = boundary
    def drift(v):
        return mean(t, v, sf + 18.5e-9, sf + 20.5e-9) - mean(t, v, sf + 0.5e-9, sf + 2.5e-9)

    out["droop_mv"] = drift(values[boundary]) * 1e3
    out["droop_max_mv"] = max(abs(drift(v)) for v in values.values()) * 1e3
    # a settled ZERO or ONE line sits off its rail by the strobe's charge injection
    # (the boundary line's neighbours are left out: their va is still on its ramp or its clamp)
    held = [mean(t, values[line], sf + 0.5e-9, sf + 2.5e-9) for line in LINES]
    middle = LINES.index(boundary)
    zero = [v * 1e3 for v in held[:max(middle - 1, 0)]]
    one = [(v - vdd) * 1e3 for v in held[middle + 2:]]
    if not zero or not one:
        raise MeasError("no settled ZERO or ONE line after the hold")
    out["injection_zero_mv"] = max(zero, key=abs)
    out["injection_one_mv"] = max(one, key=abs)
    out["lo_mid"] = int(at(t, w["v(lo)"], sf + 1e-9) > half)
    out["hi_mid"] = int(at(t, w["v(hi)"], sf + 1e-9) > half)

    # vbt kick and recovery after the last mid pulse
    vbt = w["v(xdut.vbt)"]
    first = first_after(up_r, marks["short"] - 0.1e-9, "first pulse")
    rest = mean(t, vbt, first - 4e-9, first - 0.2e-9)
    out["vbt_v"] = rest
    out["vbt_kick_mv"] = float(np.max(np.abs(vbt[t > first] - rest))) * 1e3
    out["vbt_recovery_ns"] = recovery_time(t, vbt, rest, f, VBT_TOLERANCE) * 1e9

    # line window against T_stage, on the long pulse's ramps
    rise = first_after(up_r, marks["long"] - 0.1e-9, "long pulse")
    window = window_ratio(t, [w[f"v({va})"] for va in VAS], vdd, threshold, out["t_stage_ns"] * 1e-9, rise)
    out["switch_threshold_v"] = threshold
    out["window_ns"] = window["window_ns"]
    out["window_each_ns"] = window["window_each_ns"]
    out["window_ratio"] = window["window_ratio"]
    return out


def power_mw(t, w, vdd, start, stop):
    window = (t >= start) & (t <= stop)
    current = -w["i(Vdut)"][window]
    return float(np.trapezoid(current, t[window]) / (stop - start) * vdd * 1e3)


# MEMORY OF THE LAST PULSE

def memory_schedule(rate):
    period = 1 / rate
    start = 6e-9
    pulses, trains = [], []
    for name in MEMORY_ORDER:
        trains.append(name)
        for _ in range(MEMORY_PULSES):
            pulses.append((start, MEMORY_WIDTHS[name]))
            start += period
    return pulses, trains


def memory_run(args, label):
    pulses, trains = memory_schedule(MEMORY_RATES[label])
    last_start, last_width = pulses[-1]
    stop = last_start + last_width + 4.5e-9
    vectors = ["up", "xdut.s", "xdut.vbt"] + LINES
    if args.load == "ring":
        vectors.append("ring_out")
    t, w = simulate(args, f"memory_{label}_{args.corner}", pulses, [(3e-9, False)], stop, vectors)
    return t, w, pulses, trains


def analyse_memory(t, w, pulses, trains, vdd):
    half = vdd / 2
    rises = crossings(t, w["v(up)"], half, "rise")
    falls = crossings(t, w["v(up)"], half, "fall")
    strobe_ends = crossings(t, w["v(xdut.s)"], half, "fall")
    if len(rises) != len(pulses):
        raise MeasError(f"{len(rises)} UP pulses at the converter for {len(pulses)} sent")
    if "v(ring_out)" in w:
        edges = np.concatenate([crossings(t, w["v(ring_out)"], half, edge) for edge in ("rise", "fall")])
        if np.count_nonzero(edges < rises[0]) < 2:
            raise MeasError("the ring does not run before the first pulse")
    vbt = w["v(xdut.vbt)"]
    rest = mean(t, vbt, rises[0] - 2e-9, rises[0] - 0.2e-9)

    codes, widths, residuals = [], [], []
    for rise in rises:
        fall = first_after(falls, rise, "UP fall")
        end = first_after(strobe_ends, fall - 0.2e-9, "strobe end")
        # fixed delay after the strobe, so both rates are read alike
        codes.append(code(t, w, end + 3e-9, vdd))
        widths.append(fall - rise)
        residuals.append(at(t, vbt, rise) - rest)
    segments = [codes[k:k + MEMORY_PULSES] for k in range(0, len(codes), MEMORY_PULSES)]
    result = code_memory(segments, trains)
    result["cases"] = [f"{before}>{after}" for before, after in zip(trains[:-1], trains[1:])]
    result["widths_ns"] = (np.array(widths) * 1e9).tolist()
    result["trains"] = trains
    result["codes"] = codes
    result["vbt_residual_mv"] = max(residuals[1:], key=abs) * 1e3
    # vbt at a train's first pulse against its last, the bias's own memory of the width before
    result["vbt_memory_mv"] = max((residuals[k] - residuals[k + MEMORY_PULSES - 1]
                                   for k in range(MEMORY_PULSES, len(residuals), MEMORY_PULSES)), key=abs) * 1e3
    result["power_lock_mw"] = power_mw(t, w, vdd, rises[0], rises[MEMORY_PULSES])
    return result


def threshold_run(args):
    """Gate voltage of the ring's code switch at 100 nA W/L, drain at 0.1 V."""
    name = f"threshold_{args.corner}"
    text = f"""* tstc bench {name}
{header(args)}Vd d 0 0.1
Vg g 0 0
XS d g 0 0 sg13_lv_nmos {SWITCH}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vg 0 {args.vdd} 2m
wrdata {name}.dat i(Vd)
.endc
.end
"""
    log = run(text, args.folder, name, timeout_s=600)
    if args.env is not None:
        check_temperature(log, args.env.temp)
    gate, data = read_wrdata(args.folder / f"{name}.dat", ["i(Vd)"])
    return threshold_voltage(gate, data["i(Vd)"], 100e-9 * 1.208 / 0.13)


def loop_band(args):
    """The band that the loop bench's band search picks at this corner."""
    combined = args.folder / "band_netlist.spice"
    paths = [args.env.netlist] + missing_cells(args.env.netlist, ("ring", "bias", "div8", "gfmux"))
    combined.write_text("".join(path.read_text() + "\n" for path in paths))
    env = copy.copy(args.env)
    env.netlist = combined
    band, _, _ = blocks.band_for(env, F_TARGET)
    return band


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--folder", type=Path, default=Path("/tmp/tstc_bench"))
    parser.add_argument("--tstc", type=Path, default=ROOT / "analog" / "tstc.spice")
    parser.add_argument("--load", choices=["standin", "ring"], default="standin")
    parser.add_argument("--repeat", type=int, default=3)
    parser.add_argument("--long-pw", type=float, default=9.6e-9)
    parser.add_argument("--skip-sweep", action="store_true")
    parser.add_argument("--sweep", action="store_true", help="run the c(PW) sweep under signoff too")
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2, help="ngspice runs at once")
    parser.add_argument("--timing-only", action="store_true", help="the timing run alone, for the chain time")
    args = parser.parse_args()

    # Under signoff the converter is loaded by the ring and its wires, and the sweep (the model
    # bench measures c(PW) itself) runs only when asked for.
    args.env = Environment() if os.environ.get("SIGNOFF_HEADER") else None
    if args.env is not None:
        args.corner = args.env.corner
        args.folder = args.env.folder
        args.vdd = args.env.vdd
        args.load = "ring"
        args.skip_sweep = not args.sweep
    else:
        args.vdd = CORNERS[args.corner][3]
    args.folder.mkdir(parents=True, exist_ok=True)
    if args.env is None:
        # by hand: the kit's start-up file loads the PSP models
        os.environ["PDK"] = "ihp-sg13g2"
        init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (args.folder / ".spiceinit").write_text(init.read_text())
    vdd = args.vdd
    args.band = loop_band(args) if args.env is not None else RING_BAND
    print(f"band = {args.band}")

    # longest runs first, two ngspice at a time
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        swept = None if args.skip_sweep else pool.submit(sweep, args, vdd)
        rates = [] if args.timing_only else MEMORY_RATES
        memories = {label: pool.submit(memory_run, args, label) for label in rates}
        threshold = pool.submit(threshold_run, args)
        timed = pool.submit(timing, args, vdd)
        t, w, marks, pulses = timed.result()
        f = analyse_timing(t, w, marks, pulses, vdd, args, threshold.result())
        memory = {label: analyse_memory(*future.result(), vdd) for label, future in memories.items()}

    lists = {key: value for key, value in f.items() if isinstance(value, (list, str))}
    lists["memory"] = memory
    (args.folder / f"timing_{args.corner}.json").write_text(json.dumps(lists, indent=1) + "\n")
    eq1 = f["t_stage_ns"] < f["tau_ns"] < 2 * f["t_stage_ns"]
    eq2 = f["t_fed_ns"] < f["t_dly_ns"] and f["t_chain_ns"] < 1e9 / 75e6
    figures = {key: value for key, value in f.items() if key not in lists}
    figures["eq1_met"] = int(eq1)
    figures["eq2_timing_met"] = int(eq2)

    if args.timing_only:
        report(figures)
        report_cpu()
        return 0

    # memory beyond the carry-over, worst case over both rates
    for label, result in memory.items():
        for case, left in zip(result["cases"], result["memory"]):
            print(f"memory {label} {case}: {left:+.4f} line")
        figures[f"carry_over_{label}"] = result["carry_over"]
        figures[f"memory_lines_{label}"] = result["memory_lines"]
        figures[f"vbt_residual_mv_{label}"] = result["vbt_residual_mv"]
        figures[f"vbt_memory_mv_{label}"] = result["vbt_memory_mv"]
        figures[f"power_lock_mw_{label}"] = result["power_lock_mw"]
    figures["carry_over"] = float(np.mean([result["carry_over"] for result in memory.values()]))
    figures["memory_lines"] = max((result["memory_lines"] for result in memory.values()), key=abs)
    # the part that moves with the reference rate
    pairs = zip(memory["75mhz"]["memory"], memory["50mhz"]["memory"])
    figures["memory_rate_lines"] = max((fast - slow for fast, slow in pairs), key=abs)
    settled = {label: {} for label in memory}
    for label, result in memory.items():
        for train, value in zip(result["trains"], result["settled"]):
            settled[label].setdefault(train, []).append(value)
    shifts = [float(np.mean(settled["75mhz"][name]) - np.mean(settled["50mhz"][name])) for name in MEMORY_WIDTHS]
    figures["rate_shift_lines"] = max(shifts, key=abs)
    report(figures)

    if swept is None:
        report_cpu()
        return 0
    rows, cal_lines, strobe_blocked, (ts, ws) = swept.result()
    table = args.folder / f"c_pw_{args.corner}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    pw = np.array([row["pw_ns"] for row in rows])
    c = np.array([row["c"] for row in rows])
    for row in rows:
        print(f"pw {row['pw_ns']:6.3f} ns  c {row['c']:6.3f}  last change {row['c_change_last']:+.3f}")
    print(f"cal_lines = {[round(v, 3) for v in cal_lines]}")
    print(f"cal_strobe_blocked = {strobe_blocked}")
    if np.any(np.diff(c) < -0.02):
        print("c_monotonic = 0")
    else:
        print("c_monotonic = 1")
    mid = float(np.interp(4.0, c, pw))
    near = (c > 2.5) & (c < 5.5)
    gain = float(np.polyfit(pw[near], c[near], 1)[0])
    print(f"pw_mid_ns = {mid:.3f}")
    print(f"gain_lines_per_ns = {gain:.3f}")
    k = int(np.argmin(abs(c - 4)))
    start = 40e-9 + (SETTLE + k * args.repeat) / 62.5e6
    print(f"power_mid_mw = {power_mw(ts, ws, vdd, start, start + args.repeat / 62.5e6):.4f}")
    report_cpu()
    return 0


def report_cpu():
    print(f"cpu_min = {sum(cpu for _, cpu, _ in RUNS) / 60:.2f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
