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
    from model.params import CornerParams

    return CornerParams.from_json(ROOT / "tests" / "cases" / "model_tt.json")


@pytest.fixture
def ring_env(env):
    env.netlist.write_text((ROOT / "analog" / "ring.spice").read_text())
    return env


def settle(env, params, band=13):
    return bench.settle_deck(env, band, Path("/tmp/logic_cosim.vvp"), params, env.netlist.read_text())


def test_settle_deck_bridges_and_delays(ring_env, params):
    deck = settle(ring_env, params)
    bridge = re.search(r"\.model logic_in adc_bridge\((.*)\)", deck).group(1)
    values = dict(item.split("=") for item in bridge.split())
    assert float(values["in_low"]) == float(values["in_high"]) == 0.6
    assert float(values["rise_delay"]) == float(values["fall_delay"]) == 1e-12
    assert re.search(r"d_cosim\(.*delay=1e-12\)", deck)
    assert re.search(r"dac_bridge\(.*t_rise=2e-11 t_fall=2e-11\)", deck)
    assert '"/tmp/logic_cosim.vvp" "+preset=1" "+band=13" "+align_at=90000" "+align_timer=28"' in deck
    assert "set num_threads=1" in deck


def test_settle_deck_nodes_follow_the_wrapper(ring_env, params):
    deck = settle(ring_env, params)
    inputs = re.search(r"^Alogic_in \[(.*?)\]", deck, re.MULTILINE).group(1).split()
    assert inputs[:9] == ["ref", "fb", "d4", "byp", "rst_n", "lo", "hi", "req", "we"]
    assert inputs[9:] == ["a3", "a2", "a1", "a0", "w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0"]
    bridged = re.search(r"^Alogic_out \[.*?\] \[(.*?)\]", deck, re.MULTILINE).group(1).split()
    assert bridged[5] == "cal_l" and bridged[10] == "rstn_l" and bridged[11] == "locked_l"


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
    assert re.search(r"^Bphase vss phase I = 1e-3 \* pwl", deck, re.MULTILINE)
    assert re.search(r"^Cphase phase vss 1e-12$", deck, re.MULTILINE)
    # FB every eight ring cycles, the logic's ring input every four
    assert "sin(pi * v(phase) / 4)" in re.search(r"^Bfb .*$", deck, re.MULTILINE).group(0)
    assert "sin(pi * v(phase) / 2)" in re.search(r"^Bd4 .*$", deck, re.MULTILINE).group(0)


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


def test_lock_deck_ref_from_its_first_edge_or_held_low(env):
    source = re.search(r"^Vref refsrc 0 (.*)$", lock(env, 5e-9), re.MULTILINE).group(1)
    assert source.startswith("pulse(0 {vdd} 5.00000e-09 ")
    assert source.endswith(" 1.60000e-08)")
    assert re.search(r"^Vref refsrc 0 0$", lock(env, None), re.MULTILINE)


def test_lock_deck_drives_every_core_control_through_a_kit_buffer(env):
    deck = lock(env)
    for name in bench.CORE_CONTROLS:
        assert re.search(rf"^X{name}buf {name} {name}_l vdrv 0 sg13g2_buf_1$", deck, re.MULTILINE), name
    # no source drives a core control directly
    assert not re.search(r"^V\S+ (band\d|cal|sel|en|clr_pll|clr_byp|rstn) ", deck, re.MULTILINE)


def test_first_ref_edge_leads_the_first_fb_rise():
    assert bench.first_ref_edge(np.array([12e-9, 28e-9]), 4.5e-9) == pytest.approx(7.5e-9)
    with pytest.raises(MeasError, match="too early"):
        bench.first_ref_edge(np.array([4e-9, 20e-9]), 4.5e-9)
    with pytest.raises(MeasError, match="never rose"):
        bench.first_ref_edge(np.array([]), 4.5e-9)


def test_lock_start_takes_the_hold_nearest_the_lock_code(params):
    from model import loop as model_loop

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
