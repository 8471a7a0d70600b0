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
from meas import spice  # noqa: E402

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


def vector(line):
    return [float(word) for word in re.search(r"= \[ (.*) \]$", line).group(1).split()]


def level_at(points, time):
    """Value of a PWL given as t, v pairs, at time."""
    times, values = points[0::2], points[1::2]
    return float(np.interp(time, times, values))


# DECK

def test_ip_inputs_come_from_kit_cells(env):
    deck = bench.deck(env)
    for name in IP_INPUTS:
        drivers = [words for words in elements(deck)
                   if words[0][0] in "Xx" and words[1] == name and words[-1].startswith("sg13g2_")]
        assert len(drivers) == 1, name
        assert drivers[0][-1].startswith("sg13g2_buf_"), name
        sources = [words for words in elements(deck) if words[0][0] in "VvIiBbEe" and name in words[1:3]]
        assert not sources, name


def test_deck_starts_in_the_start_band_with_the_mux_held(env):
    deck = bench.deck(env)
    for name, bit in zip(bench.BAND_LINES, (1, 0, 0, 0, 0)):
        assert re.search(rf"^V{name}_src {name}_src 0 pwl\(0 {1.2 if bit else 0:g}\)$", deck, re.MULTILINE), name
        assert re.search(rf"^X{name} {name} {name}_src vdd 0 sg13g2_buf_1$", deck, re.MULTILINE), name
    assert re.search(r"^Vrstn rstn_src 0 pwl\(0 0\)$", deck, re.MULTILINE)
    assert re.search(r"^Vsel sel_src 0 pwl\(0 0\)$", deck, re.MULTILINE)
    # BYP's pulse runs at 0 V with its own timing until the mux starts
    byp = re.search(r"^Vbyp byp_src 0 pulse\(0 0 (\S+) (\S+) (\S+) (\S+) (\S+)\)$", deck, re.MULTILINE)
    delay, rise, _, width, period = (float(value) for value in byp.groups())
    assert delay == bench.BYP_DELAY
    assert period == pytest.approx(1 / 600e6, rel=1e-6)
    assert width + rise == pytest.approx(period / 2, rel=1e-4)
    assert re.search(r"^\.save v\(rout\) v\(clk\) v\(byp\)$", deck, re.MULTILINE)
    assert not re.search(r"^\s*tran\b", deck, re.MULTILINE)


def test_mid_code_holds_four_lines_at_zero(env):
    deck = bench.deck(env)
    levels = [re.search(rf"^Xst{k} st{k} (\S+) vdd 0", deck, re.MULTILINE).group(1) for k in range(1, 9)]
    assert levels == ["0"] * 4 + ["vdd"] * 4


def test_each_block_drives_its_next_stage(env):
    deck = bench.deck(env)
    assert re.search(r"^Xring st1 .* en vbp rout vdd 0 ring$", deck, re.MULTILINE)
    assert re.search(r"^Xdiv rout d2 d4 d8 vdd 0 div8$", deck, re.MULTILINE)
    assert re.search(r"^Xmux rout byp sel clr_pll clr_byp rstn mux_out vdd 0 gfmux$", deck, re.MULTILINE)
    assert re.search(r"^Xbuf mux_out clk vdd 0 outbuf$", deck, re.MULTILINE)
    # 0.3 pF of fabric as a kit MIM capacitor
    assert re.search(r"^XCclk clk 0 cap_cmim w=14.1u l=14.1u$", deck, re.MULTILINE)


def test_every_alter_reaches_a_source_of_its_kind(env):
    deck = bench.deck(env)
    lines = (bench.band_sources(env, [(16, 0.0), (9, 8e-9)]) + bench.mux_sources(env, 10e-9)
             + [bench.select_source(env, 30e-9)])
    for line in lines:
        name, kind = re.match(r"^alter @(\S+)\[(pwl|pulse)\] = \[", line).groups()
        assert re.search(rf"^{name} \S+ 0 {kind}\(", deck, re.MULTILINE | re.IGNORECASE), line


