#!/usr/bin/env python3
"""Draws the converter (tstc) for IHP SG13G2 and writes build/gds/tstc.gds."""

import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "analog" / "tstc.spice"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
PIN = 2
LABEL = 25

# RULES (SG13G2 layout rules, um)
GRID = 0.005
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_TO_GATE = 0.11
END_REGION = CONT_IN_ACTIV + CONT_SIZE + CONT_TO_GATE  # 0.34
MID_REGION = 2 * CONT_TO_GATE + CONT_SIZE  # 0.38
NARROW_END = 0.45
STRIP_END = 0.15  # outer strips' centre from the active's end
GATE_ENDCAP = 0.18
BAR_LOW = 0.18  # gate bar above the channel-side edge of the active
BAR_HIGH = 0.48
GATE_X = -0.30  # gate contact left of the active, one M2 pitch from the first strip
VIA = 0.19
STRIP_M1 = 0.21  # 0.19 via with 0.01 of Metal1 each side
WIRE = 0.20
TRACK_PITCH = 0.42
CHANNEL_START = 0.90  # first track above the actives' channel-side edge
PAD_LENGTH = 0.72  # 0.2 um pads meet the 0.144 um2 area of Metal2 to Metal5
TILE_GAP = 0.75  # active to active, so that a gate drop clears the last strip's drop
GROUP_GAP = 1.0
GATE_PAD_ROOM = 0.45  # gate contact left of a group's first active
STRIP_GAP = 0.6
RAIL_OVER = 3.0  # rails run past the devices to the supply straps
NWELL_OVER_ACTIV = 0.31
PSD_OVER_GATE = 0.30


def snap(value):
    return round(value / GRID) * GRID


# SCHEMATIC

def parse_schematic(path):
    """Flat device list of tstc: name, kind, drain, gate, source, w, l (um)."""
    subckts, current = {}, None
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = {"ports": words[2:], "lines": []}
            subckts[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)

    devices = []

    def expand(name, prefix, mapping):
        for words in subckts[name]["lines"]:
            head = words[0]
            if head[0] in "Cc":
                continue
            if head[0] not in "Xx":
                raise SystemExit(f"tstc.py: unexpected element {head}")
            model = next(word for word in words[1:] if "=" not in word and word in subckts
                         or word.startswith("sg13_"))
            position = words.index(model)
            nodes = [mapping.get(node, f"{prefix}{node}") for node in words[1:position]]
            params = dict(word.split("=") for word in words[position + 1:] if "=" in word)
            if model in subckts:
                inner = dict(zip(subckts[model]["ports"], nodes))
                expand(model, f"{prefix}{head.lower()}_", inner)
                continue
            kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[model]
            devices.append({"name": f"{prefix}{head.lower()}", "kind": kind, "d": nodes[0], "g": nodes[1],
                            "s": nodes[2], "b": nodes[3], "w": micron(params["w"]), "l": micron(params["l"]),
                            "ng": int(params.get("ng", "1"))})

    top = subckts["tstc"]
    expand("tstc", "", {port: port for port in top["ports"]})
    return top["ports"], devices


def micron(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise SystemExit(f"tstc.py: size {text} is not in um")
    return float(match.group(1))


def fingers(device):
    """Fingers as the schematic has them, each on the 5 nm grid."""
    finger = device["w"] / device["ng"]
    if abs(finger / GRID - round(finger / GRID)) > 1e-6:
        raise SystemExit(f"tstc.py: {device['name']} has fingers off the grid")
    return device["ng"], snap(finger)


# DRAWING

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.offset = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0 + self.offset), snap(y1 + self.offset)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y, pin_box=None):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y + self.offset)), layer=layer[0], texttype=LABEL))
        if pin_box is not None:
            self.rect((layer[0], PIN), *pin_box)


def contacts_along(start, stop):
    """Centres of a contact column over an active from start to stop."""
    span = stop - start - 2 * CONT_IN_ACTIV
    count = max(1, int((span - CONT_SIZE) / (CONT_SIZE + CONT_SPACE) + 1e-9) + 1)
    if count == 1:
        return [(start + stop) / 2]
    pitch = (span - CONT_SIZE) / (count - 1)
    return [start + CONT_IN_ACTIV + CONT_SIZE / 2 + k * pitch for k in range(count)]


