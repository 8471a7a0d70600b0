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

The whole transistor loop locks at every corner. The loop bench ramps the supply with cal
asserted and REF held low, picks the band whose mid code lies nearest 500 MHz, releases cal, and
starts REF 0.5 ns after an FB edge, a phase error of 3.9 to 4.9 ns against the lock point.

Every figure below comes from the schematic (no layout is extracted yet), from the loop and ring
benches that `signoff run signoff/laupel.toml` ran in `.ci/run` on a clean clone.
`signoff sim signoff/laupel.toml BENCH --corner CORNER` gives the same figures.
Limits are the specification's; a dash marks a figure that no row of the specification binds.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Loop reaches and holds lock (`locked`) | 1 | 1 | 1 | 1 | loop |
| REF to FB pulse width at lock | - | 3.30 ns | 3.65 ns | 4.27 ns | loop |
| Spread of that width over the last 16 cycles | ±20 ps | 0.005 ps | 0.018 ps | 2.2 ps | loop |
| Settling from the first REF edge, to 5 % of the step | - | 112 ns | 112 ns | 96 ns | loop |
| Loop bandwidth fitted to the settling | 1 to 5 MHz (model row) | 4.33 MHz | 3.41 MHz | 4.14 MHz | loop |
| Reference spur at CLK | -32 dBc | -67.0 dBc | -63.4 dBc | -59.7 dBc | loop |
| Analog power, CLK into 0.3 pF | 14 mW (whole IP) | 1.78 mW | 1.46 mW | 1.69 mW | loop |
| Devices in the analog core | 1500 (plan) | 890 | 890 | 890 | loop |
| Lowest frequency of band 0 (all ONE) | at most 400 MHz | 249 MHz | 183 MHz | 322 MHz | ring |
| Highest frequency of band 31 (all ZERO) | at least 600 MHz | 912 MHz | 676 MHz | 1133 MHz | ring |
| Least overlap of adjacent bands | at least 25 % | 63.6 % | 49.0 % | 63.7 % | ring |
| Span of a band, all ONE to all ZERO | - | 13.9 to 15.6 % | 13.1 to 15.3 % | 14.7 to 16.2 % | ring |
| Band step | - | 1.9 to 5.6 % | 2.2 to 7.2 % | -7.0 to 5.8 % | ring |

The spread over the last 16 cycles is that of a noiseless run: it shows settling, not random
jitter, which will be estimated from device noise by the model. The fitted bandwidth is that of
the transistor loop's response to that step. The bandwidth rows of the
specification are judged on the model, which is not built yet. The power figure leaves out the
logic, so the power row stays open.

![Lock transient at tt](doc/plots/lock_tt.png)

![Ring tuning per band at the three corners](doc/plots/tuning.png)

The band step of -7.0 % at fast is a fault of the present ring: bands 16 to 31 add a second
inverter to every stage, and that drive step moves with the corner, so at fast band 16 runs below
band 15. Band search needs the bands in order, so this stands in `signoff/pending` until the band
bank is made of capacitors alone (see `doc/failures.rst`).

What is not built yet, and every row not met, stands in `signoff/pending`.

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

`.ci/run` on a clean clone took 1889 s on 8 cores: 5.5 min of pytest (the gfmux deck takes most
of it) and 26 min of sign-off, set by the whole-loop bench at three corners in parallel.

Other targets: `make ring` (ring bench at `CORNER`, default `tt`), `make tables` (gm/ID and
delay tables), `make unit` (pytest alone), `make plots` (the plots in `doc/plots/`, from fresh
loop and ring runs).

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
