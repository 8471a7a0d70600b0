# Laupel

Laupel is a 400 to 600 MHz fabric clock PLL for IHP SG13G2 at 1.2 V ±5 %, -40 to 125 °C, with a
50 to 75 MHz reference and a fixed divide-by-8. It is a type-I loop with no loop filter. The
PFD's UP pulse is converted into a soft thermometer code that switches MOS loads on a
three-stage inverter ring, following Nakura and Asada, "Low Pass Filter-Less Pulse Width
Controlled PLL Using Time to Soft Thermometer Code Converter" (sections 2.1 to 2.4). A
binary-weighted bank of switched MOS capacitors sets the band, and band search by frequency
count is the only calibration. The logic (SystemVerilog) brings the loop up, searches the band,
decides lock, watches the reference and the bypass clock, and drives a glitch-free mux that moves
the fabric clock to the BYP pin when the reference stops.

```
 REF ─buf─┐                                           ┌──────── d2, d4 taps ─────────┐
          ├─ PFD ─UP─ TSTC: DLY → 8 slow stages ─ st1..st8 ─ RING (3 stages, ─┬─ DIV8 (TSPC) ─┬─ FB
 FB ──────┘          holds, edge detector, cal      │        code loads,      │               │
                                  lo, hi flags ─────┴──────  5-bit cap bank)  │      LOGIC (rtl/): sequencer,
 BYP ─buf──────────────────────────────────────────────────── GFMUX ← sel ────┤      band search, lock,
                                                               └─ OUTBUF ─ CLK      ref and BYP monitors,
 BIAS → ring header, converter chain                  band, cal, sel, clears <──────  registers
```

## Results

Every figure below comes from the `signoff run signoff/laupel.toml` that `.ci/run` ran on a clean
clone of commit d7d40af on 2026-12-21 (schematic benches with junction areas and estimated wire
loads, no extracted layout yet). `signoff sim signoff/laupel.toml BENCH --corner CORNER` gives the
same figures for one bench at one corner. Limits are the specification's; a dash marks a figure
that no row binds. Slow is ss, 1.14 V, 125 °C; fast is ff, 1.26 V, -40 °C.

