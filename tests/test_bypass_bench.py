import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bypass as bench  # noqa: E402
from meas import MeasError  # noqa: E402


def pwl_points(text):
    values = text.replace("{vdd}", "1.2").split()
    return np.array(values, dtype=float).reshape(-1, 2)


def stimulus(stop_high, cycles=12):
    return bench.Stimulus(band=17, byp_hz=600e6, ref_first=3e-9, ref_cycles=cycles, stop_high=stop_high,
                          byp_phase=0.4e-9, stop=400e-9)


@pytest.mark.parametrize("stop_high", [True, False])
def test_ref_source_stops_after_its_last_rise(stop_high):
    points = pwl_points(bench.ref_source(stimulus(stop_high)))
    t, v = points[:, 0], points[:, 1]
    assert np.all(np.diff(t) > 0)
    rises = t[1:][(v[1:] > 0.6) & (v[:-1] < 0.6)]
    falls = t[1:][(v[1:] < 0.6) & (v[:-1] > 0.6)]
    assert len(rises) == 12
    assert rises[-1] - bench.EDGE == pytest.approx(3e-9 + 11 * bench.T_REF, abs=1e-14)
    assert len(falls) == (11 if stop_high else 12)
    assert v[-1] == (1.2 if stop_high else 0.0)
    assert t[-1] >= 400e-9


def test_last_ref_is_the_last_rise():
    assert stimulus(True).last_ref == pytest.approx(3e-9 + 11 * bench.T_REF, abs=1e-15)


def test_first_ref_edge_leads_the_first_fb_edge():
    fb = np.array([6.9e-9, 22.9e-9, 38.9e-9])
    assert bench.first_ref_edge(fb) == pytest.approx(6.9e-9 - bench.PW_GUESS, abs=1e-15)
    # An early FB edge gets a shorter lead, never the next FB edge
    fb = np.array([1.2e-9, 17.2e-9])
    assert bench.first_ref_edge(fb) == pytest.approx(bench.EARLIEST_REF, abs=1e-15)
    with pytest.raises(MeasError, match="too early"):
        bench.first_ref_edge(np.array([0.6e-9, 16.6e-9]))
    with pytest.raises(MeasError, match="never"):
        bench.first_ref_edge(np.array([]))


def test_byp_frequency_comes_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_BYP_MHZ", "600")
    assert bench.byp_mhz() == 600
    monkeypatch.setenv("SIGNOFF_BYP_MHZ", "600MHz")
    with pytest.raises(MeasError, match="not a number"):
        bench.byp_mhz()
    monkeypatch.setenv("SIGNOFF_BYP_MHZ", "0.6")
    with pytest.raises(MeasError, match="outside"):
        bench.byp_mhz()
    monkeypatch.delenv("SIGNOFF_BYP_MHZ")
    with pytest.raises(MeasError, match="unset"):
        bench.byp_mhz()


# RTL SWEEP

def sweep_text(first_at, lost_at=250e-9, skip=()):
    lines = []
    for group in range(len(bench.sweep_groups())):
        for phase in range(2 * bench.SWEEP_BYP_STEPS):
            if (group, phase) in skip:
                continue
            first = first_at(group, phase)
            lines.append(f"case {group} {phase} lost {lost_at * 1e12:.1f} sel {lost_at * 1e12:.1f} first {first * 1e12:.1f}")
    return "\n".join(lines) + "\n"


def test_sweep_results_known_answer():
    ref_first = 5e-9
    results = bench.sweep_results(sweep_text(lambda group, phase: 300e-9), ref_first)
    assert len(results) == len(bench.sweep_cases())
    case = bench.Case(bench.SETTLE_CYCLES + 2, True, 0.0, 3, False)
    last_ref = ref_first + (bench.SETTLE_CYCLES + 1) * bench.T_REF
    assert results[case] == pytest.approx((300e-9 - last_ref) / bench.T_REF, rel=1e-9)


def test_sweep_results_missing_or_garbled_fail():
    with pytest.raises(MeasError, match="printed"):
        bench.sweep_results(sweep_text(lambda group, phase: 300e-9, skip={(3, 7)}), 5e-9)
    with pytest.raises(MeasError, match="printed 0"):
        bench.sweep_results("case x 1 lost 1 sel 1 first 1\n", 5e-9)
    with pytest.raises(MeasError, match="unknown case"):
        bench.sweep_results("case 999 1 lost 1 sel 1 first 1\n", 5e-9)
    with pytest.raises(MeasError, match="while REF was running"):
        bench.sweep_results(sweep_text(lambda group, phase: 300e-9, lost_at=60e-9), 5e-9)


def test_sweep_case_that_never_switches_is_worst():
    results = bench.sweep_results(sweep_text(lambda group, phase: 0.0 if (group, phase) == (5, 2) else 300e-9), 5e-9)
    assert max(results.values()) == float("inf")


def cases_with(values):
    """Every sweep case at 4 periods, except the listed (cycles, stop_high, step, early): periods."""
    results = {case: 4.0 for case in bench.sweep_cases()}
    for case in results:
        key = (case.cycles, case.stop_high, case.step, case.early)
        if key in values:
            results[case] = values[key]
    return results


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_case_in_both_orders(reverse):
    early, late = bench.SETTLE_CYCLES + 2, bench.SETTLE_CYCLES + 4
    values = {(late, True, 5, False): 6.0, (late, True, 5, True): 5.8,
              (early, False, 9, False): 5.5, (early, False, 9, True): 5.4}
    results = cases_with(values)
    if reverse:
        results = dict(reversed(list(results.items())))
    assert bench.worst_case(results) == (5.8, late, True, 5)


