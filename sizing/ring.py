#!/usr/bin/env python3
"""Writes analog/ring.spice: the three-stage ring with its binary MOS capacitor band bank."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TABLES = HERE / "tables"
OUT = HERE.parent / "analog" / "ring.spice"
Z1 = 0.34  # kit end diffusion, um

# BANK
# The unit is sized on the ring bench's corner factors: band 31 at slow runs at 0.72 to 0.74 of
# tt and band 0 at fast at 1.26 to 1.29, so tt must reach at most 310 MHz at band 0 (all ONE)
# and at least 830 MHz at band 31 (all ZERO). With a span near 11.5 % that asks for a bank
# ratio near 2.45, which puts the top step at (2.45 - 1) / 31 = 4.7 %.
BITS = 5
STAGE_WN = 7.5         # stage nmos, l = 0.26 um
HEADER_W = 200
UNIT_W = 1.38          # cap finger, l = 1 um
UNIT_L = 1.0
BAND_SWITCH_W = 1.7    # per unit, 0.1 um per fF, so the switch RC stays near 25 ps
FIXED_UNITS = 9        # fixed cells of the same kind, so the fixed part tracks the bank
STAGE_LOAD_FF = 235.0  # next stage gates, own drains, buffer input and wire on each node
CODE_SHARE = 0.0085   # code cap per line, as a share of the cap it rides on
BANK_CODE_SHARE = 0.0085
CODE_SWITCH_PER_FF = 0.37
CODE_L = 0.26


class SizingError(Exception):
    pass


def table(name):
    path = TABLES / name
    if not path.is_file():
        raise SizingError(f"{path}: missing, run sizing/tables.py")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("*")]
    columns = lines[0].split()
    rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    return columns, rows


def cap_density(length, vg):
    """fF per um2 of an nmos cap from moscap_nmos.txt."""
    columns, rows = table("moscap_nmos.txt")
    lengths = rows[:, columns.index("l_um")]
    pick = rows[np.isclose(lengths, length)]
    if len(pick) == 0:
        raise SizingError(f"moscap_nmos.txt has no row at l={length}")
    return float(np.interp(vg, pick[:, columns.index("vg")], pick[:, columns.index("c_ff_per_um2")]))


# NETLIST HELPERS

def num(value):
    return f"{value:.4g}"


def mos(name, drain, gate, source, bulk, kind, w, l, fingers=1, note=""):
    finger = w / fingers
    area = finger * Z1 * fingers
    perimeter = 2 * (finger + Z1) * fingers
    line = (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={num(w)}u l={num(l)}u ng={fingers} "
            f"ad={num(area)}p as={num(area)}p pd={num(perimeter)}u ps={num(perimeter)}u")
    return f"{line:<104} ; {note}" if note else line


def code_devices(x, gates, cap_ff, density, share, first_note=True):
    """One switch and cap per line. The cap's gate is at vdd, so it is inverted over its swing."""
    area = share * cap_ff / density
    length = CODE_L
    width = area / length
    if width < 0.15:
        width = 0.15
        length = max(0.13, area / width)
    switch = max(0.15, CODE_SWITCH_PER_FF * area * density)
    # Below the smallest cap the switch's own channel and source carry the share alone
    alone = area < 0.15 * 0.13
    lines = []
    for index, gate in enumerate(gates, start=1):
        notes = ("", "")
        if index == 1 and first_note:
            if alone:
                notes = (f"{share * 100:.2f} % of {cap_ff:.0f} fF per line is about a minimum switch's channel "
                         "and source, so it has no cap", "")
            else:
                notes = (f"{CODE_SWITCH_PER_FF} um per fF of its cap, wide against it (switched_load.txt)",
                         f"{share * 100:.2f} % of {cap_ff:.0f} fF per line (moscap_nmos.txt)")
        lines.append(mos(f"XS{index}", x, gate, f"c{index}", "vss", "nmos", switch, 0.13, note=notes[0]))
        if not alone:
            lines.append(mos(f"XC{index}", f"c{index}", "vdd", f"c{index}", "vss", "nmos", width, length,
                             note=notes[1]))
    return lines


# SUBCIRCUITS

