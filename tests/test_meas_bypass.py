import numpy as np
import pytest

from meas import MeasError
from meas.bypass import (first_following_edge, path_delay, ref_lead, shortest_phase, switch_agreement,
                         switch_periods)

T_REF = 16e-9
RISE_DELAY = 350e-12
FALL_DELAY = 330e-12


def clock_edges(period, high, first, stop):
    rises = np.arange(first, stop, period)
    return rises, rises + high


def switch(byp_period=1 / 600e6, byp_first=0.41e-9, loop_stop=180e-9, stop=260e-9):
    """Loop edges until loop_stop, then CLK low, then BYP from its first rise after 200 ns."""
    ring_rises, ring_falls = clock_edges(2e-9, 1e-9, 0.2e-9, stop)
    byp_rises, byp_falls = clock_edges(byp_period, byp_period / 2, byp_first, stop)
    loop_rises = ring_rises[ring_rises + 1e-9 < loop_stop] + 0.3e-9
    loop_falls = ring_falls[ring_falls < loop_stop] + 0.3e-9
    start = byp_rises[byp_rises > 200e-9][0]
    out_rises = byp_rises[(byp_rises >= start) & (byp_rises + RISE_DELAY < stop)] + RISE_DELAY
    out_falls = byp_falls[(byp_falls > start) & (byp_falls + FALL_DELAY < stop)] + FALL_DELAY
    clk_rises = np.concatenate([loop_rises, out_rises])
    clk_falls = np.concatenate([loop_falls, out_falls])
    return byp_rises, byp_falls, clk_rises, clk_falls, start + RISE_DELAY


# PATH DELAY AND FIRST EDGE

def test_first_edge_known_answer_600():
    byp_rises, byp_falls, clk_rises, clk_falls, expected = switch()
    time, kind, rise, fall = first_following_edge(byp_rises, byp_falls, clk_rises, clk_falls)
    assert time == pytest.approx(expected, abs=1e-15)
    assert kind == "rise"
    assert rise == pytest.approx(RISE_DELAY, abs=1e-15)
    assert fall == pytest.approx(FALL_DELAY, abs=1e-15)


def test_first_edge_known_answer_50():
    byp_rises, byp_falls, clk_rises, clk_falls, expected = switch(byp_period=20e-9, byp_first=3.7e-9, stop=330e-9)
    time, kind, _, _ = first_following_edge(byp_rises, byp_falls, clk_rises, clk_falls)
    assert time == pytest.approx(203.7e-9 + RISE_DELAY, abs=1e-15)
    assert time == pytest.approx(expected, abs=1e-15)
    assert kind == "rise"


def test_first_edge_swapped_source_edges_give_other_delays():
    # Rises taken for falls: the delays come out half a BYP period off, not the path's
    byp_rises, byp_falls, clk_rises, clk_falls, _ = switch()
    _, _, rise, fall = first_following_edge(byp_falls, byp_rises, clk_rises, clk_falls)
    assert rise != pytest.approx(RISE_DELAY, abs=100e-12)
    assert fall != pytest.approx(FALL_DELAY, abs=100e-12)


def test_first_edge_stops_at_a_loop_edge():
    # A loop edge right before the switch that does not fit BYP ends the run
    byp_rises, byp_falls, clk_rises, clk_falls, expected = switch()
    time, _, _, _ = first_following_edge(byp_rises, byp_falls, clk_rises, clk_falls)
    assert time > clk_falls[clk_falls < expected][-1]


def test_output_still_on_the_loop_fails():
    ring_rises, ring_falls = clock_edges(2e-9, 1e-9, 0.2e-9, 260e-9)
    byp_rises, byp_falls = clock_edges(1 / 600e6, 0.83e-9, 0.41e-9, 260e-9)
    with pytest.raises(MeasError, match="does not follow"):
        first_following_edge(byp_rises, byp_falls, ring_rises + 0.3e-9, ring_falls + 0.3e-9)


