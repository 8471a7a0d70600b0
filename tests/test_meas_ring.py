import math
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasError
from meas.ring import (band_periods, bank_units, overlap_min_pct, overlap_pct, span_pct, step_pct, summary,
                       used_steps, window_rate)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import ring as ring_bench  # noqa: E402


def test_known_answer():
    f_lo = [100.0, 105.0, 110.0]
    f_hi = [114.0, 120.0, 125.0]
    assert overlap_pct(f_lo, f_hi) == pytest.approx([9 / 14 * 100, 10 / 15 * 100])
    assert overlap_min_pct(f_lo, f_hi) == pytest.approx(9 / 14 * 100)
    assert span_pct(f_lo, f_hi) == pytest.approx([14.0, 100 * 15 / 105, 100 * 15 / 110])
    assert step_pct(f_lo, f_hi) == pytest.approx([5.0, 100 * 5 / 105])


def test_least_overlap_found_at_either_end():
    # tight pair first, then last
    first = overlap_min_pct([100.0, 112.0, 114.0], [114.0, 130.0, 131.0])
    last = overlap_min_pct([100.0, 102.0, 114.0], [114.0, 116.0, 118.0])
    assert first == pytest.approx(2 / 14 * 100)
    assert last == pytest.approx(2 / 14 * 100)


def test_gap_gives_negative_overlap():
    assert overlap_min_pct([100.0, 120.0], [110.0, 130.0]) == pytest.approx(-100.0)


def test_summary_figures():
    figures = summary([400.0, 420.0, 430.0], [456.0, 480.0, 490.0])
    assert figures["f_min_mhz"] == 400.0
    assert figures["f_max_mhz"] == 490.0
    assert figures["band_step_max_pct"] == pytest.approx(5.0)
    assert figures["band_step_min_pct"] == pytest.approx(100 * 10 / 420)
    assert figures["band_step_used_max_pct"] == pytest.approx(5.0)
    assert figures["span_max_pct"] == pytest.approx(100 * 60 / 420)
    assert all(math.isfinite(value) for value in figures.values())


@pytest.mark.parametrize("f_lo, f_hi", [
    ([100.0, 105.0], [114.0]),                 # unequal lengths
    ([100.0], [114.0]),                        # one band
    ([100.0, float("nan")], [114.0, 120.0]),   # NaN
    ([100.0, 105.0], [114.0, 104.0]),          # all ZERO below all ONE
    ([0.0, 105.0], [114.0, 120.0]),            # zero frequency
    ([100.0, "x"], [114.0, 120.0]),            # not a number
])
def test_garbled_input_fails(f_lo, f_hi):
    with pytest.raises(MeasError):
        summary(f_lo, f_hi)


def test_used_steps_leave_out_bands_outside_the_range():
    # bands 0 and 1 run below 400 MHz, 2 to 4 reach into it, 5 and 6 run above 600 MHz
    f_lo = [300.0, 330.0, 380.0, 480.0, 560.0, 640.0, 720.0]
    f_hi = [f * 1.12 for f in f_lo]
    assert used_steps(f_lo, f_hi) == pytest.approx([100 * 50 / 330, 100 * 100 / 380, 100 * 80 / 480,
                                                    100 * 80 / 560])
    figures = summary(f_lo, f_hi)
    assert figures["band_step_used_max_pct"] == pytest.approx(100 * 100 / 380)
    assert figures["band_step_max_pct"] == pytest.approx(100 * 100 / 380)
    assert figures["band_step_used_min_pct"] == pytest.approx(100 * 80 / 560)
    assert figures["band_step_min_pct"] == pytest.approx(10.0)


def test_used_step_worst_found_in_either_order():
    low_big = used_steps([390.0, 450.0, 460.0], [440.0, 500.0, 510.0])
    high_big = used_steps([390.0, 400.0, 460.0], [440.0, 450.0, 510.0])
    assert max(low_big) == pytest.approx(100 * 60 / 390)
    assert max(high_big) == pytest.approx(100 * 60 / 400)


