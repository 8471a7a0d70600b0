import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import gfmux_sweep as reset_sweep  # noqa: E402
from benches.common import check_temperature  # noqa: E402
from meas import MeasError  # noqa: E402
from meas.spice import measures, netlist_is_transistors, run  # noqa: E402

ANALOG = ROOT / "analog"
DECKS = ROOT / "benches" / "gfmux"
DECKS_AT_ONCE = 2

# limits: 0.8 ns at 600 MHz, else 0.9 of the selected clock's half period
PLL_HALF_NS = 1.0
BYP50_HALF_NS = 10.0
BYP600_MIN_NS = 0.8
PHASE_NOISE_NS = 0.005      # crossing interpolation at the 20 ps step

FIGURES = {
    "switch": ["out_max_reset_v", "first_edge_after_reset_ns", "min_phase_ns", "min_phase_pll_ns",
               "min_phase_byp_ns", "byp_min_phase_ns", "byp_duty_pct", "byp_pin_duty_pct",
               "byp_pin_min_phase_ns", "power_mw"],
    "stopped": ["edges_on_dead_byp", "edges_after_clear_byp", "edges_on_dead_pll", "edges_after_clear_pll",
                "out_after_clr_byp_v", "out_after_clr_pll_v", "stop_min_phase_pll_ns", "stop_min_phase_byp_ns"],
    "byp50": ["first_edge_after_reset50_ns", "min_phase_pll50_ns", "min_phase_byp50_ns", "edges_byp50"],
    "reset": ["rst_normal_min_phase_ns", "rst_min_phase_ns", "rst_phases_at_pulse", "rst_high_at_pulse",
              "rst_phase_at_pulse_ns", "rst_rise_after_pulse", "rst_phase_after_pulse_ns", "rst_edges_in_reset",
              "rst_out_in_reset_v", "rst_edges_after_release", "rst_edges_after_short", "rst_edges_after_race"],
    "reset_pll": ["rst_pll_normal_min_phase_ns", "rst_pll_min_phase_ns", "rst_pll_high_at_pulse",
                  "rst_pll_phase_at_pulse_ns", "rst_pll_rise_after_pulse", "rst_pll_phase_after_pulse_ns",
                  "rst_pll_edges_in_reset", "rst_pll_edges_after_release"],
}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"no kit .spiceinit at {spiceinit}")
    os.environ["PDK"] = "ihp-sg13g2"

    folders = {name: tmp_path_factory.mktemp(name) for name in FIGURES}
    typical = reset_sweep.corners(ROOT / "signoff" / "laupel.limits.toml")["tt"]

    def simulate(name):
        folder = folders[name]
        shutil.copy(spiceinit, folder / ".spiceinit")
        text = reset_sweep.at_corner((DECKS / f"{name}.sp").read_text(), typical)
        log = run(text, folder, name, timeout_s=1800)
        check_temperature(log, typical["temp"])
        return measures(log, FIGURES[name])

    with ThreadPoolExecutor(DECKS_AT_ONCE) as pool:
        found = {}
        for values in pool.map(simulate, FIGURES):
            found.update(values)
    return found


def test_every_deck_has_one_mux_and_leaves_the_corner_to_its_runner():
    for name in FIGURES:
        text = (DECKS / f"{name}.sp").read_text()
        assert sum(line.split()[-1:] == ["gfmux"] for line in text.splitlines() if line[:1] in "xX") == 1, name
        assert not re.search(r"^\s*\.(temp|param\s+vdd)\b", text, re.IGNORECASE | re.MULTILINE), name
        assert "../../analog/gfmux.spice" in text, name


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


def test_no_phase_cut_short_around_the_clears(figures):
    assert figures["stop_min_phase_pll_ns"] >= 0.9 * PLL_HALF_NS
    assert figures["stop_min_phase_byp_ns"] >= BYP600_MIN_NS


# RESET WITH BYP ON CLK

def test_reset_in_a_byp_high_phase_lets_it_finish(figures):
    assert figures["rst_phases_at_pulse"] == 1 and figures["rst_high_at_pulse"] == 1
    normal = figures["rst_normal_min_phase_ns"]
    assert normal >= BYP600_MIN_NS
    assert figures["rst_phase_at_pulse_ns"] >= normal - PHASE_NOISE_NS
    assert figures["rst_min_phase_ns"] >= normal - PHASE_NOISE_NS


def test_reset_just_before_a_byp_rise_keeps_that_phase_whole(figures):
    assert figures["rst_rise_after_pulse"] == 1
    assert figures["rst_phase_after_pulse_ns"] >= figures["rst_normal_min_phase_ns"] - PHASE_NOISE_NS


def test_reset_holds_clk_low_until_two_byp_falls(figures):
    assert figures["rst_edges_in_reset"] == 0
    assert figures["rst_out_in_reset_v"] < 0.1 * 1.2
    # 15 ns of BYP at 600 MHz gives 18 crossings, 20 ns gives 24
    assert figures["rst_edges_after_release"] >= 14
    assert figures["rst_edges_after_short"] >= 20
    assert figures["rst_edges_after_race"] >= 4


# RESET WITH THE PLL ON CLK

def test_resets_with_the_pll_selected_cut_no_phase(figures):
    normal = figures["rst_pll_normal_min_phase_ns"]
    assert normal >= 0.9 * PLL_HALF_NS
    assert figures["rst_pll_high_at_pulse"] == 1
    assert figures["rst_pll_phase_at_pulse_ns"] >= normal - PHASE_NOISE_NS
    assert figures["rst_pll_rise_after_pulse"] == 1
    assert figures["rst_pll_phase_after_pulse_ns"] >= normal - PHASE_NOISE_NS
    assert figures["rst_pll_min_phase_ns"] >= normal - PHASE_NOISE_NS


