import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, STDCELLS, Environment, check_temperature, device_count, report  # noqa: E402
import bypass as bypass_bench  # noqa: E402

sys.path.insert(0, str(ROOT))
from meas import MeasError, edges, loop, power, spice, spur  # noqa: E402

F_REF = 62.5e6
T_REF = 1 / F_REF
F_TARGET = 500e6
DIVIDE = 8               # ring cycles a REF cycle
T_BYP = 1 / 50e6         # the slowest bypass clock, so the switch to the loop takes longest
REF_DELAY = 0.5e-9       # first REF edge, after the wrapper's presets at 12 ps
ALIGN_AT = 2e-9          # the last search step ends here, just after the first REF edge
REQUEST = (15e-9, 110e-9)
LOCK_WINDOW = 8          # REF cycles, the least the register takes
ALIGN_TIMER = 28         # ALIGN has waited this many REF cycles at ALIGN_AT, so cal falls within 4
ALIGN_CYCLES = 32        # the sequencer's ALIGN time-out
CHECK_EVERY = 1          # REF cycles between the settling run's halts
MAX_DEVICES = 1500
WINDOW = 16              # REF cycles judged for lock
TOLERANCE = 20e-12
CORE = ROOT / "analog" / "laupel_core.spice"

# Settling run: the ring and divider as a model fitted to this corner's ring windows
SETTLE_KEEP = ("xbias", "xpfd", "xtstc", "xdecap")
SETTLE_DROP = ("xring", "xdiv", "xmux", "xbuf", "cw_mux")
PHASE_START = 4.5        # ring cycles; FB low at the start, first rise 3.5 ring cycles after en
SHARPNESS = 60           # tanh gain on the divided phase: edges near 2 % of a ring cycle
GRID = 1.0               # ohm: the supply enters the core through the grid (plan, Pins), in both runs

# Supply run: the ring's current and its rate against its supply, for the settling run's ring model
SUPPLY_DROP = 0.02       # V: the second window's supply below vdd, ten times the grid's drop in lock
SUPPLY_SETTLE = 1.5      # ring cycles after the step before counting, with the phase wait
SUPPLY_COUNT = 4         # ring cycles counted a window
SUPPLY_POINTS = 50       # time points a ring cycle
SUPPLY_SPEED = (0.94, 1.06)  # the ring against its band-search rate at the cal code, bounds for the windows

# Lock run: the whole transistor loop started in lock, with a phase step
LOCK_CYCLES = 10         # REF cycles on transistors
SETTLE_STEP = 40e-12     # settling run's largest time step, 50 points a cycle at 500 MHz; against 20 ps at tt
                         # and fast every figure moved by under a tenth of its margin (Blocks, settling run step)
LOCK_STEP = 20e-12       # lock run's largest time step; at 40 ps its end width moved by 22 ps at tt
PHASE_STEP = 0.5e-9      # REF leads its lock phase by this much more at the first edge
SPUR_CYCLES = 8          # the last REF cycles of the lock run, for spur and power
EARLIEST_REF = 0.5e-9    # first REF edge, after the wrapper's presets at 12 ps
FIRST_RING_EDGE = 0.22   # ring cycles from the preset to the ring's first rising edge (0.44 ns at tt)
LOCK_BOUND = PHASE_STEP / 2  # lock run's end against the settling run's lock width
CORE_CONTROLS = ["band4", "band3", "band2", "band1", "band0", "cal", "sel", "en", "clr_pll", "clr_byp", "rstn"]
LOGIC_NODES = {
    "ref": "ref", "fb": "fb", "ring4": "d4", "byp": "byp", "rstn": "rst_n", "lo": "lo", "hi": "hi",
    "req": "req", "we": "we", **{f"addr{k}": f"a{k}" for k in range(4)}, **{f"wdata{k}": f"w{k}" for k in range(8)},
    **{f"band{k}": f"band{k}_l" for k in range(5)}, "cal": "cal_l", "sel": "sel_l", "en": "en_l",
    "clr_pll": "clr_pll_l", "clr_byp": "clr_byp_l", "mux_rstn": "rstn_l",
    "locked": "locked_l", "lost_ref": "lost_ref_l", "ack": "ack_l",
}
# The lock run leaves the register port idle: the wrapper ties inputs it is not given low
LOCK_LOGIC_NODES = {port: node for port, node in LOGIC_NODES.items()
                    if port not in ("req", "we") and not port.startswith(("addr", "wdata"))}
SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(lo)", "v(hi)", "v(cal)",
                  "v(locked_l)", "v(lost_ref_l)", "v(ack_l)"]
LOCK_VECTORS = ["v(ref)", "v(fb)", "v(clk)", "v(sel)", "v(locked_l)", "v(lost_ref_l)", "i(vsup)"]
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


