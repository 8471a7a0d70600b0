Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan.
A second review of the plan added the cases C1 to C6. Each row below names the failing case, its
severity, the fix taken into the design, and the test or run that covers it. "Open" means that the
part carrying the fix is not built yet; the case then stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search ends with the target in a band's rail zone, 9 % from mid code. The loop locks
       with a rail flag set and never slips, so neither LOCKED nor cal_fail is raised.
     - major
     - A rail flag held for 16 reference cycles after cal counts as a slip and steps one band
       toward it, once. Band steps at most 5 %, span at least 11 %. The development loop showed
       that the PFD pairing left from cal can hold the code at a rail for up to 16 cycles after
       release, so that count must start later (32 cycles after release covers it).
     - Open: logic bench case with the target in a band's edge zone; cold start row. The ring
       bench prints the band step and span at every corner.
   * - R2
     - The band is never stepped after lock, so a 40 °C rise or a 5 % supply sag rails the code.
     - major
     - While locked, a rail flag held for one lock window steps one band toward it.
     - Open: logic bench case ramping the ring by ±10 % after lock.
   * - R3
     - The ring was enabled from the REF domain, so without REF the FB domain had no clock.
     - major
     - Bias and ring run from power-up with the code at mid (cal) and band 16, whatever REF
       and RST_N do. The ring has no reset, and the bias starts by itself.
     - Loop bench: the supply ramps from 0 V with cal asserted and REF held low; the ring and
       divider run, and FB clocks, for 100 ns before REF starts, at every corner.
   * - R4
     - The BYP path had 33 ps of phase margin at 600 MHz, less than its own mismatch allowance.
     - major
     - Whole BYP path (pin buffer, gfmux, outbuf) within ±15 ps of duty distortion, balanced
       edge by edge.
     - gfmux deck (``benches/gfmux.sp``, run by ``tests/test_gfmux.py``) prints the BYP path's
       shortest phase at 600 MHz at typical. Rows bypass_phase and bypass_phase_mismatch stay
       open until the clkout and bypass benches exist.
   * - R5
     - Bench time summed to 48 min a corner, and a bypass run from reset needed the whole
       cold start.
     - minor
     - Whole-loop bench limited to 1500 devices and 0.8 µs of run, started from a preset band
       and code. The bypass bench will start in lock.
     - Loop bench prints its device count and fails above 1500; its run is 0.8 µs.
       CI wall time is recorded in the README.
   * - R6
     - Loss of reference took 8.4 periods with BYP at 50 MHz.
     - major
     - Detection within 3 FB cycles and the synchroniser; BYP stated as 50 to 600 MHz.
     - Open: rows bypass_time and bypass_phase at BYP 50 and 600 MHz.
   * - R7
     - A dying reference with slow, noisy edges kept the Gray count moving, so LOST_REF stayed
       low.
     - major
     - Once locked, a count outside 7 to 9 REF edges per 8 FB cycles asserts LOST_REF. The
       REF input of the PFD is a Schmitt trigger.
     - PFD bench with a slow REF edge (``benches/pfd.sp``). Logic case open.
   * - R8
     - The glitch-free mux could not leave a stopped clock, and a reset could cut a runt.
     - major
     - The mux leaves reset with neither side on. clr_pll and clr_byp drop a side whose clock
       has stopped. Reset never stops the ring.
     - gfmux deck with a clear while the selected clock is stopped, run by
       ``tests/test_gfmux.py``, which fails on a short phase or a dead output.
   * - R9
     - Range and chain margins were rounded against the plan's own factors.
     - minor
     - Coverage 270 to 900 MHz at typical, chain at most 9.5 ns at the slow corner.
     - Ring bench (rows range_low, range_high, band_overlap at every corner). Converter bench
       at the slow corner.
   * - C1
     - BYP at exactly a multiple of FB (500 MHz from the same crystal) looks stopped when FB
       samples it, so clr_byp drops a healthy bypass clock.
     - major
     - The stopped-clock monitor counts a BYP-clocked divider, timed at 600 MHz, whose output
       toggles slower than FB/2, and times out on that count.
     - Open: logic bench case with BYP at exactly 8 times REF, in phase lock.
   * - C2
     - With FB ahead of REF, UP is only the PFD's reset pulse. If the converter swallowed it,
       the code would stay at mid and the loop could stay unlocked with LOCKED asserted.
     - major
     - The converter's strobe fires on the shortest UP pulse and then samples every line at
       ONE, so the ring runs at its slowest and FB falls back behind REF.
     - Loop bench: the first REF edge after cal comes 0.5 ns after an FB edge, at every corner,
       and the loop locks. Converter bench: a 150 ps UP pulse opens a full strobe and takes the
       code to all ONE within three pulses.
   * - C3
     - A restart or a manual band write while CLK is on the loop runs band search on the
       fabric clock, with phases near 0.69 ns.
     - major
     - The sequencer asserts cal or changes band (except a tracking step) only after the mux
       confirms, through a synchroniser, that the loop side is off.
     - Open: logic bench cases of restart and manual band from lock.
   * - C4
     - A pull-in from a lead above 17 ns takes over 16 cycles at the rail and trips the rail
       timer, then the second flag raises cal_fail on a healthy loop.
     - major
     - The release of cal is aligned so that REF comes first after release and pull-in stays
       under 16 cycles.
     - Open: cold-start test sweeping the release phase.
   * - C5
     - The phase-step figure passes with a bandwidth error of 1.5 times, and the bandwidth rows
       rest on the model alone.
     - major
     - The agreement figure is the larger of the bandwidth error (from the fitted decay per
       cycle of both responses) and the largest difference of the PW sequences.
     - Open: model bench. The loop bench already prints the transistor loop's fitted
       bandwidth.
   * - C6
     - The loss-of-reference budget omitted a period: the first BYP edge can come 8.7 periods
       after the last REF edge, and one BYP phase hides it.
     - major
     - Time is measured from the last REF edge to the first BYP edge at CLK; detection is one
       FB cycle shorter; the bench runs at the worst BYP phase found by an RTL sweep.
     - Open: bypass bench.
