Blocks
======

Every block is a hand-written SPICE subcircuit in ``analog/``, sized from the gm/ID and delay
tables in ``sizing/tables/``. The figures below come from each block's own deck or design bench,
run with ngspice on the schematic with junction areas and estimated wire loads. Each block was
loaded by the block that follows it. Slow is ss, 1.14 V, 125 °C; fast is ff, 1.26 V, -40 °C.

Bias
----

A beta multiplier set by an rppd resistor (w 1 µm, l 23.5 µm, K = 4), with core devices at
l = 2 µm and a start-up branch that turns itself off. vbn and vbp come from separate diodes of
the sizes that every consumer mirrors (NMOS 2/1 µm, PMOS 6/1 µm), each decoupled by a MOS cap.

.. list-table:: ``benches/bias.sp``
   :header-rows: 1

   * - Corner
     - IB
     - vbn
     - vdd - vbp
     - Power
     - IB from 1.14 to 1.26 V
     - Start-up after a 100 ns ramp
   * - tt
     - 20.1 µA
     - 0.492 V
     - 0.635 V
     - 95 µW
     - +4.5 %
     - 30 ns
   * - slow
     - 24.1 µA
     - 0.577 V
     - 0.698 V
     - 110 µW
     - +4.6 %
     - 67 ns
   * - fast
     - 19.0 µA
     - 0.440 V
     - 0.580 V
     - 94 µW
     - +4.4 %
     - 9 ns

PFD
---

Two kit flip-flops (``sg13g2_dfrbp_1``) with D tied high, reset through a NAND, and an
identical Schmitt trigger on ref and on fb so that both inputs see the same delay. The reset
pulse is longer than the plan's 150 to 250 ps, because the kit flip-flop's reset-to-Q delay
alone exceeds it. A longer reset pulse keeps the PFD free of a dead zone, and the converter
handles the shortest UP pulse, so the loop is not affected. Hand-written resettable flip-flops
would bring the pulse into the planned window.

.. list-table:: ``benches/pfd.sp``
   :header-rows: 1

   * - Corner
     - Reset pulse
     - REF to UP
     - Input offset
     - Edges from a slow, noisy REF
   * - tt
     - 348 ps
     - 415 ps
     - 0.5 ps
     - 1
   * - slow
     - 490 ps
     - 579 ps
     - 0.5 ps
     - 1
   * - fast
     - 256 ps
     - 300 ps
     - 0.4 ps
     - 1

Ring
----

Three inverter stages at twice the minimum length (wn 7.5 µm, wp 15 µm), lightly starved by a
200 µm header from vbp, with the first stage a NAND on en so that the ring parks in a defined
state while en is low. Every ring node carries the same loads:

* a fixed part of nine unit cells, tied in through an always-on switch so that it tracks the
  bank over corners;
* the band bank, binary, with bit k made of 2^k identical unit cells (a 1.7 µm switch and a
  1.38 × 1 µm MOS capacitor with its gate at vdd, about 16.6 fF), so every bit is an exact
  multiple of bit 0;
* the code loads, 0.85 % of a unit's capacitance per code line for every unit cell, so the span
  is the same in every band. Bit 0's code load is a minimum switch alone.

A bank bit's code switches take st1 to st8 through a transmission gate that grounds them while
the unit is out, so every code load sits behind exactly one switch. A code load behind a band
switch and a code switch in series left a slow node in an earlier segmented bank. The ring's
output buffer switches low on the ring node (first inverters 0.8 µm PMOS and 2 µm NMOS, with
dummies alike on the other two nodes), because the node rises more slowly than it falls. The
netlist is written by ``sizing/ring.py`` from the tables in ``sizing/tables/``. The ring has 456
devices of the 1021 in ``laupel_core``.

The table gives the ring bench (``benches/ring.py``) with the divider, the mux and the bias as
loads. The step columns give the least and greatest step between adjacent bands, over all bands
and over the bands that reach 400 to 600 MHz at that corner.

.. list-table:: Ring bench, schematic
   :header-rows: 1

   * - Corner
     - Run
     - Band 0, all ONE
     - Band 31, all ZERO
     - Least overlap
     - Span
     - Step, all bands
     - Step, bands used
     - Band 16, mid code
     - Power, band 16
   * - tt
     - build/ring/ring2_tt
     - 308.1 MHz
     - 846.5 MHz
     - 59.9 %
     - 11.40 to 11.95 %
     - 1.90 to 4.63 %
     - 2.05 to 3.97 %
     - 472.2 MHz
     - 1.074 mW
   * - slow
     - build/ring/ring2_slow
     - 229.3 MHz
     - 613.4 MHz
     - 60.6 %
     - 11.09 to 11.77 %
     - 1.88 to 4.41 %
     - 2.65 to 4.41 %
     - 349.4 MHz
     - 0.696 mW
   * - fast
     - build/ring/ring2_fast
     - 389.3 MHz
     - 1106.2 MHz
     - 59.6 %
     - 11.67 to 12.40 %
     - 1.93 to 4.87 %
     - 1.93 to 3.18 %
     - 601.9 MHz
     - 1.590 mW

