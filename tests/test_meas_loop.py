import numpy as np
import pytest

from meas import MeasError
from meas.loop import (cycle_counts, decay_ratio, lock_run_check, lock_verdict, pfd_pairs, rail_cycles,
                       short_decay, short_step_agreement, slips, step_agreement)

T_REF = 16e-9


def ref_edges(count=60, start=1e-9):
    return start + T_REF * np.arange(count)


def decaying(pw_lock=3.3e-9, error=2e-9, ratio=0.6, count=60):
    ref = ref_edges(count)
    widths = pw_lock + error * ratio ** np.arange(count)
    return ref, ref + widths


def fb_from_periods(first, periods):
    return first + np.concatenate([[0.0], np.cumsum(periods)])


def pull_in_with_slip():
    """FB lags by 15 ns at the release, falls back past a period, slips, and is then caught.

    REF at 1 + 16 k ns. The widths and the slip below are worked out by hand from the PFD's
    three states.
    """
    ref = ref_edges(60)
    periods = [16.5, 16.8, 15.0, 17.0, 17.0, 17.0] + [16.0 - 0.6 * 0.5 ** k for k in range(5)]
    fb = fb_from_periods(16e-9, np.array(periods) * 1e-9)
    tail = fb[-1] + T_REF * np.arange(1, 60 - len(fb) + 1)
    fb = np.concatenate([fb, tail])[:58]
    return ref, fb


# PAIRING

def test_pairs_fb_lagging_gives_positive_widths():
    ref = ref_edges(5)
    pairs = pfd_pairs(ref, ref + 0.3e-9)
    assert pairs.widths == pytest.approx(np.full(5, 0.3e-9), abs=1e-18)
    assert pairs.ref == pytest.approx(ref, abs=0)
    assert len(pairs.slip_times) == 0


def test_pairs_fb_leading_gives_negative_widths():
    ref = ref_edges(5)
    lead = np.array([0.1, 0.2, 0.3, 0.4, 0.5]) * 1e-9
    pairs = pfd_pairs(ref, ref - lead)
    assert pairs.widths == pytest.approx(-lead, abs=1e-18)
    assert pairs.fb == pytest.approx(ref - lead, abs=0)


def test_pairs_the_first_fb_edge_with_the_following_ref_edge():
    # FB 2 ns after REF is paired with the next REF edge, 14 ns later, once the first REF edge
    # was missed: the PFD pairs by order, not by distance
    ref = ref_edges(4)
    fb = ref[:-1] + 14e-9
    pairs = pfd_pairs(ref[1:], fb)
    assert pairs.widths == pytest.approx(np.full(3, -2e-9), abs=1e-18)
    pairs = pfd_pairs(ref, fb)
    assert pairs.widths == pytest.approx(np.full(3, 14e-9), abs=1e-18)


def test_tie_pairs_as_zero_width():
    ref = ref_edges(3)
    pairs = pfd_pairs(ref, ref.copy())
    assert pairs.widths == pytest.approx(np.zeros(3), abs=0)
    assert len(pairs.slip_times) == 0


def test_open_pulse_at_the_start():
    ref = ref_edges(4)
    fb = ref + 2e-9
    # UP already open from a REF edge 5 ns before the record: REF 0 is swallowed
    pairs = pfd_pairs(ref, fb, state=(1, ref[0] - 5e-9))
    assert list(pairs.slip_signs) == [1]
    assert pairs.widths[0] == pytest.approx(7e-9, abs=1e-18)
    # DN already open from an FB edge 3 ns before REF 0: REF 0 closes it, FB 0 opens DN again
    pairs = pfd_pairs(ref, fb, state=(-1, ref[0] - 3e-9))
    assert pairs.widths == pytest.approx([-3e-9, -14e-9, -14e-9, -14e-9], abs=1e-18)
    assert len(pairs.slip_times) == 0


def test_open_pulse_rejects_bad_state():
    ref = ref_edges(4)
    for state in [(0, 0.0), (1, ref[1]), "up", (1, np.nan), (1,)]:
        with pytest.raises(MeasError):
            pfd_pairs(ref, ref + 1e-9, state=state)


