#!/usr/bin/env python3
import argparse
import json
import math
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasError  # noqa: E402
from meas import edges, loop, spice  # noqa: E402

BLOCKS = ("pfd", "tstc", "ring", "div8", "bias")
BEHAVIOURAL = ROOT / "dev" / "behavioural"
ANALOG = ROOT / "analog"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"

# PLAN AT TYPICAL
VDD = 1.2
F_REF = 62.5e6
T_REF = 1 / F_REF
F_OUT = 8 * F_REF
T_DLY = 0.6e-9
T_FED = 0.3e-9
T_STAGE = 0.94e-9
TAU_TSTC = 1.3e-9
T_RESET = 0.2e-9
RATIO = 0.016                      # frequency ratio per ZERO line
F_ALL_ONE = 470e6                  # band 16, all lines ONE
BW_PLAN = RATIO / (2 * math.pi * T_STAGE)
TAU_PLAN = 1 / (2 * math.pi * BW_PLAN)
G_PLAN = 2 * math.pi * BW_PLAN / F_REF


def code_of_pulse(width):
    # behavioural converter: held code for an UP pulse of this width
    elapsed = width + T_FED - T_DLY
    return sum(1 - math.exp(-max(0.0, elapsed - i * T_STAGE) / TAU_TSTC) for i in range(8))