# DECKS

def supplies_and_clocks(ref_source):
    edge = 60e-12
    return f"""
* SUPPLIES
Vsup vsup 0 {{vdd}}
Rgrid vsup vdd {GRID:g}
Vdrv vdrv 0 {{vdd}}

* REFERENCE through a kit buffer
Vref refsrc 0 {ref_source}
Rsrc refsrc refpin 50
Xrefbuf ref refpin vdrv 0 sg13g2_buf_2

* BYPASS CLOCK through a kit buffer, the fabric's clock until the loop is locked
Vbyp bypsrc 0 pulse(0 {{vdd}} {REF_DELAY:.4e} {edge:.4e} {edge:.4e} {T_BYP / 2 - edge:.5e} {T_BYP:.5e})
Rbypsrc bypsrc byppin 50
Xbypbuf byp byppin vdrv 0 sg13g2_buf_2
"""


def ref_pulse(first):
    edge = 60e-12
    return f"pulse(0 {{vdd}} {first:.5e} {edge:.4e} {edge:.4e} {T_REF / 2 - edge:.5e} {T_REF:.5e})"


def control_buffers(names):
    return "\n* CONTROLS from the logic through kit buffers\n" + "".join(
        f"X{name}buf {name} {name}_l vdrv 0 sg13g2_buf_1\n" for name in names)


def core_body(core_text):
    """Element lines of laupel_core, continuation lines joined, keyed by their lower-case name."""
    body, inside = [], False
    for raw in core_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if body and inside:
                body[-1] += " " + line[1:].strip()
            continue
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            break
        if inside:
            body.append(line)
    return [(line.split()[0].lower(), line) for line in body]


def code_switch_width(netlist_text, band):
    """Width in um of the code switches that one line drives on one ring node in this band: the fixed
    cell's, and each bank bit's that is in (a bank bit is in while its band bit is low)."""
    def width(cell):
        match = re.search(rf"\.subckt\s+{cell}\b.*?^XS1\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+w=([0-9.]+)u", netlist_text,
                          re.S | re.M | re.I)
        if not match:
            raise MeasError(f"no code switch XS1 in {cell}")
        return float(match.group(1))

    bits = [width(f"ring_bit{bit}") for bit in range(5)]
    return width("ring_fixed") + sum(w for bit, w in enumerate(bits) if not (band >> bit) & 1)


def ring_model(env, params, band, netlist_text, supply):
    """The ring and divider of one band as a phase integrator, for the settling run only.

    f(code) is the model's table for this band, measured in this corner's ring windows at every hold
    of the converter sweep, with the code read from the lines as the model reads it. The windows run
    the ring on an ideal vdd; here the core's supply comes through the grid, so the model draws the
    current that the ring, divider, mux and output buffer draw at its rate, and its rate follows the
    supply it sees, both from the supply run at this corner. The lines keep their load: the band's
    code switches on three nodes that swing with the model's own phase, 120 degrees apart, as the
    ring's nodes do, with smooth edges (a tanh of a sine) that set no breakpoints.
    """
    vdd = env.vdd
    if band not in params.bands:
        raise MeasError(f"band {band} is not in the model's ring table")
    if supply is None or not supply.get("ring_supply_per_v", 0) > 0 or not supply.get("ring_charge_pc", 0) > 0:
        raise MeasError("the ring model needs the supply run's rate against supply and charge a cycle")
    codes = np.asarray(params.ring_code, dtype=float)
    freqs = np.asarray(params.ring_frequency[params.bands.index(band)], dtype=float)
    table = ", ".join(f"{c:.5f}, {f * 1e-9:.6f}" for c, f in zip(codes, freqs))
    total = " + ".join(f"v(st{k})" for k in range(1, 9))
    width = code_switch_width(netlist_text, band)
    per_volt = supply["ring_supply_per_v"]
    charge = supply["ring_charge_pc"] * 1e-12
    lines = [
        f"* RING MODEL, band {band}: the frequency against the code from this corner's ring windows, in GHz,",
        f"* at {per_volt:.4f} of itself a volt of supply (supply run)",
        f"Bcode code vss V = max(0, min(8, 8 - ({total}) / {vdd:.4f}))",
        f"Bfreq fq vss V = pwl(v(code), {table}) * (1 + {per_volt:.5f} * (v(vdd) - {vdd:.4f}))"
        f" * 0.5 * (1 + tanh(40 * (v(en) / {vdd:.4f} - 0.5)))",
        "Bphase vss phase I = 1e-3 * v(fq)",
        "* phase integrator of the model: 1 V a ring cycle",
        "Cphase phase vss 1e-12",
        f"* SUPPLY: {supply['ring_charge_pc']:.4f} pC a ring cycle, as the ring, divider, mux and output buffer draw",
        f"Bsupply vdd vss I = {charge * 1e9:.6g} * v(fq)",
        f"Bd4 d4i vss V = {vdd / 2:.4f} * (1 + tanh({SHARPNESS} * sin(pi * v(phase) / 2)))",
        f"Bfb fbi vss V = {vdd / 2:.4f} * (1 + tanh({SHARPNESS} * sin(pi * v(phase) / {DIVIDE // 2})))",
        "* the divider's outputs through kit buffers, with real edges into the PFD and the logic",
        "Xd4buf d4 d4i vdd vss sg13g2_buf_1",
        "Xfbbuf fb fbi vdd vss sg13g2_buf_1",
        f"* CODE LOADS: {width:.4f} um of code switch a line a ring node in band {band}",
    ]
    for node in range(3):
        lines.append(f"Brn{node + 1} rn{node + 1} vss V = {vdd / 2:.4f} * (1 + tanh(3 * sin(2 * pi * (v(phase) - {node / 3:.6f}))))")
        for line in range(1, 9):
            lines.append(f"XL{line}_{node + 1} rn{node + 1} st{line} rn{node + 1} vss sg13_lv_nmos w={width:.4f}u l=0.13u")
    return "\n".join(lines) + "\n"


