import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasError  # noqa: E402
from benches import blocks  # noqa: E402

NETLIST = """* cells
.subckt tstc up band4 band3
+ cal st1 lo hi vbn vdd vss
.ends tstc
.subckt ring st1 en vbp out vdd vss params: w=1
.ends ring
"""


# NETLIST PORTS

def test_ports_follow_the_netlist():
    assert blocks.ports(NETLIST, "tstc") == ["up", "band4", "band3", "cal", "st1", "lo", "hi", "vbn", "vdd", "vss"]
    assert blocks.ports(NETLIST, "ring") == ["st1", "en", "vbp", "out", "vdd", "vss"]
    line = blocks.instance("Xr", "ring", NETLIST, {"st1": "a", "en": "e", "vbp": "b", "out": "o", "vdd": "v", "vss": "0"})
    assert line == "Xr a e b o v 0 ring"


def test_missing_cell_or_net_fails():
    with pytest.raises(MeasError):
        blocks.ports(NETLIST, "pfd")
    with pytest.raises(MeasError):
        blocks.instance("Xr", "ring", NETLIST, {"st1": "a"})


# CONVERTER ARITHMETIC

def test_carry_over_known_answer():
    m, rail, settled = 0.12, 8.0, 4.0
    assert blocks.carry_from_step(rail, m * rail + (1 - m) * settled, settled) == pytest.approx(m)
    assert blocks.carry_from_step(0.0, (1 - m) * settled, settled) == pytest.approx(m)
    with pytest.raises(MeasError):
        blocks.carry_from_step(4.5, 4.2, 4.0)


def test_settled_codes_undo_one_strobe():
    m = 0.12
    truth = np.linspace(0, 8, 20) ** 1.1 / 8 ** 0.1
    seen, old = [], 0.3
    for code in truth:
        old = m * old + (1 - m) * code
        seen.append(old)
    assert np.allclose(blocks.settled_codes(seen, 0.3, m), truth)
    # a wrong carry-over leaves an error of the right size
    assert not np.allclose(blocks.settled_codes(seen, 0.3, 0.0), truth, atol=0.02)


def holds(codes, lo_until, hi_from):
    return {"holds": [{"code": c, "lo": c < lo_until, "hi": c > hi_from} for c in codes]}


def test_flag_thresholds_between_straddling_holds():
    codes = np.arange(0, 8.01, 0.4)
    lo, hi = blocks.flag_thresholds(holds(codes, 0.5, 7.3))
    assert lo == pytest.approx(0.6)      # between 0.4 (set) and 0.8 (clear)
    assert hi == pytest.approx(7.4)      # between 7.2 (clear) and 7.6 (set)


def test_flag_thresholds_need_both_flags_to_toggle_once():
    codes = np.arange(0, 8.01, 0.4)
    with pytest.raises(MeasError):
        blocks.flag_thresholds(holds(codes, -1, 7.3))          # lo never set
    with pytest.raises(MeasError):
        blocks.flag_thresholds(holds(codes, 0.5, 9))           # hi never set
    chattering = holds(codes, 0.5, 7.3)
    chattering["holds"][10]["lo"] = True
    with pytest.raises(MeasError):
        blocks.flag_thresholds(chattering)


# RING WINDOWS

def square(frequency, start, stop, vdd=1.2, step=5e-12, phase=0.0):
    t = np.arange(start, stop, step)
    return t, vdd * (np.sin(2 * math.pi * frequency * t + phase) > 0)


def test_window_frequency_and_divider_delay():
    f = 512e6
    t, out = square(f, 0, 40e-9)
    rises = np.arange(1, 20) / f                     # ring rising edges at whole periods
    d8 = rises[7::8] + 0.4e-9
    frequency, delay = blocks.window_figures(t, out, d8, 1e-9, 39e-9, 1.2)
    assert frequency == pytest.approx(f, rel=2e-3)
    assert delay == pytest.approx(0.4e-9, abs=10e-12)


def test_window_without_cycles_or_with_drift_fails():
    t, out = square(100e6, 0, 30e-9)
    with pytest.raises(MeasError):
        blocks.window_figures(t, out, np.array([]), 0, 30e-9, 1.2)
    t = np.arange(0, 40e-9, 5e-12)
    chirp = 1.2 * (np.sin(2 * math.pi * (300e6 * t + 5e15 * t ** 2)) > 0)
    with pytest.raises(MeasError):
        blocks.window_figures(t, chirp, np.array([]), 0, 40e-9, 1.2)