def test_band_out_of_order_gives_negative_step():
    figures = summary([400.0, 395.0, 430.0], [450.0, 445.0, 480.0])
    assert figures["band_step_min_pct"] == pytest.approx(-1.25)
    assert figures["band_step_used_min_pct"] == pytest.approx(-1.25)


def test_no_band_in_range_fails():
    with pytest.raises(MeasError):
        used_steps([100.0, 110.0], [112.0, 123.0])


# WINDOWS

def square(period, high_share=0.5, stop=20e-9, points=200, delay=0.0):
    """Clock 0 to 1.2 V with linear edges of a fiftieth of its period."""
    t = np.linspace(0, stop, int(stop / period * points) + 1)
    x = ((t - delay) / period) % 1
    slew = 0.02
    rise = np.clip(x / slew, 0, 1)
    fall = np.clip((high_share + slew - x) / slew, 0, 1)
    return t, 1.2 * np.minimum(rise, fall)


def test_window_rate_known_answer():
    t, v = square(2e-9, high_share=0.3, delay=0.37e-9)
    f, first, last = window_rate(t, v, 0.6, 1e-9, 20e-9)
    assert f == pytest.approx(500e6, rel=1e-4)
    assert last - first == pytest.approx(4e-9, rel=1e-4)


def test_window_rate_counts_from_either_edge_after_start():
    # rises at 0.02 ns past each period, falls at 0.62 ns: after 2.3 ns a fall comes first
    t, v = square(2e-9, high_share=0.3, delay=0.0)
    _, first, _ = window_rate(t, v, 0.6, 2.3e-9, 20e-9)
    assert first == pytest.approx(2.62e-9, abs=1e-12)
    _, inverted, _ = window_rate(t, 1.2 - v, 0.6, 2.3e-9, 20e-9)
    assert inverted == pytest.approx(first, abs=1e-15)


def test_window_rate_needs_two_whole_cycles():
    t, v = square(2e-9)
    with pytest.raises(MeasError):
        window_rate(t, v, 0.6, 1e-9, 4.5e-9)


def test_window_rate_catches_a_drifting_period():
    t = np.linspace(0, 20e-9, 40001)
    phase = t / 2e-9 + (t / 20e-9) ** 2 * 2     # the period shortens through the window
    v = 1.2 * ((phase % 1) < 0.5)
    with pytest.raises(MeasError):
        window_rate(t, v, 0.6, 0, 20e-9)
    f, _, _ = window_rate(t, v, 0.6, 0, 20e-9, drift=0.2)
    assert 500e6 < f < 1000e6


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (float("nan"), 5e-9)])
def test_window_rate_bad_window_fails(start, stop):
    t, v = square(2e-9)
    with pytest.raises(MeasError):
        window_rate(t, v, 0.6, start, stop)


# BANK

BIT = """.subckt ring_bit{k} x on g1 vdd vss
XB x on u vss sg13_lv_nmos w={switch}u l=0.13u ng={ng}
XU u vdd u vss sg13_lv_nmos w={width}u l=1u ng={ng}   ; capacitor
.ends ring_bit{k}
"""


def bank(widths):
    return "".join(BIT.format(k=k, width=w, switch=1.7 * 2 ** k, ng=2 ** k) for k, w in enumerate(widths))


def test_bank_units_from_capacitor_areas():
    assert bank_units(bank([1.38, 2.76, 5.52, 11.04, 22.08])) == pytest.approx([1, 2, 4, 8, 16])
    # a bit 3 with its capacitor doubled
    assert bank_units(bank([1.38, 2.76, 5.52, 22.08, 22.08])) == pytest.approx([1, 2, 4, 16, 16])


def test_bank_units_missing_bit_fails():
    with pytest.raises(MeasError):
        bank_units(bank([1.38, 2.76, 5.52, 11.04]))


def test_bank_units_garbled_width_fails():
    with pytest.raises(MeasError):
        bank_units(bank([1.38, 2.76, 5.52, 11.04, 22.08]).replace("w=22.08u", "w=big"))