def supply_deck(env, band, netlist_text, f_cal):
    """Supply run: the ring at the cal code (lines 1 to 4 ZERO, 5 to 8 ONE) in two windows, at vdd
    and SUPPLY_DROP below it. Ring, divider, mux (on the loop side, as the lock preset has it) and
    output buffer with the fabric's load draw from one source, whose current is read; the bias and
    the ONE lines follow the same supply, as they do on the core's grid."""
    from benches import blocks

    vdd = env.vdd
    low, high = f_cal * SUPPLY_SPEED[0], f_cal * SUPPLY_SPEED[1]
    length = (SUPPLY_SETTLE + SUPPLY_COUNT + 1) / low
    first = blocks.RING_EN + 1 / low
    windows = [(first, first + length), (first + length, first + 2 * length)]
    step = 1 / (SUPPLY_POINTS * high)
    change = windows[1][0]

    def supply(level_high, level_low):
        return blocks.steps([level_low], [change], level_high)

    nets = {port: port for port in blocks.LINE_NAMES + blocks.BAND_NAMES + ["en", "vbp"]}
    nets.update({"out": "out", "vss": "0", "vdd": "vdd_ring"})
    mux = {name.replace("xcore.xmux.", "xmux."): level for name, level in bypass_bench.preset_levels(env, band).items()
           if name.startswith("xcore.xmux.")}
    preset = " ".join(f"v({name})={level:.5g}" for name, level in mux.items())
    lines = [env.preamble(f"loop bench, supply run, band {band}", STDCELLS).rstrip(), "",
             "* SUPPLIES: the bias and the ring's side stepped together",
             f"Vdd vdd 0 {supply(vdd, vdd - SUPPLY_DROP)}",
             f"Vring vdd_ring 0 {supply(vdd, vdd - SUPPLY_DROP)}",
             "Vdrv vdrv 0 {vdd}",
             "Xen_bias en_bias vdrv vdrv 0 sg13g2_buf_1",
             "Xbias en_bias vbn vbp vdd 0 bias",
             f"Ven en_src 0 PWL(0 0 {blocks.RING_EN:.4g} 0 {blocks.RING_EN + 80e-12:.4g} {vdd:.4g})",
             "Xen en en_src vdrv 0 sg13g2_buf_1", "",
             "* RING, LOADED AS IN THE CORE: divider, mux on the loop side, output buffer and the fabric",
             blocks.instance("Xring", "ring", netlist_text, nets),
             "Xdiv out d2 d4 d8 vdd_ring 0 div8",
             "Xmux out byp 0 0 0 vdd_ring mux_out vdd_ring 0 gfmux",
             "Vbyp byp 0 0",
             "Cw_mux mux_out 0 8f",
             "Xbuf mux_out clk vdd_ring 0 outbuf",
             "XCclk clk 0 cap_cmim w=14.1u l=14.1u",
             "Xld2 nd2 d2 vdrv 0 sg13g2_inv_1",
             "Xld4 nd4 d4 vdrv 0 sg13g2_inv_1",
             "Xld8 nd8 d8 vdrv 0 sg13g2_inv_1",
             "Cw_d8 d8 0 10f", "",
             "* LINES AT THE CAL CODE, ONE at the supply, and the band"]
    for k, name in enumerate(blocks.LINE_NAMES):
        lines.append(f"V{name} {name} 0 " + ("0" if k < 4 else supply(vdd, vdd - SUPPLY_DROP)))
    lines += [f"V{name} {name} 0 {level:.4g}" for name, level in blocks.band_levels(band, vdd).items()]
    lines += ["", f".ic {preset}", ""]
    vectors = ["v(out)", "i(vring)"]
    return "\n".join(lines) + "\n" + blocks.control_end(step, windows[-1][1], "supply", vectors), vectors, windows


