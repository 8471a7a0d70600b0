import numpy as np
import pytest

from meas import MeasError
from meas.duty import duty_pct, edges, phases, shortest_phase


def clock(frequency, high_share, cycles=20, points=400, slew=0.02, phase=0.0):
    """Trapezoid clock, 0 to 1.2 V, rising through 0.6 V at whole periods plus phase."""
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    x = (t * frequency - phase) % 1
    rise = np.clip((x + slew / 2) / slew, 0, 1)
    fall = np.clip((high_share + slew / 2 - x) / slew, 0, 1)
    wrap = np.clip((x - (1 - slew / 2)) / slew, 0, 1)
    return t, 1.2 * np.maximum(np.minimum(rise, fall), wrap)


# DUTY

def test_duty_of_known_clock():
    t, v = clock(500e6, 0.47, phase=0.25)
    duty, cycles = duty_pct(t, v, 0.6, 0, t[-1])
    assert duty == pytest.approx(47.0, abs=1e-6)
    assert cycles == 19


def test_duty_catches_swapped_edges():
    t, v = clock(500e6, 0.47, phase=0.25)
    assert duty_pct(t, 1.2 - v, 0.6, 0, t[-1])[0] == pytest.approx(53.0, abs=1e-6)


def test_duty_counts_whole_cycles_only():
    # the window starts inside a high phase and ends inside a low phase
    t, v = clock(500e6, 0.3, phase=0.25)
    duty, cycles = duty_pct(t, v, 0.6, 0.8e-9, 21.5e-9)
    assert duty == pytest.approx(30.0, abs=1e-6)
    assert cycles == 9


def test_duty_reads_its_own_window():
    t, v = clock(500e6, 0.3, phase=0.25)
    _, v2 = clock(500e6, 0.6, phase=0.25)
    joined = np.where(t < 20e-9, v, v2)
    assert duty_pct(t, joined, 0.6, 0, 19e-9)[0] == pytest.approx(30.0, abs=1e-6)
    assert duty_pct(t, joined, 0.6, 20e-9, t[-1])[0] == pytest.approx(60.0, abs=1e-6)


def test_duty_needs_enough_cycles():
    t, v = clock(500e6, 0.5, phase=0.25)
    with pytest.raises(MeasError, match="need 12"):
        duty_pct(t, v, 0.6, 0, 10e-9, least_cycles=12)
    with pytest.raises(MeasError, match="no whole cycle"):
        duty_pct(t, v, 0.6, 0.6e-9, 2.2e-9)


def test_duty_of_a_stopped_clock_fails():
    t = np.linspace(0, 40e-9, 1001)
    with pytest.raises(MeasError):
        duty_pct(t, np.full_like(t, 1.2), 0.6, 0, 40e-9)


# PHASES

def test_phases_of_known_clock():
    t, v = clock(500e6, 0.3, phase=0.25)
    found = phases(t, v, 0.6, 0, t[-1])
    assert found["high"] == pytest.approx(np.full(len(found["high"]), 0.6e-9), abs=1e-15)
    assert found["low"] == pytest.approx(np.full(len(found["low"]), 1.4e-9), abs=1e-15)
    assert found["high_start"][:2] == pytest.approx([0.5e-9, 2.5e-9], abs=1e-15)


def test_shortest_phase_high_and_low():
    t, v = clock(600e6, 0.45, phase=0.25)
    length, kind, at = shortest_phase(t, v, 0.6, 0, t[-1])
    assert length == pytest.approx(0.45 / 600e6, abs=1e-15)
    assert kind == "high"
    length, kind, _ = shortest_phase(t, 1.2 - v, 0.6, 0, t[-1])
    assert length == pytest.approx(0.45 / 600e6, abs=1e-15)
    assert kind == "low"


def dip(t, v, start, length):
    """A low runt cut into the record from start."""
    out = v.copy()
    out[(t > start) & (t < start + length)] = 0.0
    return out


def test_shortest_phase_picks_the_worst_in_either_order():
    # high phases run from 0.5 ns + 2k ns for 1 ns; a dip cuts a low runt into one of them
    t, v = clock(500e6, 0.5, phase=0.25)
    small_first = dip(t, dip(t, v, 8.85e-9, 0.2e-9), 16.8e-9, 0.3e-9)
    small_last = dip(t, dip(t, v, 8.8e-9, 0.3e-9), 16.85e-9, 0.2e-9)
    length, kind, at = shortest_phase(t, small_first, 0.6, 0, t[-1])
    assert length == pytest.approx(0.2e-9, abs=6e-12)
    assert kind == "low" and at == pytest.approx(8.85e-9, abs=6e-12)
    length, kind, at = shortest_phase(t, small_last, 0.6, 0, t[-1])
    assert length == pytest.approx(0.2e-9, abs=6e-12)
    assert kind == "low" and at == pytest.approx(16.85e-9, abs=6e-12)


def test_shortest_phase_ignores_a_runt_outside_the_window():
    t, v = clock(500e6, 0.5, phase=0.25)
    cut = dip(t, v, 8.85e-9, 0.2e-9)
    assert shortest_phase(t, cut, 0.6, 10e-9, t[-1])[0] == pytest.approx(1e-9, abs=1e-12)


def test_shortest_phase_catches_a_factor_of_two():
    t, v = clock(600e6, 0.5, phase=0.25)
    t2, v2 = clock(1200e6, 0.5, cycles=40, phase=0.25)
    assert shortest_phase(t, v, 0.6, 0, t[-1])[0] == pytest.approx(0.8333e-9, abs=1e-12)
    assert shortest_phase(t2, v2, 0.6, 0, t2[-1])[0] == pytest.approx(0.41667e-9, abs=1e-12)


# BAD INPUT

def test_bad_window_fails():
    t, v = clock(500e6, 0.5)
    with pytest.raises(MeasError, match="empty window"):
        duty_pct(t, v, 0.6, 10e-9, 5e-9)
    with pytest.raises(MeasError, match="not finite"):
        shortest_phase(t, v, 0.6, 0, np.nan)
    with pytest.raises(MeasError, match="not numbers"):
        edges(t, v, 0.6, "start", 5e-9)


def test_garbled_or_missing_record_fails():
    t, v = clock(500e6, 0.5)
    with pytest.raises(MeasError):
        duty_pct([], [], 0.6, 0, 1e-9)
    with pytest.raises(MeasError):
        phases(t[:-1], v, 0.6, 0, t[-1])
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasError):
        duty_pct(t, garbled, 0.6, 0, t[-1])
    with pytest.raises(MeasError, match="monotonic"):
        shortest_phase(t[::-1], v, 0.6, 0, t[-1])
    with pytest.raises(MeasError):
        shortest_phase(t, v, "half", 0, t[-1])


def test_one_edge_is_no_phase():
    t = np.linspace(0, 10e-9, 101)
    step = np.where(t > 5e-9, 1.2, 0.0)
    with pytest.raises(MeasError, match="no whole"):
        shortest_phase(t, step, 0.6, 0, 10e-9)
