#!/usr/bin/env python3
"""Ring bench: every band at all-ONE and all-ZERO code, loaded by div8 and the gfmux pll input."""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.common import STDCELLS, Environment, check_temperature, report  # noqa: E402
from meas import MeasError  # noqa: E402
from meas.power import average_power_mw  # noqa: E402
from meas.ring import band_periods, bank_units, summary, window_rate  # noqa: E402
from meas.spice import RUNS, read_wrdata, run  # noqa: E402

BANDS = range(32)
CODES = {"one": "11111111", "zero": "00000000"}  # st1 to st8, 1 at VDD
MID_CODE = "11110000"
EN_TIME = 0.5e-9
LINE_EDGE = 100e-12
START_CYCLES = 1.5   # en to the ring's first edge, then half a cycle
SETTLE_CYCLES = 0.5  # every stage has switched once under the new load
CARRY_CYCLES = 1     # more settling where a band carry switches in more than CARRY_UNITS of bank
CARRY_UNITS = 3
WINDOW_CYCLES = 3    # settling, up to half a cycle to the next edge, two counted cycles
COUNT_CYCLES = 2
WINDOW_MARGIN = 1.05  # the bit 3 fault ran up to 3.1 % slower than predicted
STEP_MARGIN = 1.08    # and up to 5.8 % faster
STEPS_PER_CYCLE = 50
MAIN_RUNS = 8
THREADS = 4

# Typical periods from the bank's design, which size the probe windows alone. The probe windows
# hold their cycles from 0.6 to 1.6 times typical speed, to leave room for the corners, the
# crossings and a bank bit of the wrong size.
PERIOD_TOP = 1.18e-9
TOP_STEP = 0.048
SPAN = 0.12
SPEED_RANGE = (0.6, 1.6)
PROBES = [[("b00_one", 0, CODES["one"]), ("b00_zero", 0, CODES["zero"])], [("b31_zero", 31, CODES["zero"])]]


def typical_period(band, code):
    return PERIOD_TOP * (1 + TOP_STEP * (31 - band)) * (1 + SPAN * code.count("1") / 8)


def schedule(cases, periods):
    """Windows back to back, (name, band, code, begin, count_from, end), from each case's period."""
    windows, time = [], 0.0
    for index, (name, band, code) in enumerate(cases):
        period = periods[name] * WINDOW_MARGIN
        if index == 0:
            settle = EN_TIME + START_CYCLES * period
        else:
            switched_in = sum(2 ** k for k in range(5) if (cases[index - 1][1] >> k) & 1 and not (band >> k) & 1)
            settle = (SETTLE_CYCLES + (CARRY_CYCLES if switched_in > CARRY_UNITS else 0)) * period
        end = time + settle + (WINDOW_CYCLES - SETTLE_CYCLES) * period
        windows.append((name, band, code, time, time + settle, end))
        time = end
    return windows