def supply_figures(t, out, current, windows, vdd, drop):
    """Ring rate in each window over SUPPLY_COUNT cycles after the settling ones, the rate's share a
    volt of supply, and the charge a cycle that the ring's side draws at vdd (current into the source
    is negative in ngspice)."""
    rates, charges = [], []
    for start, stop in windows:
        inside = (t >= start) & (t <= stop)
        rises = edges.crossings(t[inside], out[inside], vdd / 2, "rise")
        if len(rises) < SUPPLY_COUNT + 2:
            raise MeasError(f"supply run: {len(rises)} ring rises in the window from {start * 1e9:.2f} ns, "
                            f"too few to settle and count {SUPPLY_COUNT}")
        counted = rises[-(SUPPLY_COUNT + 1):]
        rate = SUPPLY_COUNT / (counted[-1] - counted[0])
        between = (t >= counted[0]) & (t <= counted[-1])
        drawn = -np.trapezoid(current[between], t[between]) / (t[between][-1] - t[between][0])
        rates.append(rate)
        charges.append(drawn / rate)
    per_volt = (rates[0] - rates[1]) / (rates[0] * drop)
    if not 0 < per_volt < 5:
        raise MeasError(f"supply run: the ring's rate moves by {per_volt:.3f} of itself a volt of supply, "
                        "outside 0 to 5")
    if not charges[0] > 0:
        raise MeasError(f"supply run: the ring's side draws {charges[0] * 1e12:.4f} pC a cycle")
    return {"ring_supply_per_v": per_volt, "ring_charge_pc": charges[0] * 1e12,
            "supply_f_high_mhz": rates[0] / 1e6, "supply_f_low_mhz": rates[1] / 1e6,
            "supply_current_ma": charges[0] * rates[0] * 1e3}


def ring_supply(env, band, netlist_text, f_cal):
    text, vectors, windows = supply_deck(env, band, netlist_text, f_cal)
    folder = env.folder / "supply"
    log = spice.run(text, folder, "supply", timeout_s=1800)
    check_temperature(log, env.temp)
    t, waves = spice.read_wrdata(folder / "supply.txt", vectors)
    return supply_figures(t, waves["v(out)"], waves["i(vring)"], windows, env.vdd, SUPPLY_DROP)


SETTLE_PORTS = "ref byp fb d4 up dn lo hi cal en vdd vss"


def settle_core(core_text, ring_lines):
    """laupel_core with its ring, divider and output path replaced by the ring model."""
    body = core_body(core_text)
    names = {name for name, _ in body}
    missing = [name for name in SETTLE_KEEP + SETTLE_DROP if name not in names]
    if missing:
        raise MeasError(f"laupel_core has no {', '.join(missing)}")
    kept = []
    for name, line in body:
        if name in SETTLE_DROP:
            continue
        if name in SETTLE_KEEP or name.startswith("cw_"):
            kept.append(line)
        else:
            raise MeasError(f"laupel_core holds {name}, which the settling run does not place")
    return (f".subckt laupel_settle {SETTLE_PORTS}\n" + "\n".join(kept) + "\n" + ring_lines
            + ".ends laupel_settle\n")


def settle_preset(env, band):
    """The lock preset's levels on the nodes the settling run keeps, with cal still asserted."""
    kept = ("xcore.st", "xcore.xpfd.", "band", "en")
    levels = {name: value for name, value in bypass_bench.preset_levels(env, band).items() if name.startswith(kept)}
    levels["cal"] = env.vdd
    levels["xcore.phase"] = PHASE_START
    return levels


