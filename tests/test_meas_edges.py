import numpy as np
import pytest

from meas import MeasError
from meas.edges import crossings, duty, min_phase, period_and_frequency


def clock(frequency, high_share, cycles=20, points=400, slew=0.02, phase=0.0):
    """Trapezoid clock, 0 to 1.2 V, rising through 0.6 V at whole periods plus phase."""
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    x = (t * frequency - phase) % 1
    rise = np.clip((x + slew / 2) / slew, 0, 1)
    fall = np.clip((high_share + slew / 2 - x) / slew, 0, 1)
    wrap = np.clip((x - (1 - slew / 2)) / slew, 0, 1)
    return t, 1.2 * np.maximum(np.minimum(rise, fall), wrap)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_of_square_wave():
    t, v = clock(500e6, 0.3)
    rises = crossings(t, v, 0.6, "rise")
    falls = crossings(t, v, 0.6, "fall")
    assert rises[:3] == pytest.approx([2e-9, 4e-9, 6e-9], abs=1e-15)
    assert falls[:3] == pytest.approx([0.6e-9, 2.6e-9, 4.6e-9], abs=1e-15)


def test_crossings_reject_bad_input():
    with pytest.raises(MeasError):
        crossings([], [], 0.6, "rise")
    with pytest.raises(MeasError):
        crossings([0, 1, 2], [0, np.nan, 1], 0.6, "rise")
    with pytest.raises(MeasError, match="monotonic"):
        crossings([0, 2, 1], [0, 1, 0], 0.6, "rise")
    with pytest.raises(MeasError):
        crossings([0, 1, 2], [0, 1], 0.6, "rise")
    with pytest.raises(MeasError, match="edge"):
        crossings([0, 1, 2], [0, 1, 0], 0.6, "up")
    with pytest.raises(MeasError, match="not an array"):
        crossings([0, 1, "2x"], [0, 1, 0], 0.6, "rise")
    with pytest.raises(MeasError, match="level"):
        crossings([0, 1, 2], [0, 1, 0], "high", "rise")


def test_period_and_frequency():
    t, v = clock(500e6, 0.5)
    period, frequency = period_and_frequency(crossings(t, v, 0.6, "rise"))
    assert period == pytest.approx(2e-9, rel=1e-9)
    assert frequency == pytest.approx(500e6, rel=1e-9)


def test_period_needs_two_increasing_edges():
    with pytest.raises(MeasError):
        period_and_frequency([1e-9])
    with pytest.raises(MeasError):
        period_and_frequency([])
    with pytest.raises(MeasError):
        period_and_frequency([2e-9, 1e-9, 3e-9])
    with pytest.raises(MeasError):
        period_and_frequency([1e-9, np.nan])


def test_duty_is_high_share():
    t, v = clock(500e6, 0.3, phase=0.25)
    assert duty(t, v, 0.6) == pytest.approx(30.0, abs=1e-6)
    assert duty(t, 1.2 - v, 0.6) == pytest.approx(70.0, abs=1e-6)


def test_duty_from_start():
    t, v = clock(500e6, 0.3, phase=0.25)
    t2, v2 = clock(500e6, 0.6, phase=0.25)
    joined = np.where(t < 10e-9, v, v2)
    # rises at 0.5 ns + 2 ns k, five cycles at 30 % before the switch, fourteen at 60 % after
    assert duty(t, joined, 0.6) == pytest.approx(100 * (5 * 0.3 + 14 * 0.6) / 19, abs=1e-6)
    assert duty(t, joined, 0.6, start=10e-9) == pytest.approx(60.0, abs=1e-6)


def test_duty_needs_whole_cycle():
    t, v = clock(500e6, 0.3, cycles=1, phase=0.25)
    with pytest.raises(MeasError, match="whole cycle"):
        duty(t, v, 0.6)
    with pytest.raises(MeasError):
        duty(t, np.zeros_like(t), 0.6)


def short_phase(level_during_glitch):
    # 1 GHz clock whose cycle 5 carries a 100 ps glitch phase at the given level
    t, v = clock(1e9, 0.5, cycles=10)
    glitch = (t > 5.2e-9) & (t < 5.3e-9) if level_during_glitch == "low" else (t > 5.7e-9) & (t < 5.8e-9)
    v = v.copy()
    v[glitch] = 0.0 if level_during_glitch == "low" else 1.2
    return t, v


@pytest.mark.parametrize("level_during_glitch", ["high", "low"])
def test_min_phase_finds_short_phase(level_during_glitch):
    t, v = short_phase(level_during_glitch)
    assert min_phase(t, v, 0.6) == pytest.approx(0.1e-9, abs=3e-12)


def test_min_phase_short_high_then_short_low():
    t, v = clock(1e9, 0.2, cycles=10)
    assert min_phase(t, v, 0.6) == pytest.approx(0.2e-9, abs=1e-12)
    assert min_phase(t, 1.2 - v, 0.6) == pytest.approx(0.2e-9, abs=1e-12)
    t, v = clock(1e9, 0.7, cycles=10)
    assert min_phase(t, v, 0.6) == pytest.approx(0.3e-9, abs=1e-12)


def test_min_phase_ignores_partial_phases_at_ends():
    t = np.array([0.0, 1.0, 2.0, 12.0, 13.0, 14.0])
    v = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert min_phase(t, v, 0.5) == pytest.approx(11.0)
    with pytest.raises(MeasError):
        min_phase(t[:3], v[:3], 0.5)
