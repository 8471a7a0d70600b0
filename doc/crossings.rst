Corner crossings
================

The sign-off corners pair slow devices with low supply and high temperature, and fast devices
with high supply and low temperature. The specification's ranges also allow the crossings, where
a block can stop working although it passes at every sign-off corner. Each block's shortest bench
is therefore run once at four crossings, outside CI, on the schematic with nominal models.
The converter's figures below are of its schematic before it was drawn. ``crossings/crossings.toml``
now simulates the drawn converter's extraction, and the converter has not been run at the
crossings since it was drawn.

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
from build/h_mux/cross (the full table is in the block notes, section on the mux), the ring
bench's from build/h_ring/ring_crossings and the converter bench's from build/h_tstc/final_*.
The clkout figures come from build/cross/cross_clkout, except slow_cold, whose figures come from
build/h_ring/clkout_slow_cold, a run with the band search on a smaller deck, without mismatch.

.. list-table:: Crossings, schematic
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
     - fails (about 13.8 ns)
     - 5.33 ns
     - 6.94 ns
     - fails, see below
   * - tstc, memory_lines at 50 / 75 MHz
     - -0.127 / -0.098
     - 0.292 / 0.293
     - 0.249 / 0.251
     - no figure
   * - tstc, window_ratio
     - no figure
     - 1.38
     - 0.92
     - no figure

Every row of ``crossings/crossings.toml`` is met at every crossing except on the converter:

* At slow_cold a chain stage takes about 1.64 ns, so the 9.6 ns pulse reaches only tap 6 and the
  converter bench stops with no timing figure. The chain would need about 13.8 ns, against 8.6 ns
  on the schematic and the 13.3 ns period at 75 MHz. The chain bias before its change gives the
  same tap times within 15 ps (run build/h_tstc/old_slow_cold). This stands in
  ``signoff/pending`` as ``converter_slow_cold``.
* At fast_hot_low tau is 1.35 ns against T_stage 0.58 ns, so the paper's Eq. (1) is missed
  there (``converter_eq1_fast_hot_low``).
* At fast_slow_rc the converter bench stops in its timing run: the last chain stage's node never
  reaches 10 % after the pulse at 86.87 ns (run build/cross/cross_tstc). Its two memory runs
  finished, but the bench prints no figure once a run fails. The cause is not traced yet; this
  stands in ``signoff/pending`` as ``converter_fast_slow_rc``.
* The slow_fast_rc converter run was made with signoff's variables set by hand and a header
  written from the slow_cold header, not through signoff.

At slow_cold the ring's supply is still settling in the first window of each ring run, so band 0
at all ONE reads about 1 % fast and the least band step reads 0.55 % (``ring_bench_cold_start``).
The ranges and overlap above are not moved by more than that percent. The PFD's reset pulse
stays above the planned 150 to 250 ps (``pfd_reset_pulse``).