def settle_deck(env, band, vvp, params, netlist_text, supply):
    """Settling run: the logic releases cal as the product does, with the ring model in the loop."""
    core = settle_core(CORE.read_text(), ring_model(env, params, band, netlist_text, supply))
    names = ["band4", "band3", "band2", "band1", "band0", "cal", "en"]
    preset = " ".join(f"v({name})={value:.5g}" for name, value in settle_preset(env, band).items())
    lines = [env.preamble(f"settling run with the ring model, band {band}", STDCELLS), core,
             supplies_and_clocks(ref_pulse(REF_DELAY)), logic_block(env, band, vvp), control_buffers(names)]
    lines.append(f"""
* THE IP, with the ring model
Xcore ref byp fb d4 up dn lo hi cal en vdd 0 laupel_settle

* LOADS: the logic's inputs, and the band bits' own wires
Xld4 nd4 d4 vdrv 0 sg13g2_inv_1
Xldn ndn dn vdrv 0 sg13g2_inv_1
Xllo nlo lo vdrv 0 sg13g2_inv_1
Xlhi nhi hi vdrv 0 sg13g2_inv_1
Xlfb nfb fb vdrv 0 sg13g2_inv_1
{"".join(f"Cw_{name} {name} 0 10f{chr(10)}" for name in names[:5])}
* PRESET: bias, band and cal as band search leaves them, the code at mid and the PFD clear; the
* bridges hold the logic's outputs low until its first event, so the operating point needs them
.ic {preset}

.save {' '.join(SETTLE_VECTORS)}
+ {' '.join(LINES)}
.end
""")
    return "".join(lines)


def settle_cap(params, band):
    """Latest end of the settling run: the release at the ALIGN time-out, a whole REF period of phase
    pulled in at the slower of the band's two rails, then five time constants at half the model's
    gain, the verdict's window and LOCKED's two windows and hold."""
    from model import loop as model_loop

    rails = [params.converter_code(params.up_width[0]), params.converter_code(params.up_width[-1])]
    offsets = [abs(DIVIDE / params.frequency(band, code) - T_REF) for code in rails]
    pull_in = T_REF / max(min(offsets), 1e-3 * T_REF)
    code, _ = model_loop.lock_point(params, band)
    gain = 2 * math.pi * model_loop.bandwidth_hz(params, band, code) / F_REF
    settling = 5 / (gain / 2) + WINDOW + 3 * LOCK_WINDOW
    release = ALIGN_AT + (ALIGN_CYCLES - ALIGN_TIMER + 1) * T_REF
    return release + (pull_in + settling) * T_REF


def lock_preset(env, band, lines):
    """The bypass bench's preset in lock (the logic's outputs, the PFD clear, the mux on the loop side),
    with the lines at the given levels and the divider at a known count."""
    levels = bypass_bench.preset_levels(env, band)
    levels.update({f"xcore.st{k}": float(level) for k, level in enumerate(lines, start=1)})

    # The ring one stage before its first rising edge: n3 low holds the output low, as the
    # preset's ring_out, and n3 rises first
    levels.update({"xcore.xring.n1": env.vdd, "xcore.xring.n2": 0.0, "xcore.xring.n3": 0.0})

    # The divider's three toggle stages all high, so that FB falls after four ring cycles and rises
    # after eight. Each TSPC stage's a and b nodes are dynamic, so they are preset as a stage holds
    # them with q high: a low, b precharged while its clock is low (the first stage) and
    # discharged while it is high (the other two). Left to the operating point, FB fell at the
    # first ring edge.
    for stage, tap in zip(("q1", "q2", "q3"), ("d2", "d4", "fb")):
        levels[f"xcore.xdiv.{stage}"] = env.vdd
        levels[tap] = env.vdd
    for stage, precharged in (("xs1", True), ("xs2", False), ("xs3", False)):
        levels[f"xcore.xdiv.{stage}.a"] = 0.0
        levels[f"xcore.xdiv.{stage}.b"] = env.vdd if precharged else 0.0
    return levels


def lock_deck(env, band, vvp, lines, ref_first, stop):
    """Lock run: laupel_core on transistors, the logic preset in lock, REF from ref_first on."""
    from benches.cosim import cosim

    try:
        logic = cosim.cosim_lines("locked", band, env.vdd, LOCK_LOGIC_NODES, image=str(vvp))
    except cosim.CosimError as error:
        raise MeasError(str(error)) from None
    preset = " ".join(f"v({name})={value:.5g}" for name, value in lock_preset(env, band, lines).items())
    text = [env.preamble(f"lock run on transistors, band {band}", STDCELLS, CORE),
            supplies_and_clocks(ref_pulse(ref_first)),
            logic, "Vrst_n rst_n 0 {vdd}\n", control_buffers(CORE_CONTROLS)]
    text.append(f"""
* THE IP
Xcore ref byp clk fb d2 d4 up dn lo hi band4 band3 band2 band1 band0 cal sel en clr_pll clr_byp rstn vdd 0
+ laupel_core

* LOADS: the fabric and the logic's inputs
XCclk clk 0 cap_cmim w=14.1u l=14.1u
Xld2 nd2 d2 vdrv 0 sg13g2_inv_1
Xld4 nd4 d4 vdrv 0 sg13g2_inv_1
Xldn ndn dn vdrv 0 sg13g2_inv_1
Xllo nlo lo vdrv 0 sg13g2_inv_1
Xlhi nhi hi vdrv 0 sg13g2_inv_1
Xlfb nfb fb vdrv 0 sg13g2_inv_1

* PRESET: the logic's outputs in lock and the lines at the lock code; the bridges hold the logic's
* outputs low until its first event, so the operating point would otherwise have the bias and ring off
.ic {preset}

.save {' '.join(LOCK_VECTORS)}
+ {' '.join(LINES)}
.control
set num_threads=1
tran 10p {stop:.5e} 0 {LOCK_STEP * 1e12:.0f}p
wrdata lock.txt {' '.join(LOCK_VECTORS)}
wrdata code.txt {' '.join(LINES)}
.endc
.end
""")
    return "".join(text)