| Figure | Limit | tt | slow | fast | Bench | Source |
|---|---|---|---|---|---|---|
| Loop reaches and holds lock (`locked`: the settling run locked with LOCKED, and the lock run's count and correction) | 1 | 1 | 1 | 1 | loop | schematic with the ring model, and schematic |
| Slips after cal release, settling run | - | 0 | 1 | 0 | loop | schematic with the ring model |
| Spread of REF to FB over the last 16 cycles, settling run | ±20 ps | 2.1 | 2.3 | 0.7 | loop | schematic with the ring model |
| Loop bandwidth fitted to the settling after the last slip (MHz) | - | 2.75 | 2.44 | 3.26 | loop | schematic with the ring model |
| Lock run: FB edges in each of 10 REF cycles, CLK edges over them | 1, 80 ± 1 | 1, 81 | 1, 81 | 1, 81 | loop | schematic |
| Lock run: decay a cycle of a 0.5 ns phase step (as bandwidth, MHz) | - | 0.703 (2.95) | 0.839 (1.60) | 0.721 (2.77) | loop | schematic |
| Reference spur at CLK, last 8 cycles of the lock run (dBc) | -32 | -46.4 | -48.3 | -47.1 | loop | schematic |
| Model against transistors on the lock run's phase step (%) | 20 | 44.6 | 77.4 | 37.8 | loop | model and schematic |
| Power of the whole IP at tt, lock run (mW) | 14 | 3.86 | - | - | loop | schematic and logic estimate |
| Least loop bandwidth over every band and code (MHz) | at least 1 | 1.72 | 1.60 | 0.62 | model | model |
| Greatest loop bandwidth over every band and code (MHz) | at most 5 | 4.42 | 5.33 | 5.06 | model | model |
| Cold start to LOCKED at 50 MHz, worst of the sweep (µs) | at most 5 | 4.08 | 4.10 | 4.36 | model | model and RTL |
| Random jitter, 10 kHz to 20 MHz, estimated from device noise (ps) | 12 at slow | - | 6.12 | - | model | model with schematic sensitivities |
| Lowest frequency of band 0 (MHz) | at most 400 | 308 | 229 | 389 | ring | schematic |
| Highest frequency of band 31 (MHz) | at least 600 | 847 | 613 | 1106 | ring | schematic |
| Least overlap of adjacent bands (%) | at least 25 | 59.9 | 60.6 | 59.6 | ring | schematic |
| Greatest band step in the bands a corner uses (%) | - | 3.97 | 4.41 | 3.15 | ring | schematic |
| Loss of reference to BYP at CLK, BYP 50 / 600 MHz (periods) | at most 8 | 6.89 / 4.12 | 6.89 / 4.13 | 6.88 / 4.12 | bypass | schematic and RTL |
| Shortest CLK phase across the switch, BYP 50 / 600 MHz (ns) | at least 0.8 | 0.984 / 0.831 | 0.950 / 0.828 | 0.946 / 0.832 | bypass | schematic and RTL |
| Duty cycle at CLK, 12 mismatch samples (%) | 45 to 55 | 48.51 to 50.00 | 52.13 to 53.90 | 46.39 to 47.85 | clkout | schematic |
| Shortest CLK phase, BYP at 600 MHz, 12 mismatch samples (ns) | at least 0.8 | 0.823 to 0.833 | 0.813 to 0.830 | 0.825 to 0.832 | clkout | schematic |
| Failed checks of the logic bench and reset test | 0 | 0 | | | logic | RTL and model |

The model figures come from the edge-by-edge loop in `model/`, whose converter c(PW), carry-over,
ring f(band, code), PFD and divider delays the bench measures afresh on the schematic at its
corner. The ring is measured at every hold of the converter sweep in three bands, and the loop
gain is the slope of f(band, c(PW)) across one step of that sweep. Cold start closes the RTL in
Icarus around that model with cocotb. The jitter figure is an estimate from device noise: the
ring's impulse sensitivity from 26 charge kicks in one transient, `.noise` at 24 points of its
cycle, and the edge noise of the converter, PFD, REF buffer and divider, each shaped by the
model's loop. The ring contributes 82 % of it and the converter 16 %. Spreads of noiseless runs
are settling, never random jitter.

![Phase noise by source at the slow corner](doc/plots/phase_noise.png)

![Ring tuning per band at the three corners](doc/plots/tuning.png)

![Lock transient at tt](doc/plots/lock_tt.png)

The loop bench runs the loop as two runs, as the specification allows where one whole-loop
transient would take over 30 minutes a corner (it took 67 to 91 CPU minutes). The settling run
keeps the PFD, the converter, the bias and the logic (RTL co-simulated by d_cosim) on
transistors, and replaces the ring and divider by a phase integrator that follows the model's
f(code) for the loop's band at that corner, with the lines still loaded by the band's code
switches. It starts at the end of band search and runs 1.0 µs, through cal release to lock. The
lock run is the whole transistor loop for ten reference cycles, started in lock from the
converter hold nearest the model's lock code, with REF 0.5 ns ahead of its lock phase. It must
show one FB edge a REF cycle, eight CLK edges a cycle (within one over the run) and a pulse width
that moves toward its end value every cycle. Spur, power and the model's agreement come from the
lock run, so the spur includes the last of that correction.

The phase-noise and tuning plots come from the model and ring benches of the CI run of commit
26b367f, whose circuits are those of this run (`tools/plot_noise.py` and `tools/plots.py`). The
lock plot comes from this run's loop bench at tt (`tools/plots.py`): the settling run's pulse
widths, code lines and FB rate, and the lock run's widths on transistors against the model. The
whole transistor loop of the CI run of commit 26b367f settled with a slow tail, line 5 drifting
from 1.2 to 1.1 V while line 4 sat near 0.2 V. In the settling run, with the ring model, line 5
falls from 1.2 to about 1.0 V by 650 ns and then holds, and line 4 sits near 0.13 V.

What is open stands in `signoff/pending`, each row with its reason. In short:

- The loop bandwidth over every band and code meets 1 to 5 MHz in the model at tt (1.72 to
  4.42 MHz) but not at slow (up to 5.33 MHz) or fast (0.62 to 5.06 MHz), because the converter's
  effect on the ring ripples with the stage period. Three attempts are recorded in
  `doc/failures.rst`; meeting the rows needs a new converter design.
- The model's decay on the lock run's phase step is 38 to 77 % off the transistors' against the
  20 % limit; the model decays more slowly at tt and fast and faster at slow. The ring windows'
  time step (73 to 89 ps) moves the model's gain by up to a third; with a converged ring table
  (20 ps) the figure at tt is 38 %, so the gap is in the model, not only in its measurement.
  Three attempts are recorded.
- The whole transistor loop settled with a slow tail after its fast decay (line 5 drifting over
  about 400 ns); ten cycles of the lock run can't show it, and its cause is not found.
- A reset that reaches the mux 80 to 350 ps before a rising edge of the selected clock still cuts
  that phase on transistors; the logic bench, whose mux model has no delay, passes.
- The converter-model fault is not in CI, because bandwidth_high fails on the clean design.
- The logic's OpenROAD flow, the converter's layout, the bring-up code and the datasheet are not
  built yet.

## CPU time

The benches run one ngspice thread each; signoff runs them in parallel on 8 cores.

| Bench | Runs in CI | CPU a run | Notes |
|---|---|---|---|
| ring | 3, and 3 more for its fault | 11 to 12 min (runs build/ring/ring2_*, not printed by the bench) | all 32 bands at both extreme codes in one transient |
| model | 3 | 36 to 40 min | blocks with the ring at every hold of the converter sweep in three bands, every band's f(code), cold start in Icarus; noise adds about 4 min at slow |
| loop | 3 | 45 to 55 min | band windows and the band's block runs, then the settling run (1.0 µs with the ring model) beside the probe (24 ns) and the lock run (about 0.18 µs), both on transistors |
| clkout | 36 (12 samples at 3 corners) | 2.4 to 2.9 min | 54 ns of ring, mux and buffer |
| bypass | 6 (3 corners, BYP at 50 and 600 MHz) | 26 to 32 min | band search, RTL sweep, one transistor run of about 0.3 us |
| logic | 1, and once more for its fault | about 1.5 min | 31 cocotb cases and the reset test |
| pytest | 1, beside sign-off | about 28 min wall | the gfmux deck, four muxes in one transient, takes most of it |

The last `.ci/run` on a clean clone (commit d7d40af) passed in 6208 s, about 103 minutes, on 8
cores: 80 minutes of sign-off rows, then 23 minutes for the two planted faults, both caught (the
ring fault by band_overlap, -108 to -120 % at the three corners; the logic fault by the logic
bench), with pytest beside sign-off (371 passed in 28 minutes). The loop bench's two runs took 45
to 55 CPU minutes a corner against 67 to 91 for the whole-loop transient before, but the rows are
bound by the sum of every bench's CPU time on the 8 cores as much as by the longest bench, so the
sign-off rows took 80 minutes against 93. CI runs far past its 30 minute aim. The plan's budgets
were 20 CPU minutes for the loop bench, 8 for the model bench, 6 for a bypass run and 2 for the
ring bench.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools of this repository's
environment (ngspice 45, Icarus Verilog 13, Yosys and OpenSTA, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`). The first runs the loop bench at the
typical corner, its settling run with the ring model and its lock run on transistors, with the
logic co-simulated, and prints its lock figures. The second
runs the tests as CI does.

```
make loop
make test
```

`make test` builds a virtual environment with the Python packages of `requirements.txt`, runs
the pytest tests beside `signoff run signoff/laupel.toml`, and prints `signoff/pending`.
`signoff` is a tool the project needs and does not contain. Only a last line of `SIGNOFF PASS`
from it is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason.

Other targets: `make ring` (ring bench at `CORNER`, default `tt`), `make tables` (gm/ID and
delay tables), `make unit` (pytest alone), `make crossings` (each block's bench at the crossings
of the specification's ranges, outside CI, see `doc/crossings.rst`), `make plots` (the plots in
`doc/plots/`, from fresh loop, ring and model runs).

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One hand-written SPICE subcircuit per block, and `laupel_core`, which connects them |
| `rtl/` | The logic in SystemVerilog, one module a file, top `laupel_logic` (`doc/logic.rst`) |
| `model/` | The edge-by-edge loop model, its block measurements and the noise estimate |
| `benches/` | ngspice decks and the Python command benches that signoff runs; `benches/logic/` holds the cocotb logic bench and the reset test, `benches/cosim/` the bench-only d_cosim wrapper |
| `meas/` | Measurement code (edges, PFD pairing and lock, spur, power, duty, bypass switch) |
| `sizing/` | The gm/ID and delay tables taken on the PDK, and the ring's generator |
| `tests/` | pytest tests, their cases and the planted faults |
| `crossings/` | The sign-off configuration of the crossings, run outside CI |
| `dev/` | The development loop on behavioural blocks, used to bring up the first loop |
| `signoff/` | The locked limits, the sign-off configuration and the list of open items |
| `doc/` | Blocks, logic, design review table, design failures and crossings |
| `tools/` | Plot generators and the logic's power estimate |
