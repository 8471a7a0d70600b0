import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bypass as bench  # noqa: E402
from meas import MeasError, bypass  # noqa: E402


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


def test_first_ref_edge_leads_the_predicted_fb_edge():
    expected_fb = bench.FB_DELAY + (bench.FB_PRESET_CYCLES - 1) * 2e-9
    assert bench.first_ref_edge(500e6) == pytest.approx(expected_fb - bench.PW_GUESS, abs=1e-15)
    # A faster ring gives an earlier FB edge, and the REF edge moves with it
    assert bench.first_ref_edge(600e6) < bench.first_ref_edge(400e6)
    with pytest.raises(MeasError, match="too early"):
        bench.first_ref_edge(20e9)
    with pytest.raises(MeasError, match="positive"):
        bench.first_ref_edge(0.0)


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
    # The state is taken shortly before the REF rise that starts the transistor run
    group = bench.sweep_groups().index((bench.SETTLE_CYCLES + 3, True, 0.0))
    snapshot = 5e-9 + (bench.SETTLE_CYCLES + 3 - bench.RUN_REF_CYCLES) * bench.T_REF - bench.SNAPSHOT_LEAD
    line = next(line for line in text.splitlines() if f".GROUP({group})," in line)
    assert f".SNAPSHOT({snapshot * 1e12:.1f})" in line
    assert "logic_under_test.dut.ref_monitor.idle_cycles" in text


def test_shift_maps_sweep_time_to_the_run():
    assert bench.shift(bench.RUN_REF_CYCLES) == 0
    assert bench.shift(9) == pytest.approx((9 - bench.RUN_REF_CYCLES) * bench.T_REF, abs=1e-18)


# LOGIC STATE FOR THE TRANSISTOR RUN

def state_text(skip=(), value=lambda group, index: group + index):
    lines = []
    for group in range(len(bench.sweep_groups())):
        if group in skip:
            continue
        values = " ".join(str(value(group, index)) for index in range(len(bench.MONITOR_STATE)))
        lines.append(f"state {group} {values}")
    return "\n".join(lines) + "\n"


def test_sweep_states_known_answer():
    states = bench.sweep_states(state_text())
    assert len(states) == len(bench.sweep_groups())
    key = bench.sweep_groups()[7]
    assert states[key]["ref_count"] == 7
    assert states[key]["idle_cycles"] == 7 + 5
    assert list(states[key]) == [name for name, _ in bench.MONITOR_STATE]


def test_sweep_states_missing_or_garbled_fail():
    with pytest.raises(MeasError, match="printed"):
        bench.sweep_states(state_text(skip={4}))
    with pytest.raises(MeasError, match="garbled"):
        bench.sweep_states(state_text() + "state 3 1 x 2\n")
    with pytest.raises(MeasError, match="unknown or repeated"):
        bench.sweep_states(state_text() + "state 3" + " 1" * len(bench.MONITOR_STATE) + "\n")
    with pytest.raises(MeasError, match="unknown or repeated"):
        bench.sweep_states("state 0 1 2 3\n")


def locked_state():
    state = {name: 0 for name, _ in bench.MONITOR_STATE}
    state.update(sequencer_state=bench.SEQUENCER_LOCKED, sequencer_locked=1, loop_on=1, ref_count=9)
    return state


def test_state_plusargs_in_wrapper_order():
    arguments = bench.state_plusargs(locked_state())
    assert arguments[0] == "+ref_count=9"
    assert [argument.split("=")[0][1:] for argument in arguments] == [name for name, _ in bench.MONITOR_STATE]


def test_state_plusargs_refuse_a_wrong_state():
    state = locked_state()
    del state["loop_on"]
    with pytest.raises(MeasError, match="does not match"):
        bench.state_plusargs(state)
    state = locked_state()
    state["sequencer_state"] = 4
    with pytest.raises(MeasError, match="left LOCKED"):
        bench.state_plusargs(state)


