import math

import pytest

from meas import MeasError
from meas.ring import overlap_min_pct, overlap_pct, span_pct, step_pct, summary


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
    figures = summary([100.0, 105.0, 110.0], [114.0, 120.0, 125.0])
    assert figures["f_min_mhz"] == 100.0
    assert figures["f_max_mhz"] == 125.0
    assert figures["step_max_pct"] == pytest.approx(5.0)
    assert figures["span_max_pct"] == pytest.approx(100 * 15 / 105)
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