def test_first_edge_with_one_byp_cycle_after_it():
    # The record ends just after the third BYP edge at CLK, as the bench's run does at 50 MHz
    byp_rises, byp_falls, clk_rises, clk_falls, expected = switch(byp_period=20e-9, byp_first=3.7e-9,
                                                                  stop=223.7e-9 + 0.5e-9)
    assert len(clk_rises[clk_rises > 200e-9]) == 2 and len(clk_falls[clk_falls > 200e-9]) == 1
    time, kind, rise, fall = first_following_edge(byp_rises, byp_falls, clk_rises, clk_falls)
    assert time == pytest.approx(expected, abs=1e-15)
    assert kind == "rise"
    assert (rise, fall) == pytest.approx((RISE_DELAY, FALL_DELAY), abs=1e-15)


def test_first_edge_needs_three_following_edges():
    # Two edges fit any pair of delays, so they prove nothing
    byp_rises, byp_falls, clk_rises, clk_falls, _ = switch(byp_period=20e-9, byp_first=3.7e-9,
                                                           stop=213.7e-9 + 0.5e-9)
    with pytest.raises(MeasError, match="2 edges"):
        first_following_edge(byp_rises, byp_falls, clk_rises, clk_falls)
    byp_rises, byp_falls, clk_rises, clk_falls, _ = switch()
    with pytest.raises(MeasError, match="at least 3"):
        first_following_edge(byp_rises, byp_falls, clk_rises, clk_falls, least=2)


def test_path_delay_needs_tail_edges():
    with pytest.raises(MeasError, match="edges"):
        path_delay(np.array([1e-9, 2e-9, 3e-9]), np.array([1.3e-9, 2.3e-9]))
    with pytest.raises(MeasError, match="no source edge"):
        path_delay(np.array([5e-9, 6e-9]), np.array([1.3e-9, 5.3e-9, 6.3e-9]))


def test_garbled_edges_fail():
    byp_rises, byp_falls, clk_rises, clk_falls, _ = switch()
    garbled = clk_rises.copy()
    garbled[-2] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        first_following_edge(byp_rises, byp_falls, garbled, clk_falls)
    with pytest.raises(MeasError, match="increasing"):
        first_following_edge(byp_rises[::-1], byp_falls, clk_rises, clk_falls)
    with pytest.raises(MeasError, match="not an array"):
        first_following_edge(["x"], byp_falls, clk_rises, clk_falls)
    with pytest.raises(MeasError):
        first_following_edge(byp_rises, byp_falls, [], clk_falls)
    with pytest.raises(MeasError, match="alternate"):
        first_following_edge(byp_rises, byp_falls, clk_rises, np.delete(clk_falls, -5))


# SWITCH TIME

def test_switch_periods_known_answer():
    ref_rises = np.arange(10) * T_REF + 1e-9
    assert switch_periods(ref_rises, 145e-9 + 80.35e-9, T_REF) == pytest.approx(80.35e-9 / T_REF, rel=1e-12)
    # A factor of two in the period or an edge of the wrong REF cycle shows
    assert switch_periods(ref_rises, 225.35e-9, T_REF) == pytest.approx(5.021875, abs=1e-9)


def test_switch_periods_fails_without_ref_or_with_ref_running():
    with pytest.raises(MeasError, match="no REF edge"):
        switch_periods(np.array([300e-9, 316e-9]), 200e-9, T_REF)
    with pytest.raises(MeasError, match="still runs"):
        switch_periods(np.arange(20) * T_REF, 200e-9, T_REF)
    with pytest.raises(MeasError, match="positive"):
        switch_periods(np.arange(5) * T_REF, 200e-9, 0)


# SHORTEST PHASE