def stages():
    lines = [".subckt ring st1 st2 st3 st4 st5 st6 st7 st8 band4 band3 band2 band1 band0 en vbp out vdd vss", ""]
    lines.append("* HEADER")
    lines.append(mos("XH", "vring", "vbp", "vdd", "vdd", "pmos", HEADER_W, 0.13, HEADER_W // 5,
                     note="16 uA/um saturated at vbp (gmid_pmos_l0p13.txt), a 0.1 V drop at the ring's 1 mA"))
    lines.append(mos("XE", "vring", "en", "vdd", "vdd", "pmos", 2, 0.13, note="holds vring at vdd while stopped"))
    for index in range(4):
        lines.append(mos(f"XD{index}", "vss", "vring", "vss", "vss", "nmos", 20, 5, 4,
                         note="about 5 pF in all (moscap_nmos.txt)" if index == 0 else ""))
    lines.append("")
    lines.append("* STAGES")
    lines.append("* Stage 1 is a NAND with en, so en=0 parks the ring at n1 high, n2 low, n3 high. Stages 2 and 3")
    lines.append("* carry the same series and parallel devices, tied on, to keep the three stages alike.")
    wn = STAGE_WN
    for stage, (out, inp) in enumerate((("n1", "n3"), ("n2", "n1"), ("n3", "n2")), start=1):
        enable = "en" if stage == 1 else "vdd"
        first = stage == 1
        lines.append(mos(f"XP{stage}", out, inp, "vring", "vdd", "pmos", 2 * wn, 0.26, 3,
                         note="twice minimum length for flicker noise, wp/wn 2 (delay_inv_l0p26.txt)" if first else ""))
        lines.append(mos(f"XN{stage}", out, inp, f"m{stage}", "vss", "nmos", wn, 0.26, 2,
                         note="sized with the bank for about 1 mA, so the bit 0 code load is above minimum" if first else ""))
        lines.append(mos(f"XNE{stage}", f"m{stage}", enable, "vss", "vss", "nmos", 2 * wn, 0.13, 3,
                         note="twice the stage nmos, small share of the pull-down" if first else ""))
        lines.append(mos(f"XPE{stage}", out, enable, "vring", "vdd", "pmos", 2.4, 0.13,
                         note="parks n1 high within a few ns of en falling" if first else ""))
    lines.append("")
    return "\n".join(lines)


def buffer():
    lines = ["* OUTPUT BUFFER",
             "* Taken from n3, with the same input inverter on n1 and n2 so the three nodes stay loaded alike."]
    for index, (out, node) in enumerate((("b1", "n3"), ("d1", "n1"), ("d2", "n2"))):
        lines.append(mos(f"XBP_{node}", out, node, "vdd", "vdd", "pmos", 0.8, 0.13,
                         note="switches low on the ring node, whose rise is slower than its fall, "
                              "so out runs near 50 %" if index == 0 else ""))
        lines.append(mos(f"XBN_{node}", out, node, "vss", "vss", "nmos", 2, 0.13))
    lines.append(mos("XOP", "out", "b1", "vdd", "vdd", "pmos", 4, 0.13,
                     note="div8 clock input, gfmux pll input and wire"))
    lines.append(mos("XON", "out", "b1", "vss", "vss", "nmos", 2, 0.13))
    lines.append("Cw_out out vss 10f  ; estimated wire load")
    lines.append(".ends ring")
    return "\n".join(lines) + "\n"


def ring(unit_ff, density_code):
    lines = [stages()]
    lines.append("* BAND DECODE")
    for bit in range(BITS):
        note = "static, minimum" if bit == 0 else ""
        lines.append(mos(f"XIP{bit}", f"on{bit}", f"band{bit}", "vdd", "vdd", "pmos", 0.6, 0.13, note=note))
        lines.append(mos(f"XIN{bit}", f"on{bit}", f"band{bit}", "vss", "vss", "nmos", 0.3, 0.13))
    lines.append("")
    lines.append("* GATED CODE LINES")
    lines.append("* Each bank bit's code switches see st1 to st8 only while its unit is in, so every code")
    lines.append("* load sits behind one switch and the band never puts a second one in series.")
    for bit in range(BITS):
        gates = " ".join(f"g{bit}_{k}" for k in range(1, 9))
        lines.append(f"XGATE{bit} st1 st2 st3 st4 st5 st6 st7 st8 {gates} on{bit} band{bit} vdd vss ring_gate")
    lines.append("")
    lines.append("* LOADS ON EVERY RING NODE")
    for node in ("n1", "n2", "n3"):
        lines.append(f"XFIXED_{node} {node} st1 st2 st3 st4 st5 st6 st7 st8 vdd vss ring_fixed")
        for bit in range(BITS):
            gates = " ".join(f"g{bit}_{k}" for k in range(1, 9))
            lines.append(f"XBIT{bit}_{node} {node} on{bit} {gates} vdd vss ring_bit{bit}")
        lines.append(f"Cw_{node} {node} vss 10f  ; estimated wire load")
    lines.append("")
    lines.append(buffer())
    return lines


