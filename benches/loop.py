import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, STDCELLS, Environment, check_temperature, device_count, report  # noqa: E402

sys.path.insert(0, str(ROOT))
from meas import MeasError, edges, loop, power, spice, spur  # noqa: E402

F_REF = 62.5e6
T_REF = 1 / F_REF
F_TARGET = 500e6
T_BYP = 1 / 50e6         # the slowest bypass clock, so the switch to the loop takes longest
RAMP = 5e-9              # supply ramp at power-up
REF_DELAY = 0.5e-9       # first REF edge, after the wrapper's presets at 12 ps
ALIGN_AT = 90e-9         # the last search step ends here, with the bias up at every corner
REQUEST = (15e-9, 110e-9)
LOCK_WINDOW = 8          # REF cycles, the least the register takes
ALIGN_TIMER = 28         # ALIGN has waited this many REF cycles at ALIGN_AT, so cal falls within 4
STOP = 1.0e-6            # the held code's slow tail at tt needs about 0.6 us after release to fall inside the lock window
MAX_DEVICES = 1500
WINDOW = 16              # REF cycles judged for lock
SPUR_CYCLES = 8          # REF cycles of spur and power, with CLK on the loop side
TOLERANCE = 20e-12
CORE = ROOT / "analog" / "laupel_core.spice"

CORE_CONTROLS = ["band4", "band3", "band2", "band1", "band0", "cal", "sel", "en", "clr_pll", "clr_byp", "rstn"]
LOGIC_NODES = {
    "ref": "ref", "fb": "fb", "ring4": "d4", "byp": "byp", "rstn": "rst_n", "lo": "lo", "hi": "hi",
    "req": "req", "we": "we", **{f"addr{k}": f"a{k}" for k in range(4)}, **{f"wdata{k}": f"w{k}" for k in range(8)},
    **{f"band{k}": f"band{k}_l" for k in range(5)}, "cal": "cal_l", "sel": "sel_l", "en": "en_l",
    "clr_pll": "clr_pll_l", "clr_byp": "clr_byp_l", "mux_rstn": "rstn_l",
    "locked": "locked_l", "lost_ref": "lost_ref_l", "ack": "ack_l",
}
VECTORS = ["v(ref)", "v(fb)", "v(clk)", "v(up)", "v(dn)", "v(lo)", "v(hi)", "v(cal)", "v(sel)",
           "v(locked_l)", "v(lost_ref_l)", "v(ack_l)", "i(vsup)"]
LINES = [f"v(xcore.st{k})" for k in range(1, 9)]


# LOGIC

def compile_logic(folder):
    from benches.cosim import cosim

    try:
        return cosim.compile_logic(folder)
    except cosim.CosimError as error:
        raise MeasError(str(error)) from None


def register_sources(vdd, address, value):
    """One write through the four-phase port: data held throughout, REQ high for REQUEST."""
    bits = {"we": 1}
    bits.update({f"a{k}": (address >> k) & 1 for k in range(4)})
    bits.update({f"w{k}": (value >> k) & 1 for k in range(8)})
    rise, fall = REQUEST
    lines = [f"Vreq req 0 pwl(0 0 {rise:.4e} 0 {rise + 100e-12:.4e} {vdd} {fall:.4e} {vdd} {fall + 100e-12:.4e} 0)"]
    lines += [f"V{name} {name} 0 {vdd if bit else 0}" for name, bit in bits.items()]
    return "\n".join(lines)


def logic_block(env, band, vvp):
    from benches.cosim import cosim

    try:
        lines = cosim.cosim_lines("search_done", band, env.vdd, LOGIC_NODES, image=str(vvp),
                                  align_at_ps=ALIGN_AT * 1e12, align_timer=ALIGN_TIMER)
    except cosim.CosimError as error:
        raise MeasError(str(error)) from None
    return f"""
{lines}
Vrst_n rst_n 0 {env.vdd}
{register_sources(env.vdd, 0x5, LOCK_WINDOW)}
"""


# DECK