def test_missing_fb_edge_is_a_ref_slip():
    ref = ref_edges(10)
    fb = np.delete(ref + 1e-9, 4)
    pairs = pfd_pairs(ref, fb)
    assert list(pairs.slip_signs) == [1]
    assert pairs.slip_times[0] == pytest.approx(ref[5], abs=0)
    # the pulse opened by REF 4 closes at FB 5, one period and 1 ns later
    assert pairs.widths[4] == pytest.approx(T_REF + 1e-9, abs=1e-18)
    assert len(pairs.widths) == 9


def test_extra_fb_edge_moves_the_pairing_without_a_slip():
    # A lone extra FB edge opens a DN pulse, and from then on each FB edge is paired with the
    # next REF edge. The PFD sees no two edges of one side in a row.
    ref = ref_edges(10)
    fb = np.sort(np.append(ref + 1e-9, ref[6] + 5e-9))
    pairs = pfd_pairs(ref, fb)
    assert len(pairs.slip_times) == 0
    assert pairs.widths[7] == pytest.approx(-11e-9, abs=1e-18)
    assert pairs.widths[8:] == pytest.approx(np.full(2, -15e-9), abs=1e-18)


def drifting(first_period, second_period):
    """FB drifts by 1 ns a cycle for 20 cycles, back by 1 ns a cycle for 22, then holds."""
    ref = ref_edges(70)
    periods = np.r_[np.full(20, first_period), np.full(22, second_period), np.full(25, T_REF)]
    fb = fb_from_periods(2.5e-9, periods)
    return ref[ref < fb[-1]], fb


def test_slips_both_directions_in_either_order():
    # Ring slow first: the width reaches 16.5 ns at REF 16 (257 ns), which is swallowed. Then
    # it falls by 1 ns a cycle until two FB edges meet an open DN pulse at 672.5 ns.
    ref, fb = drifting(17e-9, 15e-9)
    pairs = pfd_pairs(ref, fb)
    assert list(pairs.slip_signs) == [1, -1]
    assert pairs.slip_times * 1e9 == pytest.approx([257.0, 672.5], abs=1e-6)
    assert pairs.widths[15] == pytest.approx(16.5e-9, abs=1e-15)
    assert slips(ref, fb) == 2
    assert slips(ref, fb, start=300e-9) == 1

    # Ring fast first: FB slips at 272.5 ns, REF at 625 ns
    ref, fb = drifting(15e-9, 17e-9)
    pairs = pfd_pairs(ref, fb)
    assert list(pairs.slip_signs) == [-1, 1]
    assert pairs.slip_times * 1e9 == pytest.approx([272.5, 625.0], abs=1e-6)
    assert pairs.widths[17] == pytest.approx(-15.5e-9, abs=1e-15)
    assert slips(ref, fb, start=300e-9) == 1


def test_pull_in_with_a_slip():
    ref, fb = pull_in_with_slip()
    pairs = pfd_pairs(ref, fb)

    # 15, 15.5, then FB 48.3 ns past REF 2 at 33 ns lets REF 3 in: a slip at 49 ns
    assert pairs.widths[:3] * 1e9 == pytest.approx([15.0, 15.5, 16.3], abs=1e-9)
    assert list(pairs.slip_signs) == [1]
    assert pairs.slip_times[0] == pytest.approx(49e-9, abs=1e-18)
    # FB 64.3 ns comes before REF 4 at 65 ns, then falls back by 1 ns a cycle
    assert pairs.widths[3:7] * 1e9 == pytest.approx([-0.7, 0.3, 1.3, 2.3], abs=1e-9)

    verdict = lock_verdict(ref, fb, step_time=0.0)
    assert verdict["locked"] == 1
    assert verdict["slips"] == 1
    assert verdict["slips_ref"] == 1 and verdict["slips_fb"] == 0
    assert verdict["slips_in_window"] == 0
    assert verdict["last_slip"] == pytest.approx(49e-9, abs=1e-18)
    assert verdict["pw_lock_ns"] == pytest.approx(1.1375, abs=1e-6)
    assert verdict["first_width_ns"] == pytest.approx(15.0, abs=1e-9)


