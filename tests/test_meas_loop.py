import numpy as np
import pytest

from meas import MeasError
from meas.loop import lock_verdict, pulse_widths, slips

T_REF = 16e-9


def ref_edges(count=200, start=1e-9):
    return start + T_REF * np.arange(count)


def decaying(pw_lock=0.4e-9, error=2e-9, tau=100e-9, count=200, step_time=0.0):
    ref = ref_edges(count)
    widths = pw_lock + error * np.exp(-(ref - step_time) / tau)
    return ref, ref + widths


def test_pulse_widths_positive_when_fb_lags():
    ref = ref_edges(5)
    assert pulse_widths(ref, ref + 0.3e-9) == pytest.approx(np.full(5, 0.3e-9), abs=1e-18)


def test_pulse_widths_negative_when_fb_leads():
    ref = ref_edges(5)
    widths = pulse_widths(ref, ref - np.array([0.1, 0.2, 0.3, 0.4, 0.5]) * 1e-9)
    assert widths == pytest.approx(-np.array([0.1, 0.2, 0.3, 0.4, 0.5]) * 1e-9, abs=1e-18)


def test_pulse_widths_raise_when_unpaired():
    ref = ref_edges(6)
    fb = np.delete(ref + 1e-9, 3)
    with pytest.raises(MeasError, match="no FB edge"):
        pulse_widths(ref, fb)


def test_pulse_widths_reject_bad_input():
    with pytest.raises(MeasError):
        pulse_widths([], [])
    with pytest.raises(MeasError):
        pulse_widths(ref_edges(4), [np.nan])
    with pytest.raises(MeasError):
        pulse_widths(ref_edges(4)[::-1], ref_edges(4))


def test_slips_count_missing_and_double_edges():
    ref = ref_edges(10)
    fb = ref + 1e-9
    assert slips(ref, fb) == 0
    assert slips(ref, np.delete(fb, 4)) == 1
    assert slips(ref, np.sort(np.append(fb, fb[6] + 3e-9))) == 1
    assert slips(ref, np.sort(np.append(np.delete(fb, 2), fb[6] + 3e-9))) == 2


def test_lock_verdict_on_decaying_width():
    tau = 100e-9
    ref, fb = decaying(tau=tau)
    verdict = lock_verdict(ref, fb, step_time=0.0, tau=tau)
    assert verdict["locked"] == 1
    assert verdict["slips"] == 0
    assert verdict["pw_lock_ns"] == pytest.approx(0.4, abs=1e-6)
    assert verdict["pw_spread_ps"] < 1e-3
    assert verdict["run_taus"] == pytest.approx(ref[-1] / tau)

    # last edge with error above 5 % of the 2 ns start error
    last = ref[2e-9 * np.exp(-ref / tau) > 0.05 * 2e-9][-1]
    assert verdict["settle_ns"] == pytest.approx(last * 1e9, abs=1e-6)
    assert 0.9 * tau * np.log(20) < last < tau * np.log(20)


def test_lock_verdict_negative_width():
    ref, fb = decaying(pw_lock=-0.3e-9, error=-1e-9)
    verdict = lock_verdict(ref, fb, step_time=0.0, tau=100e-9)
    assert verdict["locked"] == 1
    assert verdict["pw_lock_ns"] == pytest.approx(-0.3, abs=1e-6)


def test_lock_verdict_too_short_run():
    ref, fb = decaying(tau=1e-6)
    verdict = lock_verdict(ref, fb, step_time=0.0, tau=1e-6)
    assert verdict["run_taus"] < 5
    assert verdict["locked"] == 0


def test_lock_verdict_spread_above_tolerance():
    ref, fb = decaying()
    fb[-5] += 25e-12
    verdict = lock_verdict(ref, fb, step_time=0.0, tau=100e-9)
    assert verdict["locked"] == 0
    assert verdict["pw_spread_ps"] == pytest.approx(25, abs=0.01)


@pytest.mark.parametrize("where", [-16, -2])
def test_lock_verdict_outlier_first_or_last_in_window(where):
    ref, fb = decaying()
    fb[where] -= 30e-12
    verdict = lock_verdict(ref, fb, step_time=0.0, tau=100e-9)
    assert verdict["locked"] == 0
    assert verdict["pw_spread_ps"] == pytest.approx(30, abs=0.01)


def test_lock_verdict_slip_in_window():
    ref, fb = decaying()
    verdict = lock_verdict(ref, np.delete(fb, len(fb) - 6), step_time=0.0, tau=100e-9)
    assert verdict["locked"] == 0
    assert verdict["slips"] == 1


def test_lock_verdict_record_ending_before_last_fb():
    ref, fb = decaying()
    assert lock_verdict(ref, fb[:-1], step_time=0.0, tau=100e-9)["locked"] == 1
    assert lock_verdict(ref, fb[:-2], step_time=0.0, tau=100e-9)["locked"] == 0


def test_lock_verdict_settle_after_later_step():
    tau = 100e-9
    step_time = ref_edges()[50] - 1e-9
    ref = ref_edges()
    widths = np.where(ref < step_time, 0.4e-9, 0.4e-9 + 1e-9 * np.exp(-(ref - step_time) / tau))
    verdict = lock_verdict(ref, ref + widths, step_time=step_time, tau=tau)
    after = ref[(ref >= step_time) & (1e-9 * np.exp(-(ref - step_time) / tau) > 0.05e-9)]
    assert verdict["settle_ns"] == pytest.approx((after[-1] - step_time) * 1e9, abs=1e-6)


def test_lock_verdict_rejects_bad_arguments():
    ref, fb = decaying()
    with pytest.raises(MeasError):
        lock_verdict(ref, fb, step_time=0.0, tau=0.0)
    with pytest.raises(MeasError):
        lock_verdict(ref, fb, step_time=np.nan, tau=1e-7)
    with pytest.raises(MeasError, match="window"):
        lock_verdict(ref, fb, step_time=ref[-10], tau=1e-7)
    with pytest.raises(MeasError):
        lock_verdict([], fb, step_time=0.0, tau=1e-7)
    with pytest.raises(MeasError, match="window"):
        lock_verdict(ref, fb, step_time=0.0, tau=1e-7, window=16.5)
    with pytest.raises(MeasError):
        lock_verdict(ref, fb, step_time="late", tau=1e-7)