def is_narrow(device):
    return device["w"] < 2 * CONT_IN_ACTIV + CONT_SIZE


def tile_length(device):
    count, _ = fingers(device)
    # a dogbone's wide part keeps 0.15 um from the gate
    end = NARROW_END if is_narrow(device) else END_REGION
    return 2 * end + count * device["l"] + (count - 1) * MID_REGION


def draw_tile(drawing, device, x0, edge, sign, rail_y):
    """One device, its active from x0. edge is the y of the active's channel-side edge, and sign
    is +1 where the channel lies above (nmos row) and -1 where it lies below (pmos row). Strips
    on the row's supply run their Metal1 out to the rail; every other terminal gets a drop."""
    count, finger = fingers(device)
    length = device["l"]
    rail = "vss" if device["kind"] == "n" else "vdd"
    drops = []

    def y(canonical):
        return edge + sign * canonical

    right = x0 + tile_length(device)
    narrow = is_narrow(device)
    end = NARROW_END if narrow else END_REGION
    if narrow:
        # dogbone: contacts need 0.3 um of active, the channel keeps its drawn width
        drawing.rect(ACTIV, x0, y(0), x0 + 0.30, y(-0.30))
        drawing.rect(ACTIV, right - 0.30, y(0), right, y(-0.30))
        drawing.rect(ACTIV, x0 + 0.30, y(0), right - 0.30, y(-finger))
        contact_span = (-0.30, 0.0)
    else:
        drawing.rect(ACTIV, x0, y(0), right, y(-finger))
        contact_span = (-finger, 0.0)

    # gates, joined by a bar on the channel side with its contact left of the active
    gates = [x0 + end + k * (length + MID_REGION) for k in range(count)]
    for gate in gates:
        drawing.rect(GATPOLY, gate, y(-finger - GATE_ENDCAP), gate + length, y(BAR_HIGH))
    gate_x = x0 + GATE_X
    gate_y = (BAR_LOW + BAR_HIGH) / 2
    drawing.rect(GATPOLY, gate_x - 0.15, y(BAR_LOW), gates[-1] + length, y(BAR_HIGH))
    drawing.square(CONT, gate_x, y(gate_y), CONT_SIZE)
    drawing.square(METAL1, gate_x, y(gate_y), 0.30)
    drawing.square(VIA1, gate_x, y(gate_y), VIA)
    if device["g"] == rail:
        raise SystemExit(f"tstc.py: gate of {device['name']} on the rail")
    terminals = [(device["g"], gate_x, gate_y)]

    # source and drain strips, alternating from the left
    strips = [x0 + STRIP_END] + [gate + length + MID_REGION / 2 for gate in gates[:-1]] + [right - STRIP_END]
    for index, strip in enumerate(strips):
        net = device["s"] if index % 2 == 0 else device["d"]
        for centre in contacts_along(*contact_span):
            drawing.square(CONT, strip, y(centre), CONT_SIZE)
        if net == rail:
            drawing.rect(METAL1, strip - STRIP_M1 / 2, y(0), strip + STRIP_M1 / 2, rail_y)
            continue
        low = min(contact_span[0] + CONT_IN_ACTIV - 0.05, -0.45)
        drawing.rect(METAL1, strip - STRIP_M1 / 2, y(low), strip + STRIP_M1 / 2, y(0))
        drawing.square(VIA1, strip, y(-0.145), VIA)
        terminals.append((net, strip, -0.145))

    for net, x, canonical in terminals:
        drops.append({"net": net, "x": x, "y": y(canonical), "kind": device["kind"]})
        if device["kind"] == "p":
            # Metal2 and Metal3 pads, so the pmos row reaches the channel on Metal4
            top = canonical + 0.05 + VIA / 2 if canonical > 0 else 0.0
            for layer, via in ((METAL2, VIA2), (METAL3, VIA3)):
                drawing.rect(layer, x - WIRE / 2, y(top), x + WIRE / 2, y(top - PAD_LENGTH))
                drawing.square(via, x, y(canonical), VIA)
    return drops


# PLACEMENT
# Three strips, each an nmos row and a pmos row about one channel: the links on top, the slow
# inverters in the middle and the holds at the bottom, so slice k of every strip lies at the
# same x. The code lines leave the holds at the bottom edge, toward the ring.

