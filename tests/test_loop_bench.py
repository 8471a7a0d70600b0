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


# DECK

def test_deck_bridges_and_delays(env):
    deck = bench.loop_deck(env, 13, Path("/tmp/logic_cosim.vvp"))
    bridge = re.search(r"\.model logic_in adc_bridge\((.*)\)", deck).group(1)
    values = dict(item.split("=") for item in bridge.split())
    assert float(values["in_low"]) == float(values["in_high"]) == 0.6
    assert float(values["rise_delay"]) == float(values["fall_delay"]) == 1e-12
    assert re.search(r"d_cosim\(.*delay=1e-12\)", deck)
    assert re.search(r"dac_bridge\(.*t_rise=2e-11 t_fall=2e-11\)", deck)
    assert '"/tmp/logic_cosim.vvp" "+preset=1" "+band=13" "+align_at=90000" "+align_timer=28"' in deck
    assert "set num_threads=1" in deck


def test_deck_nodes_follow_the_wrapper(env):
    deck = bench.loop_deck(env, 13, Path("/tmp/logic_cosim.vvp"))
    inputs = re.search(r"^Alogic_in \[(.*?)\]", deck, re.MULTILINE).group(1).split()
    assert inputs[:9] == ["ref", "fb", "d4", "byp", "rst_n", "lo", "hi", "req", "we"]
    assert inputs[9:] == ["a3", "a2", "a1", "a0", "w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0"]
    bridged = re.search(r"^Alogic_out \[.*?\] \[(.*?)\]", deck, re.MULTILINE).group(1).split()
    assert bridged[5] == "cal_l" and bridged[10] == "rstn_l" and bridged[11] == "locked_l"


def test_deck_drives_every_core_control_through_a_kit_buffer(env):
    deck = bench.loop_deck(env, 13, Path("/tmp/logic_cosim.vvp"))
    for name in bench.CORE_CONTROLS:
        assert re.search(rf"^X{name}buf {name} {name}_l vdrv 0 sg13g2_buf_1$", deck, re.MULTILINE), name
    # no source drives a core control directly
    assert not re.search(r"^V\S+ (band\d|cal|sel|en|clr_pll|clr_byp|rstn) ", deck, re.MULTILINE)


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
