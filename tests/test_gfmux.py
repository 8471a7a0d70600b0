import os
import shutil
from pathlib import Path

import pytest

from meas.spice import measures, netlist_is_transistors, run

ROOT = Path(__file__).resolve().parents[1]
ANALOG = ROOT / "analog"
DECK = ROOT / "benches" / "gfmux.sp"

# limits: 0.8 ns at 600 MHz, else 0.9 of the selected clock's half period
PLL_HALF_NS = 1.0
BYP50_HALF_NS = 10.0
BYP600_MIN_NS = 0.8
PHASE_NOISE_NS = 0.005      # crossing interpolation at the 6 ps step

FIGURES = [
    "out_max_reset_v", "first_edge_after_reset_ns", "first_edge_after_reset50_ns",
    "min_phase_ns", "min_phase_pll_ns", "min_phase_byp_ns", "byp_min_phase_ns", "byp_duty_pct",
    "edges_on_dead_byp", "edges_after_clear_byp", "edges_on_dead_pll", "edges_after_clear_pll",
    "out_after_clr_byp_v", "out_after_clr_pll_v",
    "min_phase_pll50_ns", "min_phase_byp50_ns", "edges_byp50",
    "byp_pin_duty_pct", "byp_pin_min_phase_ns", "power_mw",
    "rst_normal_min_phase_ns", "rst_min_phase_ns", "rst_phases_at_pulse", "rst_high_at_pulse",
    "rst_phase_at_pulse_ns", "rst_edges_in_reset", "rst_out_in_reset_v", "rst_edges_after_release",
    "rst_edges_after_short",
]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"no kit .spiceinit at {spiceinit}")

    folder = tmp_path_factory.mktemp("gfmux")
    shutil.copy(spiceinit, folder / ".spiceinit")
    os.environ["PDK"] = "ihp-sg13g2"

    text = DECK.read_text()
    assert "../analog/" in text
    # The deck runs beside sign-off on shared cores, where it took over 30 minutes
    log = run(text.replace("../analog/", f"{ANALOG}/"), folder, "gfmux", timeout_s=5400)
    return measures(log, FIGURES)


def test_blocks_are_transistors():
    for name in ("gfmux", "outbuf", "decap"):
        netlist_is_transistors((ANALOG / f"{name}.spice").read_text())


# RESET

def test_output_low_in_reset(figures):
    assert figures["out_max_reset_v"] < 0.1 * 1.2


def test_neither_side_on_at_reset_release(figures):
    # two falling edges of the selected clock pass before the first output edge
    assert figures["first_edge_after_reset_ns"] > 1.5 * PLL_HALF_NS
    assert figures["first_edge_after_reset50_ns"] > 1.5 * PLL_HALF_NS


# PHASES

def test_no_phase_cut_short(figures):
    assert figures["min_phase_pll_ns"] >= 0.9 * PLL_HALF_NS
    assert figures["min_phase_byp_ns"] >= BYP600_MIN_NS
    assert figures["min_phase_ns"] >= BYP600_MIN_NS
    assert figures["min_phase_pll50_ns"] >= 0.9 * PLL_HALF_NS
    assert figures["min_phase_byp50_ns"] >= 0.9 * BYP50_HALF_NS
    assert figures["edges_byp50"] >= 10


def test_byp_path_at_600_mhz(figures):
    assert figures["byp_min_phase_ns"] >= BYP600_MIN_NS
    assert 45.0 <= figures["byp_duty_pct"] <= 55.0


# STOPPED CLOCKS

def test_leaves_stopped_byp(figures):
    assert figures["edges_on_dead_byp"] == 0
    assert figures["out_after_clr_byp_v"] < 0.1 * 1.2
    # 30 ns of PLL at 500 MHz gives 30 crossings
    assert figures["edges_after_clear_byp"] >= 24


def test_leaves_stopped_pll(figures):
    assert figures["edges_on_dead_pll"] == 0
    assert figures["out_after_clr_pll_v"] < 0.1 * 1.2
    # 30 ns of BYP at 600 MHz gives 36 crossings
    assert figures["edges_after_clear_pll"] >= 28


# RESET WITH BYP ON CLK

def test_reset_in_a_byp_high_phase_lets_it_finish(figures):
    assert figures["rst_phases_at_pulse"] == 1 and figures["rst_high_at_pulse"] == 1
    normal = figures["rst_normal_min_phase_ns"]
    assert normal >= BYP600_MIN_NS
    assert figures["rst_phase_at_pulse_ns"] >= normal - PHASE_NOISE_NS
    assert figures["rst_min_phase_ns"] >= normal - PHASE_NOISE_NS


def test_reset_holds_clk_low_until_two_byp_falls(figures):
    assert figures["rst_edges_in_reset"] == 0
    assert figures["rst_out_in_reset_v"] < 0.1 * 1.2
    # 15 ns of BYP at 600 MHz gives 18 crossings, 20 ns gives 24
    assert figures["rst_edges_after_release"] >= 14
    assert figures["rst_edges_after_short"] >= 20