def test_band_periods_known_answer():
    periods = band_periods([1, 2, 4, 8, 16], 4e-9, 1e-9)
    assert periods[0] == pytest.approx(4e-9)
    assert periods[31] == pytest.approx(1e-9)
    # band 1 takes bit 0's unit out, band 16 bit 4's sixteen units
    assert periods[1] == pytest.approx(1e-9 + 3e-9 * 30 / 31)
    assert periods[16] == pytest.approx(1e-9 + 3e-9 * 15 / 31)


def test_band_periods_follow_a_doubled_bit():
    periods = band_periods([1, 2, 4, 16, 16], 4e-9, 1e-9)
    # bands 7 and 8 differ by bit 3 in and bits 0 to 2 out: 16 - 7 units of 39
    assert periods[7] - periods[8] == pytest.approx(3e-9 * 9 / 39)


@pytest.mark.parametrize("units, low, high", [
    ([1, 2, 4, 8, 16], 1e-9, 4e-9),           # band 31 slower than band 0
    ([1, 0, 4, 8, 16], 4e-9, 1e-9),           # a bit without capacitor
    ([1, 2, 4, 8, 16], float("nan"), 1e-9),
])
def test_band_periods_bad_input_fails(units, low, high):
    with pytest.raises(MeasError):
        band_periods(units, low, high)


# BENCH WINDOWS

def test_windows_hold_three_cycles_back_to_back():
    periods = {"a": 2e-9, "b": 2.1e-9, "c": 2.2e-9}
    cases = [("a", 4, "00000000"), ("b", 5, "00000000"), ("c", 6, "00000000")]
    windows = ring_bench.schedule(cases, periods)
    margin = ring_bench.WINDOW_MARGIN
    assert windows[0][3] == 0.0
    assert windows[0][4] == pytest.approx(ring_bench.EN_TIME + 1.5 * 2e-9 * margin)
    for before, after in zip(windows, windows[1:]):
        assert after[3] == before[5]
    # band 4 to 5 takes bit 0's unit out, so half a cycle settles; 5 to 6 switches one unit in
    for window, (name, _, _) in zip(windows[1:], cases[1:]):
        period = periods[name] * margin
        assert window[4] - window[3] == pytest.approx(0.5 * period)
        assert window[5] - window[3] == pytest.approx(3 * period)


def test_carry_gets_another_cycle():
    periods = {"a": 2e-9, "b": 2e-9}
    windows = ring_bench.schedule([("a", 7, "00000000"), ("b", 8, "00000000")], periods)
    period = 2e-9 * ring_bench.WINDOW_MARGIN
    assert windows[1][4] - windows[1][3] == pytest.approx(1.5 * period)
    assert windows[1][5] - windows[1][3] == pytest.approx(4 * period)


def test_prediction_passes_through_the_probe():
    units = bank_units((ROOT / "analog" / "ring.spice").read_text())
    probe = {"b00_zero": (1 / 3e-9, 0), "b31_zero": (1 / 1.2e-9, 0), "b00_one": (1 / 3.3e-9, 0)}
    periods = ring_bench.predicted_periods_from_units(units, probe)
    assert periods["b00_zero"] == pytest.approx(3e-9)
    assert periods["b31_zero"] == pytest.approx(1.2e-9)
    assert periods["b00_one"] == pytest.approx(3.3e-9)
    assert periods["b31_one"] == pytest.approx(1.2e-9 * 1.1)
    assert periods["mid16"] == pytest.approx(periods["b16_zero"] * 1.05)


def test_main_runs_take_every_case_once_at_fifty_points():
    periods = {name: ring_bench.typical_period(band, code) for name, band, code in ring_bench.all_cases()}
    jobs = ring_bench.main_jobs(ring_bench.all_cases(), periods, 4, "ring")
    names = [case[0] for cases, _, _, _ in jobs for case in cases]
    assert sorted(names) == sorted(case[0] for case in ring_bench.all_cases())
    for cases, _, step, _ in jobs:
        assert min(periods[case[0]] for case in cases) / step >= 50
