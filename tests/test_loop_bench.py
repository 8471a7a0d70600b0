import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop as bench  # noqa: E402
from common import Environment  # noqa: E402
from meas import MeasError  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.params import CornerParams  # noqa: E402


@pytest.fixture
def env(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return Environment({
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
    })


def step(t, rise_at=None, fall_at=None, high_first=True):
    wave = np.full_like(t, 1.2 if high_first else 0.0)
    if fall_at is not None:
        wave[t >= fall_at] = 0.0
    if rise_at is not None:
        wave[t >= rise_at] = 1.2
    return wave


# DECKS

@pytest.fixture
def params():
    return CornerParams.from_json(ROOT / "tests" / "cases" / "model_tt.json")


# the supply run's figures at tt with the drawn converter (run build/h_replay/sup_tt)
SUPPLY = {"ring_supply_per_v": 1.0555, "ring_charge_pc": 2.6845}


@pytest.fixture
def ring_env(env):
    env.netlist.write_text((ROOT / "analog" / "ring.spice").read_text())
    return env


def settle(env, params, band=13, supply=SUPPLY):
    return bench.settle_deck(env, band, Path("/tmp/logic_cosim.vvp"), params, env.netlist.read_text(), supply)


def test_settle_deck_bridges_and_delays(ring_env, params):
    deck = settle(ring_env, params)
    bridge = re.search(r"\.model logic_in adc_bridge\((.*)\)", deck).group(1)
    values = dict(item.split("=") for item in bridge.split())
    assert float(values["in_low"]) == float(values["in_high"]) == 0.6
    assert float(values["rise_delay"]) == float(values["fall_delay"]) == 1e-12
    assert re.search(r"d_cosim\(.*delay=1e-12\)", deck)
    assert re.search(r"dac_bridge\(.*t_rise=2e-11 t_fall=2e-11\)", deck)
    assert '"/tmp/logic_cosim.vvp" "+preset=1" "+band=13" "+align_at=2000" "+align_timer=28"' in deck
    # the pipe gives the commands, so the deck has none
    assert ".control" not in deck and "tran " not in deck


def test_settle_deck_starts_from_the_operating_point(ring_env, params):
    deck = settle(ring_env, params)
    assert re.search(r"^Vsup vsup 0 \{vdd\}$", deck, re.MULTILINE)
    preset = dict(re.findall(r"v\(([^)]+)\)=(\S+)", re.search(r"^\.ic (.*)$", deck, re.MULTILINE).group(1)))
    assert [float(preset[f"xcore.st{k}"]) for k in range(1, 9)] == [0.0] * 4 + [1.2] * 4
    assert float(preset["cal"]) == 1.2 and float(preset["en"]) == 1.2
    assert float(preset["band4"]) == 0 and float(preset["band3"]) == 1.2 and float(preset["band0"]) == 1.2
    assert float(preset["xcore.phase"]) == bench.PHASE_START
    assert float(preset["xcore.xpfd.xffu.net5"]) == 0 and float(preset["xcore.xpfd.xffd.net5"]) == 0
    # nothing the settling run does not place
    assert not [name for name in preset if "xmux" in name or "ring_out" in name or name in ("sel", "rstn")]


class RailParams:
    up_width = [1e-9, 8e-9]

    def __init__(self, low, high):
        self.rails = {0.5: low, 7.5: high}

    def converter_code(self, width):
        return 0.5 if width < 4e-9 else 7.5

    def frequency(self, band, code):
        return self.rails[code]


def test_settle_cap_from_the_slower_rail(monkeypatch):
    monkeypatch.setattr(model_loop, "lock_point", lambda params, band: (4.0, 3e-9))
    monkeypatch.setattr(model_loop, "bandwidth_hz", lambda params, band, code: 0.25 * bench.F_REF / (2 * math.pi))
    # FB periods of 17.78 and 14.55 ns: the 550 MHz rail pulls 16 ns in over 11 cycles, then
    # 40 cycles for five time constants at half of g = 0.25, 16 for the verdict and 24 for LOCKED
    release = bench.ALIGN_AT + 5 * bench.T_REF
    assert bench.settle_cap(RailParams(450e6, 550e6), 13) == pytest.approx(release + 91 * bench.T_REF, rel=1e-6)
    assert bench.settle_cap(RailParams(550e6, 450e6), 13) == pytest.approx(release + 91 * bench.T_REF, rel=1e-6)
    # rails at 490 and 510 MHz take 51 cycles
    assert bench.settle_cap(RailParams(490e6, 510e6), 13) == pytest.approx(release + 131 * bench.T_REF, rel=1e-6)


def test_settle_core_keeps_the_converter_and_drops_the_ring(ring_env, params):
    deck = settle(ring_env, params)
    core = deck[deck.index(".subckt laupel_settle"):deck.index(".ends laupel_settle")]
    for line in ("Xpfd ref fb up dn vdd vss pfd", "Xtstc up cal st1 st2 st3 st4 st5 st6 st7 st8 lo hi vbn vdd vss tstc",
                 "Xbias en vbn vbp vdd vss bias", "Cw_st1 st1 vss 8f", "Cw_fb fb vss 10f"):
        assert line in core
    for name in ("Xring", "Xdiv", "Xmux", "Xbuf", "Cw_mux"):
        assert not re.search(rf"^{name}\b", core, re.MULTILINE), name
    # the converter's and the ring model's controls come from the logic through kit buffers
    for name in ("cal", "en", "band0"):
        assert re.search(rf"^X{name}buf {name} {name}_l vdrv 0 sg13g2_buf_1$", deck, re.MULTILINE), name


def test_settle_core_refuses_an_element_it_does_not_place():
    core = (ROOT / "analog" / "laupel_core.spice").read_text()
    with pytest.raises(MeasError, match="xextra"):
        bench.settle_core(core.replace(".ends laupel_core", "Xextra a b vdd vss inv\n.ends laupel_core"), "")
    with pytest.raises(MeasError, match="xdiv"):
        bench.settle_core(core.replace("Xdiv ", "* Xdiv "), "")


def test_ring_model_table_is_the_band_row(ring_env, params):
    deck = settle(ring_env, params, band=13)
    table = re.search(r"pwl\(v\(code\), (.*?)\) \*", deck).group(1)
    values = np.array([float(x) for x in table.split(",")])
    assert values[0::2] == pytest.approx(params.ring_code, abs=1e-5)
    assert values[1::2] * 1e9 == pytest.approx(params.ring_frequency[13], rel=2e-6)
    # one volt a ring cycle: 1e-3 A of GHz into 1 pF
    assert re.search(r"^Bphase vss phase I = 1e-3 \* v\(fq\)$", deck, re.MULTILINE)
    assert re.search(r"^Cphase phase vss 1e-12$", deck, re.MULTILINE)
    # FB every eight ring cycles, the logic's ring input every four
    assert "sin(pi * v(phase) / 4)" in re.search(r"^Bfb .*$", deck, re.MULTILINE).group(0)
    assert "sin(pi * v(phase) / 2)" in re.search(r"^Bd4 .*$", deck, re.MULTILINE).group(0)


def test_ring_model_follows_its_supply_and_draws_the_ring_current(ring_env, params):
    deck = settle(ring_env, params, band=13, supply={"ring_supply_per_v": 1.25, "ring_charge_pc": 2.5})
    freq = re.search(r"^Bfreq fq vss V = .*$", deck, re.MULTILINE).group(0)
    # the table's rate at vdd, 1.25 of itself lower a volt below it
    assert "* (1 + 1.25000 * (v(vdd) - 1.2000))" in freq
    # 2.5 pC a cycle: 2.5e-3 A a GHz of v(fq), drawn from vdd to vss
    supply = re.search(r"^Bsupply vdd vss I = (\S+) \* v\(fq\)$", deck, re.MULTILINE)
    assert float(supply.group(1)) == pytest.approx(2.5e-3, rel=1e-4)
    # the core's supply comes through the grid
    assert re.search(r"^Rgrid vsup vdd 1$", deck, re.MULTILINE)


def test_ring_model_refuses_a_missing_or_unsigned_supply_figure(ring_env, params):
    for supply in (None, {}, {"ring_supply_per_v": 1.0}, {"ring_supply_per_v": -1.0, "ring_charge_pc": 2.5},
                   {"ring_supply_per_v": 1.0, "ring_charge_pc": 0.0}):
        with pytest.raises(MeasError, match="supply run"):
            settle(ring_env, params, band=13, supply=supply)


# SUPPLY RUN

def supply_waves(f_high, f_low, i_high, i_low, windows, step=5e-12):
    """Ring output as a sine at f_high, then f_low after the step, and the source's current
    (negative, as ngspice gives a source that delivers it)."""
    t = np.arange(0, windows[-1][1], step)
    phase = np.where(t < windows[1][0], t * f_high, windows[1][0] * f_high + (t - windows[1][0]) * f_low)
    out = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
    current = np.where(t < windows[1][0], -i_high, -i_low)
    return t, out, current


def test_supply_figures_known_answer():
    windows = [(2e-9, 16e-9), (16e-9, 30e-9)]
    t, out, current = supply_waves(500e6, 490e6, 1.3e-3, 1.2e-3, windows)
    figures = bench.supply_figures(t, out, current, windows, 1.2, 0.02)
    # (500 - 490) / 500 over 20 mV: 1.0 a volt; 1.3 mA at 500 MHz: 2.6 pC a cycle
    assert figures["ring_supply_per_v"] == pytest.approx(1.0, rel=2e-3)
    assert figures["ring_charge_pc"] == pytest.approx(2.6, rel=1e-3)
    assert figures["supply_f_high_mhz"] == pytest.approx(500, rel=1e-4)
    assert figures["supply_f_low_mhz"] == pytest.approx(490, rel=1e-4)
    assert figures["supply_current_ma"] == pytest.approx(1.3, rel=1e-3)


def test_supply_figures_refuse_a_ring_faster_at_the_lower_supply():
    windows = [(2e-9, 16e-9), (16e-9, 30e-9)]
    t, out, current = supply_waves(490e6, 500e6, 1.3e-3, 1.2e-3, windows)
    with pytest.raises(MeasError, match="a volt of supply"):
        bench.supply_figures(t, out, current, windows, 1.2, 0.02)


def test_supply_figures_refuse_a_current_of_the_wrong_sign():
    windows = [(2e-9, 16e-9), (16e-9, 30e-9)]
    t, out, current = supply_waves(500e6, 490e6, 1.3e-3, 1.2e-3, windows)
    with pytest.raises(MeasError, match="draws"):
        bench.supply_figures(t, out, -current, windows, 1.2, 0.02)


def test_supply_figures_refuse_a_stopped_ring():
    windows = [(2e-9, 16e-9), (16e-9, 30e-9)]
    t, out, current = supply_waves(500e6, 490e6, 1.3e-3, 1.2e-3, windows)
    out[t > 20e-9] = 0.0
    with pytest.raises(MeasError, match="too few"):
        bench.supply_figures(t, out, current, windows, 1.2, 0.02)


def test_supply_deck_steps_both_supplies_and_the_one_lines(ring_env):
    text = ring_env.netlist.read_text()
    extra = "\n".join(f".subckt {cell} {ports}\n.ends {cell}" for cell, ports in (
        ("div8", "in d2 d4 d8 vdd vss"), ("gfmux", "pll byp sel clr_pll clr_byp rstn out vdd vss"),
        ("outbuf", "in out vdd vss"), ("bias", "en vbn vbp vdd vss")))
    ring_env.netlist.write_text(text + "\n" + extra + "\n")
    deck, vectors, windows = bench.supply_deck(ring_env, 13, ring_env.netlist.read_text(), 500e6)
    assert vectors == ["v(out)", "i(vring)"]
    assert windows[0][1] == pytest.approx(windows[1][0]) and windows[1][1] > windows[1][0]
    low = 1.2 - bench.SUPPLY_DROP
    for name in ("Vdd vdd", "Vring vdd_ring", "Vst5 st5", "Vst8 st8"):
        source = re.search(rf"^{name} 0 PWL\((.*)\)$", deck, re.MULTILINE).group(1).split()
        assert float(source[1]) == pytest.approx(1.2) and float(source[-1]) == pytest.approx(low)
    assert re.search(r"^Vst1 st1 0 0$", deck, re.MULTILINE) and re.search(r"^Vst4 st4 0 0$", deck, re.MULTILINE)
    # ring, divider, mux and output buffer on the read source; the mux preset on the loop side
    for line in ("Xdiv out d2 d4 d8 vdd_ring 0 div8", "Xmux out byp 0 0 0 vdd_ring mux_out vdd_ring 0 gfmux",
                 "Xbuf mux_out clk vdd_ring 0 outbuf"):
        assert line in deck
    assert re.search(r"^Xring .* vdd_ring 0 ring$", deck, re.MULTILINE)
    assert "v(xmux.xpll_s1.net5)=1.2" in deck and "v(xmux.xbyp_s1.net5)=0" in deck


def test_ring_model_refuses_a_band_it_has_no_row_for(ring_env, params):
    params.ring_bands = [0, 16, 31]
    params.ring_frequency = [params.ring_frequency[b] for b in (0, 16, 31)]
    with pytest.raises(MeasError, match="band 13"):
        settle(ring_env, params, band=13)


def test_code_switch_width_per_band():
    text = (ROOT / "analog" / "ring.spice").read_text()
    fixed = 1.208
    bits = [0.15, 0.15, 0.2085, 0.417, 0.8339]
    assert bench.code_switch_width(text, 31) == pytest.approx(fixed)
    assert bench.code_switch_width(text, 0) == pytest.approx(fixed + sum(bits))
    # band 13 = 01101: bits 1 and 4 are low, so their units are in
    assert bench.code_switch_width(text, 13) == pytest.approx(fixed + bits[1] + bits[4])
    with pytest.raises(MeasError, match="ring_bit3"):
        bench.code_switch_width(text.replace(".subckt ring_bit3", ".subckt ring_bitx"), 0)


def lock(env, ref_first=5e-9):
    return bench.lock_deck(env, 13, Path("/tmp/logic_cosim.vvp"), [0.0] * 4 + [1.2] * 4, ref_first, 200e-9)


def test_lock_deck_presets_the_logic_in_lock(env):
    deck = lock(env)
    assert '"/tmp/logic_cosim.vvp" "+preset=2" "+band=13"' in deck
    preset = dict(re.findall(r"v\(([^)]+)\)=(\S+)", re.search(r"^\.ic (.*)$", deck, re.MULTILINE).group(1)))
    assert [float(preset[f"xcore.st{k}"]) for k in range(1, 9)] == [0.0] * 4 + [1.2] * 4
    assert float(preset["band4"]) == 0 and float(preset["band3"]) == 1.2 and float(preset["band0"]) == 1.2
    assert float(preset["cal"]) == 0 and float(preset["en"]) == 1.2 and float(preset["sel"]) == 0
    assert float(preset["xcore.xpfd.xffu.net5"]) == 0 and float(preset["xcore.xpfd.xffd.net5"]) == 0
    assert "tran 10p 2.00000e-07 0 20p" in deck


def test_lock_deck_presets_the_ring_and_every_divider_node(env):
    deck = lock(env)
    preset = dict(re.findall(r"v\(([^)]+)\)=(\S+)", re.search(r"^\.ic (.*)$", deck, re.MULTILINE).group(1)))
    levels = {name: float(value) for name, value in preset.items()}
    # ring out low, n3 about to rise
    assert levels["xcore.ring_out"] == 0 and levels["xcore.xring.n3"] == 0
    assert levels["xcore.xring.n1"] == 1.2 and levels["xcore.xring.n2"] == 0
    # every stage high; the first stage's clock is low, so its b is precharged, the others' discharged
    assert [levels[f"xcore.xdiv.q{k}"] for k in (1, 2, 3)] == [1.2] * 3
    assert [levels[tap] for tap in ("d2", "d4", "fb")] == [1.2] * 3
    assert [levels[f"xcore.xdiv.xs{k}.a"] for k in (1, 2, 3)] == [0.0] * 3
    assert [levels[f"xcore.xdiv.xs{k}.b"] for k in (1, 2, 3)] == [1.2, 0.0, 0.0]
    # the fabric load is the kit's MIM capacitor
    assert re.search(r"^XCclk clk 0 cap_cmim ", deck, re.MULTILINE)
    assert not re.search(r"^C\S* clk ", deck, re.MULTILINE)


def test_lock_deck_ref_from_its_first_edge(env):
    source = re.search(r"^Vref refsrc 0 (.*)$", lock(env, 5e-9), re.MULTILINE).group(1)
    assert source.startswith("pulse(0 {vdd} 5.00000e-09 ")
    assert source.endswith(" 1.60000e-08)")


def test_lock_deck_drives_every_core_control_through_a_kit_buffer(env):
    deck = lock(env)
    for name in bench.CORE_CONTROLS:
        assert re.search(rf"^X{name}buf {name} {name}_l vdrv 0 sg13g2_buf_1$", deck, re.MULTILINE), name
    # no source drives a core control directly
    assert not re.search(r"^V\S+ (band\d|cal|sel|en|clr_pll|clr_byp|rstn) ", deck, re.MULTILINE)


def test_lock_ref_first_from_the_ring_rate_and_divider_delay(params):
    code = 4.0
    period = 1 / params.frequency(13, code)
    fb_first = (bench.FIRST_RING_EDGE + 7) * period + params.divider_delay
    assert bench.lock_ref_first(params, 13, code, 3e-9) == pytest.approx(fb_first - 3e-9 - bench.PHASE_STEP)
    # a faster ring brings FB earlier by its own share
    params.ring_frequency = [[2 * f for f in row] for row in params.ring_frequency]
    assert bench.lock_ref_first(params, 13, code, 3e-9) == pytest.approx(fb_first - 3e-9 - bench.PHASE_STEP
                                                                         - (fb_first - params.divider_delay) / 2)
    with pytest.raises(MeasError, match="too early"):
        bench.lock_ref_first(params, 13, code, fb_first)


def test_ref_leads_fb_as_placed():
    ref = 1e-9 + np.arange(11) * bench.T_REF
    lead = 3.5e-9
    assert bench.ref_leads(ref, ref + lead + 0.1e-9, lead) == pytest.approx(lead + 0.1e-9)
    # the step a factor of two off, or of the wrong sign
    with pytest.raises(MeasError, match="does not lead"):
        bench.ref_leads(ref, ref + lead + bench.PHASE_STEP, lead)
    with pytest.raises(MeasError, match="does not lead"):
        bench.ref_leads(ref, ref + lead - bench.PHASE_STEP, lead)
    # FB before the first REF edge
    with pytest.raises(MeasError, match="does not lead"):
        bench.ref_leads(ref, np.concatenate([[0.5e-9], ref + lead]), lead)
    with pytest.raises(MeasError, match="no REF or FB"):
        bench.ref_leads(ref, np.array([]), lead)


def test_lock_start_takes_the_hold_nearest_the_lock_code(params):
    code, pw_lock = model_loop.lock_point(params, 18)
    holds = [{"code": code - 0.3, "lines": [1.0] * 8}, {"code": code + 0.04, "lines": [0.5] * 8},
             {"code": code - 0.05, "lines": [0.2] * 8}]
    lines, width, _ = bench.lock_start(params, 18, holds)
    assert lines == [0.5] * 8 and width == pytest.approx(pw_lock)
    with pytest.raises(MeasError):
        bench.lock_start(params, 18, [])


def test_register_write_of_lock_window():
    text = bench.register_sources(1.2, 0x5, 8)
    levels = dict(re.findall(r"^V(\w+) \w+ 0 (\S+)$", text, re.MULTILINE))
    assert [levels[f"a{k}"] for k in (3, 2, 1, 0)] == ["0", "1.2", "0", "1.2"]
    assert [levels[f"w{k}"] for k in range(7, -1, -1)] == ["0", "0", "0", "0", "1.2", "0", "0", "0"]
    assert levels["we"] == "1.2"


# WAVEFORM READING

def test_single_fall():
    t = np.linspace(0, 100e-9, 1001)
    assert bench.single_fall(t, step(t, fall_at=40e-9), 0.6, "cal") == pytest.approx(40e-9, abs=0.2e-9)
    # a rise at power-up, before the fall, is allowed
    assert bench.single_fall(t, step(t, rise_at=2e-9, high_first=False) * (t < 40e-9), 0.6, "cal") == \
        pytest.approx(40e-9, abs=0.2e-9)
    with pytest.raises(MeasError, match="rises again"):
        bench.single_fall(t, step(t, fall_at=40e-9) + step(t, rise_at=60e-9, high_first=False), 0.6, "cal")
    with pytest.raises(MeasError, match="falls 0 times"):
        bench.single_fall(t, step(t), 0.6, "cal")


def test_logic_lock():
    t = np.linspace(0, 800e-9, 8001)
    wave = step(t, rise_at=500e-9, high_first=False)
    assert bench.logic_lock(t, wave, 0.6, 100e-9) == (pytest.approx(500e-9, abs=0.2e-9), True)
    dropped = wave * ((t < 600e-9) | (t > 650e-9))
    assert bench.logic_lock(t, dropped, 0.6, 100e-9)[1] is False
    assert bench.logic_lock(t, np.zeros_like(t), 0.6, 100e-9) == (None, False)
    ended_low = wave * (t < 700e-9)
    assert bench.logic_lock(t, ended_low, 0.6, 100e-9) == (None, False)


def test_pfd_state_from_up_and_dn():
    t = np.linspace(0, 100e-9, 10001)
    ref = np.array([10e-9, 26e-9, 42e-9])
    fb = np.array([12e-9, 25e-9, 44e-9])
    up = step(t, rise_at=42e-9, high_first=False)
    dn = np.zeros_like(t)
    assert bench.pfd_state(t, {"v(up)": up, "v(dn)": dn}, 0.6, 43e-9, ref, fb) == (1, 42e-9)
    assert bench.pfd_state(t, {"v(up)": dn, "v(dn)": up}, 0.6, 43e-9, ref, fb) == (-1, 25e-9)
    assert bench.pfd_state(t, {"v(up)": dn, "v(dn)": dn}, 0.6, 43e-9, ref, fb) is None
    assert bench.pfd_state(t, {"v(up)": up, "v(dn)": up}, 0.6, 43e-9, ref, fb) is None


def test_code_counts_zero_lines():
    t = np.array([0.0, 1e-9])
    lines = {f"v(xcore.st{k})": np.full(2, 1.2 if k > 3 else 0.0) for k in range(1, 9)}
    assert bench.code_at([0.5e-9], t, lines, 1.2) == pytest.approx([3.0])
    lines["v(xcore.st8)"] = np.array([0.6, 0.0])
    assert bench.code_at([0.0, 1e-9], t, lines, 1.2) == pytest.approx([3.5, 4.0])


def test_handshake():
    t = np.linspace(0, 300e-9, 3001)
    rise, fall = bench.REQUEST
    ack = step(t, rise_at=rise + 40e-9, high_first=False) * (t < fall + 30e-9)
    assert bench.handshake_done(t, ack, 0.6)
    assert not bench.handshake_done(t, np.zeros_like(t), 0.6)
    assert not bench.handshake_done(t, step(t, rise_at=rise + 40e-9, high_first=False), 0.6)


# RUN IN PIECES

RC_DECK = """rc in pieces
V1 in 0 pulse(0 1 0 1n 1n 10n 20n)
R1 in out 1k
C1 out 0 1p
.end
"""


def test_run_in_pieces_halts_where_asked_and_ends_on_none(tmp_path):
    from meas import spice

    halts = []

    def next_stop(reached):
        halts.append(reached)
        return reached + 30e-9 if reached < 100e-9 else None

    spice.run_in_pieces(RC_DECK, tmp_path, "rc", (10e-12, 200e-9, 50e-12), next_stop,
                        [("out.txt", ["v(out)"]), ("in.txt", ["v(in)"])], 50e-9, timeout_s=60)
    assert halts == [pytest.approx(h, abs=0.1e-9) for h in (50e-9, 80e-9, 110e-9)]
    t, waves = spice.read_wrdata(tmp_path / "in.txt", ["v(in)"])
    assert t[-1] == pytest.approx(110e-9, abs=0.1e-9)
    # the record is whole from the start: the input pulse is high from 1 to 11 ns
    assert np.interp(5e-9, t, waves["v(in)"]) == pytest.approx(1.0)
    assert spice.RUNS[-1][2] > 0 and not list(tmp_path.glob("rc.mark*"))


def test_run_in_pieces_ends_at_the_transient_stop(tmp_path):
    from meas import spice

    spice.run_in_pieces(RC_DECK, tmp_path, "rc", (10e-12, 200e-9, 50e-12), lambda reached: reached + 100e-9,
                        [("out.txt", ["v(out)"])], 50e-9, timeout_s=60)
    assert spice.read_wrdata(tmp_path / "out.txt", ["v(out)"])[0][-1] == pytest.approx(200e-9)


def test_run_in_pieces_refuses_a_deck_with_commands_or_a_bad_transient(tmp_path):
    from meas import spice

    with pytest.raises(MeasError, match="not .control"):
        spice.run_in_pieces(RC_DECK.replace(".end", ".control\ntran 1n 10n\n.endc\n.end"), tmp_path, "rc",
                            (10e-12, 200e-9, 50e-12), lambda reached: None, [("out.txt", ["v(out)"])], 50e-9)
    with pytest.raises(MeasError, match="not step, stop"):
        spice.run_in_pieces(RC_DECK, tmp_path, "rc", (10e-12, 200e-9, 300e-9), lambda reached: None,
                            [("out.txt", ["v(out)"])], 50e-9)
    with pytest.raises(MeasError, match="not after"):
        spice.run_in_pieces(RC_DECK, tmp_path, "rc", (10e-12, 200e-9, 50e-12), lambda reached: reached - 1e-9,
                            [("out.txt", ["v(out)"])], 50e-9, timeout_s=60)


# LOCK RUN AGAINST THE SETTLING RUN

def test_lock_check_sets_corrected_from_the_settling_run():
    widths = 4e-9 + 0.5e-9 * 0.75 ** np.arange(11)
    figures = {"pw_lock_ns": 4.1}
    assert bench.lock_check(figures, widths, bench.LOCK_BOUND) == []
    assert figures["lock_run_corrected"] == 1
    assert figures["lock_offset_ps"] == pytest.approx(-100, abs=0.01)
    assert figures["lock_bound_ps"] == pytest.approx(250)

    # the same decay toward a width 300 ps from the settling run's
    figures = {"pw_lock_ns": 4.3}
    problems = bench.lock_check(figures, widths, bench.LOCK_BOUND)
    assert figures["lock_run_corrected"] == 0 and figures["lock_offset_ps"] == pytest.approx(-300, abs=0.01)
    assert any("beyond 250 ps" in problem for problem in problems)


def test_lock_check_without_its_inputs():
    assert bench.lock_check({}, np.full(11, 4e-9), bench.LOCK_BOUND)
    assert bench.lock_check({"pw_lock_ns": 4.0}, None, bench.LOCK_BOUND)
    figures = {"pw_lock_ns": 4.0}
    assert bench.lock_check(figures, np.full(3, 4e-9), bench.LOCK_BOUND)
    assert "lock_run_corrected" not in figures
