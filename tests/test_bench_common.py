import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from common import Environment, check_temperature, device_count  # noqa: E402
from meas import MeasError  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "count.spice").read_text()


def test_device_count_expands_instances():
    assert device_count(CASE, "inv") == 2
    assert device_count(CASE, "pair") == 5
    assert device_count(CASE, "top") == 12


def test_device_count_missing_subcircuit_fails():
    with pytest.raises(MeasError):
        device_count(CASE, "absent")
    with pytest.raises(MeasError):
        device_count(CASE.replace(".subckt inv ", ".subckt other "), "top")


def test_device_count_recursion_fails():
    looped = ".subckt a x\nX1 x b\n.ends\n.subckt b x\nX1 x a\n.ends\n"
    with pytest.raises(MeasError):
        device_count(looped, "a")


def test_temperature_known_and_wrong():
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    check_temperature(log, 125)
    with pytest.raises(MeasError):
        check_temperature(log, -40)
    with pytest.raises(MeasError):
        check_temperature("Doing analysis at TEMP = 27.000000\n" + log, 125)
    with pytest.raises(MeasError):
        check_temperature("no analysis here\n", 25)


def test_environment_needs_signoff(tmp_path):
    with pytest.raises(MeasError):
        Environment({})
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    complete = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}
    with pytest.raises(MeasError):
        Environment(complete)
    (tmp_path / "cells.spice").write_text("* cells\n")
    env = Environment(complete)
    assert env.vdd == 1.2 and env.temp == 25
    assert f'.include "{header}"' in env.preamble("title")