# TABLE FROM COARSE AND FINE BANDS

GRID = np.linspace(0, 8, 17)
FINE_CODES = np.linspace(0, 8, 17)
COARSE = [0.0, 4.0, 8.0]


def band_curve(band, bend=1.0):
    """A band's f(c): a base that grows with the band times a bowed shape along the code."""
    return lambda c: 300e6 * 1.04 ** band * np.exp(0.12 * c / 8 + bend * 0.01 * np.sin(np.pi * c / 8))


def fine_and_coarse(bands, fine_bands, bend=lambda band: 1.0):
    fine = {b: [(c, float(band_curve(b, bend(b))(c))) for c in FINE_CODES] for b in fine_bands}
    coarse = {b: [(c, float(band_curve(b, bend(b))(c))) for c in COARSE] for b in bands}
    return fine, coarse


def test_table_rebuilds_bands_of_one_shape():
    bands = list(range(32))
    fine, coarse = fine_and_coarse(bands, [0, 16, 31])
    table = blocks.build_table(coarse, fine, bands, GRID)
    for band in (5, 22):
        assert np.allclose(table[band], band_curve(band)(GRID), rtol=1e-9)
    assert blocks.shape_check(coarse, fine, GRID, 0.5, 7.5) < 1e-6


def test_shape_check_sees_bands_of_another_shape():
    bands = list(range(32))
    fine, coarse = fine_and_coarse(bands, [0, 16, 31], bend=lambda band: 1.0 if band != 16 else 3.0)
    assert blocks.shape_check(coarse, fine, GRID, 0.5, 7.5) > 5


def test_through_carries_lines_beyond_the_ends():
    y = blocks.through(np.array([-1.0, 0.5, 3.0]), [0.0, 1.0, 2.0], [1.0, 3.0, 4.0])
    assert np.allclose(y, [-1.0, 2.0, 5.0])


def test_table_extends_coarse_bands_past_their_codes():
    bands = list(range(32))
    fine = {b: [(c, float(band_curve(b)(c))) for c in FINE_CODES] for b in (0, 16, 31)}
    coarse = {b: [(c, float(band_curve(b)(c))) for c in (1.0, 7.0)]
              for b in bands}
    table = blocks.build_table(coarse, fine, bands, GRID)
    assert np.allclose(table[9], band_curve(9)(GRID), rtol=1e-9)


# SCHEDULES AND CHOICES

def test_converter_schedule_leaves_room_to_recover():
    train, marks, stop = blocks.converter_schedule()
    assert marks["release"] < train[2][0] - 1e-9
    assert all(start < marks["release"] for start, _ in train[:2])
    for (start, width), (following, _) in zip(train, train[1:]):
        assert following - (start + width) >= blocks.RECOVERY - 1e-15
    assert stop >= train[-1][0] + train[-1][1]
    widths = [width for _, width in train[5:5 + len(blocks.WIDTHS)]]
    assert widths == blocks.WIDTHS


def test_converter_schedule_holds_long_at_both_ends_and_near_mid_code():
    train, _, _ = blocks.converter_schedule()
    sweep = train[5:5 + len(blocks.WIDTHS) + 1]
    gaps = [following - (start + width) for (start, width), (following, _) in zip(sweep, sweep[1:])]
    long = [index for index, gap in enumerate(gaps) if gap >= blocks.CHECK_HOLD - 1e-15]
    assert long == [0, blocks.MIDDLE_CHECK, len(blocks.WIDTHS) - 1]
    assert 3.5e-9 < blocks.WIDTHS[blocks.MIDDLE_CHECK] < 4.5e-9


def test_nearest_band_in_both_orders():
    assert blocks.nearest_band({3: 480e6, 4: 497e6, 5: 515e6}, 500e6) == 4
    assert blocks.nearest_band({3: 515e6, 4: 497e6, 5: 480e6}, 500e6) == 4
    assert blocks.nearest_band({3: 490e6, 4: 510e6}, 500e6) == 3
    with pytest.raises(MeasError):
        blocks.nearest_band({}, 500e6)


# CONVERTER DECK

