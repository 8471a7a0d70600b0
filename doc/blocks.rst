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

Converter
---------

The UP pulse passes a delay of four long inverters (DLY) into a chain of eight starved stages.
Each stage sets through a footer mirrored from vbn and resets in parallel with the others when
the delayed pulse falls, so the chain is ready for the next pulse long before it comes. Each tap
drives a slow inverter whose output ramps down with a time constant tau, and a transmission gate
samples that ramp onto the code line at the end of a strobe that follows the fall of UP. The
strobe opens as UP rises, so even the PFD's reset pulse gives a full-width strobe and samples
every line at ONE. The band bits add current legs to the chain bias, so the stages run faster in
the upper bands, where the ring's gain per line is lower.

.. list-table:: ``benches/tstc.py``, code lines loaded by 80 fF stand-ins
   :header-rows: 1

   * - Corner
     - T_DLY
     - T_FED
     - T_stage
     - tau
     - Gain near mid code
     - PW at mid code
     - Power
   * - tt
     - 0.62 ns
     - 0.43 ns
     - 0.94 ns
     - 1.47 ns
     - 1.06 lines/ns
     - 4.33 ns
     - 0.204 mW
   * - slow
     - 0.90 ns
     - 0.61 ns
     - 0.87 ns
     - 1.58 ns
     - 1.15 lines/ns
     - 4.29 ns
     - 0.198 mW
   * - fast
     - 0.45 ns
     - 0.31 ns
     - 0.91 ns
     - 1.48 ns
     - 1.09 lines/ns
     - 4.15 ns
     - 0.226 mW

Eq. (1) and Eq. (2) of the pulse-width controlled PLL paper hold at all three corners, with the
75 MHz reference period (13.3 ns) as the bound. With the real ring on the code lines (tt), the
ring's code switches pump the held lines, so ONE lines sit about 55 mV above vdd, and part of
the old code (0.12) survives each strobe. That second effect is an extra pole at z = 0.12 that
the loop model must carry.

Divider
-------

Three TSPC divide-by-2 stages, each fed back from its own output so that any power-up state
divides, with buffered taps. ``benches/div8.sp`` divides by exactly 8 from 150 MHz to 1.4 GHz at
all three corners. The input to d8 delay at 500 MHz is 405 ps (tt), 585 ps (slow) and 302 ps
(fast), at 29 to 37 µW.

Mux and output buffer
---------------------

Each side of the glitch-free mux has two kit flip-flops on its own clock's falling edge, the
enables are cross-coupled, and rstn or that side's clear drops a side even when its clock has
stopped. The BYP pin buffer is inside the mux. The output buffer is four balanced inverters into
the 0.3 pF fabric load, with fingers of at most 4 µm. ``benches/gfmux.sp`` at tt leaves reset
with neither side on, switches both ways, and leaves a stopped clock after a clear. Its shortest
phase is 0.817 ns (BYP at 600 MHz), and the BYP path adds about 1 ps of duty distortion. The
mux and buffer draw 0.56 mW with the loop at 500 MHz.

Decoupling
----------

Four NMOS capacitors of 250 × 2 µm (50 fingers each), about 27 pF from the MOS cap table. It was
not simulated alone. It is part of every whole-loop run.