def loop_deck(env, band, vvp):
    vdd = env.vdd
    edge = 60e-12
    lines = [env.preamble(f"whole loop with the logic, band {band}", STDCELLS, CORE)]
    lines.append(f"""
* SUPPLIES
Vsup vsup 0 pwl(0 0 {RAMP} {{vdd}})
Rgrid vsup vdd 1
Vdrv vdrv 0 {{vdd}}

* REFERENCE through a kit buffer
Vref refsrc 0 pulse(0 {{vdd}} {REF_DELAY:.4e} {edge:.4e} {edge:.4e} {T_REF / 2 - edge:.5e} {T_REF:.5e})
Rsrc refsrc refpin 50
Xrefbuf ref refpin vdrv 0 sg13g2_buf_2

* BYPASS CLOCK through a kit buffer, the fabric's clock until the loop is locked
Vbyp bypsrc 0 pulse(0 {{vdd}} {REF_DELAY:.4e} {edge:.4e} {edge:.4e} {T_BYP / 2 - edge:.5e} {T_BYP:.5e})
Rbypsrc bypsrc byppin 50
Xbypbuf byp byppin vdrv 0 sg13g2_buf_2
""")
    lines.append(logic_block(env, band, vvp))
    lines.append("\n* CONTROLS from the logic through kit buffers\n")
    for name in CORE_CONTROLS:
        lines.append(f"X{name}buf {name} {name}_l vdrv 0 sg13g2_buf_1\n")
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

