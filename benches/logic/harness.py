import heapq
import json
import math
import os
import random
import subprocess
import sys
from collections import deque
from pathlib import Path

import cocotb
from cocotb.triggers import First, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
for folder in (ROOT, HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

SHORTEST_PHASE_PS = 800
OUTPUTS = ("ack", "rdata", "band", "cal", "en", "sel", "clr_pll", "clr_byp", "mux_rst_n", "locked", "lost_ref")
TOP = "laupel_logic"


class BenchError(Exception):
    pass


# MEASUREMENT

def check_transitions(transitions, name="waveform"):
    """A waveform is a list of (time_ps, level) with rising times and alternating 0/1 levels."""
    last_time, last_level = None, None
    for item in transitions:
        if not isinstance(item, (tuple, list)) or len(item) != 2:
            raise BenchError(f"{name}: {item!r} is not a (time, level) pair")
        time, level = item
        if level not in (0, 1):
            raise BenchError(f"{name}: level {level!r} at {time} ps is not 0 or 1")
        if last_time is not None and time < last_time:
            raise BenchError(f"{name}: time goes back from {last_time} to {time} ps")
        if level == last_level:
            raise BenchError(f"{name}: two transitions to {level} in a row at {last_time} and {time} ps")
        last_time, last_level = time, level


def phases(transitions):
    """(start_ps, length_ps, level) of every complete phase of a waveform."""
    check_transitions(transitions)
    return [(start, stop - start, level)
            for (start, level), (stop, _) in zip(transitions, transitions[1:])]


def shortest_phase(transitions, start=None, stop=None):
    """The shortest complete phase that begins in [start, stop), as (length_ps, start_ps, level), or None."""
    found = None
    for begin, length, level in phases(transitions):
        if start is not None and begin < start:
            continue
        if stop is not None and begin >= stop:
            continue
        if found is None or length < found[0]:
            found = (length, begin, level)
    return found


def mean_period(times, start, stop):
    """Mean period of the rising edges inside [start, stop), in ps."""
    inside = [time for time in times if start <= time < stop]
    if any(later < earlier for earlier, later in zip(inside, inside[1:])):
        raise BenchError("edge times are not in order")
    if len(inside) < 2:
        raise BenchError(f"fewer than two edges from {start} to {stop} ps")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def first_at_or_after(times, moment):
    for time in times:
        if time >= moment:
            return time
    return None


def last_before(times, moment):
    found = None
    for time in times:
        if time < moment:
            found = time
        else:
            break
    return found


def level_at(trace, moment):
    """Value of a recorded signal trace [(time_ps, value)] just after `moment`."""
    value = None
    for time, new in trace:
        if time > moment:
            break
        value = new
    return value


def rise_time(trace, after=0):
    """Time of the first change to 1 at or after `after` in a recorded trace, or None."""
    previous = None
    for time, value in trace:
        if value == 1 and previous != 1 and time >= after:
            return time
        previous = value
    return None


def longest_high(trace, start, stop):
    """Longest time a recorded 0/1 trace stays at 1 inside [start, stop), in ps."""
    if stop < start:
        raise BenchError(f"window from {start} to {stop} ps runs backwards")
    longest = 0
    ends = [time for time, _ in trace[1:]]
    for (time, value), end in zip(trace, ends + [max(stop, trace[-1][0] if trace else stop)]):
        if end < time:
            raise BenchError(f"trace goes back from {time} to {end} ps")
        if value == 1:
            longest = max(longest, min(end, stop) - max(time, start))
    return longest


def side_at(sides, moment):
    """The mux side on at `moment`, from the list of side changes."""
    side = "none"
    for time, name in sides:
        if time > moment:
            break
        side = name
    return side


def switch_periods(clk, sides, last_rise, nominal_ps):
    """From the last REF rising edge to the first BYP rising edge at CLK, in nominal REF periods."""
    if nominal_ps <= 0:
        raise BenchError(f"nominal period {nominal_ps} ps")
    check_transitions(clk, "CLK")
    after = [time for time, level in clk if level == 1 and time > last_rise and side_at(sides, time) == "byp"]
    if not after:
        return None
    return (after[0] - last_rise) / nominal_ps


def clock_waveform(rising):
    """A 50 % duty clock through these rising edges; the last edge gets no fall."""
    if any(later <= earlier for earlier, later in zip(rising, rising[1:])):
        raise BenchError("ring edges are not in order")
    transitions = []
    for now, following in zip(rising, rising[1:]):
        transitions.append((now, 1))
        transitions.append(((now + following) // 2, 0))
    if rising:
        transitions.append((rising[-1], 1))
    return transitions


# GLITCH-FREE MUX

SIDE_CLOCKS = {"pll": "pll", "byp": "byp_buf"}   # the gfmux nets that drive each side's gate


def mux_reset(netlist=None):
    """How gfmux's rstn reaches the gate of each side, read from analog/gfmux.spice.

    Both flip-flops of a side take RESET_B from NOR(rst, clr). "both" when the second drives the
    gate's enable itself, "latch" when it reaches the gate through a kit latch that is open while
    the side's clock is low and is cleared by the side's clear alone. Anything else is an error.
    """
    text = (ROOT / "analog" / "gfmux.spice").read_text() if netlist is None else netlist
    cells = {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "xX" and len(words) >= 2 and words[-1].startswith("sg13g2_"):
            cells[words[0].lower()] = (words[-1], words[1:-1])

    def driver(net, kind):
        found = [(name, pins) for name, (cell, pins) in cells.items() if cell.startswith(kind) and pins[0] == net]
        if len(found) != 1:
            raise BenchError(f"gfmux: {len(found)} {kind} cells drive {net}, expected one")
        return found[0][1]

    inverters = [pins for cell, pins in cells.values() if cell.startswith("sg13g2_inv_") and pins[1] == "rstn"]
    if len(inverters) != 1:
        raise BenchError(f"gfmux: {len(inverters)} inverters take rstn, expected one")
    rst = inverters[0][0]

    kinds = {}
    for side, clock in SIDE_CLOCKS.items():
        flops = []
        for stage in (1, 2):
            cell, pins = cells.get(f"x{side}_s{stage}", ("", []))
            if not cell.startswith("sg13g2_dfrbp_") or len(pins) != 7:
                raise BenchError(f"gfmux: no flip-flop x{side}_s{stage} (Q Q_N CLK D RESET_B VDD VSS)")
            flops.append(pins)
        first, second = flops
        clock_inverted = first[2]
        if second[2] != clock_inverted or second[3] != first[0]:
            raise BenchError(f"gfmux: the {side} flip-flops are not a two-stage synchroniser on one clock")
        if driver(clock_inverted, "sg13g2_inv_")[1] != clock:
            raise BenchError(f"gfmux: the {side} flip-flops are not clocked by the inverse of {clock}")
        if set(driver(first[4], "sg13g2_nor2_")[1:3]) != {rst, f"clr_{side}"}:
            raise BenchError(f"gfmux: the first {side} flip-flop is not reset by NOR(rst, clr_{side})")
        if second[4] != first[4]:
            raise BenchError(f"gfmux: the {side} flip-flops take different resets")
        enable = f"en_{side}"
        if second[0] == enable:
            kinds[side] = "both"
            continue
        latches = [pins for cell, pins in cells.values() if cell.startswith("sg13g2_dllrq_") and pins[0] == enable]
        if len(latches) != 1 or len(latches[0]) != 6:
            raise BenchError(f"gfmux: {enable} comes neither from x{side}_s2 nor from one latch (Q D GATE_N RESET_B)")
        latch = latches[0]
        if latch[1] != second[0] or latch[2] != clock:
            raise BenchError(f"gfmux: the {side} latch does not pass x{side}_s2 while {clock} is low")
        if driver(latch[3], "sg13g2_inv_")[1] != f"clr_{side}":
            raise BenchError(f"gfmux: the {side} latch is not cleared by clr_{side} alone")
        kinds[side] = "latch"
    if kinds["pll"] != kinds["byp"]:
        raise BenchError("gfmux: the two sides take their reset differently")
    return kinds["pll"]


class GlitchFreeMux:
    """Behaviour of analog/gfmux.spice at zero delay.

    Each side has two flip-flops on the falling edge of its own clock. The first samples
    NOR(sel, en_byp) on the loop side and NOR(not sel, en_pll) on the BYP side, so sel high asks
    for BYP. rstn and the side's clear reset both flip-flops at once, clock or no clock. The gate's
    enable is the second flip-flop ("both"), or that flip-flop through a latch open while the
    side's clock is low and cleared by the side's clear alone ("latch"), so that rstn reaches the
    gate only in a low phase. Flip-flops power up unknown (None), and inputs are taken as low at
    power-up unless `initial` says otherwise.
    """

    def __init__(self, reset="latch", initial=None):
        if reset not in ("both", "latch"):
            raise BenchError(f"mux reset {reset!r} is neither 'both' nor 'latch'")
        self.reset = reset
        self.q1 = {"pll": None, "byp": None}
        self.q2 = {"pll": None, "byp": None}
        self.enable = {"pll": None, "byp": None}
        self.inputs = {"pll": 0, "byp": 0, "sel": 0, "clr_pll": 0, "clr_byp": 0, "rstn": 0}
        self._set(initial or {})
        self._clear()

    def _set(self, changes):
        for name, value in changes.items():
            if name not in self.inputs:
                raise BenchError(f"mux has no input {name}")
            if value not in (0, 1):
                raise BenchError(f"mux input {name} is {value!r}")
            self.inputs[name] = value

    def _clear(self):
        for side in ("pll", "byp"):
            if self.inputs[f"clr_{side}"] or not self.inputs["rstn"]:
                self.q1[side], self.q2[side] = 0, 0
            if self.reset == "both" or not self.inputs[side]:
                self.enable[side] = self.q2[side]
            if self.inputs[f"clr_{side}"]:
                self.enable[side] = 0

    def _d(self, side):
        if side == "pll":
            block, other = self.inputs["sel"], self.enable["byp"]
        else:
            block, other = 1 - self.inputs["sel"], self.enable["pll"]
        if block:
            return 0
        return None if other is None else 1 - other

    def out(self):
        terms = [self.enable[side] for side in ("pll", "byp") if self.inputs[side]]
        if 1 in terms:
            return 1
        if None in terms:
            raise BenchError("CLK unknown: a clock is high with its enable never cleared")
        return 0

    def side(self):
        on = [side for side in ("pll", "byp") if self.enable[side]]
        return "+".join(on) if on else "none"

    def apply(self, changes):
        """Apply every input change of one instant; flip-flops see the values from before it."""
        falling = [side for side in ("pll", "byp")
                   if side in changes and self.inputs[side] == 1 and changes[side] == 0]
        sampled = {side: (self._d(side), self.q1[side]) for side in falling}
        self._set(changes)
        for side, (d, q1) in sampled.items():
            self.q1[side], self.q2[side] = d, q1
        self._clear()


def mux_output(inputs, reset=None, initial=None):
    """CLK and the side on, from {input name: waveform}. Returns (clk transitions, side changes).

    Every input is low before its first change, unless `initial` gives its power-up level. `reset`
    is read from analog/gfmux.spice when not given.
    """
    events = {}
    for name, trace in inputs.items():
        for time, value in trace:
            if value not in (0, 1):
                raise BenchError(f"{name} is {value!r} at {time} ps")
            events.setdefault(time, {})[name] = value
    mux = GlitchFreeMux(mux_reset() if reset is None else reset, initial)
    mux.out()
    clk, sides = [], []
    level, side = 0, "none"
    for time in sorted(events):
        mux.apply(events[time])
        if mux.out() != level:
            level = mux.out()
            clk.append((time, level))
        if mux.side() != side:
            side = mux.side()
            sides.append((time, side))
    return clk, sides


# SOURCES

class ClockSource:
    """REF or BYP: a clock with a settable period and phase that can stop high or low, chatter or be absent."""

    def __init__(self, name, period_ps=None, first_rise_ps=0, seed=1):
        self.name = name
        self.period = period_ps
        self.queue = deque()
        self.level = 0
        self.next_rise = first_rise_ps if period_ps else None
        self.stop_at = None
        self.stop_level = 0
        self.chatter = None
        self.random = random.Random(seed)

    def start(self, first_rise_ps, period_ps, now_ps):
        """Run from a rising edge at `first_rise_ps`. A clock left high falls first, at most half a period before."""
        if first_rise_ps <= now_ps:
            raise BenchError(f"{self.name} restart at {first_rise_ps} ps is not after {now_ps} ps")
        self.queue.clear()
        self.period = period_ps
        self.stop_at = None
        if self.level == 1:
            fall = max(first_rise_ps - period_ps / 2, (now_ps + first_rise_ps) / 2)
            self.queue.append((int(fall), 0))
        self.next_rise = first_rise_ps

    def stop(self, at_ps, level):
        """The first transition to `level` at or after `at_ps` is the last one."""
        self.stop_at, self.stop_level = at_ps, level

    def set_chatter(self, extra, spread_ps):
        """Every transition from now on comes with `extra` glitch pairs inside `spread_ps` before it."""
        self.chatter = (extra, spread_ps) if extra else None

    def _edge(self, time, level):
        if self.chatter:
            extra, spread = self.chatter
            moments = sorted(self.random.uniform(0.05, 1.0) * spread for _ in range(2 * extra))
            for k, ahead in enumerate(reversed(moments)):
                self.queue.append((int(time - ahead), level if k % 2 == 0 else 1 - level))
        self.queue.append((int(time), level))

    def _refill(self):
        if self.next_rise is None or self.period is None:
            return
        rise = self.next_rise
        self._edge(rise, 1)
        self._edge(rise + self.period / 2, 0)
        self.next_rise = rise + self.period

    def peek(self):
        if not self.queue:
            self._refill()
        if not self.queue:
            return None
        time, level = self.queue[0]
        if self.stop_at is not None and time >= self.stop_at and level == self.stop_level:
            self.queue = deque([(time, level)])
            self.next_rise = None
            self.stop_at = None
        return time

    def pop(self):
        if self.peek() is None:
            return None
        time, level = self.queue.popleft()
        self.level = level
        return time, level


class RingSource:
    """Ring/4 and FB from the model. The model gives rising edges; each fall follows half a tap period later."""

    def __init__(self, loop, history=()):
        self.loop = loop
        self.heap = []
        self.predicted = None
        self.ring4 = list(history)
        self.late_ps = 0

    def forget(self):
        self.predicted = None

    def peek(self):
        if self.predicted is None:
            edge = self.loop.next_edge()
            self.predicted = False if edge is None else edge[0]
        times = [self.heap[0][0]] if self.heap else []
        if self.predicted is not False:
            times.append(math.ceil(self.predicted * 1e12))
        return min(times) if times else None

    def take(self, edges, now):
        """Schedule the taps of model edges that have happened by `now` (ps)."""
        for time, kind in edges:
            self.late_ps = max(self.late_ps, now - time * 1e12)
            frequency = self.loop.frequency
            half = int(round((2 if kind == "ring4" else 4) / frequency * 1e12)) if frequency > 0 else None
            name = "ring4_clk" if kind == "ring4" else "fb_clk"
            heapq.heappush(self.heap, (now, name, 1))
            if half:
                heapq.heappush(self.heap, (now + half, name, 0))
            if kind == "ring4":
                self.ring4.append(now)
        if edges:
            self.predicted = None

    def ring_edges(self, divider_delay_ps):
        """Ring rising edges, four to each ring/4 period, placed evenly."""
        edges = []
        for now, following in zip(self.ring4, self.ring4[1:]):
            for k in range(4):
                edges.append(int(now - divider_delay_ps + k * (following - now) / 4))
        return edges


def load_model(params_json=None):
    from model.loop import Loop
    from model.params import CornerParams, plan_params
    params = plan_params() if params_json is None else CornerParams.from_json(params_json)
    return Loop, params


# CLOSURE

class Closure:
    """The RTL closed around the model: REF, BYP, ring/4 and FB driven, band, cal and en read back."""

    current = None

    def __init__(self, dut, params, loop_class, *, ref_period_ps, ref_first_ps=1000, byp_period_ps=None,
                 byp_first_ps=300, ring_phase=0.0, seed=1):
        self.dut = dut
        self.params = params
        self.loop_class = loop_class
        self.ref = ClockSource("ref", ref_period_ps, ref_first_ps, seed=seed)
        self.byp = ClockSource("byp", byp_period_ps, byp_first_ps, seed=seed + 1)
        self.ring_phase = ring_phase
        self.divider_delay = int(round(params.divider_delay * 1e12))
        self.mux_reset = mux_reset()
        self.trace = {name: [] for name in OUTPUTS}
        self.waves = {"ref": [], "byp": [], "rst_n": [], "lo": [], "hi": []}
        self.ref_rises = []
        self.fb_rises = []
        self.loop = None
        self.ring = None
        self.engine = None
        self.running = False
        self.error = None
        Closure.current = self

    # MODEL

    def new_loop(self, band=16):
        """A fresh ring at this band with the code at cal, its phase set by ring_phase (ring cycles)."""
        self.loop = self.loop_class(self.params, band, phase=self.ring_phase, time=self.now() * 1e-12)
        self.ring = RingSource(self.loop, self.ring.ring4 if self.ring else ())
        self._sync_flags()

    def _sync_flags(self):
        for name in ("lo", "hi"):
            level = int(bool(getattr(self.loop, name)))
            wave = self.waves[name]
            if not wave or wave[-1][1] != level:
                getattr(self.dut, name).value = level
                wave.append((self.now(), level))

    def _catch_up(self):
        now = self.now()
        if now * 1e-12 > self.loop.time:
            self.ring.take(self.loop.advance(now * 1e-12), now)
        self.ring.forget()

    def start_clock(self, source, first_rise_ps, period_ps):
        source.start(first_rise_ps, period_ps, self.now())
        self.poke()

    def stop_clock(self, source, at_ps, level):
        source.stop(at_ps, level)
        self.poke()

    def set_scale(self, scale):
        self._catch_up()
        self.loop.set_scale(scale)
        self.poke()

    # COCOTB SIDE

    async def start(self, rst_n=0):
        dut = self.dut
        for name in ("ref_clk", "fb_clk", "ring4_clk", "byp_clk", "lo", "hi", "req", "we"):
            getattr(dut, name).value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.rst_n.value = rst_n
        self.waves["rst_n"].append((self.now(), rst_n))
        if self.loop is None:
            self.new_loop()
        await Timer(1, unit="ps")
        # keep the tasks referenced, or they can be collected while they wait
        self.watchers = [cocotb.start_soon(self._watch(name)) for name in OUTPUTS]
        self.engine = cocotb.start_soon(self._engine())

    def now(self):
        return int(get_sim_time(unit="ps"))

    def poke(self):
        """Restart the engine's wait, because the next event may now come sooner."""
        if self.engine is None or self.engine.done() or self.running:
            return
        self.engine.cancel()
        self.engine = cocotb.start_soon(self._engine())

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        try:
            self._record(name, signal)
            while True:
                await signal.value_change
                self._record(name, signal)
        except Exception as error:
            self.error = f"bench stopped following {name} at {self.now()} ps: {error!r}"

    def _record(self, name, signal):
        value = signal.value
        value = int(value) if value.is_resolvable else None
        trace = self.trace[name]
        if trace and trace[-1][1] == value:
            return
        trace.append((self.now(), value))
        if value is None or name not in ("band", "cal", "en"):
            return
        self._catch_up()
        if name == "band":
            if value not in self.params.bands:
                raise BenchError(f"band {value} is not among the model's bands")
            self.loop.set_band(value)
        elif name == "cal":
            self.loop.set_cal(bool(value))
        else:
            self.loop.set_en(bool(value))
        self._sync_flags()
        self.poke()

    async def _engine(self):
        try:
            await self._run_engine()
        except Exception as error:
            self.error = f"bench engine stopped at {self.now()} ps: {error!r}"

    async def _run_engine(self):
        while True:
            times = [time for time in (self.ref.peek(), self.byp.peek(), self.ring.peek()) if time is not None]
            if not times:
                return
            moment = min(times)
            now = self.now()
            if moment > now:
                await Timer(moment - now, unit="ps")
            elif moment < now:
                raise BenchError(f"event at {moment} ps is behind the simulation at {now} ps")
            self.running = True
            self._step(moment)
            self.running = False

    def _step(self, moment):
        dut = self.dut
        if self.ring.predicted not in (None, False) and self.ring.predicted * 1e12 <= moment:
            self.ring.take(self.loop.advance(moment * 1e-12), moment)
        while self.ref.peek() == moment:
            _, level = self.ref.pop()
            dut.ref_clk.value = level
            self.waves["ref"].append((moment, level))
            if level:
                self.ref_rises.append(moment)
                self.ring.take(self.loop.ref_edge(moment * 1e-12), moment)
                self.ring.forget()
        while self.byp.peek() == moment:
            _, level = self.byp.pop()
            dut.byp_clk.value = level
            self.waves["byp"].append((moment, level))
        while self.ring.heap and self.ring.heap[0][0] == moment:
            _, name, level = heapq.heappop(self.ring.heap)
            getattr(dut, name).value = level
            if name == "fb_clk" and level:
                self.fb_rises.append(moment)
        self._sync_flags()

    async def wait(self, ps):
        if ps > 0:
            await Timer(int(ps), unit="ps")

    async def wait_until(self, moment):
        await self.wait(moment - self.now())

    async def set_reset(self, level):
        self.dut.rst_n.value = level
        self.waves["rst_n"].append((self.now(), level))
        await self.wait(1)

    async def wait_for(self, name, value, timeout_ps):
        """Wait until output `name` equals `value`; returns the time, or None on time-out."""
        signal = getattr(self.dut, name)
        stop = self.now() + timeout_ps
        while True:
            current = signal.value
            if current.is_resolvable and int(current) == value:
                return self.now()
            left = stop - self.now()
            if left <= 0:
                return None
            await First(signal.value_change, Timer(left, unit="ps"))

    # REGISTER PORT

    async def access(self, addr, data=None, timeout_ps=2_000_000):
        """One four-phase transfer; returns RDATA for a read. Raises BenchError on a time-out."""
        dut = self.dut
        kind = "read" if data is None else "write"
        dut.addr.value = addr
        dut.we.value = int(data is not None)
        dut.wdata.value = 0 if data is None else data
        await self.wait(500)
        dut.req.value = 1
        if await self.wait_for("ack", 1, timeout_ps) is None:
            dut.req.value = 0
            raise BenchError(f"no ACK to a {kind} at address {addr}")
        await self.wait(500)
        if not (dut.ack.value.is_resolvable and int(dut.ack.value) == 1):
            raise BenchError(f"ACK fell while REQ was high, {kind} at address {addr}")
        value = dut.rdata.value
        result = int(value) if value.is_resolvable else None
        dut.req.value = 0
        if await self.wait_for("ack", 0, timeout_ps) is None:
            raise BenchError(f"ACK stays high after REQ fell, {kind} at address {addr}")
        dut.we.value = 0
        await self.wait(500)
        return result

    async def write(self, addr, data, **options):
        await self.access(addr, data, **options)

    async def read(self, addr, **options):
        value = await self.access(addr, None, **options)
        if value is None:
            raise BenchError(f"RDATA unknown at address {addr}")
        return value

    # RESULTS

    def value_at(self, name, moment):
        return level_at(self.trace[name], moment)

    def ring_edges(self):
        return self.ring.ring_edges(self.divider_delay)

    def next_ring_rise(self, after):
        """The ring's next rising edge after `after`, from its last ring/4 period."""
        taps = self.ring.ring4
        if len(taps) < 2:
            raise BenchError("the ring has not run a ring/4 period yet")
        period = (taps[-1] - taps[-2]) / 4
        rise = taps[-1] - self.divider_delay
        while rise <= after:
            rise += period
        return int(rise)

    def clk(self, stop_ps):
        """CLK through the mux stand-in up to `stop_ps`, with the side on."""
        inputs = {"pll": clock_waveform(self.ring_edges()), "byp": self.waves["byp"]}
        for name, pin in (("sel", "sel"), ("clr_pll", "clr_pll"), ("clr_byp", "clr_byp"), ("rstn", "mux_rst_n")):
            inputs[name] = [(time, value) for time, value in self.trace[pin] if value is not None]
        inputs = {name: [(time, value) for time, value in trace if time <= stop_ps]
                  for name, trace in inputs.items()}
        return mux_output(inputs, self.mux_reset)

    def unknown_outputs(self, after_ps):
        """Outputs that are X or Z at some time after `after_ps`."""
        found = []
        for name, trace in self.trace.items():
            if level_at(trace, after_ps) is None or any(value is None for time, value in trace if time > after_ps):
                found.append(name)
        return found


# RUNNER

def build(folder, sources=None):
    from cocotb_tools.runner import get_runner
    sources = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else [Path(path) for path in sources]
    missing = [str(path) for path in sources if not path.is_file()]
    if not sources or missing:
        raise BenchError(f"RTL sources missing: {missing or 'rtl/*.sv'}")
    runner = get_runner("icarus")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                 timescale=("1ps", "1ps"), log_file=folder / "build.log", always=True)
    return runner


def run_cases(names, folder, params_json=None, options=None, runner=None, module=HERE / "cases.py"):
    """Run cases of a cocotb module (benches/logic/cases.py) in Icarus, each in its own simulation."""
    folder = Path(folder).resolve()
    runner = runner or build(folder)
    folder.mkdir(parents=True, exist_ok=True)
    module = Path(module).resolve()

    # cocotb hands sys.path to the simulator as PYTHONPATH. The project root goes first, so that
    # the model package wins over benches/model.py when a caller has put benches/ on the path.
    for entry in (str(module.parent), str(ROOT)):
        if entry in sys.path:
            sys.path.remove(entry)
        sys.path.insert(0, entry)
    results = {}
    for name in names:
        out = folder / f"{name}.json"
        if out.exists():
            out.unlink()
        env = {"LOGIC_CASE": name, "COCOTB_REWRITE_ASSERTION_FILES": "", "LOGIC_RESULT": str(out),
               "LOGIC_OPTIONS": json.dumps(options or {})}
        if params_json is not None:
            env["LOGIC_PARAMS"] = str(params_json)
        try:
            runner.test(hdl_toplevel=TOP, test_module=module.stem, test_dir=folder, build_dir=runner.build_dir,
                        extra_env=env, results_xml=str(folder / f"{name}.xml"), log_file=folder / f"{name}.log",
                        seed=1)
        except (subprocess.CalledProcessError, RuntimeError, OSError) as error:
            results[name] = {"pass": False, "reasons": [f"simulation failed: {error}"]}
            continue
        if not out.is_file():
            results[name] = {"pass": False, "reasons": [f"no result written (see {name}.log)"]}
            continue
        results[name] = json.loads(out.read_text())
    return results


def cold_start_us(params_json, folder):
    """Worst lock time from RST_N release at a 50 MHz reference over the cal-release phase and ring state sweep."""
    folder = Path(folder) / "cold_start"
    results = run_cases(["cold_start_sweep"], folder, params_json, {"ref_mhz": 50})
    result = results["cold_start_sweep"]
    if "worst_us" not in result:
        raise BenchError("cold start gave no lock time: " + "; ".join(result.get("reasons", [])))
    return {"lock_time_us": result["worst_us"], "case": result.get("worst_case"),
            "pass": result["pass"], "reasons": result.get("reasons", []), "points": result.get("points", [])}