# STIMULUS

def test_band_lines_step_through_the_segments(env):
    lines = bench.band_sources(env, [(16, 0.0), (9, 8e-9), (8, 16e-9)])
    assert len(lines) == 5
    for line, bit in zip(lines, (4, 3, 2, 1, 0)):
        points = vector(line)
        for band, time in ((16, 7e-9), (9, 15e-9), (8, 30e-9)):
            assert level_at(points, time) == pytest.approx(1.2 if (band >> bit) & 1 else 0.0), (line, band)


def test_mux_starts_with_byp_then_rstn(env):
    deck = bench.deck(env)
    byp, rstn = bench.mux_sources(env, 10e-9)
    # only the high level moves, so that the pulse keeps its breakpoints
    timing = re.search(r"^Vbyp byp_src 0 pulse\(0 0 (.*)\)$", deck, re.MULTILINE).group(1).split()
    assert vector(byp)[:2] == [0, 1.2]
    assert vector(byp)[2:] == [float(value) for value in timing]
    points = vector(rstn)
    assert level_at(points, 10.9e-9) == 0
    assert level_at(points, 11.1e-9) == pytest.approx(1.2)
    sel = vector(bench.select_source(env, 30e-9))
    assert level_at(sel, 29.9e-9) == 0 and level_at(sel, 30.1e-9) == pytest.approx(1.2)


def test_band_change_back_to_the_chosen_band_waits_for_the_ring():
    state = bench.Search(27e-12)
    state.now, state.segments, state.mux_start = 20e-9, [(16, 0.0), (9, 8e-9), (8, 14e-9)], 13.33e-9
    ready = bench.band_ready(state, 9, 500e6)
    # back from band 8 to band 9: 1.5 cycles of band 9 after the lines move
    assert state.segments[-1] == (9, pytest.approx(20.027e-9))
    assert ready == pytest.approx(20.027e-9 + 3e-9)

    state = bench.Search(27e-12)
    state.now, state.segments, state.mux_start = 20e-9, [(16, 0.0), (8, 8e-9), (9, 14e-9)], 13.33e-9
    assert bench.band_ready(state, 9, 500e6) == pytest.approx(20.027e-9)
    assert len(state.segments) == 3


def test_output_before_the_mux_starts_fails():
    state = bench.Search(27e-12)
    state.segments = [(16, 0.0), (9, 8e-9)]
    with pytest.raises(MeasError):
        bench.band_ready(state, 9, 500e6)


def test_output_part_holds_the_duty_window_switch_and_byp_cycles():
    select, end = bench.output_times(25e-9)
    assert select - 25e-9 >= bench.MEASURE_CYCLES / bench.F_TARGET
    assert end - select >= bench.SWITCH_TIME + bench.BYP_CYCLES / bench.F_BYP


def test_duty_window_leaves_out_byp_pulses_and_the_first_loop_cycle():
    t = np.arange(0, 30e-9, 1e-12)
    # two BYP pulses from 17.6 ns while the BYP enable is still up, then the loop side from 22.5 ns
    byp = (t >= 17.6e-9) & (t < 20.5e-9) & (((t - 17.6e-9) % (1 / 600e6)) < 0.5 / 600e6)
    loop = (t >= 22.5e-9) & (((t - 22.5e-9) % 2e-9) < 0.96e-9)
    clk = np.where(byp | loop, 1.2, 0.0)
    assert bench.loop_start(t, clk, 0.6, 16.67e-9, 2e-9) == pytest.approx(23.5e-9, abs=2e-12)
    assert bench.loop_start(t[t < 23e-9], clk[t < 23e-9], 0.6, 16.67e-9, 2e-9) is None
    # a 600 MHz CLK is no loop cycle at 500 MHz
    assert bench.loop_start(t, np.where(byp, 1.2, 0.0), 0.6, 16.67e-9, 2e-9) is None


def test_units_switched_in():
    assert bench.switched_in(16, 9) == 16
    assert bench.switched_in(9, 8) == 1
    assert bench.switched_in(8, 9) == 0
    assert bench.switched_in(15, 16) == 15