def run(env, name, text, vectors, timeout_s):
    folder = env.folder / name
    log = spice.run(text, folder, name, timeout_s=timeout_s)
    check_temperature(log, env.temp)
    t, waves = spice.read_wrdata(folder / f"{name}.txt", vectors)
    tc, lines = spice.read_wrdata(folder / "code.txt", LINES)
    if not np.array_equal(t, tc):
        raise MeasError(f"{name}.txt and code.txt have different time points")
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
    from benches import blocks

    params, raw = blocks.measure(env, folder=env.folder / "blocks", bands=[band],
                                 source=f"loop bench, {env.corner}")
    params.to_json(env.folder / "params.json", generator="benches/loop.py")
    return params, raw["converter"]["holds"]


def model_step(params, band, pw_step, code, cycles):
    from model import loop as model_loop

    widths = model_loop.step_response(params, band, pw_step, cycles, code=code)
    lock_code, pw_lock = model_loop.lock_point(params, band)
    return widths, pw_lock, model_loop.bandwidth_hz(params, band, lock_code)


def lock_start(params, band, holds):
    """Lines of the converter sweep's hold nearest the model's lock code, and the model's lock width."""
    from model import loop as model_loop

    code, pw_lock = model_loop.lock_point(params, band)
    if not holds:
        raise MeasError("the converter sweep has no holds")
    nearest = min(holds, key=lambda hold: abs(hold["code"] - code))
    return list(nearest["lines"]), pw_lock, code


# ANALYSIS

def ref_leads(ref_rises, fb_rises, lead):
    """REF must open the first comparison, within half the phase step of lead ahead of FB."""
    if len(ref_rises) == 0 or len(fb_rises) == 0:
        raise MeasError("no REF or FB rise in the lock run")
    pairs = loop.pfd_pairs(ref_rises, fb_rises)
    first = float(pairs.widths[0]) if len(pairs.widths) else math.nan
    if fb_rises[0] < ref_rises[0] or pairs.ref[0] != ref_rises[0] or not abs(first - lead) <= PHASE_STEP / 2:
        raise MeasError(f"REF does not lead FB as placed: first REF to FB {first * 1e9:.3f} ns, "
                        f"{lead * 1e9:.3f} ns intended")
    return first


def analyse_settle(env, t, waves, record=True):
    """Figures of the settling run: release, slips, rails, lock verdict and the fitted decay."""
    figures, missing = {}, []
    half = env.vdd / 2
    ref_rises = edges.crossings(t, waves["v(ref)"], half, "rise")
    fb_rises = edges.crossings(t, waves["v(fb)"], half, "rise")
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
    run_taus = 0.0
    try:
        ratio = loop.decay_ratio(widths[start:], TOLERANCE)
        gain = 1 - ratio
        figures["loop_bw_mhz"] = gain * F_REF / (2 * math.pi) / 1e6
        origin = release if verdict["last_slip"] is None else verdict["last_slip"]
        run_taus = (after_ref[-1] - origin) * gain / T_REF
        figures["run_taus"] = run_taus
    except MeasError as error:
        missing.append(f"no decay to fit after the last slip: {error}")
    figures["settle_locked"] = int(verdict["locked"] == 1 and figures["locked_logic"] == 1 and run_taus >= 5)
    if not record:
        return figures, missing
    np.savetxt(env.folder / "pulse_widths.txt", np.column_stack([pair_ref * 1e9, widths * 1e9]), fmt="%.5f",
               header=f"settling run: REF edge (ns) and REF to FB (ns) of each comparison after the release "
                      f"at {release * 1e9:.3f} ns")
    return figures, missing