def pwl(windows, level):
    """A line's PWL through every window; level(band, code) gives its voltage there."""
    points = []
    for index, (_, band, code, begin, _, _) in enumerate(windows):
        value = level(band, code)
        if index == 0:
            points.append((0.0, value))
        else:
            points.append((begin, points[-1][1]))
            points.append((begin + LINE_EDGE, value))
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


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
        lines.append(f"Vst{k} st{k} 0 " + pwl(windows, lambda band, code, k=k: env.vdd if code[k - 1] == "1" else 0.0))
    for k in range(5):
        lines.append(f"Vband{k} band{k} 0 " + pwl(windows, lambda band, code, k=k: env.vdd if (band >> k) & 1 else 0.0))
    stop = windows[-1][5]
    lines += ["", ".options method=trap",
              "* Source stepping alone finds the operating point in about 90 iterations. Gmin stepping took",
              "* 900 at tt, and at slow_cold it failed before source stepping found the point. The bias lands",
              "* on the same point. The mux flip-flops, which no reset reaches here, may land in either state.",
              ".options noopiter gminsteps=0",
              ".save v(out) i(vring)", "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"wrdata {name}.txt v(out) i(vring)", ".endc", ".end", ""]
    return "\n".join(lines)


def window_figures(t, out, supply, vdd, window, step):
    name, _, _, begin, count_from, end = window
    inside = (t >= begin) & (t <= end)
    if np.max(out[inside]) < 0.9 * vdd or np.min(out[inside]) > 0.1 * vdd:
        raise MeasError(f"{name}: out does not swing rail to rail, the ring does not run")
    try:
        f, first, last = window_rate(t, out, vdd / 2, count_from, end, cycles=COUNT_CYCLES)
    except MeasError as error:
        raise MeasError(f"{name}: {error}") from None
    if 1 / f < STEPS_PER_CYCLE * step:
        raise MeasError(f"{name}: {1 / f / step:.1f} points a cycle, the run's step was sized for a slower ring")
    return f, average_power_mw(t, supply, vdd, first, last)


def measure_run(env, cases, periods, step, name):
    """One deck through the cases' windows; {name: (frequency, power)}."""
    windows = schedule(cases, periods)
    log = run(deck(env, windows, step, name), env.folder, name, timeout_s=1800)
    check_temperature(log, env.temp)
    t, data = read_wrdata(env.folder / f"{name}.txt", ["v(out)", "i(vring)"])
    if t[-1] < windows[-1][5] * 0.999:
        raise MeasError(f"{name}: the record stops at {t[-1]:.4g} s, before the last window ends")
    return {window[0]: window_figures(t, data["v(out)"], data["i(vring)"], env.vdd, window, step)
            for window in windows}


def run_all(env, jobs):
    """jobs: (cases, periods, step, name); the runs go side by side, each ngspice on one thread."""
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        futures = [pool.submit(measure_run, env, *job) for job in jobs]
        table = {}
        for future in futures:
            table.update(future.result())
    return table


def probe_jobs(cases_by_run, name):
    """Runs whose windows hold their cycles anywhere in SPEED_RANGE of the typical periods."""
    jobs = []
    for index, cases in enumerate(cases_by_run):
        slow = {case[0]: typical_period(case[1], case[2]) / SPEED_RANGE[0] for case in cases}
        fastest = min(typical_period(band, code) for _, band, code in cases) / SPEED_RANGE[1]
        jobs.append((cases, slow, fastest / STEPS_PER_CYCLE, f"{name}{index}"))
    return jobs


def window_order(cases):
    """Code by code, and band by band within a code, turning at each code so that few units switch at once."""
    ordered = []
    for turn, lines in enumerate(sorted({case[2] for case in cases}, key=lambda code: (code.count("1"), code))):
        group = sorted((case for case in cases if case[2] == lines), key=lambda case: case[1])
        ordered += group[::-1] if turn % 2 else group
    return ordered


def main_jobs(cases, periods, runs, name):
    """Cases in order of period, cut into runs, each stepped at 50 points a cycle of its fastest window."""
    ordered = sorted(cases, key=lambda case: periods[case[0]])
    jobs = []
    for index, chunk in enumerate(np.array_split(np.arange(len(ordered)), runs)):
        chunk_cases = [ordered[i] for i in chunk]
        step = periods[chunk_cases[0][0]] / (STEPS_PER_CYCLE * STEP_MARGIN)
        jobs.append((window_order(chunk_cases), periods, step, f"{name}{index}"))
    return jobs


def all_cases():
    cases = [(f"b{band:02d}_{name}", band, code) for band in BANDS for name, code in CODES.items()]
    return cases + [("mid16", 16, MID_CODE)]


def predicted_periods(netlist_text, probe):
    """Every case's period from the probe's bands 0 and 31 and the bank's own capacitor areas."""
    return predicted_periods_from_units(bank_units(netlist_text), probe)


def predicted_periods_from_units(units, probe):
    zero = band_periods(units, 1 / probe["b00_zero"][0], 1 / probe["b31_zero"][0])
    code_ratio = probe["b00_zero"][0] / probe["b00_one"][0]
    periods = {}
    for name, band, code in all_cases():
        periods[name] = zero[band] * (1 + (code_ratio - 1) * code.count("1") / 8)
    return periods


def main():
    env = Environment()
    env.folder.mkdir(parents=True, exist_ok=True)
    netlist_text = env.netlist.read_text()

    # PROBE: BANDS 0 AND 31
    table = run_all(env, probe_jobs(PROBES, "probe"))

    # EVERY OTHER CASE, SIZED FROM THE PROBE
    periods = predicted_periods(netlist_text, table)
    probed = {case[0] for cases in PROBES for case in cases}
    rest = [case for case in all_cases() if case[0] not in probed]
    table.update(run_all(env, main_jobs(rest, periods, MAIN_RUNS, "ring")))
    errors = [abs(table[name][0] * periods[name] - 1) for name, _, _ in rest]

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
    report({**figures, "f_mid16_mhz": f_mid / 1e6, "power_mid16_mw": power_mid,
            "period_prediction_error_max_pct": 100 * max(errors),
            "cpu_min": sum(cpu for _, cpu, _ in RUNS) / 60})


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
