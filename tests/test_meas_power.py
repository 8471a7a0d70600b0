import numpy as np
import pytest

from meas import MeasError
from meas.power import average_power_mw


def supply(current_ma=-2.0, ripple_ma=0.5):
    t = np.linspace(0, 100e-9, 1001)
    return t, (current_ma + ripple_ma * np.sin(2 * np.pi * 100e6 * t)) * 1e-3


def test_power_of_steady_draw():
    t, i = supply()
    assert average_power_mw(t, i, 1.2, 10e-9, 90e-9) == pytest.approx(2.4, rel=1e-3)


def test_power_window_and_interpolated_ends():
    t = np.array([0.0, 10e-9, 20e-9])
    i = np.array([-1e-3, -1e-3, -3e-3])
    # 1 mA up to 10 ns, then a ramp reaching 2 mA at 15 ns
    assert average_power_mw(t, i, 1.0, 5e-9, 15e-9) == pytest.approx(1.25, rel=1e-9)


def test_power_refuses_positive_supply_current():
    t, i = supply()
    with pytest.raises(MeasError, match="sign"):
        average_power_mw(t, -i, 1.2, 10e-9, 90e-9)


def test_power_rejects_bad_input():
    t, i = supply()
    with pytest.raises(MeasError):
        average_power_mw(t, i, 1.2, 50e-9, 200e-9)
    with pytest.raises(MeasError):
        average_power_mw(t, i, 1.2, 60e-9, 50e-9)
    with pytest.raises(MeasError):
        average_power_mw([], [], 1.2, 0.0, 1e-9)
    with pytest.raises(MeasError):
        average_power_mw(t, np.where(t > 50e-9, np.nan, i), 1.2, 10e-9, 90e-9)
    with pytest.raises(MeasError):
        average_power_mw(t, i, np.nan, 10e-9, 90e-9)
