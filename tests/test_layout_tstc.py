import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import tstc  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_schematic_flattened_with_nets_and_sizes():
    ports, devices = tstc.parse_schematic(CASES / "tstc_small.spice")
    assert ports == ["up", "st1", "vdd", "vss"]
    found = {device["name"]: device for device in devices}
    assert sorted(found) == ["xl", "xone_xn", "xone_xp", "xone_xr"]
    assert (found["xone_xn"]["d"], found["xone_xn"]["g"], found["xone_xn"]["s"]) == ("mid", "up", "xone_m")
    assert found["xone_xr"]["g"] == "up"  # d0 of the inner cell is tied to up
    assert found["xone_xn"]["w"] == 4.0 and found["xone_xn"]["l"] == 1.0 and found["xone_xn"]["ng"] == 2
    assert found["xl"]["kind"] == "p" and found["xl"]["w"] == 0.15


def test_fingers_follow_the_schematic():
    assert tstc.fingers({"name": "x", "w": 19.2, "ng": 10}) == (10, 1.92)
    assert tstc.fingers({"name": "x", "w": 4.0, "ng": 1}) == (1, 4.0)
    with pytest.raises(SystemExit):
        tstc.fingers({"name": "x", "w": 1.0, "ng": 3})


def test_tile_length_grows_with_fingers_and_length():
    one = tstc.tile_length({"name": "x", "w": 1.0, "ng": 1, "l": 0.13})
    two = tstc.tile_length({"name": "x", "w": 2.0, "ng": 2, "l": 0.13})
    long = tstc.tile_length({"name": "x", "w": 1.0, "ng": 1, "l": 1.0})
    assert one == pytest.approx(0.81)
    assert two == pytest.approx(0.81 + 0.13 + 0.38)
    assert long == pytest.approx(1.68)


def test_left_edge_tracks_never_share_an_overlap():
    points = [("a", 0.0), ("a", 5.0), ("b", 1.0), ("b", 2.0), ("c", 6.0), ("c", 9.0), ("d", 5.5), ("d", 7.0)]
    tracks, spans = tstc.assign_tracks(points)
    assert spans["a"] == (0.0, 5.0)
    assert tracks["a"] != tracks["b"]
    assert tracks["c"] == tracks["a"] or tracks["c"] == tracks["b"]
    for first in spans:
        for second in spans:
            if first < second and tracks[first] == tracks[second]:
                low = max(spans[first][0], spans[second][0])
                high = min(spans[first][1], spans[second][1])
                assert high + 0.6 < low


def test_converter_drawn_with_every_device_and_port(tmp_path):
    drawing, size = tstc.build()
    labels = {label.text for label in drawing.cell.labels}
    assert {f"st{k}" for k in range(1, 9)} | {"up", "cal", "vbn", "lo", "hi", "vdd", "vss"} <= labels
    assert 100 < size["width_um"] < 250 and 20 < size["height_um"] < 60
    gates = [polygon for polygon in drawing.cell.polygons if (polygon.layer, polygon.datatype) == tstc.GATPOLY]
    assert gates


def build_edited(tmp_path, monkeypatch, old, new):
    schematic = (ROOT / "analog" / "tstc.spice").read_text()
    assert old in schematic
    path = tmp_path / "tstc.spice"
    path.write_text(schematic.replace(old, new))
    monkeypatch.setattr(tstc, "SCHEMATIC", path)
    return tstc.build()


def test_device_missing_from_the_placement_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="xextra"):
        build_edited(tmp_path, monkeypatch, ".ends tstc", "XEXTRA hi lo vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends tstc")


def test_bulk_off_its_rail_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="bulk"):
        build_edited(tmp_path, monkeypatch, "XNLO1 lo lob vss vss", "XNLO1 lo lob vss lo")


def neighbours(channel, net):
    """Nets on the tracks either side of net whose spans overlap its own."""
    tracks, spans = channel
    low, high = spans[net]
    return {other for other, track in tracks.items()
            if abs(track - tracks[net]) == 1 and spans[other][0] <= high and spans[other][1] >= low}


def test_every_code_line_is_wired_alike_away_from_the_strobe():
    _, size = tstc.build()
    holds = size["channels"]["holds"]
    lines = [f"st{k}" for k in range(1, 9)]
    assert len({holds[0][line] for line in lines}) == 1
    for line in lines:
        near = neighbours(holds, line)
        assert not near & {"s", "sb", "sd"}
        assert not any(net.startswith("va") for net in near)


def test_every_ramp_lies_between_shields():
    _, size = tstc.build()
    slow = size["channels"]["slow"]
    for k in range(1, 9):
        near = neighbours(slow, f"va{k}")
        assert near and all(net.startswith("shield") for net in near), (k, near)


def test_every_tap_and_ramp_node_keeps_one_track():
    _, size = tstc.build()
    links, slow = size["channels"]["links"], size["channels"]["slow"]
    assert len({links[0][f"t{k}"] for k in range(2, 11)}) == 1
    assert len({slow[0][f"t{k}"] for k in range(3, 11)}) == 1
    assert len({links[0][f"xlink{k}_n"] for k in range(1, 10)}) == 1
