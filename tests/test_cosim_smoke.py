import shutil
import sys
from pathlib import Path

import pytest

from meas import MeasError
from meas.spice import measures, run

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "cosim"))

from cosim import INPUTS, OUTPUTS, CosimError, compile_logic, cosim_lines  # noqa: E402

DECK = ROOT / "benches" / "cosim" / "logic_smoke.sp"
VDD = 1.2
NAMES = [f"band{i}_at_80" for i in range(5)] + ["cal_at_80", "sel_at_80", "en_at_80", "mux_rstn_at_80", "locked_at_80", "lost_at_80",
         "clr_pll_at_80", "clr_byp_at_80", "mux_rstn_at_290", "locked_at_290", "cal_at_290"]


def smoke(folder, preset, band=16, release_ns=100.0, fb_period_ns=20.0, **options):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    compile_logic(folder)
    nodes = {name: name for name in ["ref", "fb", "ring4", "byp", "rstn"]}
    nodes.update({name: name for name in OUTPUTS[:13]})
    text = DECK.read_text().format(cosim=cosim_lines(preset, band, VDD, nodes, **options),
                                   rst_release=f"{release_ns}n", rst_release_edge=f"{release_ns + 0.1}n",
                                   fb_period=f"{fb_period_ns}n", fb_half=f"{fb_period_ns / 2 - 0.05}n",
                                   ring4_period=f"{fb_period_ns / 2}n", ring4_half=f"{fb_period_ns / 4 - 0.05}n")
    log = run(text, folder, f"smoke_{preset}", timeout_s=120)
    values = measures(log, NAMES)
    levels = {name: round(value / VDD, 3) for name, value in values.items()}
    levels["band_code"] = sum(levels[f"band{i}_at_80"] * 2**i for i in range(5))
    return levels


def test_reset_values_come_out(tmp_path):
    levels = smoke(tmp_path, "none")
    assert levels["band_code"] == 16
    expected = {"cal_at_80": 1, "sel_at_80": 1, "en_at_80": 1, "mux_rstn_at_80": 0, "locked_at_80": 0,
                "lost_at_80": 0, "clr_pll_at_80": 0, "clr_byp_at_80": 0, "mux_rstn_at_290": 1, "locked_at_290": 0}
    assert {name: levels[name] for name in expected} == expected


def test_locked_preset_comes_out(tmp_path):
    # REF and FB run at the same rate with REF 4 ns ahead, as in lock, and RST_N stays high
    levels = smoke(tmp_path, "locked", band=21, release_ns=0.0)
    assert levels["band_code"] == 21
    assert (levels["cal_at_80"], levels["sel_at_80"], levels["locked_at_80"], levels["lost_at_80"]) == (0, 0, 1, 0)
    assert levels["locked_at_290"] == 1


def test_search_done_preset_releases_cal(tmp_path):
    # FB 10 % fast, so REF passes an FB rising edge within ten cycles and cal is released there
    levels = smoke(tmp_path, "search_done", band=9, release_ns=0.0, fb_period_ns=18.0)
    assert levels["band_code"] == 9
    assert levels["cal_at_80"] == 1 and levels["cal_at_290"] == 0
    assert levels["sel_at_80"] == 1 and levels["locked_at_80"] == 0


def test_align_at_holds_the_release(tmp_path):
    levels = smoke(tmp_path, "search_done", band=9, release_ns=0.0, fb_period_ns=18.0, align_at_ps=1_000_000)
    assert levels["cal_at_290"] == 1 and levels["band_code"] == 9


def test_align_timer_shortens_the_wait(tmp_path):
    # FB and REF at the same rate never pass each other, so only the timeout releases cal: 28 of
    # the 32 cycles are preset at 100 ns, so cal falls near 180 ns, and without the preset after 700 ns
    levels = smoke(tmp_path / "preset", "search_done", band=9, release_ns=0.0, fb_period_ns=20.0,
                   align_at_ps=100_000, align_timer=28)
    assert levels["cal_at_80"] == 1 and levels["cal_at_290"] == 0
    levels = smoke(tmp_path / "plain", "search_done", band=9, release_ns=0.0, fb_period_ns=20.0,
                   align_at_ps=100_000)
    assert levels["cal_at_290"] == 1


def monitor_state(**values):
    # Lock as the reference monitor holds it with REF running: the Gray word moved on the last FB edge
    state = {"ref_count": 5, "ref_gray": 7, "gray_meta": 7, "gray_seen": 6, "previous_gray": 2, "idle_cycles": 0,
             "stall_armed": 0, "healthy_cycles": 3, "block_cycle": 3, "block_start": 0, "rate_enabled": 1,
             "rate_armed": 0, "rate_checked": 0, "lost_ref": 0, "lost_meta": 0, "lost_seen": 0, "echo_meta": 0,
             "echo_seen": 0, "locked_meta": 1, "locked_seen": 1, "loop_on": 1, "locked_out": 1, "off_cycles": 0,
             "loop_off": 0, "clr_byp": 0, "cal_meta": 1, "cal_seen": 1, "sequencer_state": 5,
             "sequencer_locked": 1}
    state.update(values)
    return [f"+{name}={value}" for name, value in state.items()]


def test_monitor_preset_comes_out(tmp_path):
    levels = smoke(tmp_path, "monitor", band=21, release_ns=0.0, plusargs=monitor_state())
    assert levels["band_code"] == 21
    assert (levels["cal_at_80"], levels["sel_at_80"], levels["locked_at_80"], levels["lost_at_80"]) == (0, 0, 1, 0)


def test_monitor_preset_takes_the_given_state(tmp_path):
    # LOST_REF preset high with no echo from the reference domain stays high and selects BYP
    levels = smoke(tmp_path, "monitor", band=21, release_ns=0.0, plusargs=monitor_state(lost_ref=1))
    assert (levels["sel_at_80"], levels["lost_at_80"]) == (1, 1)


def test_monitor_preset_without_its_state_fails(tmp_path):
    # ngspice runs on after the logic's $fatal, so the run is failed from its log
    with pytest.raises(MeasError, match="FATAL: .*preset 3 needs \\+ref_count"):
        smoke(tmp_path, "monitor", band=21, release_ns=0.0, plusargs=monitor_state()[1:])
    # the whole state runs clean
    smoke(tmp_path / "whole", "monitor", band=21, release_ns=0.0, plusargs=monitor_state())


def test_port_lists_match_the_wrapper():
    text = (ROOT / "benches" / "cosim" / "logic_cosim.sv").read_text()
    assert "input  logic [20:0] din" in text and "output logic [21:0] dout" in text
    assert len(INPUTS) == 21 and len(OUTPUTS) == 22


def test_bad_arguments_fail():
    with pytest.raises(CosimError):
        cosim_lines("warm")
    with pytest.raises(CosimError):
        cosim_lines("locked", band=32)
    with pytest.raises(CosimError):
        cosim_lines("none", nodes={"clk": "clk"})
    with pytest.raises(CosimError):
        cosim_lines("locked", align_at_ps=90_000)
    with pytest.raises(CosimError):
        cosim_lines("none", plusargs=["preset=2"])
    with pytest.raises(CosimError):
        cosim_lines("search_done", align_timer=24)
    with pytest.raises(CosimError):
        cosim_lines("search_done", align_at_ps=90_000, align_timer=32)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(CosimError):
        compile_logic(tmp_path / "out", rtl_dir=tmp_path / "empty")
