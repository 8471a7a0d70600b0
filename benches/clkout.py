#!/usr/bin/env python3
import os
import re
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
from meas.spice import RUNS, read_wrdata, run  # noqa: E402

F_TARGET = 500e6
F_BYP = 600e6
EDGE = 60e-12
RING_START = 0.2e-9
RESET_RELEASE = 1e-9
SETTLE = 10e-9           # the mux takes the loop side and the ring settles within 8 ns
MEASURE_CYCLES = 8
SWITCH_TIME = 9e-9       # two ring and two BYP falling edges, with margin
BYP_CYCLES = 6
STEP = 30e-12            # 67 points a cycle at 500 MHz; within 0.05 % and 0.1 ps of 20 ps at tt and slow

# BAND SEARCH
CAL_CODE = "00001111"    # st1 to st4 ZERO and st5 to st8 ONE, as the converter holds them under cal
SEARCH_BAND = 16         # the band the IP powers up in
PREDICTION_MARGIN = 1.06 # band 16 to the ends of the search, against the bank's shape at typical
SEARCH_AGREEMENT = 0.008 # same devices, but the ring supply still settles in the output run at slow_cold


def timeline():
    select = RING_START + SETTLE + MEASURE_CYCLES / F_TARGET * 1.1
    end = select + SWITCH_TIME + BYP_CYCLES / F_BYP * 1.05
    return select, end


