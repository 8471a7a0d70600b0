# Block swaps in the development loop

The loop in `dev/loop.py` closes REF (62.5 MHz, a PWL source with 60 ps edges through 50 Ω and a kit
`sg13g2_buf_2`) through pfd, tstc, ring and div8. Every block is the behavioural model in
`dev/behavioural/` unless it is named in `--transistor`, which takes its netlist from `analog/`. The tstc and
the ring get vbn and vbp from `analog/bias.spice` when a transistor block needs them, otherwise from a 20 uA
bench mirror into the bias interface's diode devices. The st lines, up, the ring output and fb carry the
estimated wire loads of `analog/laupel_core.spice`. All runs are at tt (1.2 V, 25 °C), band 16 unless stated.

Each run has two parts:

- an open-loop run with cal held, which gives the FB phase and the mid-code frequency, and the REF buffer's delay;
- the closed loop, 0.8 us in all: cal held from the start (ring enabled at 30 ns), released near 100 ns,
  timed so that the first REF edge after the release sees the chosen REF-to-FB width (the lock width
  plus 1 ns, or FB leading by 2 ns).

Lock is judged with `meas.loop.lock_verdict`: the last 16 REF-to-FB widths within ±20 ps of their mean, no
slip, and at least five loop time constants after the release (the planned tau of 58.8 ns, or the fitted one
when the loop is slower). The bandwidth is fitted to the decay of the width error per reference cycle, over
the cycles run with the code off the rails.

## Results

| Blocks from analog/ | Bias | Step | Locked | PW_lock (ns) | Spread (ps) | Settle (ns) | g seen | BW seen (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|

## Failures met
