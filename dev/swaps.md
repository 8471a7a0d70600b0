# Block swaps in the development loop

The loop in `dev/loop.py` closes REF (62.5 MHz, a PWL source with 60 ps edges through 50 Ω and a kit
`sg13g2_buf_2`) through pfd, tstc, ring and div8. Every block is the behavioural model in
`dev/behavioural/` unless it is named in `--transistor`, which takes its netlist from `analog/`. The tstc and
the ring get vbn and vbp from `analog/bias.spice` when a transistor block needs them, otherwise from a 20 uA
bench mirror into the bias interface's diode devices. The st lines, up, the ring output and fb carry the
estimated wire loads of `analog/laupel_core.spice`. All runs are at tt (1.2 V, 25 °C). The behavioural ring is at band 16 (470 MHz at all ONE, 1.6 % per
line); the transistor ring is run at the band whose mid code is nearest below 500 MHz.

Each run has two parts:

- an open-loop run with cal held, which gives the FB phase and the mid-code frequency, and the REF buffer's delay;
- the closed loop, 0.8 us in all: cal held from the start (ring enabled at 30 ns), released near 100 ns,
  timed so that the first REF edge after the release sees the chosen REF-to-FB width (the lock width
  plus 1 ns, or FB 2 ns before REF).

Lock is judged with `meas.loop.lock_verdict`: the last 16 REF-to-FB widths within ±20 ps of their mean, no
slip, and at least five loop time constants after the release (the planned tau of 58.8 ns, or the fitted one
when the loop is slower). The bandwidth is fitted to the decay of the width error per reference cycle, over
the cycles run with the code off the rails.

## Results

| Blocks from analog/ | Bias | Band | Width at release (ns) | Locked | PW_lock (ns) | Spread (ps) | Settle (ns) | g seen | BW seen (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| none | mirror | 16 | 5.674 | yes | 4.679 | 3.5 | 181 | 0.235 | 2.67 | 43 |
| none | mirror | 16 | -2.000 (FB early) | yes | 4.675 | 12.8 | 184 | 0.230 | 2.60 | 35 |
| pfd | mirror | 16 | 5.677 | yes | 4.580 | 2.9 | 181 | 0.234 | 2.65 | 295 |
| div8 | mirror | 16 | 5.674 | yes | 4.680 | 2.2 | 181 | 0.239 | 2.72 | 141 |
| bias | bias | 16 | 5.674 | yes | 4.680 | 4.7 | 181 | 0.235 | 2.66 | 102 |
| pfd, div8, bias | bias | 16 | 5.674 | yes | 4.509 | 2.9 | 181 | 0.238 | 2.70 | 473 |
| tstc | bias | 16 | 5.139 | yes | 4.164 | 6.5 | 165 | 0.261 | 3.01 | 827 |
| ring | bias | 14 | -7.487 | no | | | | | | about 1400 |
| ring | bias | 15 | 8.001 | yes | 5.894 | 5.0 | 148 | 0.321 | 3.85 | 1488 |

## Failures met

### PFD pairing at the start of the run (bench)

The first run with pfd, div8 and bias from analog/ released cal with FB seen 10.3 ns before REF instead of
lagging by 5.7 ns. The transistor PFD left its operating point with DN set, so the first REF edge only reset
it and every FB edge after that was paired with the following REF edge. The code went to all ONE and the
loop slewed at about 1 ns per cycle for 12 cycles. The bench now sends a REF pulse at 1 ns to clear the PFD
and keeps the ring off until 30 ns, so a REF edge always comes before the first FB edge. For a step with FB
early, REF starts after the second FB edge.

The same can happen in the IP, since the PFD pairing during cal is whatever it was before. After the
release the loop then slews at the rail for up to one reference period, about 16 cycles with a 6 % rail
offset, and lo stays high all that time. That is as long as the rule that steps the band after 16 cycles of a
rail flag, so the logic should start that count later after cal is released (32 cycles would cover it).

### Ring at band 14 is 10 % slow (design)

With the ring from analog/ at band 14 the loop did not lock. During cal (mid code) the ring ran at 457 MHz,
and at all ZERO it reached only 492 MHz, so 500 MHz was outside the band: the code stayed at all ZERO, the
width drifted by 0.25 ns per cycle and slipped once at 405 ns. The ring's table gives band 14 as 475 to
545 MHz (about 508 MHz at mid code). A ring-only deck (analog/bias.spice, or the 20 uA mirror, st lines
at mid code, 12 fF on out) gives 456 MHz in both cases, so the shortfall is not in the bias. Note that the
open-loop run of the same deck ran at 507 MHz, so the ring's frequency at band 14 also depends on how it
starts. The lower bands (band4 = 0) leave the shared rails of the fast inverters (vfast, gfast) floating
(0.83 V and 0.23 V once running), which ties the three stage outputs together through the input devices;
removing those inverters gives 445 MHz, so they are not the cause of the slow state, and the cause of the
two states is still open. The ring's owner should rerun the band table with analog/bias.spice in a deck
that starts the ring the way the loop does (en rising at 30 ns), and give each stage's fast inverter its own
rail switches, so that no node is shared between stages in the lower bands.

The ring from analog/ locks at band 15, where it runs at 481 MHz at mid code: the loop settles at code 5.28
with a loop gain of 0.32 per reference cycle (3.85 MHz), above the planned 1.8 to 3.5 MHz window and inside
the 1 to 5 MHz limit.

### Behavioural gain against the plan

The behavioural loop settles with g = 0.23 to 0.24 per reference cycle (2.6 to 2.7 MHz) against the plan's
0.272 (2.71 MHz). Two things lower it. The behavioural ring's step per line is 1.6 % of 470 MHz rather than
of 500 MHz, and the exponential fall of each Va makes dc/dPW ripple with the stage period, from 0.72 to 1.49
lines/ns at tau/T_stage = 1.38, so g runs from 0.17 to 0.35 depending on where the lock falls (0.19 at this
lock width). The measured converter keeps a smaller ripple (0.8 to 1.4 lines/ns), since its Va does not
start with a corner.