.save {' '.join(VECTORS)}
+ {' '.join(LINES)}
.control
set num_threads=1
tran 10p {STOP:.4e} 0 20p
wrdata loop.txt {' '.join(VECTORS)}
wrdata code.txt {' '.join(LINES)}
.endc
.end
""")
    return "".join(lines)


def run_loop(env, band, vvp):
    folder = env.folder / "loop"
    log = spice.run(loop_deck(env, band, vvp), folder, "loop", timeout_s=6300)
    check_temperature(log, env.temp)
    t, waves = spice.read_wrdata(folder / "loop.txt", VECTORS)
    tc, lines = spice.read_wrdata(folder / "code.txt", LINES)
    if not np.array_equal(t, tc):
        raise MeasError("loop.txt and code.txt have different time points")
    return t, waves, lines


# WAVEFORM READING

def single_fall(t, wave, level, what):
    """Time of the one falling edge of a control that is high after power-up and stays low after it."""
    falls = edges.crossings(t, wave, level, "fall")
    rises = edges.crossings(t, wave, level, "rise")
    if len(falls) != 1:
        raise MeasError(f"{what} falls {len(falls)} times, expected once")
    if np.any(rises > falls[0]):
        raise MeasError(f"{what} rises again at {rises[rises > falls[0]][0] * 1e9:.2f} ns")
    return float(falls[0])


def logic_lock(t, wave, level, release):
    """Time LOCKED rose after the release, and whether it held to the end."""
    rises = edges.crossings(t, wave, level, "rise")
    falls = edges.crossings(t, wave, level, "fall")
    rises = rises[rises > release]
    if len(rises) == 0 or wave[-1] < level:
        return None, False
    held = not np.any(falls > rises[0])
    return float(rises[0]), held


def pfd_state(t, waves, level, when, ref_rises, fb_rises):
    """The pulse the PFD holds open at a time, read from UP and DN."""
    up = np.interp(when, t, waves["v(up)"]) >= level
    dn = np.interp(when, t, waves["v(dn)"]) >= level
    if up and not dn:
        return (1, float(ref_rises[ref_rises < when][-1]))
    if dn and not up:
        return (-1, float(fb_rises[fb_rises < when][-1]))
    return None


def code_at(times, t, lines, vdd):
    """Soft thermometer code (lines at ZERO, 0 to 8) held at each time."""
    return np.array([sum(1 - np.interp(time, t, wave) / vdd for wave in lines.values()) for time in times])


def handshake_done(t, ack, level):
    rises = edges.crossings(t, ack, level, "rise")
    falls = edges.crossings(t, ack, level, "fall")
    return len(rises) == 1 and len(falls) == 1 and REQUEST[0] < rises[0] < REQUEST[1] < falls[0]


# MODEL PART

def model_blocks(env, band):
    from model import blocks

    params, _ = blocks.measure(env, folder=env.folder / "blocks", bands=[band],
                               source=f"loop bench, {env.corner}")
    params.to_json(env.folder / "params.json", generator="benches/loop.py")
    return params


def model_step(params, band, pw_step, code, cycles):
    from model import loop as model_loop

    widths = model_loop.step_response(params, band, pw_step, cycles, code=code)
    lock_code, pw_lock = model_loop.lock_point(params, band)
    return widths, pw_lock, model_loop.bandwidth_hz(params, band, lock_code)


# ANALYSIS

def analyse(env, band, t, waves, lines, params):
    """Figures of one whole-loop run. Returns the figures and the reasons for any that are missing."""
    figures, missing = {}, []
    half = env.vdd / 2
    ref_rises = edges.crossings(t, waves["v(ref)"], half, "rise")
    fb_rises = edges.crossings(t, waves["v(fb)"], half, "rise")
    clk_rises = edges.crossings(t, waves["v(clk)"], half, "rise")
    release = single_fall(t, waves["v(cal)"], half, "cal")
    if not handshake_done(t, waves["v(ack_l)"], half):
        raise MeasError("the LOCK_WINDOW write got no four-phase acknowledge")
    if np.max(waves["v(lost_ref_l)"][t > release]) > half:
        raise MeasError("LOST_REF was asserted after the release")
    figures["release_ns"] = release * 1e9

    # Lock as the PFD pairs the edges, from the release on
    state = pfd_state(t, waves, half, release, ref_rises, fb_rises)
    after_ref = ref_rises[ref_rises > release]
    after_fb = fb_rises[fb_rises > release]
    verdict = loop.lock_verdict(after_ref, after_fb, release, WINDOW, TOLERANCE, state=state)
    rails = loop.rail_cycles(ref_rises, t, waves["v(lo)"], waves["v(hi)"], half, release)
    locked_at, held = logic_lock(t, waves["v(locked_l)"], half, release)
    figures.update({
        "pw_first_ns": verdict["first_width_ns"],
        "pw_lock_ns": verdict["pw_lock_ns"],
        "pw_spread_ps": verdict["pw_spread_ps"],
        "slips": verdict["slips"],
        "rail_cycles": rails["total"],
        "rail_lo_cycles": rails["lo"],
        "rail_hi_cycles": rails["hi"],
        "settle_ns": verdict["settle_ns"],
        "locked_logic": int(locked_at is not None and held),
    })
    if locked_at is not None:
        figures["locked_logic_ns"] = (locked_at - release) * 1e9

    # Decay after the last slip
    widths, pair_ref = verdict["widths"], verdict["ref"]
    start = 0 if verdict["last_slip"] is None else int(np.searchsorted(pair_ref, verdict["last_slip"]))
    ratio = None
    try:
        ratio = loop.decay_ratio(widths[start:], TOLERANCE)
    except MeasError as error:
        missing.append(f"no decay to fit after the last slip: {error}")
    run_taus = 0.0
    if ratio is not None:
        gain = 1 - ratio
        figures["loop_bw_mhz"] = gain * F_REF / (2 * math.pi) / 1e6
        origin = release if verdict["last_slip"] is None else verdict["last_slip"]
        run_taus = (after_ref[-1] - origin) * gain / T_REF
        figures["run_taus"] = run_taus
    figures["locked"] = int(verdict["locked"] == 1 and figures["locked_logic"] == 1 and run_taus >= 5)

    # Spur and power over the last cycles, with CLK on the loop side
    switched = edges.crossings(t, waves["v(sel)"], half, "fall")
    on_loop = after_ref[after_ref > switched[-1] + 3 * T_BYP] if len(switched) else after_ref[:0]
    cycles = min(SPUR_CYCLES, len(on_loop) - 1)
    window = (after_ref[-SPUR_CYCLES - 1], after_ref[-1])
    try:
        if cycles < 4 or waves["v(sel)"][-1] > half:
            raise MeasError(f"CLK is on the loop side for {max(cycles, 0)} whole REF cycles at the end, 4 needed")
        window = (on_loop[-cycles - 1], on_loop[-1])
        in_window = clk_rises[(clk_rises > window[0]) & (clk_rises < window[1])]
        figures["spur_cycles"] = cycles
        figures["f_out_mhz"] = (len(in_window) - 1) / (in_window[-1] - in_window[0]) / 1e6
        figures["spur_dbc"] = spur.reference_spur_dbc(in_window, F_REF)
    except MeasError as error:
        missing.append(f"spur: {error}")
    figures["analog_power_mw"] = power.average_power_mw(t, waves["i(vsup)"], env.vdd, *window)

    # Model against transistors, on the same step from the first comparison after the last slip
    widths_t = widths[start:]
    try:
        if params is None:
            raise MeasError("no block figures for the model")
        pw_step = widths_t[0] - verdict["pw_lock_ns"] * 1e-9
        code = float(code_at([pair_ref[start]], t, lines, env.vdd)[0])
        widths_m, lock_m, bw_model = model_step(params, band, pw_step, code, len(widths_t))
        agreement = loop.step_agreement(widths_t, verdict["pw_lock_ns"] * 1e-9, widths_m, lock_m, TOLERANCE)
        figures.update({
            "step_ns": pw_step * 1e9,
            "step_code": code,
            "model_pw_lock_ns": lock_m * 1e9,
            "model_bw_mhz": (1 - agreement["ratio_model"]) * F_REF / (2 * math.pi) / 1e6,
            "model_bw_small_signal_mhz": bw_model / 1e6,
            "bw_error_pct": agreement["bandwidth_error_pct"],
            "sequence_error_pct": agreement["sequence_error_pct"],
            "step_error_pct": agreement["step_error_pct"],
        })
        table = np.column_stack([np.arange(len(widths_t)), pair_ref[start:] * 1e9, widths_t * 1e9, widths_m * 1e9])
        np.savetxt(env.folder / "step.txt", table, fmt="%.5f",
                   header="cycle, REF edge (ns), REF to FB on transistors (ns), in the model (ns)")
    except MeasError as error:
        missing.append(f"model comparison: {error}")

    np.savetxt(env.folder / "pulse_widths.txt", np.column_stack([pair_ref * 1e9, widths * 1e9]), fmt="%.5f",
               header=f"REF edge (ns) and REF to FB (ns) of each comparison after the release at {release * 1e9:.3f} ns")
    return figures, missing


def logic_power(folder):
    sys.path.insert(0, str(ROOT / "tools"))
    try:
        from logic_power import logic_power_mw

        return logic_power_mw(folder), None
    except Exception as error:
        return None, f"logic power: {type(error).__name__}: {error}"


# MAIN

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

    # Band for this corner, the blocks the model needs, then the whole transistor loop
    from model import blocks

    band, f_mid, _ = blocks.band_for(env, F_TARGET)

    # The block runs for the model part need only the band, so they run beside the transient
    with ThreadPoolExecutor(max_workers=1) as pool:
        measured = pool.submit(model_blocks, env, band)
        vvp = compile_logic(env.folder / "logic")
        t, waves, lines = run_loop(env, band, vvp)
        params = measured.result()

    figures, missing = analyse(env, band, t, waves, lines, params)
    figures.update({"band": band, "f_mid_mhz": f_mid / 1e6, "devices": devices})
    if env.corner == "tt":
        logic, problem = logic_power(env.folder / "logic_power")
        if problem:
            missing.append(problem)
        else:
            figures["logic_power_mw"] = logic
            figures["power_mw"] = figures["analog_power_mw"] + logic

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_min"] = (usage.ru_utime + usage.ru_stime) / 60
    report(figures)
    (env.folder / "release.txt").write_text(f"{figures['release_ns']:.4f}\n")

    # A figure that could not be measured is left out, so its row fails; the others still count
    for reason in missing:
        print(f"loop bench: not measured: {reason}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
