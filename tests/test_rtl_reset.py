import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from reset import run_reset_test  # noqa: E402

CASES = ROOT / "tests" / "cases"


def planted_copy(tmp_path, patch_name):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i",
                             str(CASES / patch_name)], capture_output=True, text=True)
    assert result.returncode == 0, f"{patch_name} no longer applies: {result.stdout}{result.stderr}"
    return copy / "rtl"


def test_reset_test_passes_on_the_rtl(tmp_path):
    assert run_reset_test(tmp_path) == []


def test_catches_an_unreset_flip_flop(tmp_path):
    failures = run_reset_test(tmp_path / "run", planted_copy(tmp_path, "rtl_reset_x_ack.patch"))
    assert any("unknown or floating" in line and "ack=x" in line for line in failures), failures


def test_catches_an_unknown_that_only_shows_without_ref(tmp_path):
    failures = run_reset_test(tmp_path / "run", planted_copy(tmp_path, "rtl_reset_x_cal.patch"))
    assert any(line.startswith("power-up") and "cal=x" in line for line in failures), failures


def test_catches_a_floating_output(tmp_path):
    failures = run_reset_test(tmp_path / "run", planted_copy(tmp_path, "rtl_reset_z_en.patch"))
    assert any("en=z" in line for line in failures), failures


def test_missing_rtl_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    assert run_reset_test(tmp_path / "run", empty)


def test_broken_rtl_fails(tmp_path):
    broken = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", broken)
    (broken / "laupel_logic.sv").write_text("module laupel_logic(; endmodule\n")
    failures = run_reset_test(tmp_path / "run", broken)
    assert failures and "iverilog failed" in failures[0]
