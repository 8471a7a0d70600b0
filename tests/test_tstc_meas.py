import numpy as np
import pytest

from meas import MeasError
from meas.tstc import chain_times, code_memory, recovery_time, threshold_voltage, window_ratio

VDD = 1.2
T = np.linspace(0, 20e-9, 20001)


def step(at, rise=50e-12):
    return np.clip((T - at) / rise, 0, 1) * VDD


def chain(up_at, t_dly, stages):
    taps = [step(up_at + t_dly)]
    for stage in stages:
        taps.append(step(up_at + t_dly + stage * len(taps)))
    return step(up_at), taps


def test_known_chain():
    up, taps = chain(1e-9, 0.6e-9, [1.0e-9] * 8)
    figures = chain_times(T, up, taps, VDD, 0.5e-9)
    assert figures["t_dly_ns"] == pytest.approx(0.6, abs=2e-3)
    assert figures["t_stage_ns"] == pytest.approx(1.0, abs=2e-3)
    assert figures["chain_ns"] == pytest.approx(8.6, abs=2e-3)


def test_slow_stage_found_wherever_it_sits():
    for slow in (0, 7):
        up = step(1e-9)
        times = [1.6e-9]
        for index in range(8):
            times.append(times[-1] + (1.3e-9 if index == slow else 0.9e-9))
        taps = [step(time) for time in times]
        figures = chain_times(T, up, taps, VDD, 0.5e-9)
        assert figures["t_stage_max_ns"] == pytest.approx(1.3, abs=2e-3)
        assert figures["chain_ns"] == pytest.approx(0.6 + 7 * 0.9 + 1.3, abs=2e-3)


def test_pulse_before_the_mark_is_skipped():
    up = np.maximum(step(1e-9) - step(2e-9), step(6e-9))
    taps = [step(6.5e-9 + 0.5e-9 * k) for k in range(9)]
    figures = chain_times(T, up, taps, VDD, 3e-9)
    assert figures["t_dly_ns"] == pytest.approx(0.5, abs=2e-3)


def test_garbled_chain_fails():
    up, taps = chain(1e-9, 0.6e-9, [1.0e-9] * 8)
    with pytest.raises(MeasError):
        chain_times(T, up, taps[:8], VDD, 0.5e-9)          # a tap missing
    with pytest.raises(MeasError):
        chain_times(T, up, taps[:8] + [np.zeros_like(T)], VDD, 0.5e-9)   # last tap never rises
    with pytest.raises(MeasError):
        chain_times(T, np.zeros_like(T), taps, VDD, 0.5e-9)            # no UP pulse
    with pytest.raises(MeasError):
        chain_times(T, up[:-5], taps, VDD, 0.5e-9)                     # unequal lengths


# CARRY-OVER AND MEMORY

ORDER = ["lock", "two", "six", "two", "lock", "six", "lock"]
SETTLED = {"lock": 3.7, "two": 2.1, "six": 5.8}


def trains(carry, memory, start=4.0, pulses=3):
    """Codes held after each pulse, with memory added to the first pulse of each train after the first."""
    segments, code = [], start
    for index, name in enumerate(ORDER):
        codes = []
        for pulse in range(pulses):
            code = carry * code + (1 - carry) * SETTLED[name]
            if pulse == 0 and index > 0:
                code += memory[index - 1]
            codes.append(code)
        segments.append(codes)
    return segments


def test_carry_over_without_memory():
    for carry in (0.06, 0.13, 0.26):
        result = code_memory(trains(carry, [0.0] * 6), ORDER)
        assert result["carry_over"] == pytest.approx(carry, abs=1e-9)
        assert result["settled"] == pytest.approx([SETTLED[name] for name in ORDER], abs=1e-9)
        assert max(abs(left) for left in result["memory"]) < 1e-9


def test_memory_is_found_with_its_sign():
    # the same code offset on a step and its reverse leaves the averaged share unchanged
    memory = [0.05, 0.0, 0.0, 0.05, -0.08, -0.08]
    result = code_memory(trains(0.13, memory), ORDER)
    assert result["carry_over"] == pytest.approx(0.13, abs=2e-3)
    assert result["memory"] == pytest.approx(memory, abs=6e-3)
    assert result["memory_lines"] == pytest.approx(-0.08, abs=6e-3)
    assert result["worst"] in (5, 6)


def test_worst_memory_in_either_order():
    for memory, worst in (([0.03, 0, -0.09, 0, 0, 0], -0.09), ([-0.09, 0, 0.03, 0, 0, 0], -0.09),
                          ([0.09, 0, -0.03, 0, 0, 0], 0.09), ([-0.03, 0, 0.09, 0, 0, 0], 0.09)):
        result = code_memory(trains(0.12, memory), ORDER)
        assert result["memory_lines"] == pytest.approx(worst, abs=0.025)


def test_memory_of_a_tenth_of_the_carry_is_seen():
    # a one-sided offset of 0.1 line must not vanish into the carry-over
    result = code_memory(trains(0.13, [0, 0.1, 0, 0, 0, 0]), ORDER)
    assert result["memory_lines"] == pytest.approx(0.1, abs=0.03)