Every band is in order at every corner. Band 31 at slow lies 2.2 % above 600 MHz and band 0 at
fast 2.7 % below 400 MHz. The same ring before its output buffer was changed gave 308.2 to
846.6 MHz at tt (run build/ring/ring_tt), so the buffer moves the frequencies by nothing that
matters.

Converter
---------

The UP pulse passes a delay of four long inverters (DLY) into a chain of eight starved stages.
Each stage sets through a footer mirrored from vbn and resets in parallel with the others when
the delayed pulse falls, so the chain is ready for the next pulse long before it comes. Each tap
drives a slow inverter whose output ramps down with a time constant tau, and a transmission gate
samples that ramp onto the code line at the end of a strobe that follows the fall of UP. The
strobe opens as UP rises, so even the PFD's reset pulse gives a full-width strobe and samples
every line at ONE. The chain runs on a fixed 23 µA mirrored from vbn. Every code load of the
ring is a fixed share of its node in every band, so the ring's step per line is the same in every
band and the chain needs no band trim.

The converter bench (``benches/tstc.py``) drives the chain with the ring as its load, with 8 fF
of wire on each code line. The chain time is T_DLY + 8 T_stage, from UP rising to the ninth tap.

.. list-table:: Converter bench, schematic, ring as load
   :header-rows: 1

   * - Corner
     - Run
     - Chain time
     - T_DLY
     - T_stage (mean, max)
     - tau
     - T_FED
     - Recovery margin at 75 MHz
     - Hold memory
   * - tt
     - build/ring/tstc_tt
     - 8.36 ns
     - 0.62 ns
     - 0.959, 0.987 ns
     - 1.49 ns
     - 0.43 ns
     - 2.21 ns
     - 0.136
   * - slow
     - build/ring/tstc_slow
     - 7.99 ns
     - 0.90 ns
     - 0.879, 0.901 ns
     - 1.60 ns
     - 0.61 ns
     - 1.59 ns
     - 0.141
   * - fast
     - build/ring/tstc_fast
     - 8.04 ns
     - 0.45 ns
     - 0.940, 0.970 ns
     - 1.52 ns
     - 0.31 ns
     - 2.62 ns
     - 0.143

Eq. (1) and Eq. (2) of the pulse-width controlled PLL paper hold at all three corners, with the
75 MHz reference period (13.3 ns) as the bound. The chain time leaves 1.1 ns to the 9.5 ns
allowed for the drawn converter. The ring's code switches pump the held lines, so ONE lines sit
above vdd, and part of the old code survives each strobe (the hold memory). That is an extra
pole that the loop model carries. The model's own block measurements give a carry-over of
0.129, 0.119 and 0.121 at tt, slow and fast (runs build/model/tt, build/model/slow and
build/model/fast). The converter's voltage code ripples with the stage period, because tau
lies between one and two stage periods (Eq. 1), and this sets the model's least and greatest
bandwidth (see "bandwidth_low and bandwidth_high" in the design failures).

The lo flag watches line 1 and the hi flag line 7. The ring stops answering once line 8 falls
below its code switches' threshold, near 7.6 lines, so a hi flag on line 8 let the loop's gain
fall to nothing before it tripped. The model bench gives lo and hi thresholds of 0.64 and 6.76
lines at tt, 0.46 and 6.77 at slow and 0.40 and 6.58 at fast (runs build/s3/model_tt, model_slow
and model_fast, schematic).

Divider
-------

Three TSPC divide-by-2 stages, each fed back from its own output so that any power-up state
divides, with buffered taps. ``benches/div8.sp`` divides by exactly 8 from 150 MHz to 1.4 GHz at
all three corners. The input to d8 delay at 500 MHz is 405 ps (tt), 585 ps (slow) and 302 ps
(fast), at 29 to 37 µW.

Mux and output buffer
---------------------

Each side of the glitch-free mux has two kit flip-flops on its own clock's falling edge, and the
enables are cross-coupled. The side's clear drops both flip-flops at once, even when its clock has
stopped. rstn clears the first flip-flop at once, but the second, whose output is the side's
enable, only while that side's clock is low. Its RESET_B comes from a kit a21oi, NOT((rst AND ck)
OR clr), where ck is the inverted clock that clocks both flip-flops. The gate is NAND(clock,
enable), so a reset that lands in a high phase lets the phase finish and clears the enable at its
falling edge. With the clocks running or low during reset both enables are defined at power-up. A
clock held high through the whole reset leaves its enable unknown until the side's clear drops it.
The BYP pin buffer is inside the mux. The output buffer is four inverters into the 0.3 pF fabric
load, with fingers of at most 4 µm. Its first stage has its PMOS at 1.1 µm (wp = 1.47 wn), so that
it stretches the high phase by about as much as the BYP pin, driven by a kit buffer into 50 fF,
shortens it. With a balanced first stage the BYP high phase at CLK ran 27 to 57 ps short of the low
phase.