def test_worst_case_needs_its_earlier_phase_too():
    # Step 5 is worst only on the edge: BYP a little earlier switches quickly
    early, late = bench.SETTLE_CYCLES + 2, bench.SETTLE_CYCLES + 4
    values = {(early, True, 5, False): 7.0, (early, True, 5, True): 3.0, (late, False, 9, False): 5.5,
              (late, False, 9, True): 5.4}
    assert bench.worst_case(cases_with(values)) == (5.4, late, False, 9)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_case_takes_the_earliest_stop_among_near_ties(reverse):
    early, late = bench.SETTLE_CYCLES + 1, bench.SETTLE_CYCLES + 6
    values = {(late, True, 3, False): 5.5, (late, True, 3, True): 5.5,
              (early, True, 4, False): 5.5 - bench.TIE / 2, (early, True, 4, True): 5.5 - bench.TIE / 2}
    results = cases_with(values)
    if reverse:
        results = dict(reversed(list(results.items())))
    assert bench.worst_case(results) == (5.5 - bench.TIE / 2, early, True, 4)


def test_worst_case_takes_the_least_over_fb_phases():
    results = cases_with({})
    for case in results:
        if (case.cycles, case.stop_high, case.step) == (bench.SETTLE_CYCLES + 1, False, 2):
            results[case] = 6.0 if case.fb_offset == 0 else 5.1
    assert bench.worst_case(results) == (5.1, bench.SETTLE_CYCLES + 1, False, 2)


def test_worst_case_of_nothing_fails():
    with pytest.raises(MeasError):
        bench.worst_case({})


def test_byp_phase_backs_off_and_wraps():
    period = 1 / 600e6
    assert bench.byp_phase(6, False, 600e6) == pytest.approx(period / 4, abs=1e-18)
    assert bench.byp_phase(6, True, 600e6) == pytest.approx(period / 4 - bench.BACKOFF, abs=1e-18)
    assert bench.byp_phase(0, True, 600e6) == pytest.approx(period - bench.BACKOFF, abs=1e-18)


def test_sweep_testbench_has_every_group():
    text = bench.sweep_testbench(17, 5e-9, 50e6, 400e-9)
    assert text.count("sweep_group #(.GROUP(") == len(bench.sweep_groups())
    assert ".BYP_PERIOD(20000.000)" in text
    assert "logic_cosim #(.PRESET(2), .BAND(BAND))" in text
    assert "#(400000.0)" in text


# COSIMULATION

class Corner:
    vdd = 1.14


def test_cosim_bridges():
    text = bench.cosim_logic(Corner(), 17, Path("/run/logic_cosim.vvp"))
    assert "adc_bridge(in_low=0.57 in_high=0.57 rise_delay=1e-12 fall_delay=1e-12)" in text
    assert "delay=1e-12" in text.split("d_cosim")[1]
    assert '"+preset=2" "+band=17"' in text
    assert "out_high=1.14" in text
    inputs = re.search(r"Alogic_in \[([^\]]*)\] \[([^\]]*)\]", text)
    assert len(inputs.group(1).split()) == len(inputs.group(2).split()) == 21
    assert inputs.group(1).split()[:7] == ["ref", "fb", "d4", "byp", "vdrv", "lo", "hi"]
    outputs = re.search(r"Alogic \[[^\]]*\] \[([^\]]*)\]", text)
    assert len(outputs.group(1).split()) == 22
    assert outputs.group(1).split()[6] == "d_sel"
    for name in bench.LOGIC_OUTPUTS:
        assert f"X{name}buf {name} {name}_logic vdrv 0 sg13g2_buf_1" in text


# DECK

class FakeEnvironment(Corner):
    temp = 125.0

    def preamble(self, title, *includes):
        return f"* {title}\n"


def test_deck_presets_lock_and_drives_clocks_through_kit_buffers():
    stimulus = bench.Stimulus(band=18, byp_hz=50e6, ref_first=3e-9, ref_cycles=9, stop_high=False,
                              byp_phase=7e-9, stop=300e-9)
    text = bench.deck(FakeEnvironment(), stimulus, "* logic\n")
    preset = re.search(r"^\.ic (.*)$", text, re.MULTILINE).group(1).split()
    levels = dict(item[2:].split(")=") for item in preset)
    assert levels["band4"] == "1.14" and levels["band1"] == "1.14" and levels["band0"] == "0"
    assert levels["en"] == "1.14" and levels["rstn"] == "1.14" and levels["cal"] == "0" and levels["sel"] == "0"
    assert [levels[f"xcore.st{line}"] for line in range(1, 9)] == ["0"] * 4 + ["1.14"] * 4
    assert levels["xcore.xpfd.xffd.net5"] == "0" and levels["xcore.xpfd.xffd.net2"] == "1.14"
    assert levels["xcore.xmux.xpll_s2.net5"] == "1.14" and levels["xcore.xmux.xbyp_s2.net5"] == "0"
    assert "Rref refsrc refpin 50\nXrefbuf ref refpin vdrv 0 sg13g2_buf_2" in text
    assert "Rbyp bypsrc byppin 50\nXbypbuf byp byppin vdrv 0 sg13g2_buf_4" in text
    assert "pulse(0 {vdd} 6.97000e-09 6.000e-11 6.000e-11 9.94000e-09 2.00000e-08)" in text
    assert "XCclk clk 0 cap_cmim" in text
    assert "Rgrid vsup vdd 1" in text
    assert "set num_threads=1" in text
    assert "tran 10p 3.00000e-07 0 40p" in text
