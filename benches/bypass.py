import itertools
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import ROOT, STDCELLS, Environment, check_temperature, device_count, report  # noqa: E402

sys.path.insert(0, str(ROOT))
from meas import MeasError, bypass, edges, loop, spice  # noqa: E402

F_REF = 62.5e6
T_REF = 1 / F_REF
F_TARGET = 500e6
CORE = ROOT / "analog" / "laupel_core.spice"
PW_GUESS = 2e-9         # REF ahead of FB at the first edge, near the lock point
LEAD_TOLERANCE = 0.5e-9
EARLIEST_REF = 0.5e-9   # first REF edge, after the wrapper's presets at 12 ps
FB_PRESET_CYCLES = 4    # FB first rises on this ring rise after the preset
FB_DELAY = 0.9e-9       # first ring rise and divider delay, 0.89 ns at tt
RUN_REF_CYCLES = 2      # REF rises in the transistor run, the last one the stop
SNAPSHOT_LEAD = 0.25e-9  # logic state taken this long before the run's first REF rise
SWITCH_TOLERANCE = 0.5  # periods between the transistor switch and the RTL replay's
PATH_MARGIN = 1e-9      # BYP to CLK, beyond the BYP cycle kept after the first edge
SETTLE_CYCLES = 5       # REF cycles before the earliest stop
AFTER_SWITCH = 9        # nominal periods after the last REF edge before the sweep may end
BYP_CYCLES_AFTER = 3    # whole BYP cycles after that in the sweep
EDGE = 60e-12           # source edges
SEL_LOOP = 0            # analog/gfmux.spice takes the loop side with sel low
STEP = "10p"
MAX_STEP = "40p"        # 50 steps a ring cycle, as for frequency; edges are interpolated
RELTOL = 2e-3
SWEEP_STOPS = 8         # one whole block of the reference monitor's rate check
SWEEP_BYP_STEPS = 24
SWEEP_FB_OFFSETS = (-1e-9, -0.5e-9, 0.0, 0.5e-9, 1e-9)  # around PW_GUESS, wider than the corners' lock points
BACKOFF = 0.25e-9       # BYP phase kept this far inside the worst case, for the analog mux's own timing
TIE = 0.01              # periods; among cases this close to the worst, the earliest stop keeps the run short
COSIM = ROOT / "benches" / "cosim" / "logic_cosim.sv"
RTL = ROOT / "rtl"


@dataclass
class Stimulus:
    band: int
    byp_hz: float
    ref_first: float        # first REF rise
    ref_cycles: int         # REF rises in all
    stop_high: bool         # REF stays high after its last rise
    byp_phase: float        # first BYP rise
    stop: float             # end of the run

    @property
    def last_ref(self):
        return self.ref_first + (self.ref_cycles - 1) * T_REF