# BAND SEARCH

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


def test_two_bands_that_bracket_the_target_are_enough():
    assert bench.choose_band({9: 501.8e6, 8: 489.1e6}, 500e6) == (9, pytest.approx(1 - 489.1 / 501.8))
    assert bench.choose_band({8: 489.1e6, 9: 501.8e6}, 500e6)[0] == 9
    assert bench.choose_band({9: 495e6, 10: 502e6}, 500e6)[0] == 10


def test_band_search_that_does_not_bracket_fails():
    # every measured band runs above the target, and band 16 below was not measured
    with pytest.raises(MeasError):
        bench.choose_band({17: 505e6, 18: 520e6, 19: 535e6}, 500e6)
    with pytest.raises(MeasError):
        bench.choose_band({18: 502e6}, 500e6)
    with pytest.raises(MeasError):
        bench.choose_band({}, 500e6)


def test_search_steps_toward_the_target():
    assert bench.next_band({18: 502e6}, 18) == 17
    assert bench.next_band({18: 495e6}, 18) == 19
    assert bench.next_band({18: 495e6, 19: 499e6}, 19) == 20
    assert bench.next_band({18: 502e6, 17: 488e6}, 17) is None
    # at the ends of the bank the other neighbour gives the step
    assert bench.next_band({31: 485e6}, 31) == 30
    assert bench.next_band({0: 520e6}, 0) == 1
    assert bench.next_band({31: 485e6, 30: 470e6}, 30) is None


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


def ring_wave(frequency, stop, start=0.5e-9, step=2e-12):
    t = np.arange(0, stop, step)
    v = np.where(t < start, 1.2, 0.6 + 0.6 * np.cos(2 * np.pi * frequency * (t - start)))
    return t, v


def test_start_rate_waits_for_enough_crossings():
    t, v = ring_wave(600e6, 4e-9)
    assert bench.start_rate(t, v, 0.6) is None
    t, v = ring_wave(600e6, 8e-9)
    assert bench.start_rate(t, v, 0.6) == pytest.approx(600e6, rel=1e-3)
    t, v = ring_wave(300e6, 16e-9)
    assert bench.start_rate(t, v, 0.6) == pytest.approx(300e6, rel=1e-3)


def test_start_rate_waits_while_the_period_moves():
    t = np.arange(0, 10e-9, 2e-12)
    # the frequency falls by 20 % over the record
    phase = 2 * np.pi * 600e6 * (t - 0.5e-9) * (1 - 0.1 * t / 10e-9)
    v = np.where(t < 0.5e-9, 1.2, 0.6 + 0.6 * np.cos(phase))
    assert bench.start_rate(t, v, 0.6) is None


def test_start_rate_rejects_garbled_records():
    t, v = ring_wave(600e6, 8e-9)
    v[100] = np.nan
    with pytest.raises(MeasError):
        bench.start_rate(t, v, 0.6)
    with pytest.raises(MeasError):
        bench.start_rate(t[:-1], v, 0.6)


# OUTPUT MEASUREMENT

def square(t, period, high_share, offset):
    return np.where(((t - offset) % period) < high_share * period, 1.2, 0.0)


def output_record(duty):
    """CLK at 500 MHz with the given high share until the switch, low for 4 ns, then BYP at 600 MHz."""
    begin, select = 10e-9, 27.6e-9
    end = select + bench.SWITCH_TIME + bench.BYP_CYCLES / bench.F_BYP * 1.05
    t = np.arange(0, end, 1e-12)
    byp = square(t, 1 / 600e6, 0.5, 0.3e-9)
    loop = square(t, 2e-9, duty, 0.1e-9)
    # the loop side stops low after its fall at 29.06 ns, and BYP takes over with its rise at 33.63 ns
    clk = np.where(t < 29.5e-9, loop, np.where(t < 33.5e-9, 0.0, byp))
    return t, {"v(clk)": clk, "v(rout)": loop, "v(byp)": byp}, begin, select, end