def test_converter_deck_loads_the_lines_as_its_band_does(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    from common import Environment

    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    text = (ROOT / "analog" / "tstc.spice").read_text() + (ROOT / "analog" / "ring.spice").read_text()
    netlist.write_text(text)
    env = Environment({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"})
    train, marks, stop = blocks.converter_schedule()

    def levels(deck):
        return {name: float(value) for name, value in
                (line.split()[1:4:2] for line in deck.splitlines() if line.startswith("Vband"))}

    every, _ = blocks.converter_deck(env, train, marks["release"], stop, text)
    assert levels(every) == {f"band{k}": 0.0 for k in (4, 3, 2, 1, 0)}
    one, _ = blocks.converter_deck(env, train, marks["release"], stop, text, band=18)
    assert levels(one) == {"band4": 1.2, "band3": 0.0, "band2": 0.0, "band1": 1.2, "band0": 0.0}


# WINDOWS FROM THEIR OWN PERIOD

def test_window_counts_on_the_first_edge_kind():
    f = 400e6
    t, out = square(f, 0, 30e-9, phase=math.pi)          # starts low, so a rise comes first
    frequency, _ = blocks.window_figures(t, out, np.array([]), 0.1e-9, 0.1e-9 + 3.6 / f, 1.2)
    assert frequency == pytest.approx(f, rel=2e-3)
    t, out = square(f, 0, 30e-9, phase=0.1)              # starts high, so a fall comes first
    frequency, _ = blocks.window_figures(t, out, np.array([]), 0.1e-9, 0.1e-9 + 3.6 / f, 1.2)
    assert frequency == pytest.approx(f, rel=2e-3)


def test_window_of_three_cycles_is_too_short_at_the_wrong_phase():
    f = 400e6
    t, out = square(f, 0, 30e-9, phase=-0.2)
    with pytest.raises(MeasError):
        blocks.window_figures(t, out, np.array([]), 0.0, 2.9 / f, 1.2)


def test_window_plan_sizes_each_window_and_the_step():
    levels = [0.0] * 8
    cases = [(0, levels, 300e6, 330e6), (3, levels, 400e6, 440e6)]
    windows, step = blocks.window_plan(cases)
    cycles = blocks.PHASE_CYCLES + blocks.SETTLE_CYCLES + blocks.COUNT_CYCLES
    assert windows[0][2] == pytest.approx(blocks.RING_EN + 1 / 300e6)
    assert windows[0][3] - windows[0][2] == pytest.approx(cycles / 300e6)
    assert windows[1][2] == pytest.approx(windows[0][3])
    assert windows[1][3] - windows[1][2] == pytest.approx(cycles / 400e6)
    assert step == pytest.approx(1 / (50 * 440e6))
    assert 1 / (440e6 * step) >= 50


def test_groups_keep_the_step_near_each_window():
    levels = [1.2] * 8
    cases = [(band, levels, f, 1.1 * f) for band, f in [(5, 500e6), (0, 300e6), (1, 310e6), (9, 700e6)]]
    for ordered in (cases, cases[::-1]):
        groups = blocks.ring_groups(ordered)
        assert [[case[0] for case in group] for group in groups] == [[0, 1], [5], [9]]
        for group in groups:
            rates = [math.sqrt(case[2] * case[3]) for case in group]
            assert max(rates) <= blocks.GROUP_SPREAD * min(rates)


# EXPECTED RATES

def test_bank_bounds_from_band_zero_and_from_the_middle():
    low, high = blocks.bank_bounds(300e6, 31)
    assert (low, high) == (pytest.approx(600e6), pytest.approx(900e6))
    low, high = blocks.bank_bounds(450e6, 0, 16)
    assert low < high < 450e6
    low, high = blocks.bank_bounds(450e6, 31, 16)
    assert 450e6 < low < high


def test_bank_curve_recovers_a_linear_period():
    def truth(band, code):
        return 1 / (3.3e-9 - band * 0.065e-9) * (1 + 0.015 * code)
    anchors = {band: [(code, truth(band, code)) for code in (0.6, 6.7)] for band in (0, 31)}
    expected = blocks.bank_curve(anchors)
    for band, code in [(16, 3.0), (7, 0.0), (25, 8.0)]:
        assert expected(band, code) == pytest.approx(truth(band, code), rel=3e-3)
    with pytest.raises(MeasError):
        blocks.bank_curve({0: anchors[0]})


def test_rate_curve_carries_on_beyond_its_points():
    rate = blocks.rate_curve([(4.0, 440e6), (0.0, 400e6)])
    assert rate(2.0) == pytest.approx(math.sqrt(400e6 * 440e6))
    assert rate(8.0) == pytest.approx(484e6)


def test_code_choice_spans_the_thresholds_and_the_rails():
    codes = np.linspace(0.0, 8.0, 31)
    coarse, fine = blocks.code_choice(codes, 0.64, 6.76)
    assert [round(codes[k], 3) for k in coarse] == [round(codes[np.argmin(abs(codes - 0.64))], 3),
                                                   round(codes[np.argmin(abs(codes - 6.76))], 3)]
    chosen = codes[fine]
    assert chosen[0] == 0.0 and chosen[-1] == 8.0
    inside = chosen[(chosen >= 0.64) & (chosen <= 6.76)]
    assert len(inside) == np.sum((codes >= 0.64) & (codes <= 6.76))
    assert np.sum(chosen < 0.64) == 2 and np.sum(chosen > 6.76) == 2
    with pytest.raises(MeasError):
        blocks.code_choice(codes, 3.01, 3.05)


# START-UP

def startup_waves(bias_tau=10e-9, ring_tau=15e-9, f=470e6, vdd=1.2, stop=blocks.STARTUP_STOP):
    t = np.arange(0, stop, 20e-12)
    vbn = 0.49 * (1 - np.exp(-t / bias_tau))
    vbt = 0.51 * (1 - np.exp(-np.maximum(t - 10e-9, 0) / (2 * bias_tau)))
    phase = f * (t - ring_tau * (1 - np.exp(-t / ring_tau)))
    out = vdd * (np.sin(2 * math.pi * phase) > 0)
    return t, vbn, vbt, out


def test_startup_time_is_the_latest_settling():
    t, vbn, vbt, out = startup_waves()
    figures = blocks.startup_figures(t, vbn, vbt, out, 1.2)
    assert figures["startup_bias_ns"] == pytest.approx(10 * math.log(100), abs=0.5)
    assert figures["startup_chain_ns"] == pytest.approx(10 + 20 * math.log(100), abs=0.5)
    assert figures["startup_ns"] == max(figures["startup_bias_ns"], figures["startup_chain_ns"],
                                        figures["startup_ring_ns"])
    assert figures["startup_ring_mhz"] == pytest.approx(470, rel=1e-3)
    # a slower ring settles later
    slow_ring = blocks.startup_figures(*startup_waves(ring_tau=30e-9), 1.2)
    assert slow_ring["startup_ring_ns"] > figures["startup_ring_ns"] + 10


def test_startup_fails_without_bias_or_ring_or_in_time():
    t, vbn, vbt, out = startup_waves()
    with pytest.raises(MeasError):
        blocks.startup_figures(t, 0.01 * vbn, vbt, out, 1.2)
    with pytest.raises(MeasError):
        blocks.startup_figures(t, vbn, vbt, np.zeros_like(out), 1.2)
    with pytest.raises(MeasError):
        blocks.startup_figures(*startup_waves(bias_tau=60e-9), 1.2)


# BAND FOR A TARGET

def bank_truth(band):
    return 1 / (3.3e-9 - band * 0.063e-9)


def fake_probes(monkeypatch, truth):
    calls = []

    def ring_cases(env, folder, name, cases, netlist_text):
        rows = []
        for band, _, low, high in cases:
            assert low <= truth(band) <= high, (name, band)
            rows.append({"band": band, "f": truth(band)})
        calls.append((name, [case[0] for case in cases]))
        return rows
    monkeypatch.setattr(blocks, "ring_cases", ring_cases)
    return calls


class FakeEnv:
    def __init__(self, folder, netlist):
        self.folder, self.netlist, self.vdd = folder, netlist, 1.2


@pytest.mark.parametrize("scale", [0.72, 1.0, 1.3])
def test_band_for_finds_the_nearest_band_at_any_speed(monkeypatch, tmp_path, scale):
    def truth(band):
        return scale * bank_truth(band)
    calls = fake_probes(monkeypatch, truth)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    band, frequency, known = blocks.band_for(FakeEnv(tmp_path, netlist), 500e6)
    best = min(range(32), key=lambda b: abs(truth(b) - 500e6))
    assert band == best and frequency == truth(best)
    assert band - 1 in known or band == 0
    assert band + 1 in known or band == 31
    assert [name for name, _ in calls][:2] == ["band_middle", "band_ends"]