# RAIL CYCLES

def flags(ref, lo_cycles, hi_cycles):
    t = np.linspace(0, ref[-1] + 2e-9, 20001)
    lo = np.zeros_like(t)
    hi = np.zeros_like(t)
    for k in lo_cycles:
        lo[(t > ref[k] - 3e-9) & (t < ref[k] + 3e-9)] = 1.2
    for k in hi_cycles:
        hi[(t > ref[k] - 3e-9) & (t < ref[k] + 3e-9)] = 1.2
    return t, lo, hi


def test_rail_cycles_count_each_flag():
    ref = ref_edges(30)
    t, lo, hi = flags(ref, [3, 4, 5], [20, 21])
    assert rail_cycles(ref, t, lo, hi, 0.6, 0.0) == {"lo": 3, "hi": 2, "total": 5}
    assert rail_cycles(ref, t, hi, lo, 0.6, 0.0) == {"lo": 2, "hi": 3, "total": 5}
    assert rail_cycles(ref, t, lo, hi, 0.6, ref[5]) == {"lo": 1, "hi": 2, "total": 3}


def test_rail_cycles_reject_bad_flags():
    ref = ref_edges(30)
    t, lo, hi = flags(ref, [3], [3])
    with pytest.raises(MeasError, match="both"):
        rail_cycles(ref, t, lo, hi, 0.6, 0.0)
    t, lo, hi = flags(ref, [3], [])
    with pytest.raises(MeasError):
        rail_cycles(ref, t, lo[:-1], hi, 0.6, 0.0)
    lo[5] = np.nan
    with pytest.raises(MeasError):
        rail_cycles(ref, t, lo, hi, 0.6, 0.0)
    with pytest.raises(MeasError, match="after the start"):
        rail_cycles(ref, t, hi, hi, 0.6, 1.0)
    with pytest.raises(MeasError, match="outside"):
        rail_cycles(ref + 1e-6, t, hi, hi, 0.6, 0.0)


# DECAY

def settling(ratio, start, final=3e-9, cycles=40):
    return final + start * ratio ** np.arange(cycles)


def test_decay_known_ratio():
    assert decay_ratio(settling(0.6, -0.3e-9), 20e-12) == pytest.approx(0.6, abs=1e-4)
    assert decay_ratio(settling(0.3, 0.35e-9), 20e-12) == pytest.approx(0.3, abs=1e-4)


def test_decay_skips_the_rail():
    pw = np.concatenate([np.array([-0.6e-9, 0.4e-9, 1.4e-9, 2.4e-9]), settling(0.5, 0.3e-9)])
    assert decay_ratio(pw, 20e-12) == pytest.approx(0.5, abs=1e-4)


def test_decay_growing_error_fails():
    cycles = np.arange(40)
    pw = 3e-9 + 0.1e-9 * (-1.0) ** cycles * 1.05 ** cycles
    with pytest.raises(MeasError):
        decay_ratio(pw, 20e-12)


def test_decay_needs_cycles_above_the_floor():
    with pytest.raises(MeasError):
        decay_ratio(np.full(30, 3e-9), 20e-12)
    with pytest.raises(MeasError):
        decay_ratio(np.full(30, 3e-9) + np.r_[1e-9, np.zeros(29)], 20e-12)
    with pytest.raises(MeasError):
        decay_ratio(settling(0.5, 0.3e-9)[:10], 20e-12)
    with pytest.raises(MeasError):
        decay_ratio(np.r_[settling(0.5, 0.3e-9), np.nan], 20e-12)


# LOCK VERDICT

def test_lock_verdict_on_decaying_width():
    ref, fb = decaying()
    verdict = lock_verdict(ref, fb, step_time=0.0)
    assert verdict["locked"] == 1
    assert verdict["slips"] == 0
    assert verdict["pw_lock_ns"] == pytest.approx(3.3, abs=1e-6)
    assert verdict["pw_spread_ps"] < 1e-3

    # the last cycle with an error above 5 % of the 2 ns first error is cycle 5 (0.6^5 = 0.078)
    assert verdict["settle_ns"] == pytest.approx(ref[5] * 1e9, abs=1e-6)


