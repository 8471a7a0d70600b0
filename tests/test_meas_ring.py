import math

import pytest

from meas import MeasError
from meas.ring import overlap_min_pct, overlap_pct, span_pct, step_pct, summary, used_steps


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