def mid_code_width():
    # REF-to-FB width that gives code 4 in the behavioural converter; UP is longer by the PFD reset
    target = 4.0
    low, high = 0.0, 10e-9
    for _ in range(60):
        middle = (low + high) / 2
        if code_of_pulse(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2 - T_RESET


def model_loop_gain(width):
    # discrete loop gain per reference cycle of the behavioural converter and ring at this REF-to-FB width
    delta = 1e-12
    slope = (code_of_pulse(width + T_RESET + delta) - code_of_pulse(width + T_RESET - delta)) / (2 * delta)
    return F_ALL_ONE * RATIO * slope / (F_OUT * F_REF)


# DECK

def block_file(block, transistor):
    path = (ANALOG if transistor else BEHAVIOURAL) / f"{block}.spice"
    if not path.is_file():
        raise MeasError(f"{path} is missing")
    return path


def ref_source(edges_at, stop):
    # 50 % duty, 60 ps edges. The pulse at 1 ns clears a DN that the PFD may hold from its operating point.
    half = T_REF / 2
    points = ["0 0", "0.97n 0", f"1.03n {VDD}", f"4.97n {VDD}", "5.03n 0"]
    for start in edges_at:
        if start + half + 60e-12 > stop:
            break
        points += [f"{start - 30e-12:.6e} 0", f"{start + 30e-12:.6e} {VDD}",
                   f"{start + half - 30e-12:.6e} {VDD}", f"{start + half + 30e-12:.6e} 0"]
    lines, line = [], "+"
    for point in points:
        if len(line) > 90:
            lines.append(line)
            line = "+"
        line += f" {point}"
    lines.append(line)
    return "Vrefsrc refsrc 0 pwl(\n" + "\n".join(lines) + ")"


def build_deck(swapped, band, cal_release, ref_edges, stop, step, tag, bias_from_analog, enable=30e-9):
    includes = [f".include {block_file(block, block in swapped)}" for block in ("pfd", "tstc", "ring", "div8")]
    if bias_from_analog:
        includes.append(f".include {block_file('bias', True)}")
    bits = [(band >> k) & 1 for k in (4, 3, 2, 1, 0)]
    band_sources = "\n".join(f"Vband{k} band{k} 0 {VDD * bit}" for k, bit in zip((4, 3, 2, 1, 0), bits))
    if bias_from_analog:
        bias = "Xbias en vbn vbp vdd 0 bias"
    else:
        bias = ("* 20 uA bench mirror into the bias interface's diode devices\n"
                "Ibn vdd vbn 20u\n"
                "XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u\n"
                "Ibp vbp 0 20u\n"
                "XMbp vbp vbp vdd vdd sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u")
    ref = ref_source(ref_edges, stop)
    return f"""* Laupel development loop ({tag})
.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {KIT}/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {KIT}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
{chr(10).join(includes)}
.param vdd={VDD}
.temp 25
.options method=trap

* SUPPLY AND CONTROLS
Vdd vdd 0 {VDD}
Ven en 0 pwl(0 0 {enable - 30e-12:.6e} 0 {enable + 30e-12:.6e} {VDD})
Vcal cal 0 pwl(0 {VDD} {cal_release - 30e-12:.6e} {VDD} {cal_release + 30e-12:.6e} 0)
{band_sources}
{bias}

* REFERENCE THROUGH A KIT BUFFER
{ref}
Rrefsrc refsrc refpin 50
Xrefbuf ref refpin vdd 0 sg13g2_buf_2

* LOOP
Xpfd ref fb up dn vdd 0 pfd
Xtstc up band4 band3 band2 band1 band0 cal st1 st2 st3 st4 st5 st6 st7 st8 lo hi vbn vdd 0 tstc
Xring st1 st2 st3 st4 st5 st6 st7 st8 band4 band3 band2 band1 band0 en vbp ringout vdd 0 ring
Xdiv ringout d2 d4 fb vdd 0 div8

* ESTIMATED WIRE LOADS, AS IN THE ANALOG TOP
Cw_st1 st1 0 8f
Cw_st2 st2 0 8f
Cw_st3 st3 0 8f
Cw_st4 st4 0 8f
Cw_st5 st5 0 8f
Cw_st6 st6 0 8f
Cw_st7 st7 0 8f
Cw_st8 st8 0 8f
Cw_up up 0 6f
Cw_ring ringout 0 12f
Cw_fb fb 0 10f
Cw_dn dn 0 6f
Cw_d2 d2 0 20f
Cw_d4 d4 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(up) v(st1) v(st2) v(st3) v(st4) v(st5) v(st6) v(st7) v(st8) v(ringout)
tran 1p {stop:.6e} 0 {step:.6e}
wrdata {tag}.txt v(ref) v(fb) v(up) v(st1) v(st2) v(st3) v(st4) v(st5) v(st6) v(st7) v(st8) v(ringout)
.endc
.end
"""


def run_deck(deck, folder, tag, timeout):
    start = time.time()
    spice.run(deck, folder, tag, timeout_s=timeout)
    names = ["v(ref)", "v(fb)", "v(up)"] + [f"v(st{i})" for i in range(1, 9)] + ["v(ringout)"]
    t, waves = spice.read_wrdata(folder / f"{tag}.txt", names)
    return t, waves, time.time() - start


# ANALYSIS

def held_code(t, waves, times):
    # code sum of (1 - V/VDD) a little before each time
    code = 8 - sum(waves[f"v(st{i})"] for i in range(1, 9)) / VDD
    return np.interp(np.asarray(times) - 0.2e-9, t, code)


def nearest_widths(ref_rise, fb_rise):
    # signed REF-to-FB time for the listing, NaN where no FB edge lies within half a period
    widths = np.full(len(ref_rise), np.nan)
    for k, edge in enumerate(ref_rise):
        near = fb_rise[np.abs(fb_rise - edge) <= T_REF / 2]
        if len(near):
            widths[k] = near[np.argmin(np.abs(near - edge))] - edge
    return widths


def fit_decay(widths, codes, final, tolerance):
    # geometric decay of the width error per reference cycle, over cycles run with the code off the rails
    error = widths - final
    linear = (codes > 0.3) & (codes < 7.7) & np.isfinite(error)
    start = next((k for k in range(1, len(error)) if linear[k]), None)
    if start is None:
        raise MeasError("no cycle with the code off the rails")
    sign = np.sign(error[start])
    floor = max(3 * tolerance, 0.03 * abs(error[start]))
    usable = []
    for k in range(start, len(error)):
        if not linear[k] or np.sign(error[k]) != sign or abs(error[k]) < floor:
            break
        usable.append(k)
    if len(usable) < 3:
        raise MeasError(f"only {len(usable)} cycles of decay to fit")
    slope = np.polyfit(np.array(usable, dtype=float), np.log(np.abs(error[usable])), 1)[0]
    return math.exp(slope), usable


def analyse(t, waves, release, tau, tolerance=20e-12):
    half = VDD / 2
    ref_rise = edges.crossings(t, waves["v(ref)"], half, "rise")
    fb_rise = edges.crossings(t, waves["v(fb)"], half, "rise")
    after = ref_rise > release
    verdict = loop.lock_verdict(ref_rise, fb_rise, release, tau, window=16, tolerance=tolerance)
    widths = nearest_widths(ref_rise[after], fb_rise)
    codes = held_code(t, waves, ref_rise[after])
    ring_rise = edges.crossings(t, waves["v(ringout)"], half, "rise")
    tail = ring_rise[ring_rise > t[-1] - 16 * T_REF]
    _, f_ring = edges.period_and_frequency(tail)
    result = dict(verdict)
    result["f_ring_mhz"] = f_ring / 1e6
    result["sequence"] = [(float((r - release) * 1e9), float(w * 1e9), float(c))
                          for r, w, c in zip(ref_rise[after], widths, codes)]
    final = verdict["pw_lock_ns"] * 1e-9
    try:
        ratio, usable = fit_decay(widths, codes, final, tolerance)
        result["decay_ratio"] = ratio
        result["g_seen"] = 1 - ratio
        result["bw_seen_mhz"] = -math.log(ratio) * F_REF / (2 * math.pi) / 1e6
        result["fit_cycles"] = [usable[0], usable[-1]]
    except MeasError as error:
        result["fit_note"] = str(error)
    return result


def main():
    parser = argparse.ArgumentParser(description="Close the loop on behavioural blocks, with some swapped for analog/.")
    parser.add_argument("--transistor", default="", help="comma list of blocks from analog/: " + ",".join(BLOCKS))
    parser.add_argument("--band", type=int, default=16)
    parser.add_argument("--phase-error", type=float, default=1.0, help="ns added to the lock width at cal release")
    parser.add_argument("--fb-early", type=float, default=None, help="ns by which FB comes before REF at cal release")
    parser.add_argument("--pw-mid", type=float, default=None,
                        help="ns, REF-to-FB width that gives mid code (behavioural converter by default)")
    parser.add_argument("--release", type=float, default=100.0, help="ns, cal release")
    parser.add_argument("--stop", type=float, default=800.0, help="ns, end of run, at most 800")
    parser.add_argument("--step", type=float, default=5.0, help="ps, largest time step")
    parser.add_argument("--bench-bias", action="store_true", help="bench mirror even when analog/bias.spice exists")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--timeout", type=float, default=3600.0)
    args = parser.parse_args()

    swapped = {name for name in args.transistor.split(",") if name}
    unknown = swapped - set(BLOCKS)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")
    if args.stop > 800.0:
        parser.error("the loop run is limited to 0.8 us")
    needs_bias = bool(swapped & {"tstc", "ring", "bias"})
    bias_from_analog = "bias" in swapped or (needs_bias and not args.bench_bias and (ANALOG / "bias.spice").is_file())

    tag = "loop_" + ("_".join(sorted(swapped)) if swapped else "behavioural")
    tag += f"_b{args.band}_" + (f"early{args.fb_early:g}" if args.fb_early is not None else f"err{args.phase_error:g}")
    folder = Path(args.folder or f"/tmp/work_devloop/{tag}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    os.environ["PDK"] = "ihp-sg13g2"

    release = args.release * 1e-9
    stop = args.stop * 1e-9
    step = args.step * 1e-12
    pw_mid = args.pw_mid * 1e-9 if args.pw_mid is not None else mid_code_width()

    # Open loop with cal held, to find the FB phase at release and the REF buffer delay
    open_stop = release + 40e-9
    probe_edges = [8e-9 + k * T_REF for k in range(int((open_stop - 8e-9) / T_REF))]
    pre = build_deck(swapped, args.band, stop, probe_edges, open_stop, step, "open", bias_from_analog)
    t, waves, cpu_open = run_deck(pre, folder, "open", args.timeout)
    fb_open = edges.crossings(t, waves["v(fb)"], VDD / 2, "rise")
    ref_open = edges.crossings(t, waves["v(ref)"], VDD / 2, "rise")
    ref_open = ref_open[ref_open > 6e-9]
    if len(ref_open) < len(probe_edges) - 1:
        raise MeasError(f"{len(ref_open)} REF edges after the kit buffer for {len(probe_edges)} sent")
    buffer_delay = float(np.mean(ref_open - np.array(probe_edges[:len(ref_open)])))
    if len(fb_open) < 3:
        raise MeasError(f"FB did not run with cal held ({len(fb_open)} rising edges in {open_stop:.3g} s)")
    _, f_open = edges.period_and_frequency(fb_open[fb_open > release - 40e-9])

    # lock width estimate from the mid-code frequency, with the planned gain of one line per T_stage
    lock_code = 4 + (F_REF / f_open - 1) / RATIO
    if not 0.3 < lock_code < 7.7:
        raise MeasError(f"FB runs at {f_open / 1e6:.3f} MHz at mid code, too far from {F_REF / 1e6} MHz for band "
                        f"{args.band}")
    pw_lock = pw_mid + (lock_code - 4) * T_STAGE
    target = -args.fb_early * 1e-9 if args.fb_early is not None else pw_lock + args.phase_error * 1e-9
    later = fb_open[fb_open >= release + 1e-9 + max(target, 0.0)]
    if len(later) == 0:
        raise MeasError("no FB edge after the release")
    first = later[0] - target - buffer_delay

    # Release cal between the strobe of the pulse before and the first REF edge of the step
    previous_end = later[0] - 1 / f_open + max(0.0, -target) + buffer_delay + T_RESET + T_FED
    release = (previous_end + first) / 2

    # The PFD pairs edges by history. FB lagging: REF runs before the ring starts (en at 30 ns), so UP is
    # set first. FB early: REF starts after the second FB edge, so DN is set first.
    earliest = 8e-9 if target > 0 else fb_open[1] + 0.3e-9
    ref_edges = [first + k * T_REF for k in range(-int((first - earliest) / T_REF), int((stop - first) / T_REF) + 1)]

    # Closed loop
    deck = build_deck(swapped, args.band, release, ref_edges, stop, step, "loop", bias_from_analog)
    t, waves, cpu_loop = run_deck(deck, folder, "loop", args.timeout)
    result = analyse(t, waves, release, TAU_PLAN)
    if 0 < result.get("bw_seen_mhz", 0) < BW_PLAN * 1e-6:
        # a slower loop than planned must still run five of its own time constants
        result = analyse(t, waves, release, 1 / (2 * math.pi * result["bw_seen_mhz"] * 1e6))

    if not swapped & {"tstc", "ring"}:
        result["g_model_at_lock"] = model_loop_gain(result["pw_lock_ns"] * 1e-9)
    result.update({
        "transistor": sorted(swapped), "bias": "analog/bias.spice" if bias_from_analog else "bench mirror",
        "band": args.band, "pw_target_ns": target * 1e9, "pw_lock_estimate_ns": pw_lock * 1e9,
        "pw_mid_ns": pw_mid * 1e9,
        "ref_buffer_delay_ps": buffer_delay * 1e12, "f_fb_open_mhz": f_open / 1e6, "f_mid_code_mhz": 8 * f_open / 1e6,
        "bw_plan_mhz": BW_PLAN / 1e6, "g_plan": G_PLAN, "tau_plan_ns": TAU_PLAN * 1e9,
        "cpu_open_s": cpu_open, "cpu_loop_s": cpu_loop,
    })
    (folder / "result.json").write_text(json.dumps(result, indent=1))

    # REPORT
    print(f"blocks from analog/: {', '.join(sorted(swapped)) or 'none'}; bias: {result['bias']}; band {args.band}")
    print(f"ring at mid code, cal held = {result['f_mid_code_mhz']:.2f} MHz")
    print(f"cal released at {release * 1e9:.2f} ns, PW target at the next REF edge = {target * 1e9:.3f} ns")
    print(" cycle   t_ns     PW_ns    code held before the edge")
    for k, (when, width, code) in enumerate(result["sequence"]):
        print(f"{k:5d} {when:8.1f} {width:8.4f} {code:7.3f}")
    for name in ("locked", "pw_lock_ns", "pw_spread_ps", "slips", "settle_ns", "run_taus", "f_ring_mhz",
                 "g_seen", "bw_seen_mhz", "g_model_at_lock", "g_plan", "bw_plan_mhz", "cpu_open_s", "cpu_loop_s"):
        if name in result:
            print(f"{name} = {result[name]:.6g}")
    if "fit_note" in result:
        print(f"no decay fit: {result['fit_note']}")
    return 0 if result["locked"] == 1 else 1


if __name__ == "__main__":
    sys.exit(main())