def test_output_figures_of_a_known_record(env):
    t, waves, begin, select, end = output_record(0.48)
    figures = bench.measure(env, t, waves, begin, select, end)
    assert figures["duty_pct"] == pytest.approx(48.0, abs=0.01)
    assert figures["ring_duty_pct"] == pytest.approx(48.0, abs=0.01)
    assert figures["f_mhz"] == pytest.approx(500.0, rel=1e-4)
    assert figures["byp_duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["byp_min_phase_ns"] == pytest.approx(1 / 1.2, rel=1e-3)
    assert figures["byp_pin_min_phase_ns"] == pytest.approx(1 / 1.2, rel=1e-3)


def test_output_duty_follows_the_high_share(env):
    low = bench.measure(env, *output_record(0.46))["duty_pct"]
    high = bench.measure(env, *output_record(0.54))["duty_pct"]
    assert low == pytest.approx(46.0, abs=0.01) and high == pytest.approx(54.0, abs=0.01)


def test_output_that_never_reaches_byp_fails(env):
    t, waves, begin, select, end = output_record(0.48)
    # 3 % slow after the switch
    waves["v(clk)"] = np.where(t < 29.5e-9, waves["v(clk)"], square(t, 1 / 582e6, 0.5, 0.3e-9))
    with pytest.raises(MeasError, match="not on BYP"):
        bench.measure(env, t, waves, begin, select, end)


# SESSION AGAINST NGSPICE

RC = """rc step
v1 in 0 pwl(0 0 10n 0 11n 1)
r1 in out 1k
c1 out 0 100p
.save v(out)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def test_session_stops_resumes_and_counts(tmp_path, capsys):
    with spice.Session(tmp_path, "rc", RC, timeout_s=60) as session:
        t, waves = session.advance(["tran 1n 2u 0 1n"], 111e-9, "rc", ("v(out)",))
        # one time constant after the step, 1 - 1/e
        assert waves["v(out)"][-1] == pytest.approx(1 - np.exp(-1), abs=0.02)
        t, waves = session.advance(["alter @v1[pwl] = [ 0 0 10n 0 11n 1 300n 1 301n 0 ]", "resume"], 400e-9,
                                   "rc", ("v(out)",))
        assert t[0] == 0 and t[-1] >= 400e-9
        # the input falls at 300.5 ns from 1 - exp(-2.895), one time constant before the stop
        assert waves["v(out)"][-1] == pytest.approx((1 - np.exp(-2.895)) * np.exp(-0.995), abs=0.01)
    log = session.close()
    assert "Doing analysis" in log
    name, cpu_s, points = spice.RUNS[-1]
    assert name.endswith("rc") and 400 <= points < 4000 and 0 <= cpu_s < 60
    assert f"{points} accepted time points" in capsys.readouterr().out


def test_session_fails_on_an_error_line(tmp_path):
    with pytest.raises(MeasError, match="no such device"):
        with spice.Session(tmp_path, "rc", RC, timeout_s=60) as session:
            session.send(["alter r9 1k"])


def test_session_fails_when_ngspice_ends_early(tmp_path):
    with pytest.raises(MeasError, match="ended"):
        with spice.Session(tmp_path, "rc", RC, timeout_s=60) as session:
            session.send(["quit"])


def test_session_times_out(tmp_path):
    with pytest.raises(MeasError, match="timed out"):
        with spice.Session(tmp_path, "rc", RC, timeout_s=1) as session:
            session.send(["tran 1p 10m 0 1p"])
    assert session.process.poll() is not None


def test_session_refuses_deck_without_single_thread(tmp_path):
    with pytest.raises(MeasError, match="num_threads"):
        spice.Session(tmp_path, "rc", RC.replace("set num_threads=1", ""))


def test_outside_signoff_the_bench_fails(tmp_path):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "clkout.py")], cwd=tmp_path, env=environ,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "signoff" in result.stderr
    assert "duty_pct" not in result.stdout
