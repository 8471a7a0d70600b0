import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from common import STDCELLS, device_count  # noqa: E402

RING = ROOT / "analog" / "ring.spice"
MOS = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos\s+(.*)$")


def subckts(text):
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0] == ".ends":
            name = None
        elif name is not None and not line.startswith("*"):
            found[name].append(line.split(";")[0].strip())
    return found


def params(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def microns(value):
    return float(value.rstrip("u"))


def test_ring_is_what_its_generator_writes(tmp_path):
    out = tmp_path / "ring.spice"
    subprocess.run([sys.executable, str(ROOT / "sizing" / "ring.py"), str(out)], check=True, capture_output=True)
    assert out.read_text() == RING.read_text()


def test_every_ring_device_has_junctions():
    for line in RING.read_text().splitlines():
        if MOS.match(line):
            assert all(key in params(line) for key in ("ad", "as", "pd", "ps")), line


def test_bank_is_binary_weighted():
    blocks = subckts(RING.read_text())
    unit = {}
    for bit in range(5):
        lines = {line.split()[0]: line for line in blocks[f"ring_bit{bit}"]}
        cap, switch = params(lines["XU"]), params(lines["XB"])
        unit[bit] = (microns(cap["w"]) / 2 ** bit, microns(switch["w"]) / 2 ** bit)
        assert int(cap["ng"]) == 2 ** bit and int(switch["ng"]) == 2 ** bit
    assert all(value == pytest.approx(unit[0]) for value in unit.values())


def test_bank_code_loads_follow_their_unit():
    # a bank bit's code switches take the gated lines, never st1..st8 straight
    blocks = subckts(RING.read_text())
    for bit in range(5):
        gates = [line.split()[2] for line in blocks[f"ring_bit{bit}"] if line.startswith("XS")]
        assert sorted(gates) == sorted(f"g{k}" for k in range(1, 9))
    ring = "\n".join(blocks["ring"])
    for bit in range(5):
        assert re.search(rf"^XGATE{bit} st1 .* on{bit} band{bit} vdd vss ring_gate$", ring, re.MULTILINE)


def test_core_within_device_budget():
    text = "".join(path.read_text() for path in sorted((ROOT / "analog").glob("*.spice")))
    text += Path(os.path.expandvars(STDCELLS)).read_text()
    assert device_count(text, "laupel_core") <= 1500