FLAGS_N = {1: ["xnlo0", "xnlo1"], 7: ["xnhi0", "xnhi1", "xnhi2"]}
FLAGS_P = {1: ["xplo0", "xplo1"], 7: ["xphi0", "xphi1", "xphi2"]}
LINK_N = ("xnt", "xnf", "xcn", "xno")
LINK_P = ("xpr", "xpt", "xpo")


def timing(names):
    return [f"xtiming_{name}" for name in names.split()]


STRIPS = [
    {"name": "holds",
     "lead": [(timing("xnf0 xnf1 xnn1 xnn2 xnu1 xnu2") + ["xncal"],
               timing("xpf0 xpf1 xpn1 xpn2 xpu1 xpu2") + ["xpcal"]),
              (timing("xnub xns1 xns2 xnb1 xnb2"), timing("xpub xps1 xps2 xpb1 xpb2"))],
     # the lo and hi flags sit beside the holds of the lines they watch
     "slices": [([f"xtn{k}", f"xqn{k}", f"xhn{k}"] + ([f"xcal{k}"] if k <= 4 else []) + FLAGS_N.get(k, []),
                 [f"xtp{k}", f"xhp{k}"] + ([f"xcal{k}"] if k > 4 else []) + FLAGS_P.get(k, []))
                for k in range(1, 9)],
     "tail": [],
     # code lines next to quiet nets: cal and calb between vss shields, the strobe further off
     "template": [(r"st\d", 0), ("shield", 1), ("cal", 2), ("calb", 3), ("shield", 4), ("s", 5), ("sb", 6),
                  ("sd", 7), (r"va\d", 8)]},
    {"name": "slow",
     "lead": [(["xchainbias_xnb", "xchainbias_xnd"], ["xchainbias_xpd", "xchainbias_xpm"])],
     # the clamp of slow inverter k sits with tap k + 2, so that only va runs back to it
     "slices": [(([f"xslow{k - 2}_xnc"] if k > 2 else []) + [f"xslow{k}_{n}" for n in ("xns", "xng", "xcbn")],
                 [f"xslow{k}_{n}" for n in ("xps", "xcbp")]) for k in range(1, 9)],
     "tail": [(["xslow7_xnc", "xslow8_xnc"], [])],
     # each ramp between vss shields, in three tracks because va k runs on to the clamp at k + 2
     "template": [(r"xslow\d_g", 0), (r"t\d+", 1), ("vbt", 2), ("shield", 3), (r"va[147]", 4), ("shield", 5),
                  (r"va[258]", 6), ("shield", 7), (r"va[36]", 8), ("shield", 9)]},
    {"name": "links",
     "lead": [(timing("xnd0 xnd1 xnd2 xnd3 xnd4 xnd5"), timing("xpd0 xpd1 xpd2 xpd3 xpd4 xpd5"))],
     "slices": [([f"xlink{k}_{n}" for n in LINK_N], [f"xlink{k}_{n}" for n in LINK_P]) for k in range(1, 9)],
     # the dummy loads of tap 9 go before link 9 and the clamp of tap 10 after it, so that
     # every tap fits one track
     "tail": [(["xdn"] + [f"xlink9_{n}" for n in LINK_N] + ["xdc"], ["xdp"] + [f"xlink9_{n}" for n in LINK_P])],
     "template": [(r"xlink\d_n", 0), (r"xlink\d_f", 1), (r"t\d+", 2), ("d0", 3), ("vbt", 4)]},
]


def row_length(names, devices):
    if not names:
        return 0.0
    return sum(tile_length(devices[name]) for name in names) + TILE_GAP * (len(names) - 1)


def group_length(group, devices):
    return max(row_length(names, devices) for names in group) + GATE_PAD_ROOM


