import numpy as np
import pytest

from meas import MeasError
from meas.tstc import chain_times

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
