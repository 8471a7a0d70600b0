import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, STDCELLS, Environment, check_temperature, device_count, report  # noqa: E402

from meas import MeasError, edges, loop, power, spice, spur  # noqa: E402

F_REF = 62.5e6
T_REF = 1 / F_REF
F_TARGET = 500e6
RAMP = 5e-9             # supply ramp at power-up
RESET_RELEASE = 10e-9
CAL_RELEASE = 100e-9
STOP = 800e-9           # the longest run the whole-loop bench is allowed
LEAD = 0.5e-9           # FB ahead of the first REF edge
MAX_DEVICES = 1500
CORE = ROOT / "analog" / "laupel_core.spice"


def band_bits(band):
    return [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


# RING PRESET

def ring_deck(env, band):
    """Ring at mid code, as cal holds it, loaded by the divider and the mux."""
    bits = band_bits(band)
    lines = [env.preamble(f"ring preset, band {band}", STDCELLS)]
    lines.append(f"""
Vsup vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Xbias en vbn vbp vdd 0 bias
Vst1 st1 0 0
Vst2 st2 0 0
Vst3 st3 0 0
Vst4 st4 0 0
Vst5 st5 0 {{vdd}}
Vst6 st6 0 {{vdd}}
Vst7 st7 0 {{vdd}}
Vst8 st8 0 {{vdd}}
""")
    for bit, name in zip(bits, ("band4", "band3", "band2", "band1", "band0")):
        lines.append(f"V{name} {name} 0 {'{vdd}' if bit else '0'}\n")
    lines.append(f"""
Vsupr vsupr 0 pwl(0 0 {RAMP} {{vdd}})
Xring st1 st2 st3 st4 st5 st6 st7 st8 band4 band3 band2 band1 band0 en vbp rout vsupr 0 ring
Xdiv rout d2 d4 d8 vdd 0 div8
Xmux rout 0 0 0 0 vdd mux vdd 0 gfmux
Cw_rout rout 0 12f
.save v(rout)
.control
set num_threads=1
tran 10p 40n 0 20p
wrdata ring.txt v(rout)
.endc
.end
""")
    return "".join(lines)


def ring_frequency(env, band):
    folder = env.folder / "preset"
    log = spice.run(ring_deck(env, band), folder, f"band{band}", timeout_s=900)
    check_temperature(log, env.temp)
    t, waves = spice.read_wrdata(folder / "ring.txt", ["v(rout)"])
    keep = t > 15e-9
    rises = edges.crossings(t[keep], waves["v(rout)"][keep], env.vdd / 2, "rise")
    return edges.period_and_frequency(rises)[1]


def preset_band(env):
    """Binary search for the band whose mid code lies nearest the target frequency."""
    low, high, seen = 0, 31, {}
    while low < high:
        middle = (low + high) // 2
        seen[middle] = ring_frequency(env, middle)
        if seen[middle] < F_TARGET:
            low = middle + 1
        else:
            high = middle
    seen.setdefault(low, ring_frequency(env, low))
    if low > 0 and seen[low] > F_TARGET:
        seen.setdefault(low - 1, ring_frequency(env, low - 1))
        if abs(seen[low - 1] - F_TARGET) < abs(seen[low] - F_TARGET):
            low -= 1
    return low, seen[low]


# WHOLE LOOP

def loop_deck(env, band, ref_start, stop, cal_release):
    bits = band_bits(band)
    period = T_REF
    high = period / 2
    edge = 60e-12
    points = ["0 0"]
    if ref_start is None:
        points.append(f"{stop:.5e} 0")
    else:
        for start in np.arange(ref_start, stop, period):
            points.append(f"{start:.5e} 0 {start + edge:.5e} {{vdd}} {start + high:.5e} {{vdd}} {start + high + edge:.5e} 0")
    ref_pwl = " ".join(points)
    lines = [env.preamble(f"whole loop, band {band}", STDCELLS, CORE)]
    lines.append(f"""
* SUPPLIES
Vsup vsup 0 pwl(0 0 {RAMP} {{vdd}})
Rgrid vsup vdd 1
Vdrv vdrv 0 {{vdd}}

* REFERENCE through a kit buffer
Vref refsrc 0 pwl({ref_pwl})
Rsrc refsrc refpin 50
Xrefbuf ref refpin vdrv 0 sg13g2_buf_2

* CONTROLS from kit buffers, as the logic drives them
Vcal calsrc 0 pwl(0 {{vdd}} {cal_release:.4e} {{vdd}} {cal_release + 100e-12:.4e} 0)
Xcalbuf cal calsrc vdrv 0 sg13g2_buf_1
Vrst rstsrc 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {{vdd}})
Xrstbuf rstn rstsrc vdrv 0 sg13g2_buf_1
Xenbuf en vdrv vdrv 0 sg13g2_buf_1
Xselbuf sel 0 vdrv 0 sg13g2_buf_1
Xclrp clr_pll 0 vdrv 0 sg13g2_buf_1
Xclrb clr_byp 0 vdrv 0 sg13g2_buf_1
Xbypbuf byp 0 vdrv 0 sg13g2_buf_1
""")
    for bit, name in zip(bits, ("band4", "band3", "band2", "band1", "band0")):
        lines.append(f"X{name}buf {name} {'vdrv' if bit else '0'} vdrv 0 sg13g2_buf_1\n")
    lines.append(f"""
* THE IP
Xcore ref byp clk fb d2 d4 up dn lo hi band4 band3 band2 band1 band0 cal sel en clr_pll clr_byp rstn vdd 0
+ laupel_core

* LOADS: the fabric and the logic's inputs
Cfabric clk 0 0.3p
Xld2 nd2 d2 vdrv 0 sg13g2_inv_1
Xld4 nd4 d4 vdrv 0 sg13g2_inv_1
Xldn ndn dn vdrv 0 sg13g2_inv_1
Xllo nlo lo vdrv 0 sg13g2_inv_1
Xlhi nhi hi vdrv 0 sg13g2_inv_1
Xlfb nfb fb vdrv 0 sg13g2_inv_1

.save v(ref) v(fb) v(clk) v(up) v(dn) v(lo) v(hi) i(Vsup)
+ v(xcore.st1) v(xcore.st2) v(xcore.st3) v(xcore.st4) v(xcore.st5) v(xcore.st6) v(xcore.st7) v(xcore.st8)
.control
set num_threads=1
tran 10p {stop:.4e} 0 20p
wrdata loop.txt v(ref) v(fb) v(clk) v(up) i(Vsup)
wrdata code.txt v(xcore.st1) v(xcore.st2) v(xcore.st3) v(xcore.st4) v(xcore.st5) v(xcore.st6) v(xcore.st7) v(xcore.st8)
.endc
.end
""")
    return "".join(lines)


def run_loop(env, band, ref_start, stop, cal_release, name):
    folder = env.folder / name
    log = spice.run(loop_deck(env, band, ref_start, stop, cal_release), folder, name, timeout_s=3600)
    check_temperature(log, env.temp)
    return spice.read_wrdata(folder / "loop.txt", ["v(ref)", "v(fb)", "v(clk)", "v(up)", "i(vsup)"])


def first_ref_edge(fb_rises):
    """The first REF edge, LEAD behind the first divider edge after cal release."""
    after = fb_rises[fb_rises > CAL_RELEASE]
    if len(after) == 0:
        raise MeasError("no divider edge after cal release")
    return after[0] + LEAD


def decay_per_cycle(pw, tolerance):
    """Fitted ratio of successive phase errors once the code has left its rails."""
    final = np.mean(pw[-16:])
    error = np.abs(pw - final)
    small = np.nonzero(error < 0.4e-9)[0]
    if len(small) == 0:
        raise MeasError("the pulse width never came near its final value")
    start = small[0]
    chosen = [k for k in range(start, len(pw)) if error[k] > tolerance / 2]
    if len(chosen) < 3:
        raise MeasError("too few cycles above the noise floor to fit the decay")
    slope = np.polyfit(np.array(chosen, dtype=float), np.log(error[chosen]), 1)[0]
    ratio = math.exp(slope)
    if not 0 < ratio < 1:
        raise MeasError(f"the phase error does not decay (ratio {ratio:.3f} per cycle)")
    return ratio


def main():
    env = Environment()
    env.folder.mkdir(parents=True, exist_ok=True)

    # Everything simulated is the kit's transistors
    netlist = env.netlist.read_text()
    core = CORE.read_text()
    spice.netlist_is_transistors(netlist + "\n" + core)
    devices = device_count(netlist + "\n" + core, "laupel_core")
    if devices > MAX_DEVICES:
        raise MeasError(f"the core has {devices} devices, more than {MAX_DEVICES}")

    band, f_mid = preset_band(env)

    # REF stays low through cal, as at power-up, so the divider's phase at release is the same in
    # both runs and the first REF edge can be placed just after an FB edge
    t, waves = run_loop(env, band, None, CAL_RELEASE + 2 * T_REF, CAL_RELEASE, "phase")
    fb_rises = edges.crossings(t, waves["v(fb)"], env.vdd / 2, "rise")
    ref_start = first_ref_edge(fb_rises)

    t, waves = run_loop(env, band, ref_start, STOP, CAL_RELEASE, "loop")
    half = env.vdd / 2
    ref_rises = edges.crossings(t, waves["v(ref)"], half, "rise")
    fb_rises = edges.crossings(t, waves["v(fb)"], half, "rise")
    clk_rises = edges.crossings(t, waves["v(clk)"], half, "rise")
    # REF edges whose FB edge may fall past the end of the record are left out
    after = ref_rises[ref_rises < t[-1] - T_REF / 2]

    try:
        pw = loop.pulse_widths(after, fb_rises)
        ratio = decay_per_cycle(pw, 20e-12)
    except MeasError as error:
        print(f"loop bench: no settled response: {error}", file=sys.stderr)
        report({"locked": 0, "band": band, "f_mid_mhz": f_mid / 1e6, "devices": devices})
        return
    gain = 1 - ratio
    bandwidth = gain * F_REF / (2 * math.pi)
    tau = T_REF / gain
    verdict = loop.lock_verdict(after, fb_rises, ref_start - 1e-12, tau)

    window = (after[-17], after[-1])
    in_window = clk_rises[(clk_rises > window[0]) & (clk_rises < window[1])]
    spur_dbc = spur.reference_spur_dbc(in_window, F_REF)
    power_mw = power.average_power_mw(t, waves["i(vsup)"], env.vdd, *window)

    report({
        "locked": verdict["locked"],
        "pw_lock_ns": verdict["pw_lock_ns"],
        "pw_spread_ps": verdict["pw_spread_ps"],
        "slips": verdict["slips"],
        "slips_total": loop.slips(after, fb_rises),
        "settle_ns": verdict["settle_ns"],
        "step_ns": (verdict["pw_lock_ns"] * 1e-9 - pw[0]) * 1e9,
        "run_taus": verdict["run_taus"],
        "loop_bw_mhz": bandwidth / 1e6,
        "band": band,
        "f_mid_mhz": f_mid / 1e6,
        "f_out_mhz": (len(in_window) - 1) / (in_window[-1] - in_window[0]) / 1e6,
        "spur_dbc": spur_dbc,
        "analog_power_mw": power_mw,
        "devices": devices,
    })
    np.savetxt(env.folder / "pulse_widths.txt", pw * 1e9, fmt="%.5f", header="PW per reference cycle after cal release, ns")


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