def test_garbled_trains_fail():
    good = trains(0.13, [0.0] * 6)
    with pytest.raises(MeasError):
        code_memory(good[:2], ORDER[:2])                        # two trains
    with pytest.raises(MeasError):
        code_memory(good, ORDER[:-1])                           # a name missing
    with pytest.raises(MeasError):
        code_memory([codes[:2] for codes in good], ORDER)       # two pulses a train
    with pytest.raises(MeasError):
        code_memory(good[:3] + [[1.0, float("nan"), 1.0]] + good[4:], ORDER)
    with pytest.raises(MeasError):
        code_memory(good[:3] + [[1.0, "x", 1.0]] + good[4:], ORDER)
    with pytest.raises(MeasError):
        code_memory(good, ["lock", "lock"] + ORDER[2:])         # a width after itself
    with pytest.raises(MeasError):
        code_memory(good[:3], ORDER[:3])                        # no step taken both ways
    with pytest.raises(MeasError):
        code_memory(trains(0.8, [0.0] * 6), ORDER)              # carry-over beyond reason


# VBT RECOVERY

def test_recovery_of_a_decaying_kick():
    t = np.linspace(0, 40e-9, 4001)
    rest = 0.55
    kick = np.where(t > 10e-9, 0.02 * np.exp(-(t - 10e-9) / 3e-9), 0.0)
    for sign in (1, -1):
        v = rest + sign * kick
        time = recovery_time(t, v, rest, 10e-9, 1e-3)
        assert time == pytest.approx(3e-9 * np.log(20), abs=0.02e-9)


def test_recovery_counts_the_last_excursion():
    t = np.linspace(0, 40e-9, 4001)
    v = np.full_like(t, 0.5)
    v[(t > 12e-9) & (t < 13e-9)] += 5e-3
    v[(t > 20e-9) & (t < 21e-9)] -= 5e-3
    assert recovery_time(t, v, 0.5, 10e-9, 1e-3) == pytest.approx(11e-9, abs=0.02e-9)


def test_recovery_that_never_ends_fails():
    t = np.linspace(0, 40e-9, 4001)
    v = 0.5 + 0.02 * np.exp(-(t - 10e-9) / 30e-9)
    with pytest.raises(MeasError):
        recovery_time(t, v, 0.5, 10e-9, 1e-3)
    with pytest.raises(MeasError):
        recovery_time(t, v[:-1], 0.5, 10e-9, 1e-3)
    with pytest.raises(MeasError):
        recovery_time(t, v, 0.5, 50e-9, 1e-3)
    with pytest.raises(MeasError):
        recovery_time(t, v, 0.5, 10e-9, 0.0)


# CODE SWITCH THRESHOLD AND LINE WINDOW

def test_threshold_of_an_exponential_device():
    gate = np.linspace(0, 1.2, 601)
    current = 1e-12 * np.exp(gate / 0.04)                      # a decade in 92 mV
    target = 1e-12 * np.exp(0.48 / 0.04)
    assert threshold_voltage(gate, current, target) == pytest.approx(0.48, abs=1e-4)
    assert threshold_voltage(gate, -current, target) == pytest.approx(0.48, abs=1e-4)


def test_threshold_garbled_fails():
    gate = np.linspace(0, 1.2, 601)
    current = 1e-12 * np.exp(gate / 0.04)
    with pytest.raises(MeasError):
        threshold_voltage(gate, current, 1e3)                   # never reached
    with pytest.raises(MeasError):
        threshold_voltage(gate[::-1], current, 1e-6)            # sweep runs down
    with pytest.raises(MeasError):
        threshold_voltage(gate, current[:-1], 1e-6)


def ramps(starts, duration):
    t = np.linspace(0, 20e-9, 20001)
    return t, [VDD * np.clip(1 - (t - start) / duration, 0, 1) for start in starts]


def test_window_of_linear_ramps():
    # 1.5 ns ramps from vdd: 0.95 vdd at 0.075 ns, 0.5 V at 0.875 ns
    t, lines = ramps([2e-9 + k * 1e-9 for k in range(8)], 1.5e-9)
    result = window_ratio(t, lines, VDD, 0.5, 1.0e-9, 1e-9)
    assert result["window_ns"] == pytest.approx(0.8, abs=2e-3)
    assert result["window_ratio"] == pytest.approx(0.8, abs=2e-3)
    assert window_ratio(t, lines, VDD, 0.5, 0.5e-9, 1e-9)["window_ratio"] == pytest.approx(1.6, abs=4e-3)


def test_window_garbled_fails():
    t, lines = ramps([2e-9 + k * 1e-9 for k in range(8)], 1.5e-9)
    rising = [VDD - line for line in lines]                     # the ramp swapped in sign
    with pytest.raises(MeasError):
        window_ratio(t, rising, VDD, 0.5, 1e-9, 1e-9)
    with pytest.raises(MeasError):
        window_ratio(t, lines, VDD, 0.5, 1e-9, 15e-9)           # no ramp after the mark
    with pytest.raises(MeasError):
        window_ratio(t, lines, VDD, 1.2, 1e-9, 1e-9)            # threshold at vdd
    with pytest.raises(MeasError):
        window_ratio(t, [], VDD, 0.5, 1e-9, 1e-9)
    with pytest.raises(MeasError):
        window_ratio(t, lines, VDD, 0.5, 0.0, 1e-9)


def test_threshold_from_a_sweep_that_starts_at_zero_current():
    gate = np.linspace(0, 1.2, 601)
    current = np.where(gate < 0.3, 0.0, 1e-9 * np.exp((gate - 0.3) / 0.04))
    target = 1e-9 * np.exp(0.2 / 0.04)
    assert threshold_voltage(gate, current, target) == pytest.approx(0.5, abs=1e-4)
    assert threshold_voltage(gate, current, 1e-9) == pytest.approx(0.3, abs=2e-3)