def analyse_lock(env, band, t, waves, lines, params, lead):
    """Figures of the lock run: the count, the correction of the phase step, spur, power and the model.
    Also returns the REF to FB widths for the check against the settling run."""
    figures, missing = {}, []
    half = env.vdd / 2
    ref_rises = edges.crossings(t, waves["v(ref)"], half, "rise")
    fb_rises = edges.crossings(t, waves["v(fb)"], half, "rise")
    clk_rises = edges.crossings(t, waves["v(clk)"], half, "rise")
    if len(ref_rises) != LOCK_CYCLES + 1:
        raise MeasError(f"{len(ref_rises)} REF rises in the lock run, {LOCK_CYCLES + 1} expected")
    # The bridges hold the logic's outputs low until its first event, so LOCKED is read from REF on
    running = t >= ref_rises[0]
    if np.min(waves["v(locked_l)"][running]) < half or np.max(waves["v(sel)"][running]) > half:
        raise MeasError("the logic left its lock preset: LOCKED fell or CLK left the loop side")
    if np.max(waves["v(lost_ref_l)"]) > half:
        raise MeasError("LOST_REF was asserted in the lock run")

    pairs = loop.pfd_pairs(ref_rises, fb_rises)
    counts = loop.cycle_counts(ref_rises, fb_rises, clk_rises, DIVIDE)
    widths = pairs.widths

    ref_leads(ref_rises, fb_rises, lead)
    figures.update({
        "lock_run_slips": len(pairs.slip_times),
        "lock_run_clk_rises": counts["clk"],
        "lock_run_clk_expected": counts["clk_expected"],
        "lock_run_count_right": int(counts["right"] and len(pairs.slip_times) == 0),
        "lock_run_pw_first_ns": float(widths[0]) * 1e9,
    })
    ratio = None
    try:
        ratio, final = loop.short_decay(widths, TOLERANCE)
        figures["lock_run_ratio"] = ratio
        figures["lock_run_pw_end_ns"] = final * 1e9
        figures["lock_run_bw_mhz"] = (1 - ratio) * F_REF / (2 * math.pi) / 1e6
    except MeasError as error:
        missing.append(f"lock run: no correction to fit: {error}")
    figures["lock_run_corrected"] = 0

    # Spur and power over the last cycles
    window = (ref_rises[-SPUR_CYCLES - 1], ref_rises[-1])
    in_window = clk_rises[(clk_rises > window[0]) & (clk_rises < window[1])]
    try:
        figures["f_out_mhz"] = (len(in_window) - 1) / (in_window[-1] - in_window[0]) / 1e6
        figures["spur_dbc"] = spur.reference_spur_dbc(in_window, F_REF)
        figures["spur_cycles"] = SPUR_CYCLES
    except MeasError as error:
        missing.append(f"spur: {error}")
    figures["analog_power_mw"] = power.average_power_mw(t, waves["i(vsup)"], env.vdd, *window)

    # Model against transistors on the same step, from the same first comparison
    try:
        if ratio is None:
            raise MeasError("the transistors' correction could not be fitted")
        pw_step = widths[0] - final
        code = float(code_at([pairs.ref[0]], t, lines, env.vdd)[0])
        widths_m, lock_m, bw_model = model_step(params, band, pw_step, code, len(widths))
        agreement = loop.short_step_agreement(widths, widths_m, lock_m, TOLERANCE)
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
        table = np.column_stack([np.arange(len(widths)), pairs.ref * 1e9, widths * 1e9, widths_m * 1e9])
        np.savetxt(env.folder / "step.txt", table, fmt="%.5f",
                   header="lock run: cycle, REF edge (ns), REF to FB on transistors (ns), in the model (ns)")
    except MeasError as error:
        missing.append(f"model comparison: {error}")
    return figures, missing, widths


def logic_power(folder):
    sys.path.insert(0, str(ROOT / "tools"))
    try:
        from logic_power import logic_power_mw

        return logic_power_mw(folder), None
    except Exception as error:
        return None, f"logic power: {type(error).__name__}: {error}"


# MAIN

def settle_decided(env, t, waves):
    """The settling run may end: LOCKED has held for the lock window and the bench's own verdict is in."""
    half = env.vdd / 2
    falls = edges.crossings(t, waves["v(cal)"], half, "fall")
    if len(falls) != 1:
        return False
    locked_at, held = logic_lock(t, waves["v(locked_l)"], half, float(falls[0]))
    if locked_at is None or not held or t[-1] < locked_at + LOCK_WINDOW * T_REF:
        return False
    try:
        figures, _ = analyse_settle(env, t, waves, record=False)
    except MeasError:
        return False
    return figures["settle_locked"] == 1


