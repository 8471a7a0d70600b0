import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "cases" / "rtl_loop_tb.sv"

# scenario, plusargs, checks that must pass
CASES = [
    ("cold", [], ["lock_time", "band", "loop_selected", "loop_only_after_lock"]),
    ("cold", ["+ref_ps=13333", "+target=27.6"], ["lock_time", "band", "loop_selected"]),
    ("cold", ["+target=12.4", "+cal_offset=0.05"], ["lock_time", "band"]),
    ("cold", ["+target=12.6", "+cal_offset=-0.05"], ["lock_time", "band"]),
    ("align", ["+align_drift=0.04"], ["release_on_ref_fall", "release_near_fb_rise"]),
    ("align", ["+align_drift=-0.04"], ["release_on_ref_fall", "release_near_fb_rise"]),
    ("align", ["+align_drift=0.03", "+ref_ps=13333"], ["release_on_ref_fall", "release_near_fb_rise"]),
    ("align", ["+align_drift=-0.03", "+ref_ps=16000"], ["release_on_ref_fall", "release_near_fb_rise"]),
    ("fail", ["+target=40"], ["cal_fail"]),
    ("refstop", ["+ref_ps=16000"], ["lost_ref", "detect_to_sel", "relock"]),
    ("chatter", [], ["chatter_lost_ref"]),
    ("chatter", ["+ref_ps=16000"], ["chatter_lost_ref"]),
    ("bypdead", [], ["byp_dead_seen", "loop_kept_without_byp"]),
    ("rmw", [], ["forced_bypass", "back_on_loop"]),
    ("noref", [], ["noref_lost", "noref_then_lock"]),
    ("bypstop", [], ["byp_running", "byp_stopped", "byp_back"]),
    ("bypstop", ["+byp_ps=2000"], ["byp_running", "byp_stopped", "byp_back"]),
    ("restart", [], ["loop_off_before_cal", "relock_after_restart"]),
    ("manual", [], ["manual_band"]),
    ("drift", [], ["tracked_down"]),
]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog not found")
    folder = tmp_path_factory.mktemp("rtl_loop")
    out = folder / "rtl_loop_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(TESTBENCH),
                             *map(str, sorted((ROOT / "rtl").glob("*.sv")))], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


@pytest.mark.parametrize("scenario, plusargs, expected", CASES,
                         ids=[f"{case[0]}{''.join(case[1])}" for case in CASES])
def test_scenario(image, scenario, plusargs, expected):
    result = subprocess.run(["vvp", "-n", str(image), f"+scenario={scenario}", *plusargs],
                            capture_output=True, text=True, timeout=300)
    lines = [line.split(maxsplit=3) for line in result.stdout.splitlines() if line.startswith("CHECK ")]
    verdicts = {}
    for fields in lines:
        verdicts.setdefault(fields[1], []).append(fields[2])
    assert any(line.startswith("DONE failures=") for line in result.stdout.splitlines()), result.stdout[-2000:]
    failed = [line for line in result.stdout.splitlines() if line.startswith("CHECK ") and " FAIL" in line]
    assert not failed, "\n".join(failed)
    for name in expected:
        assert verdicts.get(name) == ["PASS"], f"{name}: {verdicts.get(name)}"


@pytest.mark.parametrize("ref_ps", [20000, 16000, 13333])
def test_cold_start_over_the_bands(image, ref_ps):
    # targets spread over the bands and over the position inside a band
    worst = 0.0
    for target in [1.1, 3.7, 6.3, 8.9, 11.5, 14.1, 16.7, 19.3, 21.9, 24.5, 27.1, 29.7]:
        result = subprocess.run(["vvp", "-n", str(image), "+scenario=cold", f"+target={target}",
                                 f"+ref_ps={ref_ps}"], capture_output=True, text=True, timeout=120)
        lines = [line for line in result.stdout.splitlines() if line.startswith("CHECK lock_time")]
        assert len(lines) == 1 and " PASS " in lines[0], f"target {target}: {result.stdout[-1500:]}"
        worst = max(worst, float(lines[0].split()[3]))
    assert worst <= 5.0