def square(marks, stop, step=5e-12):
    """Clock from alternating (rise, fall) times, 0 to 1.2 V with 40 ps edges."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for rise, fall in marks:
        v = np.maximum(v, np.clip((t - rise) / 40e-12 + 0.5, 0, 1) * np.clip((fall - t) / 40e-12 + 0.5, 0, 1))
    return t, 1.2 * v


def test_shortest_phase_known_answer():
    t, v = square([(1e-9, 2e-9), (3e-9, 4e-9), (5e-9, 5.8e-9), (7e-9, 8e-9)], 10e-9)
    width, kind, start = shortest_phase(t, v, 0.6, 0, 10e-9)
    assert width == pytest.approx(0.8e-9, abs=1e-12)
    assert kind == "high"
    assert start == pytest.approx(5e-9, abs=1e-12)


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_shortest_phase_picks_the_worst_in_both_orders(order):
    # One short high phase (0.85 ns) and one shorter low phase (0.82 ns)
    if order == "high first":
        marks = [(1e-9, 2e-9), (3e-9, 3.85e-9), (5e-9, 6e-9), (6.82e-9, 8e-9)]
        expected_start = 6e-9
    else:
        marks = [(1e-9, 2e-9), (2.82e-9, 4e-9), (5e-9, 5.85e-9), (7e-9, 8e-9)]
        expected_start = 2e-9
    t, v = square(marks, 10e-9)
    width, kind, start = shortest_phase(t, v, 0.6, 0, 10e-9)
    assert width == pytest.approx(0.82e-9, abs=1e-12)
    assert kind == "low"
    assert start == pytest.approx(expected_start, abs=1e-12)


def test_shortest_phase_leaves_out_cut_phases():
    # The runt at 2 ns lies outside the window, and the phase cut by its edge is not counted
    t, v = square([(1e-9, 1.3e-9), (3e-9, 4e-9), (5e-9, 6e-9)], 8e-9)
    width, _, _ = shortest_phase(t, v, 0.6, 2.5e-9, 8e-9)
    assert width == pytest.approx(1e-9, abs=1e-12)


def test_shortest_phase_fails_on_bad_input():
    t, v = square([(1e-9, 2e-9)], 4e-9)
    with pytest.raises(MeasError, match="no whole"):
        shortest_phase(t, v, 0.6, 2.5e-9, 4e-9)
    with pytest.raises(MeasError, match="empty window"):
        shortest_phase(t, v, 0.6, 3e-9, 2e-9)
    v[10] = np.nan
    with pytest.raises(MeasError):
        shortest_phase(t, v, 0.6, 0, 4e-9)
    with pytest.raises(MeasError):
        shortest_phase(t[:-1], v, 0.6, 0, 4e-9)


# AGREEMENT WITH THE RTL

def test_switch_agreement_within_half_a_period():
    assert switch_agreement(6.88, 6.62, 0.5) == pytest.approx(0.26, abs=1e-12)
    assert switch_agreement(4.12, 4.40, 0.5) == pytest.approx(-0.28, abs=1e-12)


@pytest.mark.parametrize("periods, rtl", [(7.55, 6.95), (6.35, 6.95)])
def test_switch_agreement_fails_beyond_half_a_period_either_side(periods, rtl):
    with pytest.raises(MeasError, match="more than 0.5"):
        switch_agreement(periods, rtl, 0.5)


def test_switch_agreement_fails_on_bad_input():
    for periods, rtl in ((float("nan"), 6.9), (6.9, float("inf")), (None, 6.9), ("6.9", 6.9)):
        with pytest.raises(MeasError, match="not a finite number"):
            switch_agreement(periods, rtl, 0.5)


# REF AHEAD OF FB

def test_ref_lead_known_answer():
    ref = np.array([6.6e-9, 22.6e-9])
    fb = np.array([8.45e-9, 24.4e-9])
    assert ref_lead(ref, fb, 2e-9, 0.5e-9) == pytest.approx(1.85e-9, abs=1e-18)


def test_ref_lead_fails_when_fb_comes_first_or_far_off():
    ref = np.array([6.6e-9, 22.6e-9])
    with pytest.raises(MeasError, match="before the first REF rise"):
        ref_lead(ref, np.array([0.2e-9, 16.2e-9]), 2e-9, 0.5e-9)
    with pytest.raises(MeasError, match="leads FB by 3.000 ns"):
        ref_lead(ref, np.array([9.6e-9, 25.6e-9]), 2e-9, 0.5e-9)
    with pytest.raises(MeasError, match="leads FB by 1.000 ns"):
        ref_lead(ref, np.array([7.6e-9, 23.6e-9]), 2e-9, 0.5e-9)
    with pytest.raises(MeasError, match="no REF or no FB"):
        ref_lead(ref, np.array([]), 2e-9, 0.5e-9)
    with pytest.raises(MeasError, match="NaN"):
        ref_lead(ref, np.array([np.nan]), 2e-9, 0.5e-9)
