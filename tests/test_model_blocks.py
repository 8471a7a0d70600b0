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
