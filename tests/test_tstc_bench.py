import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import tstc  # noqa: E402


def deck_includes(tmp_path, text):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    args = SimpleNamespace(env=SimpleNamespace(netlist=netlist))
    return [line.split()[1] for line in tstc.netlist(args).splitlines()]


def test_converter_alone_takes_its_loads_from_the_schematics(tmp_path):
    included = deck_includes(tmp_path, ".subckt tstc up cal vdd vss\n.ends tstc\n")
    assert included[0] == str(tmp_path / "netlist.spice")
    assert sorted(Path(path).name for path in included[1:]) == ["bias.spice", "ring.spice"]


def test_loads_in_the_netlist_are_not_included_twice(tmp_path):
    text = ".subckt tstc up vdd vss\n.ends\n.SUBCKT ring a b\n.ends\n.subckt bias_extra a\n.ends\n"
    included = deck_includes(tmp_path, text)
    assert [Path(path).name for path in included[1:]] == ["bias.spice"]
