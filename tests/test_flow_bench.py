import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import flow  # noqa: E402
from meas import MeasError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# SLACK
def test_known_answer():
    text = case("sta_known.log")
    assert flow.worst_slack(flow.section(text, "setup")) == pytest.approx(0.7777)
    assert flow.worst_slack(flow.section(text, "hold")) == pytest.approx(0.1542)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slack(case("path_violated.txt")) == pytest.approx(-0.0420)


@pytest.mark.parametrize("order", [("path_met.txt", "path_violated.txt"), ("path_violated.txt", "path_met.txt")])
def test_worst_of_two_paths(order):
    text = "\n".join(case(name) for name in order)
    assert flow.worst_slack(text) == pytest.approx(-0.0420)


def test_sign_against_verdict_fails():
    text = case("path_violated.txt").replace("-0.0420", "0.0420")
    with pytest.raises(MeasError):
        flow.worst_slack(text)


def test_missing_section_fails():
    with pytest.raises(MeasError):
        flow.section(case("sta_no_hold.log"), "hold")


def test_garbled_slack_fails():
    with pytest.raises(MeasError):
        flow.worst_slack(flow.section(case("sta_garbled.log"), "setup"))


def test_no_path_fails():
    with pytest.raises(MeasError):
        flow.worst_slack(flow.section(case("sta_garbled.log"), "hold"))


# DERATE
def test_derate_known_answer():
    assert flow.derate_pct(case("timed.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("cell, net", [(1.03, 1.05), (1.05, 1.03)])
def test_derate_worst_of_cells_and_nets(cell, net):
    text = case("timed.sdc") + f"set_timing_derate -cell_delay -late {cell}\nset_timing_derate -net_delay -late {net}\n"
    assert flow.derate_pct(text) == pytest.approx(3.0)


def test_derate_on_data_alone_counts_as_none():
    text = case("timed.sdc").replace("-early 0.9500", "-early -data 0.9500")
    assert flow.derate_pct(text) == pytest.approx(0.0)


def test_garbled_derate_fails():
    with pytest.raises(MeasError):
        flow.derate_pct(case("timed.sdc").replace("1.0500", "1.05x"))


# ROUTING
def test_route_violations_known_answer():
    assert flow.route_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_clean_route_is_zero():
    log = case("route_two.log").replace("= 2.", "= 0.")
    assert flow.route_violations("", log) == 0


def test_route_without_count_fails():
    with pytest.raises(MeasError):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_route_report_against_count_fails():
    with pytest.raises(MeasError):
        flow.route_violations("", case("route_two.log"))


def test_garbled_route_report_fails():
    with pytest.raises(MeasError):
        flow.route_violations("violations: two\n", case("route_two.log"))


# POWER
def test_power_known_answer():
    assert flow.total_power_mw(flow.section(case("sta_known.log"), "power")) == pytest.approx(4.036197)


def test_power_without_total_fails():
    text = flow.section(case("sta_known.log"), "power")
    with pytest.raises(MeasError):
        flow.total_power_mw("\n".join(line for line in text.splitlines() if not line.startswith("Total")))


def test_name_the_layout_lacks_fails():
    with pytest.raises(MeasError):
        flow.check_names("[WARNING STA-0363] pin 'flag_sync.meta*/D' not found.\n")
