import numpy as np
import pytest

from meas import MeasError
from meas.spur import reference_spur_dbc

F_REF = 62.5e6
F_OUT = 8 * F_REF


def modulated_edges(amplitude, f_mod=F_REF, periods=40, phase=0.7, offset=3e-9, drift=0.0):
    ideal = offset + np.arange(8 * periods) / (F_OUT * (1 + drift))
    return ideal + amplitude * np.sin(2 * np.pi * f_mod * ideal + phase)


@pytest.mark.parametrize("amplitude", [1e-12, 5e-12, 40e-12])
def test_spur_of_known_modulation(amplitude):
    spur = reference_spur_dbc(modulated_edges(amplitude), F_REF)
    assert spur == pytest.approx(20 * np.log10(np.pi * F_OUT * amplitude), abs=0.5)


def test_spur_doubles_with_amplitude():
    low = reference_spur_dbc(modulated_edges(2e-12), F_REF)
    high = reference_spur_dbc(modulated_edges(4e-12), F_REF)
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.05)


def test_spur_ignores_other_frequencies_and_partial_period():
    edges = modulated_edges(2e-12) + 20e-12 * np.sin(2 * np.pi * 2 * F_REF * modulated_edges(0))
    edges = np.append(edges, edges[-1] + np.arange(1, 4) / F_OUT)
    assert reference_spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(np.pi * F_OUT * 2e-12), abs=0.5)


def test_spur_with_frequency_offset_in_the_fit():
    edges = modulated_edges(3e-12, f_mod=F_REF * (1 + 1e-4), drift=1e-4)
    assert reference_spur_dbc(edges, F_REF) == pytest.approx(20 * np.log10(np.pi * F_OUT * 3e-12), abs=0.5)


def test_spur_rejects_bad_input():
    with pytest.raises(MeasError):
        reference_spur_dbc([], F_REF)
    with pytest.raises(MeasError):
        reference_spur_dbc(modulated_edges(1e-12)[:12], F_REF)
    edges = modulated_edges(1e-12)
    edges[7] = np.nan
    with pytest.raises(MeasError):
        reference_spur_dbc(edges, F_REF)
    with pytest.raises(MeasError):
        reference_spur_dbc(modulated_edges(1e-12)[::-1], F_REF)
    with pytest.raises(MeasError):
        reference_spur_dbc(modulated_edges(1e-12), 0.0)


def test_spur_of_clean_clock_is_far_down():
    assert reference_spur_dbc(modulated_edges(0.0), F_REF) < -150
