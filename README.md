# Laupel

Laupel is a 400 to 600 MHz fabric clock PLL for IHP SG13G2 at 1.2 V ±5 %, -40 to 125 °C, with a
50 to 75 MHz reference and a fixed divide-by-8. It is a type-I loop with no loop filter. The
PFD's UP pulse is converted into a soft thermometer code that switches MOS loads on a
three-stage inverter ring, following Nakura and Asada, "Low Pass Filter-Less Pulse Width
Controlled PLL Using Time to Soft Thermometer Code Converter" (sections 2.1 to 2.4). Switched
MOS capacitor banks set the band, and band search by frequency count is the only calibration.

```
 REF ─buf─┐                                           ┌──────── d2, d4 taps ─────────┐
          ├─ PFD ─UP─ TSTC: DLY → 8 slow stages ─ st1..st8 ─ RING (3 stages, ─┬─ DIV8 (TSPC) ─┬─ FB
 FB ──────┘          holds, edge detector, cal      │        code loads,      │               │
                                  lo, hi flags ─────┴──────  band banks)      │          logic (planned)
 BYP ─buf──────────────────────────────────────────────────── GFMUX ← sel ────┤
                                                               └─ OUTBUF ─ CLK (0.3 pF)
 BIAS → ring header, converter chain
```

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools of this repository's
environment (ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 and the sign-off
command `signoff`). The first runs the whole transistor loop at the typical corner and prints
its lock figures. The second runs the tests as CI does.

```
make loop
make test
```

`make test` builds a virtual environment with the Python packages of `requirements.txt`, runs
the pytest tests, then `signoff run signoff/laupel.toml` whole, and prints `signoff/pending`.
`signoff` is a tool the project needs and does not contain. Only a last line of `SIGNOFF PASS`
from it is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason.

Other targets: `make ring` (ring bench at `CORNER`, default `tt`), `make tables` (gm/ID and
delay tables), `make unit` (pytest alone).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit per block, and `laupel_core`, which connects them |
| `benches/` | ngspice decks and the Python command benches that signoff runs |
| `meas/` | Measurement code (edges, pulse widths, lock, spur, power) with tests in `tests/` |
| `sizing/` | The script that takes gm/ID and delay tables on the PDK, and the tables it writes |
| `dev/` | The development loop on behavioural blocks, used to bring up the loop block by block |
| `signoff/` | The locked limits, the sign-off configuration and the list of open items |
| `doc/` | Design review table and design failures |
