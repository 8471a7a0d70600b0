#!/usr/bin/env python3
"""Ring bench: every band at all-ONE and all-ZERO code, loaded by div8 and the gfmux pll input."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import STDCELLS, Environment, check_temperature, report  # noqa: E402
from meas import MeasError  # noqa: E402
from meas.edges import crossings, period_and_frequency  # noqa: E402
from meas.power import average_power_mw  # noqa: E402
from meas.ring import summary  # noqa: E402
from meas.spice import read_wrdata, run  # noqa: E402

BANDS = range(32)
CODES = {"one": 8, "zero": 0}  # number of lines at VDD
EN_TIME = 0.5e-9
START = 8e-9         # the bias starts at its operating point, the ring settles in a few cycles
LINE_EDGE = 100e-12
SETTLE_CYCLES = 1
CYCLES = 2
PHASE_CYCLES = 1     # a window's first edge can come up to a cycle after its start
WINDOW_MARGIN = 1.1  # against a period guess on the short side
GROUPS = [range(0, 8), range(8, 16), range(16, 24), range(24, 32)]
STEPS_PER_CYCLE = 50
# Typical-corner period of band 31 at all-ZERO code, the bank's top step and the band span, and
# each corner's least speed against typical over the bands; they only size the windows and steps
PERIOD_TOP = 1.18e-9
TOP_STEP = 0.048
SPAN = 0.12
SPEED = {"tt": 1.0, "slow": 0.72, "fast": 1.26}


def period_guess(band, ones, speed):
    """Period from the bank's layout: every band below 31 adds one more unit of capacitance."""
    return PERIOD_TOP * (1 + TOP_STEP * (31 - band)) * (1 + SPAN * ones / 8) / speed


def schedule(cases, speed):
    """Windows of one run: each case holds its lines for settling plus the counted cycles."""
    windows, time = [], START
    for name, band, ones in cases:
        length = (SETTLE_CYCLES + CYCLES + PHASE_CYCLES) * period_guess(band, ones, speed) * WINDOW_MARGIN
        windows.append((name, band, ones, time, time + length))
        time += length
    return windows


def pwl(windows, level):
    """A line's PWL through every window; level(band, ones) gives its voltage there."""
    points = []
    for index, (_, band, ones, begin, _end) in enumerate(windows):
        value = level(band, ones)
        if index == 0:
            points.append((0.0, value))
        else:
            points.append((begin, points[-1][1]))
            points.append((begin + LINE_EDGE, value))
    return "PWL(" + " ".join(f"{t:.5g} {v:.4g}" for t, v in points) + ")"