def settle(env, band, vvp, params, netlist, supply):
    folder = env.folder / "settle"
    cap = settle_cap(params, band)

    def next_stop(reached):
        t, waves = spice.read_wrdata(folder / "settle.txt", SETTLE_VECTORS)
        return None if settle_decided(env, t, waves) else reached + CHECK_EVERY * T_REF

    first = ALIGN_AT + (WINDOW + LOCK_WINDOW) * T_REF
    log = spice.run_in_pieces(settle_deck(env, band, vvp, params, netlist, supply), folder, "settle", (10e-12, cap, SETTLE_STEP),
                              next_stop, [("settle.txt", SETTLE_VECTORS), ("code.txt", LINES)], first, 3600)
    check_temperature(log, env.temp)
    t, waves = spice.read_wrdata(folder / "settle.txt", SETTLE_VECTORS)
    figures, missing = analyse_settle(env, t, waves)
    figures["settle_stop_ns"] = t[-1] * 1e9
    figures["settle_cap_ns"] = cap * 1e9
    if not settle_decided(env, t, waves):
        figures["settle_locked"] = 0
        missing.append(f"the settling run reached its cap of {cap * 1e9:.0f} ns unsettled")
    return figures, missing


def lock_ref_first(params, band, code, pw_lock):
    """First REF rise, pw_lock + PHASE_STEP ahead of the first FB rise, which the divider's preset puts
    a divider delay after the ring's eighth rising edge at the held code."""
    fb_first = (FIRST_RING_EDGE + DIVIDE - 1) / params.frequency(band, code) + params.divider_delay
    first = fb_first - pw_lock - PHASE_STEP
    if first < EARLIEST_REF:
        raise MeasError(f"FB first rises near {fb_first * 1e9:.3f} ns, too early for REF to lead it by "
                        f"{(pw_lock + PHASE_STEP) * 1e9:.2f} ns after {EARLIEST_REF * 1e9:.1f} ns")
    return first


def lock(env, band, vvp, params, holds):
    lines, pw_lock, _ = lock_start(params, band, holds)
    held = sum(1 - float(level) / env.vdd for level in lines)
    ref_first = lock_ref_first(params, band, held, pw_lock)
    stop = ref_first + LOCK_CYCLES * T_REF + pw_lock + PHASE_STEP + 2e-9
    t, waves, code = run(env, "lock", lock_deck(env, band, vvp, lines, ref_first, stop), LOCK_VECTORS, 3600)
    figures, missing, widths = analyse_lock(env, band, t, waves, code, params, pw_lock + PHASE_STEP)
    figures["lock_run_ref_first_ns"] = ref_first * 1e9
    return figures, missing, widths


def lock_check(figures, widths, bound):
    """The lock run's correction against the settling run's lock width."""
    if widths is None or "pw_lock_ns" not in figures:
        return ["lock run: no correction to hold against the settling run"]
    try:
        check = loop.lock_run_check(widths, figures["pw_lock_ns"] * 1e-9, bound, TOLERANCE)
    except MeasError as error:
        return [f"lock run: {error}"]
    figures.update({
        "lock_offset_ps": check["offset"] * 1e12,
        "lock_bound_ps": bound * 1e12,
        "lock_run_share_left": check["share_left"],
        "lock_run_share_fit": check["share_fit"],
        "lock_run_judged_cycles": check["judged"],
        "lock_run_corrected": int(check["passed"]),
    })
    return [f"lock run: {problem}" for problem in check["problems"]]


def main():
    env = Environment()
    env.folder.mkdir(parents=True, exist_ok=True)

    # Everything in the lock run is the kit's transistors
    netlist = env.netlist.read_text()
    core = CORE.read_text()
    spice.netlist_is_transistors(netlist + "\n" + core)
    devices = device_count(netlist + "\n" + core, "laupel_core")
    if devices > MAX_DEVICES:
        raise MeasError(f"the core has {devices} devices, more than {MAX_DEVICES}")

    # Band for this corner and the blocks the model and the ring model need, then the two runs side by side
    from benches import blocks

    band, f_mid, _ = blocks.band_for(env, F_TARGET)
    vvp = compile_logic(env.folder / "logic")
    with ThreadPoolExecutor(max_workers=2) as pool:
        supplied = pool.submit(ring_supply, env, band, netlist, f_mid)
        params, holds = model_blocks(env, band)
        supply = supplied.result()
    with ThreadPoolExecutor(max_workers=2) as pool:
        settled = pool.submit(settle, env, band, vvp, params, netlist, supply)
        locked = pool.submit(lock, env, band, vvp, params, holds)
        figures, missing = settled.result()
        lock_figures, lock_missing, widths = locked.result()
    figures.update(lock_figures)
    figures.update(supply)
    missing += lock_missing + lock_check(figures, widths, LOCK_BOUND)
    figures["locked"] = int(figures["settle_locked"] == 1 and figures["lock_run_count_right"] == 1
                            and figures["lock_run_corrected"] == 1)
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
