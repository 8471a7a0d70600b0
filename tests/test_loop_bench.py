import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop as bench  # noqa: E402
from meas import MeasError  # noqa: E402


def settling(ratio, start, final=3e-9, cycles=40):
    return final + start * ratio ** np.arange(cycles)


def test_decay_known_ratio():
    assert bench.decay_per_cycle(settling(0.6, -0.3e-9), 20e-12) == pytest.approx(0.6, abs=1e-4)
    assert bench.decay_per_cycle(settling(0.3, 0.35e-9), 20e-12) == pytest.approx(0.3, abs=1e-4)


def test_decay_skips_the_rail():
    # The first cycles move linearly while the code sits at a rail
    pw = np.concatenate([np.array([-0.6e-9, 0.4e-9, 1.4e-9, 2.4e-9]), settling(0.5, 0.3e-9)])
    assert bench.decay_per_cycle(pw, 20e-12) == pytest.approx(0.5, abs=1e-4)


def test_decay_growing_error_fails():
    cycles = np.arange(40)
    pw = 3e-9 + 0.1e-9 * (-1.0) ** cycles * 1.05 ** cycles
    with pytest.raises(MeasError):
        bench.decay_per_cycle(pw, 20e-12)


def test_decay_needs_cycles_above_the_floor():
    with pytest.raises(MeasError):
        bench.decay_per_cycle(np.full(30, 3e-9), 20e-12)
    with pytest.raises(MeasError):
        bench.decay_per_cycle(np.full(30, 3e-9) + np.r_[1e-9, np.zeros(29)], 20e-12)


def test_first_ref_edge_follows_fb():
    fb = np.arange(1, 12) * 16.1e-9
    first = bench.first_ref_edge(fb)
    assert first == pytest.approx(112.7e-9 + bench.LEAD, abs=1e-15)
    assert first - fb[fb < first][-1] == pytest.approx(bench.LEAD, abs=1e-15)


def test_first_ref_edge_needs_a_divider_edge():
    with pytest.raises(MeasError):
        bench.first_ref_edge(np.array([10e-9, 26e-9]))