def test_lock_verdict_negative_width():
    ref, fb = decaying(pw_lock=-0.3e-9, error=-1e-9)
    verdict = lock_verdict(ref, fb, step_time=0.0)
    assert verdict["locked"] == 1
    assert verdict["pw_lock_ns"] == pytest.approx(-0.3, abs=1e-6)


def test_lock_verdict_still_moving():
    ref, fb = decaying(ratio=0.99)
    verdict = lock_verdict(ref, fb, step_time=0.0)
    assert verdict["locked"] == 0
    assert verdict["settle_ns"] == pytest.approx(ref[-1] * 1e9, abs=1e-6)


@pytest.mark.parametrize("where", [-16, -1])
@pytest.mark.parametrize("offset", [25e-12, -30e-12])
def test_lock_verdict_outlier_first_or_last_in_window(where, offset):
    ref, fb = decaying()
    fb[where] += offset
    verdict = lock_verdict(ref, fb, step_time=0.0)
    assert verdict["locked"] == 0
    assert verdict["pw_spread_ps"] == pytest.approx(abs(offset) * 1e12, abs=0.01)


def test_lock_verdict_outlier_just_before_window_passes():
    ref, fb = decaying()
    fb[-17] += 30e-12
    assert lock_verdict(ref, fb, step_time=0.0)["locked"] == 1


@pytest.mark.parametrize("direction", ["missing", "extra"])
def test_lock_verdict_slip_in_window(direction):
    ref, fb = decaying()
    if direction == "missing":
        fb = np.delete(fb, len(fb) - 6)
    else:
        fb = np.sort(np.append(fb, ref[-6] - np.array([8e-9, 4e-9])))
    verdict = lock_verdict(ref, fb, step_time=0.0)
    assert verdict["locked"] == 0
    assert verdict["slips_in_window"] == 1


def test_lock_verdict_counts_slips_only_after_the_step():
    ref, fb = decaying()
    fb = np.delete(fb, 2)
    assert lock_verdict(ref, fb, step_time=0.0)["slips"] == 1
    verdict = lock_verdict(ref, fb, step_time=ref[4])
    assert verdict["slips"] == 0
    assert verdict["locked"] == 1


def test_lock_verdict_dead_fb_fails():
    ref, fb = decaying()
    verdict = lock_verdict(ref, fb[fb < ref[-10]], step_time=0.0)
    assert verdict["locked"] == 0
    assert verdict["slips"] >= 9


def test_lock_verdict_record_ending_before_last_fb():
    ref, fb = decaying()
    assert lock_verdict(ref, fb[:-1], step_time=0.0)["locked"] == 1


def test_lock_verdict_settle_after_later_step():
    step_time = ref_edges()[20] - 1e-9
    ref = ref_edges()
    cycles = np.arange(len(ref)) - 20
    widths = np.where(cycles < 0, 3.3e-9, 3.3e-9 + 1e-9 * 0.7 ** np.maximum(cycles, 0))
    verdict = lock_verdict(ref, ref + widths, step_time=step_time)
    # 0.7^8 = 0.058 is the last above 5 %
    assert verdict["settle_ns"] == pytest.approx((ref[28] - step_time) * 1e9, abs=1e-6)


def test_lock_verdict_settle_runs_to_the_last_slip():
    ref, fb = pull_in_with_slip()
    verdict = lock_verdict(ref, fb, step_time=0.0)
    assert verdict["settle_ns"] >= 49.0