def test_monitor_state_matches_the_wrapper():
    # Each plusarg is read into state[i] and forced on the signal that the sweep prints for it
    text = (ROOT / "benches" / "cosim" / "logic_cosim.sv").read_text()
    for index, (name, path) in enumerate(bench.MONITOR_STATE):
        assert f'read_state("{name}", state[{index}]);' in text
        if not name.startswith("sequencer"):
            assert re.search(rf"force dut\.{re.escape(path)} = state\[{index}\]\[", text), name
    assert f"localparam int STATE_COUNT = {len(bench.MONITOR_STATE)};" in text
    sys.path.insert(0, str(ROOT / "benches" / "cosim"))
    import cosim
    assert cosim.PRESETS["monitor"] == bench.MONITOR_PRESET
    assert "LOCKED   = 4'd5" in (ROOT / "rtl" / "laupel_sequencer.sv").read_text()
    assert bench.SEQUENCER_LOCKED == 5


# SWITCH BOUND

def test_switch_bound_takes_the_latest_at_the_chosen_stop():
    results = cases_with({(bench.SETTLE_CYCLES + 2, True, 5, True): 6.5})
    for case in results:
        if (case.cycles, case.stop_high, case.step) == (bench.SETTLE_CYCLES + 2, True, 5) and case.fb_offset == 1e-9:
            results[case] = 6.9
    assert bench.switch_bound(results, bench.SETTLE_CYCLES + 2, True, 5) == 6.9
    assert bench.switch_bound(results, bench.SETTLE_CYCLES + 2, False, 5) == 4.0


def test_switch_bound_fails_on_a_case_that_never_switched_or_none():
    results = cases_with({(bench.SETTLE_CYCLES, False, 3, False): float("inf")})
    with pytest.raises(MeasError, match="never switched"):
        bench.switch_bound(results, bench.SETTLE_CYCLES, False, 3)
    with pytest.raises(MeasError, match="no case"):
        bench.switch_bound(results, 99, False, 3)


# RTL REPLAY

def test_history_counts_back_from_the_first_edge():
    assert bench.history(50e-9, 16e-9, 0.1e-9) == pytest.approx([2e-9, 18e-9, 34e-9], abs=1e-18)
    assert bench.history(50e-9, 16e-9, 0.1e-9, count=2) == pytest.approx([18e-9, 34e-9], abs=1e-18)
    assert bench.history(10e-9, 16e-9, 0.1e-9) == []


def test_replay_events_join_history_and_run():
    # History high at the run's start and the run starting high: no edge at the start
    events = bench.replay_events([3e-9], [1e-9, 4e-9], 1, 2e-9, 40e-9, [37.5e-9, 39.5e-9])
    expected = [(37.5e-9, 1), (38.5e-9, 0), (39.5e-9, 1), (41e-9, 0), (43e-9, 1), (44e-9, 0)]
    assert [level for _, level in events] == [level for _, level in expected]
    assert [time for time, _ in events] == pytest.approx([time for time, _ in expected], abs=1e-18)
    # History high at the run's start and the run starting low: a fall at the start
    events = bench.replay_events([1e-9], [3e-9], 0, 4e-9, 40e-9, [34e-9, 38e-9])
    assert [level for _, level in events] == [1, 0, 1, 0, 1, 0]
    assert [time for time, _ in events][-3:] == pytest.approx([40e-9, 41e-9, 43e-9], abs=1e-18)


def test_waveform_steps_add_up():
    lines = bench.waveform("fb_clk", 0, [(1.00004e-9, 1), (3e-9, 0), (5.5e-9, 1)])
    assert lines[1] == "        fb_clk = 1'b0;"
    steps = [float(re.search(r"#\(([^)]*)\)", line).group(1)) for line in lines[2:-1]]
    assert sum(steps) == pytest.approx(5500.0, abs=1e-9)
    assert steps[0] == 1000.0