``benches/gfmux.sp`` at tt leaves reset with neither side on, switches both ways, and leaves a
stopped clock after a clear. Before the output buffer's first stage was changed its shortest
phase was 0.817 ns (BYP at 600 MHz), and the mux and buffer drew 0.56 mW with the loop at
500 MHz. With the present output buffer ``tests/test_gfmux.py`` passes, which requires every
phase of the deck to be at least 0.8 ns. The deck of the BYP path alone (nominal models, scratch
runs outside the build tree) gives a high phase at CLK longer than the low phase by 3.6 ps at tt,
-5.3 ps at slow and 0.2 ps at fast.

A further mux in the deck runs with BYP at 600 MHz selected and is reset in a BYP high phase, in
a low phase, and for 200 ps inside a high phase. The high phase that the first reset lands in
runs its full 0.840 ns, CLK stays low until two BYP falling edges after each release, and the
shortest phase from the first release on is 0.8271 ns, the shortest before the resets (run
build/mux/pytest_tmp2/gfmux0, schematic, tt). The mux that cleared both flip-flops at once cut
that phase to 0.533 ns in the same deck (run build/mux/oldnet). The deck's other figures are
those of the earlier mux within 0.1 ps (run build/mux/gfmux_before), and the mux and buffer now
draw 0.561 mW, 4 µW more with an a21oi on each ck. The clkout bench at tt without mismatch
gives 49.041 % duty and a shortest BYP phase of 0.8315 ns with either mux (runs
build/mux/clkout_tt and build/mux/clkout_tt_before).

Scratch decks (schematic, a mux and output buffer per point) moved a 3 ns reset over a falling
edge of the selected clock, so that rst reached the mux between 440 ps before and 220 ps after
the flip-flops' clock edge, 12 points a side (runs build/mux/race/tt, slow and fast). At every
point the high phase before the edge kept its length within 1.2 ps, CLK stayed low through the
reset, and the side came back with whole phases. A reset late in a low phase is the weak point.
The enable's reset then starts while the clock is low, but the flip-flop's reset path is slow
(280 ps at tt and 350 ps at slow from RESET_B to the enable, runs build/mux/race/probe and
probe_slow), so the enable can fall after the clock has risen and cut that high phase. The
earlier mux had the same window.

.. list-table:: Reset moved over a BYP rising edge at 600 MHz, scratch decks, schematic, 50 ps steps
   :header-rows: 1

   * - Corner
     - Run
     - rst before BYP rises at the gate, phase cut
     - Cut high phase
     - rst before BYP rises, whole phase
   * - tt
     - build/mux/race/rise_tt
     - 155 to 255 ps
     - 62 to 261 ps
     - 105 and 305 ps
   * - slow
     - build/mux/race/rise_slow
     - 192 to 342 ps
     - 162 to 420 ps
     - 142 and 392 ps
   * - fast
     - build/mux/race/rise_fast
     - 82 to 182 ps
     - 58 to 337 ps
     - 32 and 232 ps

Near the edges of the window the outcome is not settled: an earlier run of six points at tt
gave a 513 ps phase at a point that gave a whole phase here (build/mux/race/rise_tt,
race_probe.log). Closing the window needs the enable cleared by reset only on a clock that has
stopped low, which the mux can't tell from a long low phase (BYP runs down to 50 MHz) without a
timer of more than 10 ns a side.

The clkout bench (``benches/clkout.py``) runs the ring at the corner's band for 500 MHz at mid
code, with the divider, the mux and the output buffer into 0.3 pF, then switches to BYP at
600 MHz. Each corner ran 12 mismatch samples.

.. list-table:: clkout bench, schematic, 12 mismatch samples a corner
   :header-rows: 1

   * - Corner
     - Run
     - Duty at CLK
     - Shortest phase through the switch to BYP
   * - tt
     - build/clkout/tt
     - 48.63 to 49.91 %
     - 0.8239 ns
   * - slow
     - build/clkout/slow
     - 52.18 to 53.75 %
     - 0.8213 ns
   * - fast
     - build/clkout/fast
     - 46.59 to 47.79 %
     - 0.8262 ns

The shortest phase is always a BYP phase after the switch, never the switch itself. The duty
moves more with the corner than with mismatch (sigma 0.43 to 0.48 %), because the ring's output
buffer switches at a fixed level while the ring node's rise and fall move apart over corners.
These runs were made before the bench started BYP at 0.3 ns, and were not repeated since.

Decoupling
----------

Four NMOS capacitors of 250 × 2 µm (50 fingers each), about 27 pF from the MOS cap table. It was
not simulated alone. It is part of the loop bench's settling run and lock run, and of the bypass runs.