def band_bits(band):
    return [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def byp_mhz():
    value = os.environ.get("SIGNOFF_BYP_MHZ")
    if not value:
        raise MeasError("SIGNOFF_BYP_MHZ unset: run with --at byp_mhz=50 or 600")
    try:
        mhz = float(value)
    except ValueError:
        raise MeasError(f"SIGNOFF_BYP_MHZ is not a number: {value!r}") from None
    if not 10 <= mhz <= 1000:
        raise MeasError(f"SIGNOFF_BYP_MHZ = {mhz} is outside 10 to 1000 MHz")
    return mhz


# BAND

def choose_band(env):
    """Band whose mid code lies nearest the target at this corner, by the model's short ring measurement."""
    from benches import blocks
    band, frequency, _ = blocks.band_for(env, F_TARGET)
    return band, frequency


# DECK

def ref_source(stimulus):
    points = ["0 0"]
    high = T_REF / 2
    for index in range(stimulus.ref_cycles):
        start = stimulus.ref_first + index * T_REF
        points.append(f"{start:.5e} 0 {start + EDGE:.5e} {{vdd}}")
        last = index == stimulus.ref_cycles - 1
        if not (last and stimulus.stop_high):
            points.append(f"{start + high:.5e} {{vdd}} {start + high + EDGE:.5e} 0")
    level = "{vdd}" if stimulus.ref_cycles and stimulus.stop_high else "0"
    points.append(f"{max(stimulus.stop, stimulus.last_ref + T_REF):.5e} {level}")
    return " ".join(points)


def compile_logic(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "logic_cosim.vvp", str(COSIM),
                               *sorted(str(path) for path in RTL.glob("*.sv"))],
                              cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "logic_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasError(f"the logic does not compile, log {folder / 'logic_compile.log'}")
    return folder / "logic_cosim.vvp"


LOGIC_OUTPUTS = ["band4", "band3", "band2", "band1", "band0", "cal", "sel", "en", "clr_pll", "clr_byp", "rstn"]


def cosim_logic(env, band, vvp, state):
    """The RTL through d_cosim, preset in lock with the monitor state of the sweep; each output that
    reaches the core goes through a kit buffer."""
    half = env.vdd / 2
    inputs = "ref fb d4 byp vdrv lo hi" + " 0" * 14
    digital_in = " ".join(f"din{bit}" for bit in range(20, -1, -1))
    outputs = ([f"d_{name}" for name in LOGIC_OUTPUTS] + ["d_locked", "d_lost_ref", "d_ack"]
               + [f"d_rdata{bit}" for bit in range(7, -1, -1)])
    bridged = [f"d_{name}" for name in LOGIC_OUTPUTS] + ["d_locked", "d_lost_ref"]
    analog = [f"{name}_logic" for name in LOGIC_OUTPUTS] + ["locked", "lost_ref"]
    arguments = [str(vvp), f"+preset={MONITOR_PRESET}", f"+band={band}"] + state_plusargs(state)
    quoted = " ".join(f'"{argument}"' for argument in arguments)
    lines = [f"* LOGIC: the RTL in Icarus, preset in lock at band {band} with the monitor state of the sweep",
             f"Alogic_in [{inputs}] [{digital_in}] logic_in",
             f".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)",
             f"Alogic [{digital_in}] [{' '.join(outputs)}] logic_rtl",
             f".model logic_rtl d_cosim(simulation=\"ivlng\" sim_args=[{quoted}] delay=1e-12)",
             f"Alogic_out [{' '.join(bridged)}] [{' '.join(analog)}] logic_out",
             f".model logic_out dac_bridge(out_low=0 out_high={env.vdd} out_undef={half} t_rise=20e-12 t_fall=20e-12)"]
    for name in LOGIC_OUTPUTS:
        lines.append(f"X{name}buf {name} {name}_logic vdrv 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


# MONITOR STATE
# Plusarg of the wrapper's preset 3 and the signal below laupel_logic that the sweep prints for it
MONITOR_PRESET = 3
MONITOR_STATE = [
    ("ref_count", "ref_monitor.ref_counter.count"),
    ("ref_gray", "ref_monitor.ref_counter.gray"),
    ("gray_meta", "ref_monitor.gray_sync.meta"),
    ("gray_seen", "ref_monitor.gray_sync.q"),
    ("previous_gray", "ref_monitor.previous_gray"),
    ("idle_cycles", "ref_monitor.idle_cycles"),
    ("stall_armed", "ref_monitor.stall_armed"),
    ("healthy_cycles", "ref_monitor.healthy_cycles"),
    ("block_cycle", "ref_monitor.block_cycle"),
    ("block_start", "ref_monitor.block_start"),
    ("rate_enabled", "ref_monitor.rate_enabled"),
    ("rate_armed", "ref_monitor.rate_armed"),
    ("rate_checked", "ref_monitor.rate_checked"),
    ("lost_ref", "ref_monitor.lost_ref"),
    ("lost_meta", "lost_sync.meta"),
    ("lost_seen", "lost_sync.q"),
    ("echo_meta", "lost_echo_sync.meta"),
    ("echo_seen", "lost_echo_sync.q"),
    ("locked_meta", "bypass_control.locked_sync.meta"),
    ("locked_seen", "bypass_control.locked_sync.q"),
    ("loop_on", "bypass_control.loop_on"),
    ("locked_out", "bypass_control.locked_out"),
    ("off_cycles", "bypass_control.off_cycles"),
    ("loop_off", "bypass_control.loop_off"),
    ("clr_byp", "bypass_control.clr_byp"),
    ("cal_meta", "cal_sync.meta"),
    ("cal_seen", "cal_sync.q"),
    ("sequencer_state", "sequencer.state"),
    ("sequencer_locked", "sequencer.locked"),
]
SEQUENCER_LOCKED = 5    # LOCKED in rtl/laupel_sequencer.sv


def state_plusargs(state):
    names = [name for name, _ in MONITOR_STATE]
    if sorted(state) != sorted(names):
        raise MeasError(f"the monitor state does not match the wrapper's list: {sorted(set(state) ^ set(names))}")
    if state["sequencer_state"] != SEQUENCER_LOCKED or state["sequencer_locked"] != 1:
        raise MeasError("the sweep left LOCKED before the transistor run starts")
    return [f"+{name}={state[name]}" for name in names]


WAVES = ["ref", "fb", "clk", "byp", "sel", "xcore.ring_out", "d4", "locked", "lost_ref"]


def preset_levels(env, band):
    """Core pins as the logic drives them in lock, and the code at mid, for the operating point."""
    levels = {f"xcore.st{line}": 0.0 if line <= 4 else env.vdd for line in range(1, 9)}
    levels.update({name: env.vdd * bit for name, bit in zip(("band4", "band3", "band2", "band1", "band0"), band_bits(band))})
    levels.update({"cal": 0.0, "sel": env.vdd * SEL_LOOP, "en": env.vdd, "clr_pll": 0.0, "clr_byp": 0.0, "rstn": env.vdd})
    levels["xcore.ring_out"] = 0.0

    # Kit flip-flops hold their state on the slave node net5 (Q) and its complement net2. The PFD
    # starts with neither side set, since a DN left set by the operating point pairs every REF edge
    # with the FB edge before it. The mux starts on the loop side.
    flops = {"xcore.xpfd.xffu": 0, "xcore.xpfd.xffd": 0, "xcore.xmux.xpll_s1": 1, "xcore.xmux.xpll_s2": 1,
             "xcore.xmux.xbyp_s1": 0, "xcore.xmux.xbyp_s2": 0}
    for flop, state in flops.items():
        levels[f"{flop}.net5"] = env.vdd * state
        levels[f"{flop}.net2"] = env.vdd * (1 - state)
    return levels


def run_preset(env, band):
    """The lock preset with the divider at a known count: q1 and q2 high and q3 (FB) low, so that FB
    first rises on the fourth ring rise."""
    levels = preset_levels(env, band)
    for stage, tap, level in (("q1", "d2", env.vdd), ("q2", "d4", env.vdd), ("q3", "fb", 0.0)):
        levels[f"xcore.xdiv.{stage}"] = level
        levels[tap] = level

    # The TSPC stages' own nodes as well, since a node that floats in that state (a of the third
    # stage) would otherwise take whatever level the operating point gives it and can toggle q3 at once. The first stage's
    # clock (the ring) is low, so its b is precharged; the others' clocks are high.
    for stage, a, b in (("xs1", 0.0, env.vdd), ("xs2", 0.0, 0.0), ("xs3", 0.0, env.vdd)):
        levels[f"xcore.xdiv.{stage}.a"] = a
        levels[f"xcore.xdiv.{stage}.b"] = b

    # Ring nodes one step from out rising. With out alone preset, out took 2 ns to pass mid-supply
    # on its first swing, and the divider's first stage toggled twice on it.
    levels.update({"xcore.xring.n1": env.vdd, "xcore.xring.n2": 0.0, "xcore.xring.n3": 0.0,
                   "xcore.xring.b1": env.vdd})
    return levels


def deck(env, stimulus, logic):
    byp_period = 1 / stimulus.byp_hz
    preset = " ".join(f"v({name})={value:g}" for name, value in run_preset(env, stimulus.band).items())
    saved = " ".join(f"v({name})" for name in WAVES)
    return f"""{env.preamble(f"loss of reference, band {stimulus.band}, BYP {stimulus.byp_hz / 1e6:g} MHz", STDCELLS, CORE)}
* SUPPLIES
Vsup vsup 0 {{vdd}}
Rgrid vsup vdd 1
Vdrv vdrv 0 {{vdd}}

* REFERENCE through a kit buffer
Vref refsrc 0 pwl({ref_source(stimulus)})
Rref refsrc refpin 50
Xrefbuf ref refpin vdrv 0 sg13g2_buf_2

* BYPASS CLOCK through a kit buffer and the pin route
Vbyp bypsrc 0 pulse(0 {{vdd}} {stimulus.byp_phase - EDGE / 2:.5e} {EDGE:.3e} {EDGE:.3e} {byp_period / 2 - EDGE:.5e} {byp_period:.5e})
Rbyp bypsrc byppin 50
Xbypbuf byp byppin vdrv 0 sg13g2_buf_4
Cw_byp byp 0 50f

{logic}
* THE IP
Xcore ref byp clk fb d2 d4 up dn lo hi band4 band3 band2 band1 band0 cal sel en clr_pll clr_byp rstn vdd 0
+ laupel_core

* LOADS: the fabric and the logic's inputs
XCclk clk 0 cap_cmim w=14.1u l=14.1u
Xldref ndref ref vdrv 0 sg13g2_inv_1
Xldbyp ndbyp byp vdrv 0 sg13g2_inv_1
Xld2 nd2 d2 vdrv 0 sg13g2_inv_1
Xld4 nd4 d4 vdrv 0 sg13g2_inv_1
Xldn ndn dn vdrv 0 sg13g2_inv_1
Xllo nlo lo vdrv 0 sg13g2_inv_1
Xlhi nhi hi vdrv 0 sg13g2_inv_1
Xlfb nfb fb vdrv 0 sg13g2_inv_1

* PRESET: the logic's outputs in lock, the code at mid as band search leaves it, the ring started,
* the divider at a known count, the PFD clear and the mux on the loop side. The bridges hold the
* logic's outputs low until the first digital event, so the operating point would otherwise be
* found with the bias and ring off.
.ic {preset}

* In this deck the relative tolerance sets the step at the ring's edges, and trtol does not. At 2e-3
* against the default 1e-3 the run takes a quarter fewer iterations, and no figure moved by a tenth
* of its margin at tt or slow.
.options reltol={RELTOL:g}

.save {saved}
.control
set num_threads=1
tran {STEP} {stimulus.stop:.5e} 0 {MAX_STEP}
wrdata bypass.txt {saved}
.endc
.end
"""


def logic_errors(log):
    """Lines where the co-simulated logic stopped: ngspice runs on with its outputs held."""
    return [line.strip() for line in log.splitlines() if line.lstrip().startswith(("FATAL:", "ERROR:"))]


def simulate(env, stimulus, logic, name):
    folder = env.folder / name
    log = spice.run(deck(env, stimulus, logic), folder, name, timeout_s=3600)
    stopped = logic_errors(log)
    if stopped:
        raise MeasError(f"the co-simulated logic stopped in {name}: {stopped[0]}")
    check_temperature(log, env.temp)
    t, waves = spice.read_wrdata(folder / "bypass.txt", [f"v({name})" for name in WAVES])
    return t, {name: waves[f"v({name})"] for name in WAVES}


# RTL SWEEP OF THE STOP PHASE

@dataclass(frozen=True)
class Case:
    cycles: int
    stop_high: bool
    fb_offset: float
    step: int               # BYP phase step on the sweep's grid
    early: bool             # the same step, BACKOFF earlier


def byp_phase(step, early, byp_hz):
    period = 1 / byp_hz
    return (period * step / SWEEP_BYP_STEPS - (BACKOFF if early else 0.0)) % period


def sweep_groups():
    """One logic instance for each REF stop and FB phase."""
    return list(itertools.product(range(SETTLE_CYCLES, SETTLE_CYCLES + SWEEP_STOPS), (True, False), SWEEP_FB_OFFSETS))


def sweep_cases():
    return [Case(cycles, high, offset, step, early)
            for cycles, high, offset in sweep_groups()
            for early in (False, True) for step in range(SWEEP_BYP_STEPS)]


CLOCK_MODULES = r"""`timescale 1ps/1fs
module train #(
    parameter real FIRST = 0.0,
    parameter real PERIOD = 1.0,
    parameter real HIGH = 0.5,
    parameter int COUNT = 0,            // 0 runs for ever
    parameter bit END_HIGH = 0
) (
    output logic q
);
    initial begin
        q = 1'b0;
        #(FIRST);
        for (int i = 0; COUNT == 0 || i < COUNT; i++) begin
            q = 1'b1;
            if (i == COUNT - 1 && END_HIGH)
                break;
            #(HIGH) q = 1'b0;
            #(PERIOD - HIGH);
        end
    end
endmodule

// Falling-edge synchronisers with cross-coupled enables, as in the transistor mux; sel high takes BYP
module mux_model (
    input  logic pll, byp, sel, clr_pll, clr_byp, mux_rst_n,
    output logic en_pll, en_byp
);
    logic q1_pll, q1_byp;
    wire rb_pll = mux_rst_n && !clr_pll;
    wire rb_byp = mux_rst_n && !clr_byp;
    always @(negedge pll or negedge rb_pll)
        if (!rb_pll) {q1_pll, en_pll} <= 2'b00;
        else {q1_pll, en_pll} <= {!sel && !en_byp, q1_pll};
    always @(negedge byp or negedge rb_byp)
        if (!rb_byp) {q1_byp, en_byp} <= 2'b00;
        else {q1_byp, en_byp} <= {sel && !en_pll, q1_byp};

    // locked preset, after the wrapper's own reset
    initial #20 {q1_pll, en_pll, q1_byp, en_byp} = 4'b1100;
endmodule
"""

SWEEP_GROUP = r"""
// One logic in lock whose REF stops, and a mux model for each BYP phase. The logic's own BYP input
// takes the first phase, because BYP reaches only its stopped-clock monitor, which a running BYP
// never trips.
module sweep_group #(
    parameter int GROUP = 0,
    parameter int BAND = 16,
    parameter real REF_FIRST = 0.0,
    parameter int CYCLES = 10,
    parameter bit STOP_HIGH = 1,
    parameter real FB_FIRST = 0.0,
    parameter real BYP_PERIOD = 1.0,
    parameter real SNAPSHOT = 0.0
);
    localparam real T = %(period)s;
    localparam int STEPS = %(steps)d;
    localparam real BACKOFF = %(backoff)s;
    logic ref_clk, fb_clk, ring, ring4, byp;
    logic [21:0] dout;
    realtime lost_at = 0, sel_at = 0;

    train #(.FIRST(REF_FIRST), .PERIOD(T), .HIGH(T / 2), .COUNT(CYCLES), .END_HIGH(STOP_HIGH)) ref_source (ref_clk);
    train #(.FIRST(FB_FIRST), .PERIOD(T), .HIGH(T / 2)) fb_source (fb_clk);
    train #(.FIRST(FB_FIRST), .PERIOD(T / 2), .HIGH(T / 4)) ring4_source (ring4);
    train #(.FIRST(FB_FIRST), .PERIOD(T / 8), .HIGH(T / 16)) ring_source (ring);
    train #(.FIRST(BYP_PERIOD), .PERIOD(BYP_PERIOD), .HIGH(BYP_PERIOD / 2)) byp_source (byp);

    logic_cosim #(.PRESET(2), .BAND(BAND)) logic_under_test (
        .din({ref_clk, fb_clk, ring4, byp, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 4'b0, 8'b0}),
        .dout(dout)
    );
    always @(posedge dout[9]) if ($realtime > 1000 && lost_at == 0) lost_at = $realtime;
    always @(posedge dout[15]) if ($realtime > 1000 && sel_at == 0) sel_at = $realtime;

    // state for the transistor run's preset
    initial begin
        #(SNAPSHOT);
        $display("state %%0d %(state_format)s", GROUP, %(state_values)s);
    end

    for (genvar j = 0; j < 2 * STEPS; j++) begin : phase
        localparam real RAW = BYP_PERIOD * (j %% STEPS) / STEPS - (j >= STEPS ? BACKOFF : 0.0);
        localparam real FIRST = RAW < 0 ? RAW + BYP_PERIOD : RAW;
        logic clock, en_pll, en_byp;
        realtime first_at = 0;
        train #(.FIRST(FIRST), .PERIOD(BYP_PERIOD), .HIGH(BYP_PERIOD / 2)) source (clock);
        mux_model mux (.pll(ring), .byp(clock), .sel(dout[15]), .clr_pll(dout[13]), .clr_byp(dout[12]),
                       .mux_rst_n(dout[11]), .en_pll(en_pll), .en_byp(en_byp));
        always @(posedge clock) if (en_byp && first_at == 0) first_at = $realtime;
        initial begin
            #(%(stop)s);
            $display("case %%0d %%0d lost %%0.1f sel %%0.1f first %%0.1f", GROUP, j, lost_at, sel_at, first_at);
        end
    end
endmodule
"""


def shift(cycles):
    """Sweep time less transistor run time, for a stop after this many REF rises."""
    return (cycles - RUN_REF_CYCLES) * T_REF


def sweep_testbench(band, ref_first, byp_hz, stop):
    group = SWEEP_GROUP % {"period": f"{T_REF * 1e12:.3f}", "steps": SWEEP_BYP_STEPS,
                           "backoff": f"{BACKOFF * 1e12:.1f}", "stop": f"{stop * 1e12:.1f}",
                           "state_format": " ".join(["%0d"] * len(MONITOR_STATE)),
                           "state_values": ", ".join(f"logic_under_test.dut.{path}" for _, path in MONITOR_STATE)}
    lines = [CLOCK_MODULES + group, "module sweep;"]
    for index, (cycles, high, offset) in enumerate(sweep_groups()):
        fb_first = (ref_first + PW_GUESS + offset) % T_REF
        snapshot = ref_first + shift(cycles) - SNAPSHOT_LEAD
        lines.append(f"    sweep_group #(.GROUP({index}), .BAND({band}), .REF_FIRST({ref_first * 1e12:.1f}), "
                     f".CYCLES({cycles}), .STOP_HIGH({int(high)}), .FB_FIRST({fb_first * 1e12:.1f}), "
                     f".BYP_PERIOD({1e12 / byp_hz:.3f}), .SNAPSHOT({snapshot * 1e12:.1f})) group_{index} ();")
    lines.append(f"    initial #({stop * 1e12 + 1:.1f}) $finish;")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_sweep(folder, band, ref_first, byp_hz, stop):
    """Switch time of each case in nominal periods, from the RTL and a model of the mux."""
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasError(f"{tool} is not on PATH")
    output = run_testbench(folder, "sweep", sweep_testbench(band, ref_first, byp_hz, stop), "compile.log",
                           "sweep.log", "the RTL sweep", 1200)
    return sweep_results(output, ref_first), sweep_states(output)


def run_testbench(folder, top, text, compile_log, run_log, what, timeout_s):
    """Compile and run one testbench module around the RTL in Icarus, returning what it printed."""
    (folder / f"{top}.sv").write_text(text)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", f"{top}.vvp", "-s", top, f"{top}.sv",
                               str(COSIM), *sorted(str(path) for path in RTL.glob("*.sv"))],
                              cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / compile_log).write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasError(f"{what} does not compile, log {folder / compile_log}")
    ran = subprocess.run(["vvp", "-n", f"{top}.vvp"], cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    (folder / run_log).write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasError(f"{what} failed, log {folder / run_log}")
    return ran.stdout


CASE_LINE = re.compile(r"^case (\d+) (\d+) lost (\S+) sel (\S+) first (\S+)$")


def sweep_results(text, ref_first):
    """Switch time of every case in nominal periods; a case whose BYP never reached CLK counts as infinite."""
    groups = sweep_groups()
    found = {}
    for line in text.splitlines():
        match = CASE_LINE.match(line.strip())
        if match:
            group, phase = int(match.group(1)), int(match.group(2))
            if group >= len(groups) or phase >= 2 * SWEEP_BYP_STEPS:
                raise MeasError(f"the RTL sweep printed an unknown case: {line.strip()}")
            found[group, phase] = [float(value) * 1e-12 for value in match.groups()[2:]]
    expected = len(groups) * 2 * SWEEP_BYP_STEPS
    if len(found) != expected:
        raise MeasError(f"the RTL sweep printed {len(found)} of {expected} cases")
    results = {}
    for (group, phase), (lost, _, first) in found.items():
        cycles, high, offset = groups[group]
        case = Case(cycles, high, offset, phase % SWEEP_BYP_STEPS, phase >= SWEEP_BYP_STEPS)
        last_ref = ref_first + (cycles - 1) * T_REF
        if 0 < lost < last_ref:
            raise MeasError(f"the RTL raised LOST_REF while REF was running ({case})")
        results[case] = (first - last_ref) / T_REF if first > last_ref else float("inf")
    return results


STATE_LINE = re.compile(r"^state (\d+)((?: -?\d+)+)$")


def sweep_states(text):
    """Logic state of every group at its snapshot, by (cycles, stop_high, fb_offset)."""
    groups = sweep_groups()
    states = {}
    for line in text.splitlines():
        if not line.startswith("state"):
            continue
        match = STATE_LINE.match(line.strip())
        if not match:
            raise MeasError(f"the RTL sweep printed a garbled state: {line.strip()}")
        group, values = int(match.group(1)), [int(value) for value in match.group(2).split()]
        if group >= len(groups) or len(values) != len(MONITOR_STATE) or groups[group] in states:
            raise MeasError(f"the RTL sweep printed an unknown or repeated state: {line.strip()}")
        states[groups[group]] = dict(zip((name for name, _ in MONITOR_STATE), values))
    if len(states) != len(groups):
        raise MeasError(f"the RTL sweep printed {len(states)} of {len(groups)} states")
    return states


def worst_case(results):
    """The stop and BYP step whose switch time stays longest with BYP BACKOFF earlier and FB moved.

    Returns (periods, cycles, stop_high, step); the transistor run puts BYP halfway into BACKOFF.
    """
    if not results:
        raise MeasError("the RTL sweep gave no case")
    scores = {}
    for case, periods in results.items():
        key = (case.cycles, case.stop_high, case.step)
        scores[key] = min(scores.get(key, float("inf")), periods)
    worst = max(scores.values())
    key = min(key for key, score in scores.items() if score >= worst - TIE)
    return (scores[key],) + key


# REF PLACEMENT

def first_ref_edge(f_ring):
    """First REF rise of the transistor run, PW_GUESS ahead of the FB rise that the divider preset
    and the ring rate give.

    It must come before the first FB rise, since an FB edge with no REF edge before it sets DN and
    the PFD would then pair every REF edge with the FB edge before it.
    """
    if not f_ring > 0:
        raise MeasError(f"ring frequency must be positive, not {f_ring}")
    first = FB_DELAY + (FB_PRESET_CYCLES - 1) / f_ring - PW_GUESS
    if first < EARLIEST_REF:
        raise MeasError(f"FB is expected at {(first + PW_GUESS) * 1e9:.3f} ns, too early for a REF edge to lead it")
    return first


def switch_bound(results, cycles, stop_high, step):
    """Latest switch of the sweep at this stop and BYP step, over every FB phase and both BYP phases."""
    values = [periods for case, periods in results.items()
              if (case.cycles, case.stop_high, case.step) == (cycles, stop_high, step)]
    if not values:
        raise MeasError(f"the RTL sweep has no case at {cycles} REF cycles, step {step}")
    latest = max(values)
    if not np.isfinite(latest):
        raise MeasError(f"the RTL sweep has a case at {cycles} REF cycles, step {step} that never switched")
    return latest


# RTL REPLAY OF THE TRANSISTOR RUN

def history(first, period, start, count=None):
    """Rises of a regular clock before first and after start, at most count of them, earliest first."""
    rises = []
    time = first - period
    while time > start and (count is None or len(rises) < count):
        rises.append(time)
        time -= period
    return rises[::-1]


def waveform(name, initial, events):
    """An initial block that drives name through (time, level) events, times in seconds."""
    lines = ["    initial begin", f"        {name} = 1'b{initial};"]
    now = 0.0
    for time, level in events:
        moment = round(time * 1e12, 1)
        lines.append(f"        #({moment - now:.1f}) {name} = 1'b{level};")
        now = moment
    lines.append("    end")
    return lines


def replay_events(rises, falls, initial, period, offset, history_rises):
    """Run edges moved by offset, after a regular history at 50 % duty that ends at the run's start."""
    events = []
    for rise in history_rises:
        events += [(rise, 1), (rise + period / 2, 0)]
    events = [event for event in events if event[0] < offset]
    level = events[-1][1] if events else 0
    if level != initial:
        events.append((offset, initial))
    run = sorted([(time + offset, 1) for time in rises] + [(time + offset, 0) for time in falls])
    return events + run


REPLAY_LINE = re.compile(r"^replay lost (\S+) sel (\S+) first (\S+)$")


def replay_testbench(band, cycles, edges_by_name, levels, byp_period, stop):
    """The logic in lock from the sweep's start and a mux model, driven by the transistor run's own
    edges after the run's start and by regular clocks before it."""
    offset = shift(cycles)
    ref_rises, ref_falls = edges_by_name["ref"]
    if len(ref_rises) != RUN_REF_CYCLES:
        raise MeasError(f"{len(ref_rises)} REF rises in the transistor run, {RUN_REF_CYCLES} driven")
    periods = {"ref": T_REF, "fb": T_REF, "d4": T_REF / 2, "xcore.ring_out": T_REF / 8, "byp": byp_period}
    signals = {"ref": "ref_clk", "fb": "fb_clk", "d4": "ring4", "xcore.ring_out": "ring", "byp": "byp"}
    lines = [CLOCK_MODULES,
             "module replay;",
             "    logic ref_clk, fb_clk, ring4, ring, byp, en_pll, en_byp;",
             "    logic [21:0] dout;",
             "    realtime lost_at = 0, sel_at = 0, first_at = 0;"]
    for name, signal in signals.items():
        rises, falls = edges_by_name[name]
        if len(rises) == 0:
            raise MeasError(f"{name} never rose in the transistor run")
        count = cycles - RUN_REF_CYCLES if name == "ref" else None
        before = history(rises[0] + offset, periods[name], 100e-12, count)
        lines += waveform(signal, 0, replay_events(rises, falls, levels[name], periods[name], offset, before))
    lines += [f"    logic_cosim #(.PRESET(2), .BAND({band})) logic_under_test (",
              "        .din({ref_clk, fb_clk, ring4, byp, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 4'b0, 8'b0}),",
              "        .dout(dout)",
              "    );",
              "    mux_model mux (.pll(ring), .byp(byp), .sel(dout[15]), .clr_pll(dout[13]), .clr_byp(dout[12]),",
              "                   .mux_rst_n(dout[11]), .en_pll(en_pll), .en_byp(en_byp));",
              "    always @(posedge dout[9]) if ($realtime > 1000 && lost_at == 0) lost_at = $realtime;",
              "    always @(posedge dout[15]) if ($realtime > 1000 && sel_at == 0) sel_at = $realtime;",
              "    always @(posedge byp) if (en_byp && first_at == 0) first_at = $realtime;",
              "    initial begin",
              f"        #({(stop + offset) * 1e12:.1f});",
              '        $display("replay lost %0.1f sel %0.1f first %0.1f", lost_at, sel_at, first_at);',
              "        $finish;",
              "    end",
              "endmodule"]
    return "\n".join(lines) + "\n", offset + ref_rises[-1]


def replay_result(text, last_ref):
    """Switch time of the replay in nominal periods after its last REF rise."""
    found = [REPLAY_LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasError(f"the RTL replay printed {len(found)} results, 1 expected")
    lost, _, first = (float(value) * 1e-12 for value in found[0].groups())
    if 0 < lost < last_ref:
        raise MeasError("the RTL replay raised LOST_REF while REF was running")
    if not first > last_ref:
        raise MeasError("BYP never reached the mux model's output in the RTL replay")
    return (first - last_ref) / T_REF


def run_replay(folder, band, cycles, edges_by_name, levels, byp_period, stop):
    folder.mkdir(parents=True, exist_ok=True)
    text, last_ref = replay_testbench(band, cycles, edges_by_name, levels, byp_period, stop)
    output = run_testbench(folder, "replay", text, "replay_compile.log", "replay.log", "the RTL replay", 600)
    return replay_result(output, last_ref)


# MAIN

def main():
    env = Environment()
    env.folder.mkdir(parents=True, exist_ok=True)
    byp_hz = byp_mhz() * 1e6
    byp_period = 1 / byp_hz

    # Everything simulated is the kit's transistors
    netlist = env.netlist.read_text()
    core = CORE.read_text()
    spice.netlist_is_transistors(netlist + "\n" + core)
    devices = device_count(netlist + "\n" + core, "laupel_core")

    band, f_mid = choose_band(env)
    vvp = compile_logic(env.folder)
    ref_first = first_ref_edge(f_mid)

    # Worst REF stop and BYP phase from the RTL, and the logic's state where the transistor run starts
    latest = ref_first + (SETTLE_CYCLES + SWEEP_STOPS - 1) * T_REF
    sweep_stop = latest + AFTER_SWITCH * T_REF + BYP_CYCLES_AFTER * byp_period
    results, states = run_sweep(env.folder / "sweep", band, ref_first, byp_hz, sweep_stop)
    rtl_periods, cycles, stop_high, step = worst_case(results)
    bound = switch_bound(results, cycles, stop_high, step)

    # Transistor run from the first of the last two REF rises, to the latest switch the sweep allows
    # and one BYP cycle after it
    logic = cosim_logic(env, band, vvp, states[cycles, stop_high, 0.0])
    last_ref = ref_first + (RUN_REF_CYCLES - 1) * T_REF
    stimulus = Stimulus(band, byp_hz, ref_first, RUN_REF_CYCLES, stop_high,
                        byp_phase=(step * byp_period / SWEEP_BYP_STEPS - BACKOFF / 2 - shift(cycles)) % byp_period,
                        stop=last_ref + (bound + SWITCH_TOLERANCE) * T_REF + byp_period + PATH_MARGIN)
    t, waves = simulate(env, stimulus, logic, "switch")
    figures = measure(env, t, waves, stimulus)

    # The same stop in the RTL from the sweep's start, on the transistor run's own edges
    half = env.vdd / 2
    names = ["ref", "fb", "d4", "xcore.ring_out", "byp"]
    edges_by_name = {name: (edges.crossings(t, waves[name], half, "rise"), edges.crossings(t, waves[name], half, "fall"))
                     for name in names}
    levels = {name: int(waves[name][0] > half) for name in names}
    replayed = run_replay(env.folder / "replay", band, cycles, edges_by_name, levels, byp_period, stimulus.stop)
    difference = bypass.switch_agreement(figures["switch_periods"], replayed, SWITCH_TOLERANCE)

    figures.update({
        "rtl_sweep_worst_periods": max(results.values()),
        "rtl_chosen_periods": rtl_periods,
        "rtl_latest_periods": bound,
        "rtl_replay_periods": replayed,
        "switch_minus_replay_periods": difference,
        "stop_cycles": cycles,
        "stop_high": int(stop_high),
        "byp_phase_ns": stimulus.byp_phase * 1e9,
        "run_ns": stimulus.stop * 1e9,
        "band": band,
        "f_mid_mhz": f_mid / 1e6,
        "devices": devices,
        "cpu_min": cpu_minutes(),
    })
    report(figures)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def after(times, moment):
    later = times[times > moment]
    if len(later) == 0:
        raise MeasError("no such edge after the last REF edge")
    return later[0]


def measure(env, t, waves, stimulus):
    half = env.vdd / 2
    rises = {name: edges.crossings(t, waves[name], half, "rise") for name in WAVES}
    falls = {name: edges.crossings(t, waves[name], half, "fall") for name in WAVES}
    ref_rises = rises["ref"]
    if len(ref_rises) != stimulus.ref_cycles:
        raise MeasError(f"{len(ref_rises)} REF rises at the core, {stimulus.ref_cycles} driven")
    last_ref = ref_rises[-1]
    lead = bypass.ref_lead(ref_rises, rises["fb"], PW_GUESS, LEAD_TOLERANCE)

    # CLK on the loop before the stop
    loop_delay = bypass.path_delay(rises["xcore.ring_out"], rises["clk"][rises["clk"] < last_ref])

    # Switch to BYP
    try:
        first, kind, rise_delay, fall_delay = bypass.first_following_edge(
            rises["byp"], falls["byp"], rises["clk"], falls["clk"])
    except MeasError as error:
        try:
            bypass.path_delay(rises["xcore.ring_out"], rises["clk"])
            side = "still on the loop"
        except MeasError:
            side = "on neither clock"
        raise MeasError(f"CLK ends {side}: {error}") from None
    periods = bypass.switch_periods(ref_rises, first, T_REF)

    # Shortest phase from the run's first REF rise, one period before the stop, to the end of the run.
    # An earlier start would reach the ring's start from the preset.
    width, phase_kind, phase_start = bypass.shortest_phase(t, waves["clk"], half, last_ref - T_REF, t[-1])

    # Logic and loop around the switch
    lost = after(rises["lost_ref"], last_ref)
    sel = after(rises["sel"] if SEL_LOOP == 0 else falls["sel"], last_ref)
    unlocked = after(falls["locked"], last_ref)
    if np.any(rises["lost_ref"] < last_ref) or np.any(falls["locked"] < last_ref):
        raise MeasError("LOST_REF rose or LOCKED fell while REF was running")
    pairs = loop.pfd_pairs(ref_rises, rises["fb"][rises["fb"] < last_ref + T_REF / 2])
    widths = pairs.widths[-4:]
    ring_after = rises["xcore.ring_out"][rises["xcore.ring_out"] > last_ref]
    return {
        "switch_periods": periods,
        "min_phase_ns": width * 1e9,
        "min_phase_is_high": int(phase_kind == "high"),
        "min_phase_at_ns": phase_start * 1e9,
        "last_ref_ns": last_ref * 1e9,
        "ref_lead_ns": lead * 1e9,
        "lost_ref_periods": (lost - last_ref) / T_REF,
        "locked_low_periods": (unlocked - last_ref) / T_REF,
        "sel_periods": (sel - last_ref) / T_REF,
        "first_byp_at_clk_ns": first * 1e9,
        "first_byp_edge_is_rise": int(kind == "rise"),
        "clk_ends_on_byp": 1,
        "loop_path_ns": loop_delay * 1e9,
        "byp_path_rise_ns": rise_delay * 1e9,
        "byp_path_fall_ns": fall_delay * 1e9,
        "pw_at_stop_ns": float(np.mean(widths)) * 1e9,
        "pw_spread_at_stop_ps": float(np.ptp(widths)) * 1e12,
        "ring_after_mhz": edges.period_and_frequency(ring_after)[1] / 1e6,
    }


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"bypass bench failed: {error}", file=sys.stderr)
        sys.exit(1)
