import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

from harness import (BenchError, ClockSource, RingSource, check_transitions, clock_waveform,  # noqa: E402
                     mux_reset,
                     first_at_or_after, last_before, longest_high, mean_period, mux_output, phases, rise_time, shortest_phase, side_at,
                     switch_periods)


def clock(period, start, stop, first=0):
    """Transitions of a 50 % clock from a rising edge at `first`, kept inside [start, stop)."""
    waves, time = [], first
    while time < stop:
        for moment, level in ((time, 1), (time + period // 2, 0)):
            if start <= moment < stop:
                waves.append((moment, level))
        time += period
    return waves


def merge(*parts):
    return sorted((item for part in parts for item in part), key=lambda item: item[0])


# PHASES

def test_phases_known_answer():
    wave = [(0, 1), (1000, 0), (2500, 1), (2900, 0)]
    assert phases(wave) == [(0, 1000, 1), (1000, 1500, 0), (2500, 400, 1)]


def test_shortest_phase_finds_a_short_high_or_low_wherever_it_is():
    high_first = [(0, 1), (700, 0), (2000, 1), (3000, 0), (4000, 1)]
    low_last = [(0, 1), (1000, 0), (2000, 1), (3000, 0), (3750, 1), (5000, 0)]
    assert shortest_phase(high_first) == (700, 0, 1)
    assert shortest_phase(low_last) == (750, 3000, 0)


def test_shortest_phase_keeps_to_its_window():
    wave = [(0, 1), (100, 0), (1100, 1), (2100, 0), (3100, 1)]
    assert shortest_phase(wave, start=500) == (1000, 1100, 1)
    assert shortest_phase(wave, start=0, stop=50) == (100, 0, 1)
    assert shortest_phase(wave, start=5000) is None


@pytest.mark.parametrize("wave", [
    [(0, 1), (100, 1)],                 # two rises in a row
    [(100, 1), (50, 0)],                # time runs back
    [(0, 1), (100, None)],              # unknown level
    [(0, 2)],
    [(0,)],
])
def test_garbled_waveform_fails(wave):
    with pytest.raises(BenchError):
        check_transitions(wave)
    with pytest.raises(BenchError):
        shortest_phase(wave)


# PERIODS AND COUNTS

def test_mean_period_known_answer():
    edges = list(range(0, 20_000, 2000))
    assert mean_period(edges, 0, 20_000) == 2000
    assert mean_period(edges, 4000, 10_000) == 2000
    assert mean_period([0, 1000, 4000], 0, 5000) == 2000


def test_mean_period_needs_two_ordered_edges():
    with pytest.raises(BenchError):
        mean_period([1000], 0, 5000)
    with pytest.raises(BenchError):
        mean_period([0, 3000, 2000], 0, 5000)


def test_rise_time():
    trace = [(0, 0), (500, 1), (900, 0), (1500, 1)]
    assert rise_time(trace) == 500
    assert rise_time(trace, 600) == 1500
    assert rise_time(trace, 1600) is None
    assert rise_time([(0, None), (200, 1)]) == 200


def test_longest_high_inside_a_window():
    trace = [(0, 0), (1000, 1), (1500, 0), (3000, 1), (6000, 0)]
    assert longest_high(trace, 0, 10_000) == 3000
    assert longest_high(trace, 0, 4000) == 1000
    assert longest_high(trace, 5000, 10_000) == 1000
    assert longest_high([(0, 1)], 200, 900) == 700
    assert longest_high([(0, 0), (500, 1)], 0, 400) == 0
    with pytest.raises(BenchError):
        longest_high(trace, 5000, 1000)
    with pytest.raises(BenchError):
        longest_high([(1000, 1), (500, 0)], 0, 2000)


def test_edges_around_a_moment():
    edges = [1000, 2000, 3000]
    assert last_before(edges, 2000) == 1000
    assert last_before(edges, 2001) == 2000
    assert last_before(edges, 500) is None
    assert first_at_or_after(edges, 2000) == 2000
    assert first_at_or_after(edges, 3001) is None


def test_clock_waveform_falls_halfway():
    assert clock_waveform([0, 2000, 5000]) == [(0, 1), (1000, 0), (2000, 1), (3500, 0), (5000, 1)]
    with pytest.raises(BenchError):
        clock_waveform([0, 2000, 1000])


def test_ring_edges_spread_four_to_a_tap_period():
    source = RingSource.__new__(RingSource)
    source.ring4 = [10_000, 18_000]
    assert source.ring_edges(400) == [9600, 11_600, 13_600, 15_600]


# GLITCH-FREE MUX

RING = 2000       # 500 MHz
BYP = 1666        # 600 MHz


def test_mux_leaves_reset_with_neither_side_on():
    clk, sides = mux_output({"pll": clock(RING, 0, 20_000), "byp": clock(BYP, 0, 20_000, 300),
                             "sel": [(0, 1)], "rstn": [(0, 0)]})
    assert clk == [] and sides == []


def test_mux_takes_byp_with_sel_high_and_the_loop_with_sel_low():
    for sel, side, period in ((1, "byp", BYP), (0, "pll", RING)):
        clk, sides = mux_output({"pll": clock(RING, 0, 40_000), "byp": clock(BYP, 0, 40_000, 300),
                                 "sel": [(0, sel)], "rstn": [(0, 0), (5000, 1)]})
        assert [name for _, name in sides] == [side]
        rises = [time for time, level in clk if level == 1]
        assert mean_period(rises, 0, 40_000) == pytest.approx(period, abs=2)
        # on after two falling edges of its own clock, so the first edge is whole
        assert shortest_phase(clk)[0] >= period // 2 - 1


def test_mux_switch_is_glitch_free_and_never_both():
    stop = 60_000
    clk, sides = mux_output({"pll": clock(RING, 0, stop), "byp": clock(BYP, 0, stop, 300),
                             "sel": [(0, 1), (20_100, 0), (40_300, 1)], "rstn": [(0, 0), (1000, 1)]})
    names = [name for _, name in sides]
    assert names == ["byp", "none", "pll", "none", "byp"]
    assert shortest_phase(clk)[0] >= BYP // 2 - 1
    assert side_at(sides, 30_000) == "pll" and side_at(sides, 10_000) == "byp"


def test_mux_clear_drops_a_stopped_side():
    byp = clock(BYP, 0, 10_000, 300) + [(10_300, 1)]      # stops high
    clk, sides = mux_output({"pll": clock(RING, 0, 30_000), "byp": byp, "sel": [(0, 1)],
                             "clr_byp": [(0, 0), (20_000, 1)], "rstn": [(0, 0), (1000, 1)]})
    assert side_at(sides, 15_000) == "byp" and side_at(sides, 25_000) == "none"
    assert clk[-1] == (20_000, 0)


def test_mux_reset_leaves_a_side_stopped_high_to_its_clear():
    byp = clock(BYP, 0, 10_000, 300) + [(10_300, 1)]      # stops high
    inputs = {"pll": clock(RING, 0, 30_000), "byp": byp, "sel": [(0, 1)],
              "clr_byp": [(0, 0), (20_000, 1)], "rstn": [(0, 0), (1000, 1), (15_000, 0)]}
    clk, sides = mux_output(inputs, reset="latch")
    assert side_at(sides, 17_000) == "byp" and clk[-1] == (20_000, 0)
    clk, sides = mux_output(inputs, reset="both")
    assert clk[-1] == (15_000, 0)


def test_mux_cut_by_reset_shows_a_runt():
    clk, _ = mux_output({"pll": clock(RING, 0, 30_000), "byp": [], "sel": [(0, 0)],
                         "rstn": [(0, 0), (1000, 1), (20_300, 0)]}, reset="both")
    assert shortest_phase(clk)[0] == 300


def test_mux_reset_in_a_loop_high_phase_lets_it_finish():
    clk, sides = mux_output({"pll": clock(RING, 0, 30_000), "byp": [], "sel": [(0, 0)],
                             "rstn": [(0, 0), (1000, 1), (20_300, 0)]}, reset="latch")
    assert shortest_phase(clk)[0] == RING // 2
    assert sides[-1] == (21_000, "none") and clk[-1] == (21_000, 0)


# BYP rises at 300 + k * 1666 ps and falls 833 ps later; k = 10 rises at 16 960 ps
BYP_RISE = 16_960
BYP_FALL = BYP_RISE + BYP // 2


def byp_selected(rstn, reset):
    return mux_output({"pll": clock(RING, 0, 30_000), "byp": clock(BYP, 0, 30_000, 300), "sel": [(0, 1)],
                       "rstn": [(0, 0), (1000, 1)] + rstn}, reset=reset)


def test_mux_reset_in_a_byp_high_phase_keeps_the_phase():
    clk, sides = byp_selected([(17_200, 0)], "latch")
    assert clk[-2:] == [(BYP_RISE, 1), (BYP_FALL, 0)]
    assert shortest_phase(clk)[0] == BYP // 2
    assert sides[-1] == (BYP_FALL, "none")
    # the same reset through both flip-flops cuts the phase to 240 ps
    clk, sides = byp_selected([(17_200, 0)], "both")
    assert clk[-2:] == [(BYP_RISE, 1), (17_200, 0)]
    assert sides[-1] == (17_200, "none")


def test_mux_reset_with_byp_low_clears_at_once():
    clk, sides = byp_selected([(17_900, 0)], "latch")
    assert sides[-1] == (17_900, "none")
    assert clk[-1] == (BYP_FALL, 0)


def test_mux_short_reset_in_a_high_phase_skips_one_byp_cycle():
    # the enable falls at 17 793 ps and, with the first flip-flop set again there, is on at 19 459 ps
    clk, sides = byp_selected([(17_100, 0), (17_300, 1)], "latch")
    falls = [time for time, level in clk if level == 0]
    rises = [time for time, level in clk if level == 1]
    assert BYP_FALL in falls and first_at_or_after(rises, BYP_FALL) == BYP_RISE + 2 * BYP
    assert side_at(sides, 18_000) == "none" and side_at(sides, 19_500) == "byp"
    assert shortest_phase(clk)[0] == BYP // 2


def test_mux_power_up_with_a_clock_high_leaves_clk_unknown_until_cleared():
    byp_held = {"byp": [(5000, 0)], "sel": [(0, 1)], "rstn": [(0, 0), (3000, 1)]}
    with pytest.raises(BenchError):
        mux_output(byp_held, reset="latch", initial={"byp": 1})
    clk, sides = mux_output(byp_held, reset="latch", initial={"byp": 1, "clr_byp": 1})
    assert clk == [] and sides == []
    clk, sides = mux_output(byp_held, reset="both", initial={"byp": 1})
    assert clk == [] and sides == []


# MUX NETLIST

GFMUX = (Path(__file__).resolve().parents[1] / "analog" / "gfmux.spice").read_text()


def edited(text, *changes):
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    return text


BOTH = edited(GFMUX, ("Xpll_s2 q2_pll", "Xpll_s2 en_pll"), ("Xbyp_s2 q2_byp", "Xbyp_s2 en_byp"),
              ("Xpll_hold en_pll", "* Xpll_hold en_pll"), ("Xbyp_hold en_byp", "* Xbyp_hold en_byp"))


def test_reset_reach_is_read_from_the_mux_netlist():
    assert mux_reset() == "latch"
    assert mux_reset(GFMUX) == "latch"
    assert mux_reset(BOTH) == "both"


@pytest.mark.parametrize("changes", [
    [("en_pll q2_pll pll clrn_pll", "en_pll q2_pll ck_pll clrn_pll")],          # open while high
    [("en_byp q2_byp byp_buf clrn_byp", "en_byp q1_byp byp_buf clrn_byp")],     # skips a flip-flop
    [("Xbyp_clr_inv clrn_byp clr_byp", "Xbyp_clr_inv clrn_byp rst")],           # cleared by rst
    [("en_pll q2_pll pll clrn_pll", "en_pll q2_pll pll rb_pll")],                # cleared by rst
    [("Xpll_hold en_pll q2_pll", "Xpll_hold en_pll_held q2_pll")],              # latch not at the gate
    [("Xpll_s2 q2_pll", "Xpll_s2 en_pll"), ("Xpll_hold en_pll", "* Xpll_hold en_pll")],   # sides differ
    [("ck_byp q1_byp rb_byp", "ck_byp q1_byp clrn_byp")],                      # flip-flops reset apart
    [("Xbyp_s2 q2_byp", "* Xbyp_s2 q2_byp")],                                  # flip-flop missing
    [("Xbyp_s2 q2_byp q2n_byp ck_byp q1_byp", "Xbyp_s2 q2_byp q2n_byp ck_byp d_byp")],
    [("Xpll_ck ck_pll pll", "Xpll_ck ck_pll byp_buf")],
    [("Xreset_inv rst rstn", "Xreset_inv rst rst_pin")],
    [("Xpll_rb rb_pll rst clr_pll", "Xpll_rb rb_pll rst clr_byp")],
    [("clrn_pll vdd vss sg13g2_dllrq_1", "clrn_pll vdd vss sg13g2_dlhrq_1")],      # latch open while high
])
def test_garbled_mux_netlist_fails(changes):
    with pytest.raises(BenchError):
        mux_reset(edited(GFMUX, *changes))


def test_garbled_mux_text_fails():
    with pytest.raises(BenchError):
        mux_reset("")
    with pytest.raises(BenchError):
        mux_reset("Xpll_s1 q1_pll q1n_pll\n")
    with pytest.raises(BenchError):
        mux_output({"pll": [(0, 1)]}, reset="first_only")


def test_mux_refuses_unknown_inputs():
    with pytest.raises(BenchError):
        mux_output({"pll": [(0, 1)], "sel": [(0, None)]})
    with pytest.raises(BenchError):
        mux_output({"pll": [(0, 1)], "fb": [(0, 1)]})


# LOSS OF REFERENCE TIME

def test_switch_periods_counts_from_the_last_ref_edge_to_the_first_byp_edge():
    clk = [(1000, 1), (2000, 0), (50_000, 1), (51_000, 0), (52_000, 1)]
    sides = [(0, "pll"), (30_000, "none"), (49_000, "byp")]
    assert switch_periods(clk, sides, 2000, 16_000) == pytest.approx(3.0)
    assert switch_periods(clk, sides, 60_000, 16_000) is None
    sides_late = [(0, "pll"), (30_000, "none"), (51_500, "byp")]
    assert switch_periods(clk, sides_late, 2000, 16_000) == pytest.approx(3.125)
    with pytest.raises(BenchError):
        switch_periods([(0, 1), (10, 1)], sides, 0, 16_000)


# SOURCES

def drain(source, stop):
    waves = []
    while source.peek() is not None and source.peek() < stop:
        waves.append(source.pop())
    return waves


def test_clock_source_period_and_phase():
    source = ClockSource("ref", 16_000, 1000)
    assert drain(source, 40_000) == [(1000, 1), (9000, 0), (17_000, 1), (25_000, 0), (33_000, 1)]


@pytest.mark.parametrize("level, last", [(1, (33_000, 1)), (0, (41_000, 0))])
def test_clock_source_stops_high_or_low(level, last):
    source = ClockSource("ref", 16_000, 1000)
    drain(source, 20_000)
    source.stop(30_000, level)
    waves = drain(source, 200_000)
    assert waves[-1] == last
    assert source.peek() is None


def test_clock_source_restarts_from_high_with_a_fall_first():
    source = ClockSource("ref", 16_000, 1000)
    drain(source, 20_000)
    source.stop(20_000, 1)
    drain(source, 100_000)
    source.start(110_000, 20_000, 100_000)
    waves = drain(source, 140_000)
    assert waves[:3] == [(105_000, 0), (110_000, 1), (120_000, 0)]
    check_transitions([(33_000, 1)] + waves)
    with pytest.raises(BenchError):
        source.start(90_000, 20_000, 100_000)


def test_chattering_source_adds_rising_edges_in_order():
    source = ClockSource("ref", 16_000, 5000, seed=3)
    source.set_chatter(2, 3000)
    waves = drain(source, 64_000)
    check_transitions(waves)
    rises = [time for time, level in waves if level == 1]
    assert len(rises) == 5 * 4
    assert (5000, 1) in waves and (13_000, 0) in waves
    plain = ClockSource("ref", 16_000, 5000)
    assert len([1 for _, level in drain(plain, 64_000) if level]) == 4


# CLOSURE AROUND A PROBE

@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    from harness import build, run_cases
    folder = tmp_path_factory.mktemp("probe")
    tests = Path(__file__).resolve().parent
    runner = build(folder, [tests / "cases" / "logic_probe.sv"])
    return run_cases(["run"], folder, runner=runner, module=tests / "logic_probe.py")["run"]


def test_probe_counts_ref_and_byp_at_their_frequencies(probe):
    for window in ("band16", "band20", "released"):
        counts = probe[window]
        assert counts["ref"] == pytest.approx(counts["window_ps"] / 20_000, abs=1)
        assert counts["byp"] == pytest.approx(counts["window_ps"] / 10_000, abs=1)


def test_probe_fb_follows_the_model_and_the_band(probe):
    from model.params import plan_params
    params = plan_params()
    for window, band in (("band16", 16), ("band20", 20)):
        counts = probe[window]
        expected = params.frequency(band, params.cal_code) / 8 * counts["window_ps"] * 1e-12
        assert counts["fb"] == pytest.approx(expected, abs=1)
        assert counts["ring4"] == pytest.approx(2 * counts["fb"], abs=1)


def test_probe_releases_cal_into_the_lo_rail(probe):
    # band 20 runs near 580 MHz against a 400 MHz target, so FB leads and the code falls to all ONE
    from model.params import plan_params
    params = plan_params()
    assert probe["flags"] == 0b01
    assert probe["code"] < params.lo_threshold
    counts = probe["released"]
    expected = params.frequency(20, probe["code"]) / 8 * counts["window_ps"] * 1e-12
    assert counts["fb"] == pytest.approx(expected, abs=1)


def test_bench_lists_only_known_cases():
    import importlib.util
    root = Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location("logic_bench", root / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    import cases
    names = [options.get("case", name) for name, options in bench.CASES]
    assert set(names) <= set(cases.CASES)
    assert set(cases.CASES) <= set(names)
    assert len({name for name, _ in bench.CASES}) == len(bench.CASES)
