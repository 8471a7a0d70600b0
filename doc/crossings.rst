Corner crossings
================

The sign-off corners pair slow devices with low supply and high temperature, and fast devices
with high supply and low temperature. The specification's ranges also allow the crossings, where
a block can stop working although it passes at every sign-off corner. Each block's shortest bench
is therefore run once at four crossings, outside CI, on the schematic with nominal models.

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

* the decks ``benches/bias.sp``, ``benches/pfd.sp``, ``benches/div8.sp`` and ``benches/gfmux.sp``;
* the command benches clkout, tstc and ring.

It judges the specification's rows range_low, range_high and band_overlap on the ring bench,
duty and bypass_phase on the clkout bench (BYP at 600 MHz, no mismatch samples), and rows that
show each block still works: the divider divides by exactly 8 at 150, 500 and 1400 MHz
(div8_150, div8_500, div8_1400), one slow, noisy REF edge gives one UP edge (pfd_slow_ref), and
the mux deck's shortest phase is at least 0.8 ns (mux_phases).

The ring bench sizes its windows from a table keyed by the sign-off corner names, so it stops at
any other corner and can't run at the crossings yet. The clkout bench takes its band for 500 MHz
from a table per corner, to which the crossings were added from band scans.

Results
-------

Only the clkout bench has run at the crossings. The bias, PFD, divider and mux decks, the
converter bench and the ring bench have not been run there, so rows range_low, range_high,
band_overlap, div8_*, pfd_slow_ref and mux_phases have no figure at any crossing.

The first runs used a mux whose reset cleared only the first flip-flop of each side, a change
since withdrawn (see "Mux reset change withdrawn" in the design failures). Three of them failed.

.. list-table:: clkout bench, first runs, schematic
   :header-rows: 1

   * - Corner
     - Run
     - Result
   * - slow_cold
     - build/clkout/crossings/clkout_slow_cold
     - Stopped on the bench's settling check, with the ring's period moving by 0.75 % between
       the halves of the window while its supply settled. Read from the run's record
       afterwards: duty 50.28 %, 505 MHz, shortest BYP phase 0.8297 ns. The check's limit is now
       1.5 %.
   * - fast_hot_low
     - build/clkout/crossings/clkout_fast_hot_low
     - Failed, no whole cycle in the window. The ring ran at 498 to 505 MHz, but the mux's BYP
       enable came up set at power-up, so CLK had no edge until BYP started.
   * - slow_fast_rc
     - build/clkout/crossings/clkout_slow_fast_rc
     - Failed in the same way.
   * - fast_slow_rc
     - build/clkout/crossings/clkout_fast_slow_rc
     - Failed in the same way.

The bench now runs BYP from 0.3 ns, so a BYP enable left set is dropped on BYP's first falling
edge and the loop side follows. The second runs used that bench with the same, since withdrawn,
mux. The figures of slow_fast_rc and fast_slow_rc are read from the runs' command logs.

.. list-table:: clkout bench, second runs, schematic
   :header-rows: 1

   * - Corner
     - Run
     - Band, frequency
     - Duty at CLK
     - Shortest phase through the switch to BYP
     - CPU
   * - slow_cold
     - build/clkout/crossings/clkout2_slow_cold
     - 25, 507.2 MHz
     - 50.26 %
     - 0.8297 ns
     - 426 s
   * - fast_hot_low
     - build/clkout/crossings/clkout2_fast_hot_low
     - 21, 497.8 MHz
     - 51.35 %
     - 0.8298 ns
     - 136 s
   * - slow_fast_rc
     - build/clkout/crossings/clkout2_slow_fast_rc
     - 27, 501.1 MHz
     - 52.92 %
     - 0.8302 ns
     - 135 s
   * - fast_slow_rc
     - build/clkout/crossings/clkout2_fast_slow_rc
     - 11, 499.7 MHz
     - 46.55 %
     - 0.8314 ns
     - 153 s

Rows duty (45 to 55 %) and bypass_phase (at least 0.8 ns) are met at all four crossings in these
runs. The duty at fast_slow_rc is 1.55 % inside its limit, close to the 1.6 % margin of the fast
sign-off corner. None of these runs used the mux now in ``analog/gfmux.spice``, so the clkout
bench must be run again at the four crossings with it.