def test_replay_result_known_answer_and_failures():
    text = "replay lost 120000.0 sel 121000.0 first 190000.0\n"
    assert bench.replay_result(text, 100e-9) == pytest.approx(90e-9 / bench.T_REF, rel=1e-12)
    with pytest.raises(MeasError, match="printed 0"):
        bench.replay_result("replay lost x\n", 100e-9)
    with pytest.raises(MeasError, match="printed 2"):
        bench.replay_result(text + text, 100e-9)
    with pytest.raises(MeasError, match="while REF was running"):
        bench.replay_result("replay lost 50000.0 sel 121000.0 first 190000.0\n", 100e-9)
    with pytest.raises(MeasError, match="never reached"):
        bench.replay_result("replay lost 120000.0 sel 121000.0 first 0.0\n", 100e-9)


def ideal_run(ref_first, fb_first, byp_period, byp_first, stop, stop_high):
    """Edges of a transistor run with ideal clocks: REF twice, FB, ring/4 and the ring locked to it."""
    def clock(first, period, end):
        rises = np.arange(first, end, period)
        return rises, rises + period / 2
    ref_rises = np.array([ref_first, ref_first + bench.T_REF])
    ref_falls = ref_rises[:1] + bench.T_REF / 2 if stop_high else ref_rises + bench.T_REF / 2
    return {"ref": (ref_rises, ref_falls),
            "fb": clock(fb_first, bench.T_REF, stop),
            "d4": clock(fb_first, bench.T_REF / 2, stop),
            "xcore.ring_out": clock(fb_first, bench.T_REF / 8, stop),
            "byp": clock(byp_first, byp_period, stop)}


def test_replay_testbench_starts_the_history_in_the_sweep():
    edges_by_name = ideal_run(6.6e-9, 8.6e-9, 1 / 600e6, 0.3e-9, 150e-9, True)
    levels = {name: 0 for name in edges_by_name}
    text, last_ref = bench.replay_testbench(17, 9, edges_by_name, levels, 1 / 600e6, 150e-9)
    assert last_ref == pytest.approx(6.6e-9 + 8 * bench.T_REF, abs=1e-15)
    assert "logic_cosim #(.PRESET(2), .BAND(17))" in text
    ref_block = text.split("        ref_clk = 1'b0;\n")[1].split("    end")[0]
    assert ref_block.count("ref_clk = 1'b1;") == 9
    with pytest.raises(MeasError, match="REF rises"):
        bench.replay_testbench(17, 9, {**edges_by_name, "ref": (np.array([6.6e-9]), np.array([]))},
                               levels, 1 / 600e6, 150e-9)