def deck(env, band):
    vdd = "{vdd}"
    byp_period = 1 / F_BYP
    select, end = timeline()
    bits = [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    lines = [env.preamble("clkout bench: ring, gfmux and outbuf into the fabric", os.path.expandvars(STDCELLS)).rstrip()]
    lines.append(f"""
* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS THROUGH KIT BUFFERS
* The bias gets en from power-up and starts at its operating point. The ring gets its own en
* edge, so it starts from a known state instead of waiting on metastability.
Xen_bias en_bias vdd vdd 0 sg13g2_buf_1
Ven en_src 0 pwl(0 0 {RING_START:.4g} 0 {RING_START + EDGE:.4g} {vdd})
Xen en en_src vdd 0 sg13g2_buf_1
Vrstn rstn_src 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + EDGE:.4g} {vdd})
Xrstn rstn rstn_src vdd 0 sg13g2_buf_1
Vsel sel_src 0 pwl(0 0 {select:.5g} 0 {select + EDGE:.5g} {vdd})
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

* BAND LINES, BAND {band}
""")
    for bit, name in zip(bits, ("band4", "band3", "band2", "band1", "band0")):
        lines.append(f"X{name} {name} {'vdd' if bit else '0'} vdd 0 sg13g2_buf_1")
    lines.append(f"""
* BYP PIN, 600 MHZ FROM A KIT BUFFER
* BYP runs from the start, because the mux's BYP enable is not cleared by rstn and can come up
* set; the BYP side then drops it on its first falling edge and the loop side follows.
Vbyp byp_src 0 pulse(0 {vdd} 0.3n {EDGE:.4g} {EDGE:.4g} {byp_period / 2 - EDGE:.6g} {byp_period:.7g})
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
tran {STEP:.4g} {end:.5g} 0 {STEP:.4g}
wrdata clkout.txt v(rout) v(clk) v(byp)
.endc
.end
""")
    return "\n".join(lines)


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


def search_deck(env, windows, step, name):
    """The bench's own deck with its band lines stepped through the windows, so that every device
    and its mismatch draw stay as in the output run."""
    text = deck(env, 0)
    for bit, line in zip((4, 3, 2, 1, 0), ("band4", "band3", "band2", "band1", "band0")):
        source = ring.pwl(windows, lambda band, code, bit=bit: env.vdd if (band >> bit) & 1 else 0.0)
        old = f"X{line} {line} 0 vdd 0 sg13g2_buf_1"
        if old not in text:
            raise MeasError(f"no {line} buffer in the deck")
        text = text.replace(old, f"V{line}_src {line}_src 0 {source}\nX{line} {line} {line}_src vdd 0 sg13g2_buf_1")
    control = re.search(r"^\.save .*?^wrdata [^\n]*$", text, re.MULTILINE | re.DOTALL)
    if control is None:
        raise MeasError("no control section in the deck")
    stop = windows[-1][5]
    return (text[:control.start()] + f".save v(rout)\n.control\nset num_threads=1\nset wr_singlescale\n"
            f"set wr_vecnames\ntran {step:.4g} {stop:.6g} 0 {step:.4g}\nwrdata {name}.txt v(rout)"
            + text[control.end():])


def search_run(env, cases, periods, step, name):
    """{case name: frequency} from one search deck."""
    folder = env.folder / "band"
    windows = ring.schedule(cases, periods)
    log = run(search_deck(env, windows, step, name), folder, name, timeout_s=1200)
    check_temperature(log, env.temp)
    t, waves = read_wrdata(folder / f"{name}.txt", ["v(rout)"])
    if t[-1] < windows[-1][5] * 0.999:
        raise MeasError(f"{name}: the record stops at {t[-1]:.4g} s, before the last window ends")
    found = {}
    for case, _, _, _, count_from, end in windows:
        try:
            f, _, _ = window_rate(t, waves["v(rout)"], env.vdd / 2, count_from, end)
        except MeasError as error:
            raise MeasError(f"{name}, {case}: {error}") from None
        if 1 / f < ring.STEPS_PER_CYCLE * step:
            raise MeasError(f"{name}, {case}: {1 / f / step:.1f} points a cycle")
        found[case] = f
    return found


def find_band(env, netlist_text):
    """Band nearest F_TARGET at cal code: the start band sizes a run of the predicted band and its neighbours."""
    [(cases, periods, step, _)] = ring.probe_jobs([[("start", SEARCH_BAND, CAL_CODE)]], "band_start")
    start = search_run(env, cases, periods, step, "band_start")["start"]

    predicted = search_periods(netlist_text, start)
    guess = int(np.argmin(np.abs(1 / predicted - F_TARGET)))
    ladder = [band for band in (guess - 1, guess, guess + 1) if 0 <= band <= 31]
    cases = [(f"b{band:02d}", band, CAL_CODE) for band in ladder]
    periods = {f"b{band:02d}": predicted[band] * PREDICTION_MARGIN for band in ladder}
    step = min(predicted[band] for band in ladder) / (PREDICTION_MARGIN * ring.STEPS_PER_CYCLE)
    table = search_run(env, cases, periods, step, "band_near")
    found = {band: table[f"b{band:02d}"] for band in ladder}
    print("band search at cal code: " + ", ".join(f"band {b} {f / 1e6:.1f} MHz" for b, f in sorted(found.items())))
    band, step = choose_band(found, F_TARGET)
    return band, found[band], step


def measure(env, band):
    select, end = timeline()
    log = run(deck(env, band), env.folder, "clkout", timeout_s=1200)
    check_temperature(log, env.temp)
    t, waves = read_wrdata(env.folder / "clkout.txt", ["v(rout)", "v(clk)", "v(byp)"])
    if t[-1] < end * 0.999:
        raise MeasError(f"the record stops at {t[-1]:.4g} s, before the run's end at {end:.4g} s")
    level = env.vdd / 2
    clk, rout, byp = waves["v(clk)"], waves["v(rout)"], waves["v(byp)"]

    # LOOP PATH AT 500 MHZ
    begin = RING_START + SETTLE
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


def main():
    env = Environment()
    env.folder.mkdir(parents=True, exist_ok=True)
    band, f_search, band_step = find_band(env, env.netlist.read_text())
    if abs(f_search / F_TARGET - 1) > band_step / 2:
        raise MeasError(f"band {band} runs at {f_search / 1e6:.1f} MHz at cal code, more than half its band step "
                        f"of {band_step:.2%} from {F_TARGET / 1e6:.0f} MHz")

    figures = measure(env, band)
    if abs(figures["f_mhz"] * 1e6 / f_search - 1) > SEARCH_AGREEMENT:
        raise MeasError(f"band {band} runs at {figures['f_mhz']:.1f} MHz with the mux and buffer, "
                        f"{f_search / 1e6:.1f} MHz in the band search")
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