def gate():
    lines = [".subckt ring_gate st1 st2 st3 st4 st5 st6 st7 st8 g1 g2 g3 g4 g5 g6 g7 g8 on off vdd vss"]
    for k in range(1, 9):
        first = k == 1
        lines.append(mos(f"XN{k}", f"st{k}", "on", f"g{k}", "vss", "nmos", 0.3, 0.13,
                         note="full-swing pass, so a gated line follows its st line" if first else ""))
        lines.append(mos(f"XP{k}", f"st{k}", "off", f"g{k}", "vdd", "pmos", 0.6, 0.13))
        lines.append(mos(f"XO{k}", f"g{k}", "off", "vss", "vss", "nmos", 0.3, 0.13,
                         note="holds the code switches off while the unit is out" if first else ""))
    lines.append(".ends ring_gate")
    return lines


def fixed(unit_ff, density_code):
    cap_ff = STAGE_LOAD_FF + FIXED_UNITS * unit_ff
    lines = [".subckt ring_fixed x st1 st2 st3 st4 st5 st6 st7 st8 vdd vss"]
    lines.append(mos("XB", "x", "vdd", "u", "vss", "nmos", FIXED_UNITS * BAND_SWITCH_W, 0.13, FIXED_UNITS,
                     note=f"{FIXED_UNITS} bank cells tied in, so the fixed part tracks the bank"))
    lines.append(mos("XU", "u", "vdd", "u", "vss", "nmos", FIXED_UNITS * UNIT_W, UNIT_L, FIXED_UNITS))
    lines.append(f"* code loads for the stage load and the fixed cells, {cap_ff:.0f} fF")
    lines += code_devices("x", [f"st{k}" for k in range(1, 9)], cap_ff, density_code, CODE_SHARE)
    lines.append(".ends ring_fixed")
    return lines


def bit(index, unit_ff, density_code):
    weight = 2 ** index
    gates = [f"g{k}" for k in range(1, 9)]
    lines = [f".subckt ring_bit{index} x on {' '.join(gates)} vdd vss"]
    lines.append(mos("XB", "x", "on", "u", "vss", "nmos", weight * BAND_SWITCH_W, 0.13, weight,
                     note=f"weight {weight}, fingers of {BAND_SWITCH_W} um"))
    lines.append(mos("XU", "u", "vdd", "u", "vss", "nmos", weight * UNIT_W, UNIT_L, weight,
                     note=f"fingers of {unit_ff:.1f} fF, gate at vdd (moscap_nmos.txt)"))
    lines += code_devices("x", gates, weight * unit_ff, density_code, BANK_CODE_SHARE)
    lines.append(f".ends ring_bit{index}")
    return lines


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else OUT
    # The unit's channel swings 0 to about 0.8 V below a gate at vdd, so it sits near 0.6 V of
    # gate drive on average; the code caps see the same.
    unit_ff = UNIT_W * UNIT_L * cap_density(UNIT_L, 0.6)
    density_code = cap_density(0.26, 0.6)
    lines = ["* generated by sizing/ring.py from sizing/tables/, edit the generator and rerun it", ""]
    lines += ring(unit_ff, density_code)
    lines += gate() + [""]
    lines += fixed(unit_ff, density_code) + [""]
    for index in range(BITS):
        lines += bit(index, unit_ff, density_code) + [""]
    out.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {out}: unit {unit_ff:.2f} fF, fixed {FIXED_UNITS} units")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        sys.exit(1)