def one_group_sweep(folder, ref_first, cycles, byp_period, stop):
    """The sweep's own group module for one REF stop, high, at FB offset 0: first BYP at CLK by phase."""
    text = bench.CLOCK_MODULES + bench.SWEEP_GROUP % {
        "period": f"{bench.T_REF * 1e12:.3f}", "steps": bench.SWEEP_BYP_STEPS, "backoff": f"{bench.BACKOFF * 1e12:.1f}",
        "stop": f"{stop * 1e12:.1f}", "state_format": "%0d", "state_values": "logic_under_test.dut.ref_monitor.lost_ref"}
    text += (f"module sweep;\n    sweep_group #(.GROUP(0), .BAND(17), .REF_FIRST({ref_first * 1e12:.1f}), .CYCLES({cycles}), "
             f".STOP_HIGH(1), .FB_FIRST({(ref_first + bench.PW_GUESS) * 1e12:.1f}), .BYP_PERIOD({byp_period * 1e12:.3f}), "
             f".SNAPSHOT(1000.0)) group_0 ();\n    initial #({stop * 1e12 + 1:.1f}) $finish;\nendmodule\n")
    folder.mkdir(parents=True)
    (folder / "sweep.sv").write_text(text)
    sources = [str(bench.COSIM)] + sorted(str(path) for path in bench.RTL.glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", "sweep.vvp", "-s", "sweep", "sweep.sv", *sources], cwd=folder, check=True,
                   capture_output=True)
    ran = subprocess.run(["vvp", "-n", "sweep.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    return {int(match.group(1)): float(match.group(2)) * 1e-12
            for match in re.finditer(r"^case 0 (\d+) lost \S+ sel \S+ first (\S+)$", ran.stdout, re.MULTILINE)}


@pytest.mark.parametrize("byp_mhz", [50, 600])
def test_replay_of_ideal_edges_matches_the_sweep(tmp_path, byp_mhz):
    # The replay of a run whose edges are the sweep's own clocks gives the sweep's switch time
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    byp_period, ref_first, cycles, step = 1e-6 / byp_mhz, 6.6e-9, bench.SETTLE_CYCLES + 3, 7
    stop = 9 * bench.T_REF + 3 * byp_period
    last_ref = ref_first + (cycles - 1) * bench.T_REF
    first = one_group_sweep(tmp_path / "sweep", ref_first, cycles, byp_period, last_ref + stop)[step]
    expected = (first - last_ref) / bench.T_REF
    assert 3 < expected < 8
    byp_first = (step * byp_period / bench.SWEEP_BYP_STEPS - bench.shift(cycles)) % byp_period
    edges_by_name = ideal_run(ref_first, ref_first + bench.PW_GUESS, byp_period, byp_first,
                              ref_first + bench.T_REF + stop, True)
    levels = {name: 0 for name in edges_by_name}
    replayed = bench.run_replay(tmp_path / "replay", 17, cycles, edges_by_name, levels, byp_period,
                                ref_first + bench.T_REF + stop)
    assert replayed == pytest.approx(expected, abs=0.01)

    # A transistor switch 0.6 periods from the replay's fails the run, whichever side it lies on
    assert bypass.switch_agreement(expected + 0.3, replayed, bench.SWITCH_TOLERANCE) == pytest.approx(0.3, abs=0.01)
    for moved in (0.6, -0.6):
        with pytest.raises(MeasError, match="more than 0.5"):
            bypass.switch_agreement(expected + moved, replayed, bench.SWITCH_TOLERANCE)


# COSIMULATION

class Corner:
    vdd = 1.14


def test_cosim_bridges():
    text = bench.cosim_logic(Corner(), 17, Path("/run/logic_cosim.vvp"), locked_state())
    assert "adc_bridge(in_low=0.57 in_high=0.57 rise_delay=1e-12 fall_delay=1e-12)" in text
    assert "delay=1e-12" in text.split("d_cosim")[1]
    assert '"+preset=3" "+band=17" "+ref_count=9"' in text
    assert '"+sequencer_locked=1"]' in text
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
    assert re.findall(r"^\.options .*$", text, re.MULTILINE) == [".options reltol=0.002"]
    # The divider at a known count, FB low, and no supply ramp
    assert levels["xcore.xdiv.q1"] == levels["xcore.xdiv.q2"] == levels["d4"] == "1.14"
    assert levels["xcore.xdiv.q3"] == levels["fb"] == "0"
    assert "pwl" not in text.split("Vsup")[1].split("\n")[0]


def test_deck_saves_only_what_is_measured():
    stimulus = bench.Stimulus(band=18, byp_hz=600e6, ref_first=6e-9, ref_cycles=2, stop_high=True,
                              byp_phase=0.2e-9, stop=100e-9)
    text = bench.deck(FakeEnvironment(), stimulus, "* logic\n")
    saves = [line for line in text.splitlines() if line.startswith(".save") or line.startswith("+ v(")]
    assert saves == [".save " + " ".join(f"v({name})" for name in bench.WAVES)]
    assert "xcore.st1" not in text.split(".save")[1]


def test_lock_preset_is_kept_for_the_loop_bench():
    levels = bench.preset_levels(FakeEnvironment(), 18)
    assert "xcore.xdiv.q3" not in levels and "fb" not in levels
    assert levels["xcore.ring_out"] == 0.0


def test_logic_errors_are_read_from_the_log():
    log = "Doing analysis at TEMP = 25\nFATAL: logic_cosim.sv:31: preset 3 needs +ref_count\n       Time: 11\n"
    assert bench.logic_errors(log) == ["FATAL: logic_cosim.sv:31: preset 3 needs +ref_count"]
    assert bench.logic_errors("Doing analysis at TEMP = 25\nWarning: fatal error avoided\n") == []