def test_lock_verdict_rejects_bad_arguments():
    ref, fb = decaying()
    with pytest.raises(MeasError):
        lock_verdict(ref, fb, step_time=np.nan)
    with pytest.raises(MeasError, match="window"):
        lock_verdict(ref, fb, step_time=ref[-10])
    with pytest.raises(MeasError):
        lock_verdict([], fb, step_time=0.0)
    with pytest.raises(MeasError):
        lock_verdict(ref, fb[::-1], step_time=0.0)
    with pytest.raises(MeasError):
        lock_verdict(ref, np.r_[fb[:-1], np.nan], step_time=0.0)
    with pytest.raises(MeasError, match="window"):
        lock_verdict(ref, fb, step_time=0.0, window=16.5)
    with pytest.raises(MeasError):
        lock_verdict(ref, fb, step_time="late")
    with pytest.raises(MeasError):
        lock_verdict(ref, fb, step_time=0.0, tolerance=0.0)
    with pytest.raises(MeasError, match="not an array"):
        lock_verdict(["1e-9", "x"], fb, step_time=0.0)


# MODEL AGAINST TRANSISTORS

def response(ratio, step=2e-9, lock=3.3e-9, cycles=40):
    return lock + step * ratio ** np.arange(cycles)


def test_agreement_identical_responses():
    widths = response(0.6)
    result = step_agreement(widths, 3.3e-9, widths + 0.5e-9, 3.8e-9)
    assert result["step_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["ratio_transistor"] == pytest.approx(0.6, abs=1e-4)


def test_agreement_known_bandwidth_and_sequence_error():
    # g = 0.4 on transistors, 0.5 in the model: 25 % in bandwidth. The largest difference of
    # 2 (0.6^k - 0.5^k) ns is at k = 2, 0.22 ns, 11 % of the 2 ns step.
    result = step_agreement(response(0.6), 3.3e-9, response(0.5), 3.3e-9)
    assert result["bandwidth_error_pct"] == pytest.approx(25.0, abs=0.01)
    assert result["sequence_error_pct"] == pytest.approx(11.0, abs=0.01)
    assert result["step_error_pct"] == pytest.approx(25.0, abs=0.01)
    # against the transistors' g, so the swapped pair gives 20 %
    swapped = step_agreement(response(0.5), 3.3e-9, response(0.6), 3.3e-9)
    assert swapped["bandwidth_error_pct"] == pytest.approx(20.0, abs=0.01)
    # 0.5^5 = 3.1 % is the first cycle within 5 % of the step, so six cycles are compared
    assert swapped["compared_cycles"] == 6


def test_agreement_sequence_error_can_dominate():
    transistor = response(0.6)
    model = transistor.copy()
    model[1] += 0.6e-9          # 30 % of the step, in the compared span
    result = step_agreement(transistor, 3.3e-9, model, 3.3e-9)
    assert result["sequence_error_pct"] == pytest.approx(30.0, abs=1e-6)
    assert result["step_error_pct"] == pytest.approx(30.0, abs=1e-6)


def test_agreement_ignores_differences_after_the_decay():
    transistor = response(0.6)
    model = transistor.copy()
    model[30] += 0.3e-9
    late = step_agreement(transistor, 3.3e-9, model, 3.3e-9)
    assert late["sequence_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_agreement_negative_step():
    result = step_agreement(response(0.6, step=-1.5e-9), 3.3e-9, response(0.5, step=-1.5e-9), 3.3e-9)
    assert result["bandwidth_error_pct"] == pytest.approx(25.0, abs=0.01)


def test_agreement_rejects_bad_input():
    widths = response(0.6)
    with pytest.raises(MeasError, match="shape"):
        step_agreement(widths, 3.3e-9, widths[:-1], 3.3e-9)
    with pytest.raises(MeasError, match="too small"):
        step_agreement(response(0.6, step=50e-12), 3.3e-9, widths, 3.3e-9)
    with pytest.raises(MeasError):
        step_agreement(np.r_[widths[:-1], np.nan], 3.3e-9, widths, 3.3e-9)
    with pytest.raises(MeasError):
        step_agreement(widths, "lock", widths, 3.3e-9)
    with pytest.raises(MeasError):
        step_agreement(widths, 3.3e-9, np.full(40, 3.3e-9) + 1e-9 * 1.05 ** np.arange(40), 3.3e-9)


# SHORT RUN IN LOCK

def geometric(final=4e-9, error=0.5e-9, ratio=0.77, count=11):
    return final + error * ratio ** np.arange(count)


@pytest.mark.parametrize("error", [0.5e-9, -0.5e-9])
def test_short_decay_known_ratio_and_final_either_sign(error):
    ratio, final = short_decay(geometric(error=error), 20e-12)
    assert ratio == pytest.approx(0.77, abs=1e-9)
    assert final == pytest.approx(4e-9, abs=1e-16)


def test_short_decay_tells_a_ratio_from_its_square():
    assert short_decay(geometric(ratio=0.5), 20e-12)[0] == pytest.approx(0.5, abs=1e-9)
    assert short_decay(geometric(ratio=0.25, error=2e-9), 20e-12)[0] == pytest.approx(0.25, abs=1e-9)


def test_short_decay_stops_at_the_noise_floor():
    # from the tenth step on the steps are below 10 ps, and from the twelfth the width has 1 ps of ripple
    widths = geometric(count=16)
    widths[12:] += 1e-12 * np.array([1, -1, 1, -1])
    ratio, final = short_decay(widths, 20e-12)
    assert ratio == pytest.approx(0.77, abs=1e-6)
    assert final == pytest.approx(4e-9, abs=1e-14)


def test_short_decay_rejects_a_wrong_sign():
    # a correction that overshoots every cycle (ratio -0.6) or an error that grows
    with pytest.raises(MeasError, match="change sign"):
        short_decay(4e-9 + 0.5e-9 * (-0.6) ** np.arange(11), 20e-12)
    with pytest.raises(MeasError, match="does not decay"):
        short_decay(geometric(ratio=1.1), 20e-12)


def test_short_decay_garbled_input():
    with pytest.raises(MeasError):
        short_decay(geometric(count=4), 20e-12)
    widths = geometric()
    widths[3] = np.nan
    with pytest.raises(MeasError):
        short_decay(widths, 20e-12)
    with pytest.raises(MeasError):
        short_decay(geometric(), 0)
    with pytest.raises(MeasError, match="at least 3"):
        short_decay(np.full(11, 4e-9), 20e-12)


def test_short_step_agreement_same_response():
    widths = geometric()
    result = short_step_agreement(widths, widths - 0.1e-9, 3.9e-9)
    assert result["step_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["lock_transistor"] == pytest.approx(4e-9, abs=1e-16)
    assert result["step"] == pytest.approx(0.5e-9, abs=1e-16)


def test_short_step_agreement_bandwidth_error_in_both_orders():
    slow, fast = geometric(ratio=0.8), geometric(ratio=0.6)
    # g = 0.2 on transistors and 0.4 in the model: twice too fast is 100 %; the other way 50 %
    assert short_step_agreement(slow, fast, 4e-9)["bandwidth_error_pct"] == pytest.approx(100, abs=1e-6)
    assert short_step_agreement(fast, slow, 4e-9)["bandwidth_error_pct"] == pytest.approx(50, abs=1e-6)


def test_short_step_agreement_sequence_error():
    widths = geometric()
    model = widths.copy()
    model[2] += 0.05e-9
    result = short_step_agreement(widths, model, 4e-9)
    assert result["sequence_error_pct"] == pytest.approx(10, abs=1e-6)


def test_short_step_agreement_garbled_input():
    with pytest.raises(MeasError, match="shape"):
        short_step_agreement(geometric(), geometric(count=10), 4e-9)
    with pytest.raises(MeasError, match="too small"):
        short_step_agreement(geometric(error=95e-12, ratio=0.5), geometric(error=95e-12, ratio=0.5), 4e-9)
    model = geometric()
    model[0] = np.inf
    with pytest.raises(MeasError):
        short_step_agreement(geometric(), model, 4e-9)


def test_cycle_counts_right_and_wrong():
    ref = 1e-9 + T_REF * np.arange(11)
    fb = ref + 4e-9
    clk = 0.3e-9 + 2e-9 * np.arange(90)
    counts = cycle_counts(ref, fb, clk, 8)
    assert counts["right"] and counts["clk"] == 80 and counts["clk_expected"] == 80
    assert list(counts["fb"]) == [1] * 10
    # one FB edge lost (a slip), or the ring 5 % fast
    assert not cycle_counts(ref, np.delete(fb, 4), clk, 8)["right"]
    fast = 0.3e-9 + 1.9e-9 * np.arange(95)
    assert not cycle_counts(ref, fb, fast, 8)["right"]
    # a divide by 4 with the same edges is wrong as well
    assert not cycle_counts(ref, fb, clk, 4)["right"]


def test_cycle_counts_garbled_input():
    ref = 1e-9 + T_REF * np.arange(11)
    with pytest.raises(MeasError):
        cycle_counts(ref[::-1], ref + 4e-9, ref, 8)
    with pytest.raises(MeasError):
        cycle_counts(ref, ref + 4e-9, ref, 0)
    with pytest.raises(MeasError):
        cycle_counts(ref[:1], ref + 4e-9, ref, 8)


# LOCK RUN AGAINST THE SETTLING RUN

@pytest.mark.parametrize("error", [0.5e-9, -0.5e-9])
def test_lock_run_check_healthy_step_either_sign(error):
    # the settling run locks 30 ps from the transistors, inside the 60 ps bound
    result = lock_run_check(geometric(error=error), 4.03e-9, 60e-12)
    assert result["passed"] and result["problems"] == []
    assert result["offset"] == pytest.approx(-30e-12, abs=1e-15)
    assert result["share_left"] == pytest.approx(0.77 ** 10, abs=1e-6)
    assert result["share_fit"] == pytest.approx(0.77 ** 10, abs=1e-6)


def test_lock_run_check_judges_cycles_beyond_the_bound():
    # 0.5 ns 0.77^k - 30 ps exceeds 60 ps up to k = 6
    assert lock_run_check(geometric(), 4.03e-9, 60e-12)["judged"] == 7


@pytest.mark.parametrize("settled", [4.08e-9, 3.92e-9])
def test_lock_run_check_fails_a_decay_toward_a_width_beyond_the_bound(settled):
    result = lock_run_check(geometric(), settled, 60e-12)
    assert not result["passed"]
    assert result["offset"] == pytest.approx(4e-9 - settled, abs=1e-15)
    assert any("beyond 60 ps" in problem for problem in result["problems"])


def test_lock_run_check_fails_a_stalled_decay():
    # five cycles of decay, then a drift of 3 ps a cycle, below the fit's floor
    widths = geometric()
    widths[6:] = widths[5] - 3e-12 * np.arange(1, 6)
    result = lock_run_check(widths, 4e-9, 60e-12)
    assert not result["passed"]
    assert any("left after 10 cycles" in problem for problem in result["problems"])


def test_lock_run_check_fails_a_turn_away_from_the_lock_width():
    # three steps toward 4 ns, a pause, then a step back up while 95 ps away, then down again
    widths = np.array([4.5, 4.3, 4.15, 4.1, 4.095, 4.25, 4.2, 4.15, 4.11, 4.08, 4.06]) * 1e-9
    result = lock_run_check(widths, 4.0e-9, 60e-12)
    assert not result["passed"]
    assert result["wrong"] == [4]


def test_lock_run_check_fails_a_step_within_the_bound():
    result = lock_run_check(geometric(error=0.2e-9), 4e-9, 250e-12)
    assert not result["passed"]
    assert any("no cycle" in problem for problem in result["problems"])


def test_lock_run_check_garbled_or_short_input():
    with pytest.raises(MeasError):
        lock_run_check(geometric(count=4), 4e-9, 60e-12)
    widths = geometric()
    widths[5] = np.nan
    with pytest.raises(MeasError):
        lock_run_check(widths, 4e-9, 60e-12)
    with pytest.raises(MeasError):
        lock_run_check(geometric(), float("nan"), 60e-12)
    with pytest.raises(MeasError, match="positive"):
        lock_run_check(geometric(), 4e-9, 0)
    with pytest.raises(MeasError):
        lock_run_check("garbled", 4e-9, 60e-12)
