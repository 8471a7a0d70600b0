import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from logic_power import PowerError, activity_run, logic_power_mw, read_total_power_w, sta_power_w, synthesize  # noqa: E402

CASES = ROOT / "tests" / "cases"

REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.000000e-03 2.000000e-05 1.000000e-07 1.020100e-03  90.0%
------------------------------------------------------------------------
Total                1.100000e-03 3.000000e-05 2.000000e-07 1.130200e-03 100.0%
"""


def probe_power_w(folder, half_ps):
    synthesis = synthesize(folder, CASES / "rtl_power_probe", top="power_probe")
    vcd = activity_run(folder, synthesis["netlist"], CASES / "rtl_power_probe_tb.sv", expect_lock=False,
                       plusargs=[f"+half_ps={half_ps}"])
    return sta_power_w(folder, synthesis["netlist"], vcd, top="power_probe", scope="probe_tb/dut",
                       clocks=[("clk", "clk", half_ps * 2e-3)])


def test_reads_the_total_row():
    assert read_total_power_w(REPORT) == pytest.approx(1.1302e-3)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Total ", "Totl "),
    REPORT.replace("1.130200e-03", "2.260400e-03"),
    REPORT.replace("1.100000e-03", "nan"),
    REPORT + REPORT.splitlines()[-1] + "\n",
], ids=["empty", "no_total", "total_off", "nan", "two_totals"])
def test_garbled_report_fails(text):
    with pytest.raises(PowerError):
        read_total_power_w(text)


def test_power_follows_the_clock_rate(tmp_path):
    # all eight flip-flops toggle every cycle: twice the clock, twice the power
    slow = probe_power_w(tmp_path / "slow", 5000)
    fast = probe_power_w(tmp_path / "fast", 2500)
    assert fast / slow == pytest.approx(2.0, rel=0.05)
    assert 5e-6 < slow < 500e-6


def test_wrong_scope_fails(tmp_path):
    synthesis = synthesize(tmp_path, CASES / "rtl_power_probe", top="power_probe")
    vcd = activity_run(tmp_path, synthesis["netlist"], CASES / "rtl_power_probe_tb.sv", expect_lock=False)
    with pytest.raises(PowerError):
        sta_power_w(tmp_path, synthesis["netlist"], vcd, top="power_probe", scope="nowhere/dut",
                    clocks=[("clk", "clk", 10.0)])


def test_logic_power_in_lock(tmp_path):
    power = logic_power_mw(tmp_path)
    assert 0.2 < power < 5.0
    assert (tmp_path / "power.vcd").stat().st_size > 0
