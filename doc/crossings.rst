Corner crossings
================

The sign-off corners pair slow devices with low supply and high temperature, and fast devices
with high supply and low temperature. The specification's ranges also allow the crossings, where
a block can stop working although it passes at every sign-off corner. Each block's shortest bench
is therefore run once at four crossings, outside CI, on the schematic with nominal models.
The converter is simulated from the capacitance extraction of its drawn layout, and the other
blocks from their schematics.

.. list-table:: Crossings in ``crossings/crossings.toml``
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - slow_cold
     - ss
     - 1.14 V
     - -40 °C
     - wcs
   * - fast_hot_low
     - ff
     - 1.14 V
     - 125 °C
     - bcs
   * - slow_fast_rc
     - ss
     - 1.14 V
     - 125 °C
     - bcs
   * - fast_slow_rc
     - ff
     - 1.26 V
     - -40 °C
     - wcs

The last two put the passives against the transistors. The configuration is of kind models and
holds the same cells as ``signoff/laupel.toml``. It is kept outside ``signoff/`` because CI runs
every configuration there.

Running
-------

``make crossings`` runs ``signoff run crossings/crossings.toml``. One bench at one crossing runs
with ``signoff sim crossings/crossings.toml BENCH --corner CORNER``. The configuration holds these
benches:

* the decks ``benches/bias.sp``, ``benches/pfd.sp`` and ``benches/div8.sp``;
* the five mux decks ``benches/gfmux/*.sp`` (switch, stopped, byp50, reset, reset_pll);
* the command benches clkout, tstc and ring.

It judges the specification's rows range_low, range_high and band_overlap on the ring bench,
duty and bypass_phase on the clkout bench (BYP at 600 MHz, no mismatch samples), and rows that
show each block still works: the divider divides by exactly 8 at 150, 500 and 1400 MHz
(div8_150, div8_500, div8_1400), one slow, noisy REF edge gives one UP edge (pfd_slow_ref), and
the mux decks' shortest phases and dead-clock edge counts (mux_phases and the rows after it).

Every bench finds its band and window from its own measurement, so each runs at any corner.

Results
-------

Each bench was run once at each crossing on the schematic, with the runs named below. The
figures of the bias, PFD and divider decks come from run build/cross/cross_small, the mux decks'
from build/h_mux/cross (the full table is in the block notes, section on the mux) and the ring
bench's from build/h_ring/ring_crossings. The converter bench's figures are of the drawn
converter's extraction, from runs xt_slow_cold, xt_fast_hot_low, xt_slow_fast_rc and
xt_fast_slow_rc (``signoff sim crossings/crossings.toml tstc``).
The clkout figures come from build/cross/cross_clkout, except slow_cold, whose figures come from
build/h_ring/clkout_slow_cold, a run with the band search on a smaller deck, without mismatch.

.. list-table:: Crossings, schematic, with the converter extracted
   :header-rows: 1

   * - Bench, figure
     - slow_cold
     - fast_hot_low
     - slow_fast_rc
     - fast_slow_rc
   * - bias, bias current
     - 12.8 µA
     - 33.7 µA
     - 31.4 µA
     - 14.5 µA
   * - bias, start-up from the supply ramp
     - 19.9 ns
     - 71.0 ns
     - 62.9 ns
     - 6.5 ns
   * - pfd_slow_ref, UP edges from one slow REF edge
     - 1
     - 1
     - 1
     - 1
   * - pfd, reset pulse
     - 476 ps
     - 328 ps
     - 490 ps
     - 256 ps
   * - div8_150, div8_500, div8_1400, ratio
     - 8, 8, 8
     - 8, 8, 8
     - 8, 8, 8
     - 8, 8, 8
   * - mux decks, shortest BYP phase at 600 MHz
     - 0.8242 ns
     - 0.8309 ns
     - 0.8290 ns
     - 0.8281 ns
   * - mux decks, CLK edges on a cleared dead side
     - 0
     - 0
     - 0
     - 0
   * - ring, range_low (f_min)
     - 257.3 MHz
     - 273.8 MHz
     - 232.0 MHz
     - 369.3 MHz
   * - ring, range_high (f_max)
     - 683.3 MHz
     - 783.7 MHz
     - 620.0 MHz
     - 1063.5 MHz
   * - ring, band_overlap
     - 58.4 %
     - 60.1 %
     - 60.6 %
     - 58.7 %
   * - clkout, band and frequency
     - 25, 508.3 MHz
     - 21, 497.6 MHz
     - 27, 500.7 MHz
     - 11, 501.0 MHz
   * - clkout, duty
     - 50.35 %
     - 51.40 %
     - 52.95 %
     - 46.59 %
   * - clkout, bypass_phase
     - 0.8300 ns
     - 0.8287 ns
     - 0.8300 ns
     - 0.8312 ns
   * - tstc, chain_ns
     - fails (about 13.0 ns)
     - 5.35 ns
     - 7.29 ns
     - 8.73 ns
   * - tstc, tau against T_stage (the paper's Eq. (1))
     - no figure
     - 1.25 against 0.54 ns, missed
     - 1.41 against 0.74 ns, met
     - 1.92 against 1.00 ns, met
   * - tstc, memory_lines at 50 / 75 MHz
     - no figure
     - 0.185 / 0.181
     - 0.156 / 0.161
     - 0.143 / 0.136
   * - tstc, window_ratio
     - no figure
     - 1.40
     - 0.92
     - 1.09

Every row of ``crossings/crossings.toml`` is met at every crossing except on the converter:

* At slow_cold a stage of the drawn chain takes about 1.50 ns after a 1.05 ns delay line, so the
  9.65 ns pulse reaches only tap 7 and the converter bench stops with no timing figure (run
  xt_slow_cold). The chain would need about 13.0 ns, against the 9.5 ns row and the 13.3 ns
  period at 75 MHz. On the schematic, before it was drawn, it reached tap 6 and needed about
  13.8 ns (run build/h_tstc/final_slow_cold). This stands in ``signoff/pending`` as
  ``converter_slow_cold``.
* At fast_hot_low tau is 1.25 ns against T_stage 0.54 ns on the drawn converter (1.35 against
  0.58 ns on the schematic), so the paper's Eq. (1) is missed there
  (``converter_eq1_fast_hot_low``).
* At fast_slow_rc the converter bench on the schematic stopped in its timing run, the last chain
  stage's node never reaching 10 % after the pulse at 86.87 ns (run build/cross/cross_tstc). The
  drawn converter's run finishes there, with a chain time of 8.73 ns, within the 9.5 ns row. The
  schematic's stop was not traced.
* The drawn converter's memory_lines at the crossings, 0.136 to 0.185 line, lie near its 0.16 to
  0.18 at the sign-off corners, against 0.02 (``converter_memory``).

At slow_cold the ring's supply is still settling in the first window of each ring run, so band 0
at all ONE reads about 1 % fast and the least band step reads 0.55 % (``ring_bench_cold_start``).
The ranges and overlap above are not moved by more than that percent. The PFD's reset pulse
stays above the planned 150 to 250 ps (``pfd_reset_pulse``).