def test_resets_with_the_pll_selected_hold_clk_low(figures):
    assert figures["rst_pll_edges_in_reset"] == 0
    assert figures["rst_pll_edges_after_release"] >= 4


# RESET SWEEP

SLOW = {"name": "slow", "process": "ss", "vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs"}


def stepped(edge_ps, window=None):
    """Figures of a mux whose count steps from 4 to 6 at edge_ps, with a short phase inside window."""
    def measure(at):
        short = window is not None and window[0] <= at < window[1]
        return {"crossings": 4 if at < edge_ps else 6, "shortest_ns": 0.05 if short else 0.83}
    return measure


def test_refinement_brackets_a_change_of_count_within_a_picosecond():
    for edge in (437.3, 912.0):
        measure = stepped(edge)
        results = {at: measure(at) for at in range(0, 1001, 100)}
        reset_sweep.refine(results, measure)
        times = sorted(results)
        pairs = [(early, late) for early, late in zip(times, times[1:])
                 if results[early]["crossings"] != results[late]["crossings"]]
        assert len(pairs) == 1
        early, late = pairs[0]
        assert early < edge <= late and late - early <= 1.0


def test_refinement_brackets_both_ends_of_a_short_phase_window():
    measure = stepped(420.0, (420.0, 431.5))
    results = {at: measure(at) for at in range(0, 1001, 100)}
    reset_sweep.refine(results, measure)
    short = [at for at, values in results.items() if values["shortest_ns"] < reset_sweep.LIMIT_NS]
    whole = [at for at, values in results.items() if values["shortest_ns"] >= reset_sweep.LIMIT_NS]
    assert min(short) - max(at for at in whole if at < min(short)) <= 1.0
    assert min(at for at in whole if at > max(short)) - max(short) <= 1.0
    assert 430.5 <= max(short) < 431.5


def test_refinement_adds_nothing_where_nothing_changes():
    measure = stepped(5000.0)
    results = {at: measure(at) for at in range(0, 1001, 100)}
    assert len(reset_sweep.refine(results, measure)) == 11


def test_sweep_times_follow_the_clocks():
    # BYP at 600 MHz falls at 300 ps plus n periods and rises half a period later
    assert reset_sweep.test_rise("byp600") == pytest.approx(300 + 833.33 + 4 * 1666.667, abs=0.01)
    assert reset_sweep.test_rise("pll500") == pytest.approx(500 + 1000 + 4 * 2000)
    assert reset_sweep.stop_time("byp600", 6500) == pytest.approx(300 + 5 * 1666.667 + 600, abs=0.01)
    assert reset_sweep.stop_time("pll500", 2500) == pytest.approx(4500 + 600)
    assert reset_sweep.stop_time("pll500", 2501) == pytest.approx(6500 + 600)


def test_decks_move_to_the_corner():
    text = reset_sweep.at_corner((DECKS / "switch.sp").read_text(), SLOW)
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text
    assert "mos_tt" not in text and "res_typ" not in text
    assert ".param vdd=1.14" in text and ".temp 125" in text
    assert f"{ANALOG}/gfmux.spice" in text and "../analog/" not in text
    assert text.splitlines()[0] == (DECKS / "switch.sp").read_text().splitlines()[0]
    with pytest.raises(MeasError):
        reset_sweep.at_corner("title\nVdd vdd 0 1.2\n", SLOW)
    with pytest.raises(MeasError):
        reset_sweep.corners(DECKS / "switch.sp")


@pytest.mark.parametrize("clk", [
    "pwl(0 0 1n 0 1.01n 1.2 1.83n 1.2 1.84n 0 2.67n 0 2.68n 1.2 2.71n 1.2 2.72n 0)",   # 0.83, 0.84, 0.04 ns
    "pwl(0 0 1n 0 1.01n 1.2 1.04n 1.2 1.05n 0 1.88n 0 1.89n 1.2 2.72n 1.2 2.73n 0)",   # 0.04, 0.84, 0.83 ns
])
def test_sweep_measurement_on_known_waveforms(tmp_path, clk):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    # rstn falls 340 ps before the fifth BYP rise
    rise = reset_sweep.test_rise("byp600")
    rstn = f"pwl(0 0 1n 0 1.01n 1.2 {rise - 345}p 1.2 {rise - 335}p 0)"
    byp = "pulse(1.2 0 295p 10p 10p 823.333p 1666.667p)"
    stop = reset_sweep.stop_time("byp600", rise - 340)
    deck = "\n".join(["known waveforms", ".param vdd=1.2", ".csparam half={vdd/2}", f"Vclk clk 0 {clk}",
                      f"Vrstn rstn 0 {rstn}", f"Vbyp byp 0 {byp}", "Vpll pll 0 0", "Rload clk 0 1k",
                      f".tran 5p {stop:.0f}p 0 5p", ""] + reset_sweep.measurement("byp600", stop))
    values = measures(run(deck, tmp_path, "known"), ["reset_to_rise_ps", "crossings", "shortest_ns", "clk_end_v"])
    assert values["crossings"] == 4
    assert values["shortest_ns"] == pytest.approx(0.04, abs=0.002)
    assert values["reset_to_rise_ps"] == pytest.approx(340, abs=2)
    assert values["clk_end_v"] < 0.01