def columns(devices):
    """x of every group: the leading groups, then one pitch a slice in every strip."""
    lead = max(sum(group_length(group, devices) + GROUP_GAP for group in strip["lead"])
               for strip in STRIPS)
    pitch = max(group_length(group, devices) + GROUP_GAP
                for strip in STRIPS for group in strip["slices"] + strip["tail"])
    placed = []
    for strip in STRIPS:
        x, starts = 0.0, []
        for group in strip["lead"]:
            starts.append((x, group))
            x += group_length(group, devices) + GROUP_GAP
        for index, group in enumerate(strip["slices"] + strip["tail"]):
            starts.append((lead + index * pitch, group))
        placed.append(starts)
    columns_used = max(len(strip["slices"]) + len(strip["tail"]) for strip in STRIPS)
    width = lead + columns_used * pitch - GROUP_GAP
    return placed, width


def place_rows(drawing, starts, devices, pmos_edge, height):
    """Both rows of a strip; returns the drops."""
    drops = []
    for start, group in starts:
        for row, (edge, sign, rail_y) in enumerate(((0.0, +1, -(height + 0.6)),
                                                    (pmos_edge, -1, pmos_edge + height + 0.6))):
            position = start + GATE_PAD_ROOM
            for name in group[row]:
                drops += draw_tile(drawing, devices[name], position, edge, sign, rail_y)
                position += tile_length(devices[name]) + TILE_GAP
    return drops


def assign_tracks(points, template=()):
    """Each net's span on the channel. Nets that the template names keep their track, so every
    slice is wired alike; the others are packed from the left onto the lowest free track."""
    spans = {}
    for net, x in points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    taken, tracks = {}, {}

    def free(track, low, high):
        return all(high + 0.6 < other_low or other_high + 0.6 < low for other_low, other_high in taken.get(track, []))

    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        fixed = [track for pattern, track in template if re.fullmatch(pattern, net)]
        if fixed:
            if not free(fixed[0], low, high):
                raise SystemExit(f"tstc.py: {net} overlaps another net on track {fixed[0]}")
            tracks[net] = fixed[0]
            taken.setdefault(fixed[0], []).append((low, high))
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in tracks:
            continue
        track = 0
        while not free(track, low, high):
            track += 1
        tracks[net] = track
        taken.setdefault(track, []).append((low, high))
    return tracks, spans


# PORTS AND RISERS

BOTTOM_PORTS = [f"st{k}" for k in range(1, 9)] + ["up", "cal", "vbn", "lo", "hi"]
PROBES = ["d0", "s", "sb", "vbt"] + [f"t{k}" for k in range(2, 10)] + [f"va{k}" for k in range(1, 9)]


def riser_x(spans, blocked, taken, width):
    """A point on each strip's track of the net, clear of Metal4 drops and of other risers."""
    lows = [low for low, _ in spans]
    highs = [high for _, high in spans]
    candidate = (max(lows) + min(highs)) / 2 if max(lows) <= min(highs) else (min(lows) + max(highs)) / 2
    for step in range(4000):
        for x in (candidate + step * 0.05, candidate - step * 0.05):
            if 0.0 <= x <= width and all(abs(x - other) >= 0.5 for other in blocked + taken):
                return snap(x)
    raise SystemExit("tstc.py: no room for a riser")


