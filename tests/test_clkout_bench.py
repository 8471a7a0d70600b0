import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import clkout as bench  # noqa: E402
from common import Environment  # noqa: E402
from meas import MeasError  # noqa: E402

IP_INPUTS = ["st1", "st2", "st3", "st4", "st5", "st6", "st7", "st8", "band4", "band3", "band2", "band1",
             "band0", "en", "en_bias", "rstn", "sel", "clr_pll", "clr_byp", "byp"]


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


def elements(deck):
    return [line.split() for line in deck.splitlines() if line and line[0] not in "*.+"]


def test_ip_inputs_come_from_kit_cells(env):
    deck = bench.deck(env, 13)
    for name in IP_INPUTS:
        drivers = [words for words in elements(deck)
                   if words[0][0] in "Xx" and words[1] == name and words[-1].startswith("sg13g2_")]
        assert len(drivers) == 1, name
        assert drivers[0][-1].startswith("sg13g2_buf_"), name
        sources = [words for words in elements(deck) if words[0][0] in "VvIiBbEe" and name in words[1:3]]
        assert not sources, name


def test_band_lines_hold_the_band(env):
    deck = bench.deck(env, 13)
    for name, bit in zip(("band4", "band3", "band2", "band1", "band0"), (0, 1, 1, 0, 1)):
        line = re.search(rf"^X{name} {name} (\S+) vdd 0 sg13g2_buf_1$", deck, re.MULTILINE)
        assert line.group(1) == ("vdd" if bit else "0"), name


def test_mid_code_holds_four_lines_at_zero(env):
    deck = bench.deck(env, 13)
    levels = [re.search(rf"^Xst{k} st{k} (\S+) vdd 0", deck, re.MULTILINE).group(1) for k in range(1, 9)]
    assert levels == ["0"] * 4 + ["vdd"] * 4


def test_sel_moves_to_byp_after_the_loop_window(env):
    select, end = bench.timeline()
    assert select >= bench.RING_START + bench.SETTLE + bench.MEASURE_CYCLES / bench.F_TARGET
    assert end >= select + bench.SWITCH_TIME + bench.BYP_CYCLES / bench.F_BYP
    deck = bench.deck(env, 13)
    sel = re.search(r"^Vsel sel_src 0 pwl\(0 0 (\S+) 0 (\S+) \{vdd\}\)$", deck, re.MULTILINE)
    assert float(sel.group(1)) == pytest.approx(select, rel=1e-4)
    byp = re.search(r"^Vbyp byp_src 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$", deck, re.MULTILINE)
    delay, rise, _, width, period = byp.groups()
    assert delay == "0.3n"
    rise, width, period = float(rise), float(width), float(period)
    assert period == pytest.approx(1 / 600e6, rel=1e-6)
    assert width + rise == pytest.approx(period / 2, rel=1e-4)


def test_band_nearest_the_target_is_chosen():
    found = {17: 487e6, 18: 502e6, 19: 516e6}
    band, step = bench.choose_band(found, 500e6)
    assert band == 18
    # 502 MHz lies above the target, so the step is to band 17 below
    assert step == pytest.approx(1 - 487 / 502)
    assert bench.choose_band({17: 487e6, 18: 497e6, 19: 516e6}, 500e6) == (18, pytest.approx(516 / 497 - 1))


def test_band_choice_in_either_order():
    assert bench.choose_band({19: 516e6, 18: 495e6, 17: 480e6}, 500e6)[0] == 18
    assert bench.choose_band({17: 480e6, 18: 495e6, 19: 504e6}, 500e6)[0] == 19


def test_band_search_that_does_not_bracket_fails():
    # every measured band runs above the target, and band 16 below was not measured
    with pytest.raises(MeasError):
        bench.choose_band({17: 505e6, 18: 520e6, 19: 535e6}, 500e6)
    with pytest.raises(MeasError):
        bench.choose_band({}, 500e6)


def test_band_search_at_the_end_of_the_bank():
    band, step = bench.choose_band({30: 470e6, 31: 485e6}, 500e6)
    assert band == 31
    assert step == pytest.approx(1 - 470 / 485)


def test_search_periods_scale_from_the_start_band():
    periods = bench.search_periods((ROOT / "analog" / "ring.spice").read_text(), 480e6)
    assert periods[bench.SEARCH_BAND] == pytest.approx(1 / 480e6)
    assert np.all(np.diff(periods) < 0)
    # the bank at typical spans about 2.5 from band 0 to band 31
    assert 2.2 < periods[0] / periods[31] < 2.8


def test_each_block_drives_its_next_stage(env):
    deck = bench.deck(env, 13)
    assert re.search(r"^Xring st1 .* en vbp rout vdd 0 ring$", deck, re.MULTILINE)
    assert re.search(r"^Xdiv rout d2 d4 d8 vdd 0 div8$", deck, re.MULTILINE)
    assert re.search(r"^Xmux rout byp sel clr_pll clr_byp rstn mux_out vdd 0 gfmux$", deck, re.MULTILINE)
    assert re.search(r"^Xbuf mux_out clk vdd 0 outbuf$", deck, re.MULTILINE)
    # 0.3 pF of fabric as a kit MIM capacitor
    assert re.search(r"^XCclk clk 0 cap_cmim w=14.1u l=14.1u$", deck, re.MULTILINE)


def test_outside_signoff_the_bench_fails(tmp_path):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "clkout.py")], cwd=tmp_path, env=environ,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "signoff" in result.stderr
    assert "duty_pct" not in result.stdout


def test_search_deck_keeps_every_device_in_order(env):
    windows = bench.ring.schedule([("b17", 17, bench.CAL_CODE), ("b18", 18, bench.CAL_CODE)],
                                  {"b17": 2e-9, "b18": 2e-9})
    search = bench.search_deck(env, windows, 40e-12, "band_near")
    devices = [words[0] for words in elements(bench.deck(env, 18)) if words[0][0] in "XxCc"]
    assert [words[0] for words in elements(search) if words[0][0] in "XxCc"] == devices
    # the band lines still come through their kit buffers, from stepped sources
    for name, first, second in zip(("band4", "band3", "band2", "band1", "band0"), "10001", "10010"):
        assert re.search(rf"^X{name} {name} {name}_src vdd 0 sg13g2_buf_1$", search, re.MULTILINE)
        source = re.search(rf"^V{name}_src {name}_src 0 PWL\((.*)\)$", search, re.MULTILINE).group(1).split()
        assert float(source[1]) == (1.2 if first == "1" else 0.0)
        assert float(source[-1]) == (1.2 if second == "1" else 0.0)
    assert re.search(r"^\.save v\(rout\)$", search, re.MULTILINE)
    assert re.search(r"^wrdata band_near\.txt v\(rout\)$", search, re.MULTILINE)