def deck(env, windows, step, name):
    vdd = "{vdd}"
    lines = [env.preamble("ring bench", os.path.expandvars(STDCELLS)).rstrip()]
    lines += [
        "",
        "* SUPPLIES",
        f"Vdd vdd 0 {vdd}",
        f"Vring vdd_ring 0 {vdd}",
        "",
        "* ENABLES THROUGH KIT BUFFERS",
        "* The bias is enabled from power-up and starts at its operating point, the ring a little later.",
        "Xen_bias en_bias vdd vdd 0 sg13g2_buf_1",
        f"Ven en_src 0 PWL(0 0 {EN_TIME:.4g} 0 {EN_TIME + 80e-12:.4g} {vdd})",
        "Xen en en_src vdd 0 sg13g2_buf_1",
        "",
        "* BIAS, RING AND ITS LOADS",
        "Xbias en_bias vbn vbp vdd 0 bias",
        "Xring st1 st2 st3 st4 st5 st6 st7 st8 band4 band3 band2 band1 band0 en vbp out vdd_ring 0 ring",
        "Xdiv out d2 d4 d8 vdd 0 div8",
        "Xmux out byp 0 0 0 vdd mux_out vdd 0 gfmux",
        "Vbyp byp 0 0",
        "* estimated wire load of the mux output",
        "Cmux mux_out 0 8f",
        "",
        "* CODE AND BAND LINES",
        "* Static within each window, stepped between windows in one run to avoid a bias start-up per case",
    ]
    for k in range(1, 9):
        lines.append(f"Vst{k} st{k} 0 " + pwl(windows, lambda band, ones, k=k: env.vdd if k <= ones else 0.0))
    for k in range(5):
        lines.append(f"Vband{k} band{k} 0 " + pwl(windows, lambda band, ones, k=k: env.vdd if (band >> k) & 1 else 0.0))
    stop = windows[-1][4]
    lines += ["", ".options method=trap", "", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", f"tran {step:.4g} {stop:.5g} 0 {step:.4g}", f"wrdata {name}.txt v(out) i(vring)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def frequency(t, out, supply, vdd, window):
    name, _, _, begin, end = window
    inside = (t >= begin) & (t <= end)
    if np.max(out[inside]) < 0.9 * vdd or np.min(out[inside]) > 0.1 * vdd:
        raise MeasError(f"{name}: out does not swing rail to rail, the ring does not run")
    rises = crossings(t[inside], out[inside], vdd / 2, "rise")
    if len(rises) < SETTLE_CYCLES + 3:
        raise MeasError(f"{name}: only {len(rises)} rising edges in its window")
    rises = rises[SETTLE_CYCLES:]
    periods = np.diff(rises)
    if (np.max(periods) - np.min(periods)) > 0.01 * np.mean(periods):
        raise MeasError(f"{name}: period drifts by more than 1 % in its window, not settled")
    _, f = period_and_frequency(rises)
    power = average_power_mw(t, supply, vdd, rises[0], rises[-1])
    return f, power


def measure_group(env, cases, speed, name):
    """A ring that runs well below its guessed period gets one rerun with windows twice as long."""
    for stretch in (1, 2):
        windows = schedule(cases, speed / stretch)
        step = min(period_guess(band, 0, speed) for _, band, _ in cases) / STEPS_PER_CYCLE
        run_name = name if stretch == 1 else f"{name}_long"
        log = run(deck(env, windows, step, run_name), env.folder, run_name, timeout_s=1800)
        check_temperature(log, env.temp)
        t, data = read_wrdata(env.folder / f"{run_name}.txt", ["v(out)", "i(vring)"])
        try:
            return {window[0]: frequency(t, data["v(out)"], data["i(vring)"], env.vdd, window)
                    for window in windows}
        except MeasError as error:
            if stretch == 2:
                raise
            print(f"{name}: {error}; rerun with longer windows", file=sys.stderr)


def main():
    env = Environment()
    env.folder.mkdir(parents=True, exist_ok=True)
    speed = SPEED.get(env.corner)
    if speed is None:
        raise MeasError(f"unknown corner {env.corner}")
    # One run a group of bands, each stepped at 50 points a cycle of its fastest band
    table = {}
    for index, group in enumerate(GROUPS):
        cases = [(f"b{band:02d}_{code}", band, ones) for band in group for code, ones in CODES.items()]
        if 16 in group:
            cases.append(("mid16", 16, 4))
        table.update(measure_group(env, cases, speed, f"ring{index}"))

    f_lo = np.array([table[f"b{band:02d}_one"][0] for band in BANDS]) / 1e6
    f_hi = np.array([table[f"b{band:02d}_zero"][0] for band in BANDS]) / 1e6
    figures = summary(f_lo, f_hi)

    with open(env.folder / "bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_one_mhz", "f_zero_mhz", "span_pct", "power_one_mw", "power_zero_mw"])
        for band in BANDS:
            writer.writerow([band, f"{f_lo[band]:.2f}", f"{f_hi[band]:.2f}",
                             f"{(f_hi[band] / f_lo[band] - 1) * 100:.2f}",
                             f"{table[f'b{band:02d}_one'][1]:.4f}", f"{table[f'b{band:02d}_zero'][1]:.4f}"])

    # band_step_* take every adjacent pair of bands, band_step_used_* only the pairs where either
    # band reaches into 400 to 600 MHz at this corner
    f_mid, power_mid = table["mid16"]
    report({**figures, "f_mid16_mhz": f_mid / 1e6, "power_mid16_mw": power_mid})


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