def build():
    ports, flat = parse_schematic(SCHEMATIC)
    devices = {device["name"]: device for device in flat}
    placed = [name for strip in STRIPS for group in strip["lead"] + strip["slices"] + strip["tail"]
              for row in group for name in row]
    missing = set(devices) - set(placed)
    unknown = set(placed) - set(devices)
    if missing or unknown or len(placed) != len(set(placed)):
        raise SystemExit(f"tstc.py: placement and schematic differ: missing {sorted(missing)}, "
                         f"unknown {sorted(unknown)}")
    for device in flat:
        if device["b"] != ("vss" if device["kind"] == "n" else "vdd"):
            raise SystemExit(f"tstc.py: {device['name']} has its bulk on {device['b']}")

    starts, width = columns(devices)
    drawing = Drawing("tstc")

    # drop positions in x do not depend on y, so a first pass on a scratch cell finds them
    scratch = Drawing("scratch")
    heights, first = [], []
    for strip, strip_starts in zip(STRIPS, starts):
        names = [name for _, group in strip_starts for row in group for name in row]
        heights.append(max(fingers(devices[name])[1] for name in names))
        first.append(place_rows(scratch, strip_starts, devices, 100.0, heights[-1]))

    # risers: Metal5 from a net's track in one strip to its track in another, or to the bottom edge
    nets_in = {}
    for index, drops in enumerate(first):
        for drop in drops:
            nets_in.setdefault(drop["net"], set()).add(index)
    risers, taken = {}, []
    for net in sorted(nets_in, key=lambda name: (name not in BOTTOM_PORTS, name)):
        strips = sorted(nets_in[net])
        if len(strips) < 2 and net not in BOTTOM_PORTS:
            continue
        spans = [(min(d["x"] for d in first[i] if d["net"] == net), max(d["x"] for d in first[i] if d["net"] == net))
                 for i in strips]
        blocked = [d["x"] for i in strips for d in first[i] if d["kind"] == "p"]
        risers[net] = (strips, riser_x(spans, blocked, taken, width))
        taken.append(risers[net][1])

    # strips from the bottom, each from its vss rail up to its vdd rail
    offset = 0.0
    tops, track_ys = [], []
    channels = {}
    rails = []
    for index, (strip, strip_starts) in enumerate(zip(STRIPS, starts)):
        height = heights[index]
        points = [(d["net"], d["x"]) for d in first[index]]
        points += [(net, x) for net, (strips, x) in risers.items() if index in strips]
        shields = [f"shield{track}" for name, track in strip.get("template", []) if name == "shield"]
        slice_starts = [start for start, _ in strip_starts[len(strip["lead"]):]]
        straps = [start - 0.5 for start in slice_starts] + [width + 0.3]
        points += [(shield, x) for shield in shields for x in (straps[0], straps[-1])]
        template = [(f"shield{track}" if name == "shield" else name, track) for name, track in strip.get("template", [])]
        tracks, spans = assign_tracks(points, template)
        count = max(tracks.values()) + 1
        pmos_edge = snap(CHANNEL_START + (count - 1) * TRACK_PITCH + CHANNEL_START)
        vss_top = -(height + 0.6)
        if index == 0:
            offset = height + 1.6
        drawing.offset = offset
        drops = place_rows(drawing, strip_starts, devices, pmos_edge, height)
        ys = {net: CHANNEL_START + track * TRACK_PITCH for net, track in tracks.items()}

        # channel: Metal3 tracks, nmos drops on Metal2, pmos drops on Metal4
        for net, (low, high) in spans.items():
            drawing.rect(METAL3, low - 0.15, ys[net] - WIRE / 2, high + 0.15, ys[net] + WIRE / 2)
        for drop in drops:
            track = ys[drop["net"]]
            if drop["kind"] == "n":
                drawing.rect(METAL2, drop["x"] - WIRE / 2, drop["y"] - 0.145, drop["x"] + WIRE / 2, track + 0.145)
                drawing.square(VIA2, drop["x"], track, VIA)
            else:
                drawing.rect(METAL4, drop["x"] - WIRE / 2, drop["y"] + 0.145, drop["x"] + WIRE / 2, track - 0.145)
                drawing.square(VIA3, drop["x"], track, VIA)
        for shield in shields:
            for x in straps:
                drawing.rect(METAL2, x - WIRE / 2, vss_top - 0.5, x + WIRE / 2, ys[shield] + 0.145)
                drawing.square(VIA2, x, ys[shield], VIA)
        for net, (strips, x) in risers.items():
            if index in strips:
                drawing.square(VIA3, x, ys[net], VIA)
                drawing.rect(METAL4, x - WIRE / 2, ys[net] - PAD_LENGTH / 2, x + WIRE / 2, ys[net] + PAD_LENGTH / 2)
                drawing.square(VIA4, x, ys[net], VIA)
        for net in PROBES:
            if net in spans and not net.startswith("shield"):
                drawing.label(METAL3, net, spans[net][0] - 0.05, ys[net])

        # rails: substrate ties under the nmos row, well ties over the pmos row
        vss_bottom = vss_top - 1.0
        vdd_bottom = pmos_edge + height + 0.6
        vdd_top = vdd_bottom + 1.0
        for bottom, top, net in ((vss_bottom, vss_top, "vss"), (vdd_bottom, vdd_top, "vdd")):
            drawing.rect(METAL1, -RAIL_OVER, bottom, width + RAIL_OVER, top)
            drawing.rect(ACTIV, -RAIL_OVER + 0.1, bottom + 0.2, width + RAIL_OVER - 0.1, top - 0.2)
            if net == "vss":
                drawing.rect(PSD, -RAIL_OVER + 0.07, bottom + 0.17, width + RAIL_OVER - 0.07, top - 0.17)
                drawing.rect(SUBSTRATE, -RAIL_OVER + 0.1, bottom + 0.2, width + RAIL_OVER - 0.1, top - 0.2)
            for cx in contacts_along(-RAIL_OVER + 0.1, width + RAIL_OVER - 0.1):
                for cy in contacts_along(bottom + 0.2, top - 0.2):
                    drawing.square(CONT, cx, cy, CONT_SIZE)
            drawing.label(METAL1, net, width / 2, (bottom + top) / 2, (-RAIL_OVER, bottom, width + RAIL_OVER, top))
        rails.append((vss_bottom + offset, vss_top + offset, vdd_bottom + offset, vdd_top + offset))

        drawing.rect(NWELL, -RAIL_OVER - 0.5, pmos_edge - NWELL_OVER_ACTIV, width + RAIL_OVER + 0.5, vdd_top + 0.24)
        drawing.rect(PSD, -0.5, pmos_edge - PSD_OVER_GATE - BAR_HIGH, width + 0.5, pmos_edge + height + PSD_OVER_GATE)
        track_ys.append({net: y + offset for net, y in ys.items()})
        channels[strip["name"]] = (tracks, spans)
        tops.append(vdd_top + offset)
        if index + 1 < len(STRIPS):
            next_height = heights[index + 1]
            offset = tops[-1] + 0.24 + STRIP_GAP + (next_height + 0.6 + 1.0)
    drawing.offset = 0.0
    bottom_edge = rails[0][0]

    # rails doubled on Metal2 and Metal3, and straps beyond both ends: vss on Metal2, vdd on Metal4
    vdd_reach = RAIL_OVER / 2 + 0.1
    for vss_bottom, vss_top, vdd_bottom, vdd_top in rails:
        for bottom, top, reach in ((vss_bottom, vss_top, RAIL_OVER), (vdd_bottom, vdd_top, vdd_reach)):
            for layer in (METAL2, METAL3):
                drawing.rect(layer, -reach, bottom, width + reach, top)
            x = -reach + 0.3
            while x < width + reach - 0.3:
                for dy in (-0.25, 0.25):
                    drawing.square(VIA1, x, (bottom + top) / 2 + dy, VIA)
                    drawing.square(VIA2, x, (bottom + top) / 2 + dy, VIA)
                x += 1.0
    for side in (-1, +1):
        centre = -RAIL_OVER / 2 if side < 0 else width + RAIL_OVER / 2
        vss_x, vdd_x = centre + side * 0.9, centre - side * 0.6
        drawing.rect(METAL2, vss_x - 0.5, rails[0][0], vss_x + 0.5, rails[-1][1])
        drawing.rect(METAL4, vdd_x - 0.5, rails[0][2], vdd_x + 0.5, rails[-1][3])
        for _, _, vdd_bottom, vdd_top in rails:
            for dx in (-0.25, 0.25):
                for dy in (-0.25, 0.25):
                    drawing.square(VIA3, vdd_x + dx, (vdd_bottom + vdd_top) / 2 + dy, VIA)

    # risers on Metal5, and the ports at the bottom edge
    for net, (strips, x) in risers.items():
        ys = [track_ys[i][net] for i in strips]
        low = bottom_edge if net in BOTTOM_PORTS else min(ys) - 0.145
        drawing.rect(METAL5, x - WIRE / 2, low, x + WIRE / 2, max(ys) + 0.145)
        if net in BOTTOM_PORTS:
            drawing.label(METAL5, net, x, low + 0.2, (x - WIRE / 2, low, x + WIRE / 2, low + 0.4))
    if sorted(BOTTOM_PORTS + ["vdd", "vss"]) != sorted(ports):
        raise SystemExit("tstc.py: ports differ from the schematic's")
    return drawing, {"width_um": width, "height_um": tops[-1] - bottom_edge, "channels": channels}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "tstc.gds")
    args = parser.parse_args()
    drawing, size = build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"{args.out}: {size['width_um']:.2f} x {size['height_um']:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
