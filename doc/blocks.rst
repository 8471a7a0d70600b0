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
     - build/h_ring/ring_tt
     - 308.3 MHz
     - 848.5 MHz
     - 59.8 %
     - 11.50 to 12.09 %
     - 1.90 to 4.63 %
     - 1.97 to 3.97 %
     - 472.3 MHz
     - 1.076 mW
   * - slow
     - build/h_ring/ring_slow
     - 229.6 MHz
     - 614.4 MHz
     - 60.5 %
     - 11.19 to 11.87 %
     - 1.86 to 4.42 %
     - 2.69 to 4.42 %
     - 349.3 MHz
     - 0.697 mW
   * - fast
     - build/h_ring/ring_fast
     - 389.6 MHz
     - 1110.8 MHz
     - 59.6 %
     - 11.67 to 12.69 %
     - 1.85 to 4.86 %
     - 1.85 to 3.30 %
     - 602.0 MHz
     - 1.594 mW

Every band is in order at every corner. Band 31 at slow lies 2.4 % above 600 MHz and band 0 at
fast 2.6 % below 400 MHz. The same ring before its output buffer was changed gave 308.2 to
846.6 MHz at tt (run build/ring/ring_tt), so the buffer moves the frequencies by nothing that
matters.

Ring bench windows
~~~~~~~~~~~~~~~~~~

The ring bench sizes every window from measurement, so it runs at any corner. Two probe runs
measure band 0 at both codes and band 31 at all-ZERO, with windows that hold their cycles
anywhere from 0.6 to 1.6 times the typical speed. The other 62 cases are placed on a straight
line through those two bands in the bank capacitance that each band leaves in, which the bench
reads from the capacitor sizes of the netlist. A bank bit of the wrong size therefore moves its
own windows, and the ring fault is measured without a rerun. At tt the prediction is within
0.92 % of every measured period.

Each window holds three cycles of its predicted period, with 5 % margin. The count starts at the
first edge of out, rising or falling, half a cycle after the lines move, and covers two whole
cycles, each edge paired with the edge of the same sense a cycle later. A step that switches in
more than three units of the bank gets one more cycle, because the cycle after such a step ran
28 % short (run build/h_ring/new_tt). The cases are cut into eight runs by period, each stepped at
50 points a cycle of its fastest window taken 8 % shorter than predicted, and the runs go four
side by side. Within a run the windows go code by code and band by band. The margins come from
the ring fault, a bank bit 3 with twice its capacitor behind its own switch: its bands ran from
3.1 % slower to 5.8 % faster than the prediction (run build/h_ring/fault_tt, on a patched copy). With those margins the bench measured
the ring fault's least overlap as -117.4 % at tt without a rerun, in 7.5 CPU minutes (run
build/h_ring/fault2_tt, on a patched copy).

Every deck of the bench finds its operating point by source stepping alone, in about 90
iterations against about 900 with gmin stepping. At tt that gave the same figures to five digits
(runs build/h_ring/new2_tt and ring_tt). The runs in the table above were made with 4 % margin on
both windows and steps, before the ring fault showed the need for more, and the slow run also
before the change of operating point.

Against the earlier bench, which counted rising edges in windows of about 4.4 cycles (run
build/h_ring/before_tt), every band's frequency at tt agrees within 0.17 %, except band 31 at
all-ZERO, 0.23 % higher. That window runs in the probe at about 80 points a cycle at tt, and the
ring reads a little faster at a finer step. Band 31 at fast, whose probe window runs at about
63 points a cycle, reads 0.41 % above the CI run of commit d7d40af, and its span (12.69 % against
12.40 %) carries the offset.

The bench now takes about 14 500 accepted time points a corner against 18 400 before (runs
build/h_ring/before_tt and ring_tt). It printed 6.8, 7.7 and 7.3 CPU minutes at tt, slow and fast
on a machine loaded to about twice its cores, against 8.8 for the earlier bench at tt under a
lighter load. Three cycles of 50 points for each of the 65 cases make 9 750 points, so the 5 CPU
minutes planned for this bench are not reached. The probe's windows (about 1 700 points) and the
spread of periods within each run make up most of the difference.

The runs were cut in four and went two side by side until the CI run of commit f5535c2. There
the ring fault's rerun, three corners of two runs at a time, kept six cores busy at most for the
279 s that the planted faults took at the end of CI. In eight runs four side by side, each run's
step follows its own windows more closely, and the bench took 14 658 accepted time points at tt
against 15 101 (runs ring8_tt and ring_tt, schematic, this machine). The probes are unchanged,
so range_low and range_high read the same to the last digit. The least overlap moved from
59.882 to 59.824 % at tt and from 59.552 to 59.313 % at fast (run ring8_fast against the CI run
of commit f5535c2), against a margin of 34 points, and single band frequencies by up to 0.4 %
at fast (band 10 at all-ZERO, 543.91 against 546.08 MHz). The ring fault still reads -116.7 %
at tt (run ring8_fault_tt, on a patched copy).

The bench ran at the crossings with its final margins (run build/h_ring/ring_crossings,
schematic). At fast_hot_low it gave 273.8 to 783.7 MHz with a least overlap of 60.1 %, and at
slow_fast_rc 232.0 to 620.0 MHz with 60.6 %. At slow_cold it gave 257.3 to 683.3 MHz with 58.4 %
and at fast_slow_rc 369.3 to 1063.5 MHz with 58.7 %. At slow_cold the first window of each run
reads fast while the ring's supply settles, which widens the spans to 10.1 to 13.7 % (see "Ring
bench windows too short after a band jump" in the design failures). The spans at fast_slow_rc
(11.3 to 13.4 %) look the same, but were not traced. The slow_cold run took 25.5 CPU minutes,
most of it in matrix factorisation (47 s of factorisation against 21 s of device evaluation in
the shortest probe's transient).

Converter
---------

The UP pulse passes a delay of four long inverters (DLY) into a chain of eight starved stages.
Each stage sets through a footer mirrored from vbn and resets in parallel with the others when
the delayed pulse falls, so the chain is ready for the next pulse long before it comes. Each tap
drives a slow inverter whose output ramps down with a time constant tau, and a transmission gate
samples that ramp onto the code line at the end of a strobe that follows the fall of UP. The
strobe opens as UP rises, so even the PFD's reset pulse gives a full-width strobe and samples
every line at ONE. The footers are biased from vbn through a mirror and a diode at 230 µA (vbt),
stiff enough to recover from each pulse before the next. Every code load of the ring is a fixed
share of its node in every band, so the ring's step per line is the same in every band and the
chain needs no band trim.

The converter bench (``benches/tstc.py``) drives the chain with the ring as its load, with 8 fF
of wire on each code line. The chain time is T_DLY + 8 T_stage, from UP rising to the ninth tap.
The figures of this section and the next are of the converter as it stood before it was drawn,
with estimated wire loads on d0, s and sb. "Drawn converter" below gives the figures of the
drawn one.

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
     - build/h_tstc/final_tt
     - 8.36 ns
     - 0.62 ns
     - 0.968, 0.983 ns
     - 1.51 ns
     - 0.43 ns
     - 2.20 ns
     - 0.151
   * - slow
     - build/h_tstc/final_slow
     - 7.95 ns
     - 0.90 ns
     - 0.881, 0.897 ns
     - 1.60 ns
     - 0.61 ns
     - 1.59 ns
     - 0.143
   * - fast
     - build/h_tstc/final_fast
     - 8.10 ns
     - 0.45 ns
     - 0.956, 0.969 ns
     - 1.55 ns
     - 0.31 ns
     - 2.64 ns
     - 0.142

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

Chain bias memory and line window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every pulse kicks vbt, the footer bias of the chain and the slow inverters, by 14 to 21 mV. vbt
comes from a 10:1 mirror of the chain bias into a diode of ten 1.92 µm fingers at 230 µA, so it
is back within 1 mV of rest 2.7 to 4.2 ns after UP falls, well before the next pulse at 75 MHz.
With the first bias (a 2/1 µm diode at 23 µA) it took 17.1 ns at tt, and the code of a pulse
moved with the width of the one before (see "Chain bias kept a memory of the last pulse" in the
design failures).

The converter bench measures this memory in two runs, at 50 and 75 MHz. Each fires trains of
three equal pulses, at the lock width (4.2 ns) and near two, four and six lines (2.6, 4.6 and
6.2 ns), in the order lock, two, six, two, lock, six, lock, four, lock, so every step is also
taken back. A train's settled code comes from its last two holds. The carry-over is the share
of the old code that a train's first pulse leaves, averaged over each step and its reverse, as
the loop model takes it. The memory is what the first pulse leaves beyond that carry-over, and
``memory_lines`` is the worst case over both runs. Codes are read 1 to 3 ns after the strobe
closes at both rates. The bench also prints vbt at each pulse against its value before the
first (``vbt_residual_mv``) and the change of vbt from a train's first pulse to its last
(``vbt_memory_mv``).

The line window W is the span of UP over which one line moves the ring: from its ramp leaving
0.95 vdd to the ramp crossing the code switch's threshold, on the ramps of a 9.6 ns pulse. The
threshold is the gate voltage at which the switch (1.208/0.13 µm) carries 100 nA W/L with 0.1 V
on its drain, from a DC run at the corner. ``window_ratio`` is W over the mean T_stage.

.. list-table:: Converter bench memory and window, schematic, ring as load
   :header-rows: 1

   * - Corner
     - Run
     - Carry-over
     - Memory at 50, 75 MHz
     - vbt recovery
     - vbt memory at 75 MHz
     - Power at 4.2 ns, 50 and 75 MHz
     - W
     - W / T_stage
   * - tt
     - build/h_tstc/final_tt
     - 0.138
     - 0.263, 0.259 line
     - 3.3 ns
     - 0.04 mV
     - 0.42, 0.48 mW
     - 0.77 ns
     - 0.80
   * - slow
     - build/h_tstc/final_slow
     - 0.132
     - 0.311, 0.290 line
     - 4.2 ns
     - 0.12 mV
     - 0.44, 0.49 mW
     - 0.76 ns
     - 0.86
   * - fast
     - build/h_tstc/final_fast
     - 0.141
     - 0.258, 0.220 line
     - 2.7 ns
     - 0.02 mV
     - 0.45, 0.52 mW
     - 0.88 ns
     - 0.92
   * - slow_cold
     - build/h_tstc/final_slow_cold
     - 0.179
     - -0.127, -0.098 line
     - no figure
     - 0.03 mV
     - 0.25, 0.29 mW
     - no figure
     - no figure
   * - fast_hot_low
     - build/h_tstc/final_fast_hot_low
     - 0.101
     - 0.292, 0.293 line
     - 3.9 ns
     - 0.03 mV
     - 0.64, 0.72 mW
     - 0.80 ns
     - 1.38
   * - slow_fast_rc
     - build/h_tstc/final_slow_fast_rc
     - 0.114
     - 0.249, 0.251 line
     - 4.0 ns
     - 0.08 mV
     - 0.54, 0.61 mW
     - 0.69 ns
     - 0.92

The memory that is left is the hold's, not the bias's. vbt moves by at most 0.12 mV between a
train's first pulse and its last, and the memory differs between the two reference rates by at
most 0.03 line at tt, 0.05 at slow and 0.07 at fast. The worst case at tt, slow and fast is the
step from two lines to six. Per strobe, a line pulled down to ZERO keeps about 0.02 of its old value
and a line restored to ONE about 0.11, while the line caught mid-ramp keeps 0.2 to 0.3 (tt, both
rates). The share of the old code that survives therefore depends on the step's direction and on
which lines change, and a single carry-over cannot follow it. The memory is above the 0.02 line
that the converter is allowed, and stands as an open failure ("Boundary line keeps more than the
carry-over" in the design failures). W stays at 0.8 to 0.9 T_stage at tt, slow and fast, well
short of the 2 T_stage that the next converter aims at.

At the crossings the converter does not hold its timing everywhere. At slow_cold (ss, 1.14 V,
-40 °C) a stage takes about 1.64 ns, so the 9.6 ns pulse of the timing run reaches only the sixth
tap and the bench stops with no timing figure. The chain time there is near 13.8 ns against
8.6 ns, and the memory runs read the lock width as 2.3 lines (run build/h_tstc/final_slow_cold).
The first chain bias gives the same tap times there within 15 ps (run build/h_tstc/old_slow_cold,
timing run only). At fast_hot_low (ff, 1.14 V, 125 °C) the chain time is 5.33 ns with T_stage at
0.58 ns, so tau (1.35 ns) exceeds two stage periods and Eq. (1) is not met, and the converter
takes 0.72 mW at 75 MHz. At slow_fast_rc (ss, 1.14 V, 125 °C, fast resistors and capacitors) the
chain time is 6.94 ns and both equations hold. The fast_slow_rc crossing was not run.

A run of the converter bench takes 13.6 CPU minutes at tt (the 50 and 75 MHz runs 5.9 and 4.6,
the timing run 3.2), 12.1 at slow, 15.9 at fast, 14.6 at fast_hot_low, 13.1 at slow_fast_rc and
43 at slow_cold, against 2.9 at tt for the timing run alone before the memory runs were added.
The runs start from the operating point and go two at a time.

Drawn converter
~~~~~~~~~~~~~~~

The converter is drawn by ``layout/tstc.py``, a gdstk script that places every device and wire
by coordinates on the kit's layers and rules and writes ``build/gds/tstc.gds`` (``make layout``).
It reads the schematic for each device's size, finger count and nets, so the drawing follows
the schematic, and the script stops if a device is missing from its placement or has its bulk
off its rail. The block is three strips, each an nmos row and a pmos row about one wiring
channel, with a vss rail under the nmos row and a vdd rail with the well ties over the pmos row.
The links lie in the top strip, the slow inverters and the chain bias in the middle one, and the
holds, the strobe and the flags at the bottom, so slice k of every strip lies at the same x and
every line sees the same wiring. Inside a strip the nmos terminals reach the channel on Metal2
and the pmos terminals on Metal4, and each net runs on one Metal3 track. A net that spans two
strips rises on Metal5. The eight code lines, UP, cal, lo, hi and vbn are labelled on Metal5 at
the bottom edge, toward the ring, and vdd and vss on the Metal1 rails. The converter takes no
band bits: the chain's band trim went with the fixed-share code loads (design review D2).

Each strip's tracks follow a fixed order, so that every slice is wired alike and no held line
lies beside a switching net. In the holds strip the code lines lie beside cal and calb, between
vss shields, with the strobe (s, sb, sd) beyond the second shield and the ramps va at the top.
In the middle strip each ramp va lies between vss shields, in three tracks because ramp k runs
on to its clamp beside tap k + 2. Every tap and every link's ramp node n keeps one track. The
rails are doubled on Metal2 and Metal3 and joined by straps beyond both ends of the block.
``tests/test_layout_tstc.py`` holds the order. The block passes the kit's KLayout DRC deck and
matches its schematic in Magic and netgen (``signoff run signoff/tstc.toml``), and its
capacitance-only extraction is what every bench that holds the converter simulates.

.. image:: plots/tstc_layout.png
   :alt: Layout of the converter

The figures below come from the converter bench's timing run, with the ring in band 16 as its
load, on the schematic (no wire) and on the extraction (runs build/h_tstc/v9s_CORNER and
v9t_CORNER). Power is the converter's supply current over three 4 ns pulses at 75 MHz, times vdd.
The gain near mid code is the slope of a line fitted to c(PW) between 2.5 and 5.5 lines in the
model bench's converter sweep, in band 0 (runs build/h_replay/gain_schematic_CORNER and
gain_extracted_CORNER, ``gain.py`` there, on the cells of the CI run of commit 712de7f; the
extracted figures are those of runs build/h_ext/r_model_tt, model_slow2 and r_model_fast). The
schematic alone is faster than the drawn block, because the ramp node n and the strobe were
sized with their drawn wire, and it misses Eq. (1) at slow and fast. The extraction is what
signs off, and the row chain_time (at most 9.5 ns) is judged on it in ``signoff/tstc.toml``.

.. list-table:: Drawn converter against its schematic
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - slow, schematic
     - slow, extracted
     - fast, schematic
     - fast, extracted
   * - T_DLY (ns)
     - 0.76
     - 0.93
     - 1.12
     - 1.39
     - 0.55
     - 0.67
   * - T_FED (ns)
     - 0.42
     - 0.62
     - 0.59
     - 0.88
     - 0.31
     - 0.44
   * - T_stage, mean (ns)
     - 0.704
     - 0.874
     - 0.654
     - 0.843
     - 0.687
     - 0.828
   * - tau (ns)
     - 1.39
     - 1.47
     - 1.43
     - 1.55
     - 1.48
     - 1.55
   * - Chain time, T_DLY + 8 T_stage (ns)
     - 6.40
     - 7.94
     - 6.35
     - 8.15
     - 6.05
     - 7.31
   * - Gain near mid code (lines/ns)
     - 1.41
     - 1.09
     - 1.51
     - 1.14
     - 1.51
     - 1.17
   * - Power at 75 MHz, 4 ns pulses (mW)
     - 0.51
     - 0.52
     - 0.53
     - 0.53
     - 0.55
     - 0.57
   * - Area (µm²)
     - 
     - 7798 (185 x 42 µm)
     - 
     - 
     - 
     - 

Both equations of the paper hold on the extraction at every corner: T_stage < tau < 2 T_stage
(Eq. 1) and T_FED < T_DLY with the chain inside the 75 MHz period (Eq. 2). The strobe closes 0.23
to 0.51 ns before d0 falls, and the chain is back at rest 0.94 ns before the next pulse at
75 MHz after a 9.6 ns pulse at slow.

Divider
-------

Three TSPC divide-by-2 stages, each fed back from its own output so that any power-up state
divides, with buffered taps. ``benches/div8.sp`` divides by exactly 8 from 150 MHz to 1.4 GHz at
all three corners. The input to d8 delay at 500 MHz is 405 ps (tt), 585 ps (slow) and 302 ps
(fast), at 29 to 37 µW.

Mux and output buffer
---------------------

Each side of the glitch-free mux has two kit flip-flops on its own clock's falling edge, and the
enables are cross-coupled. rstn and the side's clear reset both flip-flops at once. The second
flip-flop reaches the gate through a kit latch (``sg13g2_dllrq_1``) that is open only while that
side's clock is low, and the cross-coupling takes the latched enables. The gate is NAND(clock,
enable), so a reset that lands in a high phase lets the phase finish, and the enable falls at the
falling edge. The latch is cleared by the side's clear and never by rstn, so a side whose clock has
stopped high stays on through a reset and is dropped by its clear. With the clocks running or low
during reset both enables are defined at power-up. A clock held high through the whole reset
leaves its enable unknown until the side's clear drops it.
The BYP pin buffer is inside the mux. The output buffer is four inverters into the 0.3 pF fabric
load, with fingers of at most 4 µm. Its first stage has its PMOS at 1.1 µm (wp = 1.47 wn), so that
it stretches the high phase by about as much as the BYP pin, driven by a kit buffer into 50 fF,
shortens it. With a balanced first stage the BYP high phase at CLK ran 27 to 57 ps short of the low
phase.

Five decks in ``benches/gfmux/`` simulate the mux, each with one mux and its output buffer into
0.3 pF, and ``tests/test_gfmux.py`` runs them two at a time. The switch deck moves between the
loop at 500 MHz and BYP at 600 MHz both ways, and the byp50 deck does the same with BYP at
50 MHz. In the stopped deck BYP stops high and the loop clock stops low, and each is dropped by
its clear. The reset decks reset the mux with BYP or the loop selected, in a high phase, 200 ps
before a rising edge, for 200 ps inside a high phase, and 300 ps before a falling edge. A phase is
held to 0.8 ns with BYP at 600 MHz and to 0.9 of the selected clock's half period otherwise.
The decks set no supply or temperature of their own. The test runs them at tt, and the sweep
script and sign-off put them at any corner.

.. list-table:: Mux decks, schematic, 20 ps step (runs build/h_mux/pytest_latch at tt and build/h_mux/decks_20ps)
   :header-rows: 1

   * - Deck
     - Figure
     - tt
     - slow
     - fast
   * - switch
     - shortest phase, loop side
     - 0.9895 ns
     - 0.9925 ns
     - 0.9950 ns
   * - switch
     - shortest phase, BYP side
     - 0.8260 ns
     - 0.8297 ns
     - 0.8290 ns
   * - switch
     - BYP duty at CLK, 600 MHz
     - 50.35 %
     - 50.15 %
     - 50.12 %
   * - switch
     - BYP duty at the pin, 600 MHz
     - 49.24 %
     - 48.89 %
     - 49.37 %
   * - switch
     - first CLK edge after reset release
     - 4.88 ns
     - 5.02 ns
     - 4.80 ns
   * - switch
     - mux and buffer, loop at 500 MHz
     - 0.578 mW
     - 0.529 mW
     - 0.629 mW
   * - stopped
     - CLK edges on the dead side after its clear, BYP and loop
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - stopped
     - shortest phase, loop side
     - 0.9904 ns
     - 0.9938 ns
     - 0.9954 ns
   * - stopped
     - shortest phase, BYP side
     - 0.8260 ns
     - 0.8297 ns
     - 0.8290 ns
   * - byp50
     - shortest phase, loop side
     - 0.9914 ns
     - 0.9941 ns
     - 0.9965 ns
   * - byp50
     - shortest phase, BYP side
     - 9.994 ns
     - 9.998 ns
     - 9.998 ns
   * - reset
     - BYP phase under a reset in it
     - 0.8399 ns
     - 0.8355 ns
     - 0.8358 ns
   * - reset
     - BYP phase after a reset 200 ps before its rise
     - 0.8396 ns
     - 0.8354 ns
     - 0.8347 ns
   * - reset
     - shortest phase from release on
     - 0.8250 ns
     - 0.8292 ns
     - 0.8283 ns
   * - reset_pll
     - loop phase under a reset in it
     - 1.0084 ns
     - 1.0065 ns
     - 1.0037 ns
   * - reset_pll
     - loop phase after a reset 200 ps before its rise
     - 1.0083 ns
     - 1.0061 ns
     - 1.0032 ns
   * - reset_pll
     - shortest phase from release on
     - 0.9895 ns
     - 0.9925 ns
     - 0.9950 ns

The clkout bench at tt with 12 mismatch samples gives a duty of 48.45 to 49.92 % and a shortest
BYP phase of 0.8152 to 0.8311 ns with the latched mux (run build/h_mux/clkout, schematic).

The five decks take 3.6 to 5.0 CPU minutes together, the longest 55 to 74 s (byp50), in two runs
of the test on a loaded machine (build/h_mux/pytest_final and pytest_latch). The earlier single deck
ran three muxes in one 280 ns transient at a 6 ps step and took most of the 28 minutes that pytest
ran beside sign-off in the last CI run.

The five decks pass at the four crossings of the specification's ranges as well, with every mux
row of ``crossings/crossings.toml`` met. slow_cold gives the shortest BYP phase, 0.8242 ns in the
reset deck.

.. list-table:: Mux decks at the crossings, schematic, 20 ps step (runs build/h_mux/cross)
   :header-rows: 1

   * - Deck and figure
     - slow_cold
     - fast_hot_low
     - slow_fast_rc
     - fast_slow_rc
   * - switch, shortest loop phase
     - 0.9851 ns
     - 0.9982 ns
     - 0.9926 ns
     - 0.9950 ns
   * - switch, shortest BYP phase
     - 0.8244 ns
     - 0.8310 ns
     - 0.8294 ns
     - 0.8290 ns
   * - switch, BYP duty at CLK
     - 50.41 %
     - 49.91 %
     - 50.16 %
     - 50.10 %
   * - stopped, CLK edges on dead BYP and loop
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - stopped, shortest BYP phase
     - 0.8244 ns
     - 0.8309 ns
     - 0.8294 ns
     - 0.8290 ns
   * - stopped, shortest loop phase
     - 0.9867 ns
     - 0.9977 ns
     - 0.9935 ns
     - 0.9955 ns
   * - byp50, shortest BYP phase
     - 9.995 ns
     - 9.998 ns
     - 9.998 ns
     - 9.998 ns
   * - byp50, shortest loop phase
     - 0.9871 ns
     - 0.9983 ns
     - 0.9941 ns
     - 0.9968 ns
   * - reset, shortest phase from release on
     - 0.8242 ns
     - 0.8310 ns
     - 0.8290 ns
     - 0.8281 ns
   * - reset, phase after a reset 200 ps before its rise
     - 0.8405 ns
     - 0.8323 ns
     - 0.8355 ns
     - 0.8346 ns
   * - reset_pll, shortest phase from release on
     - 0.9851 ns
     - 0.9981 ns
     - 0.9926 ns
     - 0.9950 ns
   * - reset_pll, phase after a reset 200 ps before its rise
     - 1.0134 ns
     - 0.9981 ns
     - 1.0063 ns
     - 1.0029 ns

Mux deck time step
~~~~~~~~~~~~~~~~~~

The decks run at a 20 ps maximum step, 83 points a cycle at 600 MHz, where the earlier deck used
6 ps. We ran the five decks at both steps at tt, which has the least margin on every phase, and
at slow (runs build/h_mux/decks_6ps against build/h_mux/pytest_latch and build/h_mux/decks_20ps,
schematic). Every figure moved by less than a tenth of its margin.

.. list-table:: Largest moves from a 6 ps to a 20 ps step, schematic
   :header-rows: 1

   * - Figure
     - Margin at tt
     - Move at tt
     - Move at slow
   * - shortest BYP phase, every deck (0.8 ns)
     - 27.4 ps
     - -2.35 ps
     - -0.90 ps
   * - shortest loop phase, every deck (0.9 ns)
     - 90.1 ps
     - -0.82 ps
     - -0.58 ps
   * - BYP duty at CLK (55 %)
     - 4.66 %
     - +0.012 %
     - +0.005 %
   * - first CLK edge after reset release (1.5 ns)
     - 3.38 ns
     - +3.4 ps
     - +2.3 ps

The counts of edges did not move, and CLK stayed below 1 µV where it must be low. The five decks
took 8.9 CPU minutes at 6 ps against 5.0 at 20 ps at tt.

Reset sweep
~~~~~~~~~~~

``benches/gfmux_sweep.py`` (``make mux_sweep``) moves the arrival of a reset over a whole period
of the selected clock, with the loop at 500 MHz, BYP at 600 MHz and BYP at 50 MHz selected, at
tt, slow and fast. Each point is a short deck of one mux and output buffer, and two run side by
side. The deck holds reset until each clock has fallen once, waits two falling edges for the
side, asserts rstn for good at the swept time, and ends 0.6 ns after the second falling edge
that follows. Twenty points cover the period, and every interval where the count of CLK
crossings changes, or the shortest phase crosses 0.8 ns, is refined to 1 ps. With BYP at 50 MHz
the loop clock is held low, because its edges would set the time step of the whole run. The
stopped deck runs at each corner with the sweep.

The latch narrows the reset window of the earlier mux (100 to 150 ps wide) but does not close
it. At every side and corner a reset that reaches the mux inside a window 2 to 16 ps wide before a
rising edge clears the enable flip-flop just as the latch closes, and the latch passes the fall
after the clock has risen, or resolves slowly and lets it fall up to 0.3 ns later. The open item
is logic_reset_runt.

.. list-table:: Reset sweep, schematic (run build/h_mux/sweep), rst at the mux before the selected clock rises at its pin
   :header-rows: 1

   * - Corner
     - Loop at 500 MHz
     - BYP at 600 MHz
     - BYP at 50 MHz
     - Shortest phase
   * - tt
     - 423.0 to 431.5 ps
     - 334.2 to 343.9 ps
     - 357.7 to 362.2 ps
     - 0.031 ns
   * - slow
     - 594.4 to 608.0 ps
     - 469.8 to 484.9 ps
     - 496.5 to 510.4 ps
     - 0.019 ns
   * - fast
     - 305.9 to 312.2 ps
     - 245.5 to 251.2 ps
     - 258.0 to 259.7 ps
     - 0.032 ns

Outside these windows every phase is whole (at least 0.827 ns with BYP at 600 MHz, 0.989 ns with
the loop and 9.986 ns with BYP at 50 MHz), and CLK is below 1 µV at the end of every point. Both stopped-clock cases pass at the three corners. The sweep took
318 runs and 38.6 CPU minutes.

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

clkout bench band search and time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clkout bench runs as one ngspice session in pipe mode. The deck is read once, and a single
transient carries the band search and the output part. The bench stops the transient, reads its
record and steps the stimulus by ``alter`` before it resumes, so every device keeps its mismatch
draw from the search to the output.

The search holds the mux in reset with sel low and BYP at 0 V, so that only the ring and the
divider switch. The ring starts in band 16 at cal code (st1 to st4 at ZERO). The transient stops at
a series of times sized from band 16's typical period, for 1.6 down to 0.6 of typical speed, until
the record holds two settled cycles after the ring's third crossing. That frequency and the bank's
shape at typical predict the band nearest 500 MHz. The band lines then step to that band, and on to
its neighbours toward 500 MHz, until two measured bands bracket it. Each window settles for half a
cycle, or one and a half where the change switches in more than three bank units, and stops once two
cycles are counted. The bench fails when four bands do not bracket 500 MHz, when the band lies more
than half its step from 500 MHz, when a window holds fewer than 50 points a cycle, or when the
output part runs more than 0.8 % away from the band's search window. That limit leaves room for the
ring's supply, which still settles during the duty window at slow_cold, and stays below half the
least band step (1.85 %).

BYP starts and rstn is released with the second search window, so the mux takes the loop side
while that window is measured. BYP's pulse runs at 0 V with its 600 MHz timing from the start, and
the bench raises only its high level, because ngspice drops a pulse's breakpoints when its timing
is altered during a run. Where the search ended in another band, the band lines return to the
chosen band, which then settles for one and a half cycles, or two and a half after a carry. The
duty window starts after the first whole loop cycle at CLK, so it leaves out the takeover and any
BYP pulse that passes before the BYP enable drops. CLK first rose 5.0 to 6.4 ns after BYP started
in the 36 samples. Then come 8 loop cycles, the sel edge, 9 ns for the switch and 6 BYP cycles.
The transient runs at band 16's step for 1.6 times typical speed, 26.9 ps, finer than the 30 ps
of the earlier output run.

.. list-table:: clkout bench, schematic, 12 mismatch samples a corner
   :header-rows: 1

   * - Corner
     - Run
     - Band
     - Duty at CLK
     - Shortest phase through the switch to BYP
     - Time points a sample
   * - tt
     - build/h_clkout/final_tt_12
     - 18
     - 48.41 to 49.95 %
     - 0.8179 to 0.8327 ns
     - 2844 to 2880
   * - slow
     - build/h_clkout/final_slow_12
     - 27, and 28 in one sample
     - 52.06 to 53.80 %
     - 0.8189 to 0.8304 ns
     - 2916 to 3073
   * - fast
     - build/h_clkout/final_fast_12
     - 9, and 10 in one sample
     - 46.34 to 47.83 %
     - 0.8242 to 0.8322 ns
     - 2836 to 2961

We ran the earlier bench on the same 36 samples (runs build/h_clkout/base_tt_12, base_slow_12 and
base_fast_12, schematic). It gave the figures of the CI run of commit 513b259, and every sample
took the same band in both benches. The duty moved by -0.041 to +0.035 % at tt, -0.027 to
+0.045 % at slow and -0.037 to +0.144 % at fast, and the shortest phase by -1.8 to +2.7 ps, -1.7 to
+1.0 ps and -2.0 to +0.6 ps. The largest duty moves are at fast, where the ring's period still
drifts by about 0.5 % over its first 20 ns, and the duty window now starts 22 to 30 ns after the
ring's enable instead of 10 ns. Band 28 in slow sample 5 lies at 0.99 of half its step from
500 MHz, against 0.96 with the earlier bench. It is the nearest band, but the limit is taken on its
own frequency, so a nearest band above 500 MHz can fail it by up to about 2 % of the limit.
Without mismatch the bench also ran at slow_cold and fast_hot_low and found bands 25 and 21, with
50.23 and 51.40 % duty and 0.8278 and 0.8319 ns (runs build/h_clkout/x_slow_cold and
x_fast_hot_low, schematic).

A sample takes 0.63 to 0.79 of the earlier bench's Newton iterations. Run side by side on the
stock ngspice build, the samples with the most iterations took 0.242, 0.267 and 0.276 CPU minutes
at tt, slow and fast against 0.382, 0.345 and 0.445 for the earlier bench (runs
build/h_clkout/paired, schematic).

The earlier output run counted the duty over 8 cycles instead of 12 and was stepped at 30 ps
instead of 20 ps, and the present bench keeps the 8 cycles. We compared both changes on the same mismatch sample (seed 1) and band, in scratch runs of
the output deck alone (schematic). Every figure moved by less than a tenth of its margin at the
slow corner, where the last CI run (commit d7d40af) had the least: 0.11 % of duty against its
53.90 %, and 1.3 ps of shortest phase against its 0.813 ns.

.. list-table:: clkout output run against its length and time step, schematic, sample 1
   :header-rows: 1

   * - Corner, band
     - Run
     - Duty cycles, step
     - Duty at CLK
     - Shortest phase through the switch to BYP
     - Time points
   * - tt, 18
     - build/h_ring/clkout_before_tt (sample 1)
     - 12, 20 ps
     - 49.2203 %
     - 0.83195 ns
     - 3304
   * - tt, 18
     - build/h_ring/cmp/tt_86_20ps
     - 8, 20 ps
     - 49.2173 %
     - 0.83195 ns
     - 2821
   * - tt, 18
     - build/h_ring/cmp/tt_86_30ps
     - 8, 30 ps
     - 49.2443 %
     - 0.83186 ns
     - 2101
   * - slow, 27
     - build/h_ring/cmp/slow_old_20ps
     - 12, 20 ps
     - 52.9580 %
     - 0.82631 ns
     - 3283
   * - slow, 27
     - build/h_ring/cmp/slow_86_20ps
     - 8, 20 ps
     - 52.9559 %
     - 0.82749 ns
     - 2801
   * - slow, 27
     - build/h_ring/cmp/slow_86_30ps
     - 8, 30 ps
     - 52.9081 %
     - 0.82747 ns
     - 2034

The shortest phase at slow moved by 1.2 ps between 12 and 8 duty cycles at 20 ps, with the same
six BYP cycles after the switch. The select time moved with the duty window, and the BYP high
phases at CLK after the switch spread from 826.3 to 829.0 ps in the 12-cycle run and from 827.5
to 828.5 ps in the 8-cycle run, so the shortest of them moves by that much with the cycles it
samples.

Bypass switch run tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bypass bench's switch run holds the logic's bridges, and in that deck the ring's edges are
stepped finer than the 40 ps maximum. The relative tolerance sets that step, and trtol does not:
the run at tt with BYP at 600 MHz gave 7038 accepted and 2532 rejected time points at trtol 1, 7 and
21 alike, and 7032 and 2525 with tstep at 40 ps instead of 10 ps, while reltol 2e-3 gave 5447 and
1567 (scratch runs of the deck of build/h_ring/byp_before_tt_600, in build/h_ring/step_scratch).
With the bridges and the RTL taken out and the logic's outputs held at their lock levels, the same
deck took 3635 time points. Which part of the bridges causes it was not traced.

The switch run now uses reltol 2e-3 against ngspice's default 1e-3. We ran all six runs at both
tolerances (runs build/h_ring/byp_before_* against byp_rel2_*, schematic). No figure moved by a
tenth of its margin. 3e-3 was tried first and moved the shortest phase at tt with BYP at 600 MHz
by -3.32 ps, more than a tenth of its 31.9 ps margin, so it was not taken (runs
build/h_ring/byp_rel3_*).

.. list-table:: Largest moves from reltol 1e-3 to 2e-3, schematic
   :header-rows: 1

   * - Figure (limit)
     - Least margin
     - Move at tt
     - Move at slow
     - Move at fast
   * - switch time, BYP 50 MHz (8 periods)
     - 1.105 periods
     - +0.0001 periods
     - +0.0001 periods
     - +0.0001 periods
   * - switch time, BYP 600 MHz (8 periods)
     - 3.866 periods
     - +0.0002 periods
     - +0.0002 periods
     - +0.0001 periods
   * - shortest phase, BYP 600 MHz (0.8 ns)
     - 27.8 ps
     - -0.07 ps
     - -1.05 ps
     - -0.39 ps
   * - shortest phase, BYP 50 MHz (0.8 ns)
     - 135.7 ps
     - +0.92 ps
     - +1.16 ps
     - -0.14 ps
   * - transistor switch less RTL replay (0.5 periods)
     - 0.466 periods
     - +0.0002 periods
     - +0.0003 periods
     - +0.0001 periods

The switch runs take 22 to 25 % fewer Newton iterations (33 583 against 43 439 at fast with BYP
at 50 MHz). Run side by side on the stock ngspice build, that run took 5.29 CPU minutes against
6.25 (runs build/h_ring/final_byp_fast_50 and stock_byp_before_fast_50).

Decoupling
----------

Four NMOS capacitors of 250 × 2 µm (50 fingers each), about 27 pF from the MOS cap table. It was
not simulated alone. It is part of the loop bench's settling run and lock run, and of the bypass runs.

Loop bench
----------

Settling run step
~~~~~~~~~~~~~~~~~

The settling run (PFD, drawn converter from its extraction, the ring model and the logic) runs at
a 40 ps largest step, 50 points a cycle at 500 MHz, where it ran at 20 ps. We ran the loop bench
with both its runs at 40 ps at tt and at fast (scratch runs s40_tt and s40_fast, extracted
converter with the ring model, and schematic with the extracted converter) against the 20 ps runs
of the CI run of commit 265455a. Fast is the corner with the least margin on the lock run's offset
from the settling run's lock width, and tt the one with the least on the spread over the last 16
cycles. Every figure of the settling run moved by less than a tenth of its margin.

.. list-table:: Settling run at 40 ps against 20 ps (20 ps: CI run of commit 265455a; 40 ps: scratch runs s40_tt and s40_fast)
   :header-rows: 1

   * - Figure (bound)
     - tt, 20 ps
     - tt, 40 ps
     - fast, 20 ps
     - fast, 40 ps
   * - slips, cycles at a rail
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - spread of REF to FB over the last 16 cycles (±20 ps, so 40 ps peak to peak)
     - 24.81 ps
     - 24.25 ps
     - 18.97 ps
     - 18.90 ps
   * - lock width
     - 3.52679 ns
     - 3.52318 ns
     - 3.52493 ns
     - 3.52634 ns
   * - lock run's offset from the lock width (±250 ps), lock run at 20 ps
     - 118.9 ps
     - 122.5 ps
     - -135.3 ps
     - -136.7 ps
   * - settled at, and LOCKED at
     - 135.828, 283.376 ns
     - 135.824, 283.379 ns
     - 151.867, 283.415 ns
     - 151.875, 283.424 ns
   * - bandwidth fitted after the last slip (no bound)
     - 3.119 MHz
     - 3.061 MHz
     - 3.263 MHz
     - 3.280 MHz
   * - accepted time points
     - 30178
     - 18361
     - 31253
     - 19959

Both runs ended at 578 ns. The lock offset moved by 3.6 ps at tt and 1.4 ps at fast, against
tenths of 13.1 and 11.5 ps, and the spread by 0.6 and 0.1 ps against 1.5 and 2.1 ps. The time
points fell by 39 and 36 %; the settling run took 454 and 524 CPU seconds unloaded at 40 ps, against
686 and 777 in the loaded CI run at 20 ps, which are not comparable as CPU time.

At slow the CI runs of commits f5535c2 and 5ecef05, at 40 ps, gave no slip, two cycles at the
upper rail, a spread of 5.1 ps against 4.5 ps and a lock offset of -88.9 ps against -92.6 ps in
the 20 ps run of commit 265455a.

The lock run (the whole loop on transistors with the extracted converter) stays at 20 ps. At 40 ps
its end width moved from 3.6457 to 3.6679 ns at tt, so the lock offset moved from 118.9 to 144.7 ps,
more than a tenth of its margin, for only 14 % fewer time points (10515 against 12155), and the spur
moved from -50.19 to -49.70 dBc (scratch run s40_tt).

The lock run was also tried at reltol 2e-3 against ngspice's default 1e-3, with its 20 ps step
(runs rel2_tt and rel2_fast against the CI run of commit f5535c2, schematic with the extracted
converter). It took 12.5 % fewer accepted time points at tt (10635 against 12155) and 15 % fewer
at fast (11455 against 13474), but at tt the lock offset moved from 122.5 to 146.5 ps and the
model agreement figure from 3.87 to 7.79 %, against tenths of their margins of 12.8 ps and 1.6 %.
The lock run stays at 1e-3.

Model bench
-----------

The model bench (``benches/model.py``) measures the converter, the PFD and the ring at its own
corner, then runs the model. Every deck starts its bias at the operating point, with the bias
enabled from power-up and the ring 0.5 ns later. One run a corner starts from a 5 ns supply ramp
instead, with the bias, the converter (cal asserted, UP low) and the ring at band 16, loaded by
the divider and the mux. It prints ``startup_ns``, the time from the start of the ramp until vbn,
the chain bias vbt and the ring period (over four cycles) all stay within 1 % of their final
values, and it fails if that takes over 180 ns.

Each ring window is sized from its own expected rate:

- A window waits up to 0.6 of a cycle for its first edge, lets one cycle settle and counts two,
  all at the low bound of the expected rate. The time step gives 50 points a cycle at the highest
  bound of its run. A run holds windows whose expected rates lie within 1.15 of each other, and
  runs go side by side, three at a time.
- The converter run holds the first and last pulses of its sweep for 16 ns, and the ring rates
  there size the windows of the converter's band within 6 %. Band 31 is first measured at the two
  coarse codes, within 2.0 to 3.0 times band 0. Every other window is sized within 5 % from the
  bands measured so far, with the period taken as linear in the band.
- Bands 0 and 31 are measured at every hold of the converter sweep between the flag thresholds,
  one hold beyond each and both rails. The other bands are measured at the holds nearest the two
  flag thresholds and rebuilt with the shape of the fully measured bands. The bands where
  bw_min_mhz and bw_max_mhz then fall are measured at every code in one more pass. A figure that
  still falls on a rebuilt band is marked so.

We compared the time step on band 18 at tt, eight codes from one converter sweep (run
build/h_model/step_tt, schematic). At 37.4 ps (50.5 to 56.5 points a cycle) the frequencies lie
0.06 to 0.15 % below those at 9.3 ps (about 200 points a cycle), and the step from one code to
the next differs by at most 0.056 % of frequency. The earlier windows took 73 to 89 ps in this
band, where the table ran 0.6 % slow.

.. list-table:: Model bench, model with parameters from the schematic
   :header-rows: 1

   * - Corner
     - Run
     - startup_ns
     - Windows
     - bw_min_mhz
     - bw_max_mhz
     - lock_time_us
     - CPU
   * - tt
     - build/h_model/after3_tt
     - 61.9
     - 140
     - 1.561 (band 0)
     - 4.337 (band 5, rebuilt)
     - 4.070
     - 24.2 min
   * - slow
     - build/h_model/after_slow
     - 99.3
     - 136
     - 1.295 (band 0)
     - 5.349 (band 26, rebuilt)
     - 4.098
     - 25.8 min
   * - fast
     - build/h_model/after_fast
     - 56.2
     - 104
     - 0.445 (band 31)
     - 4.506 (band 0)
     - 3.707
     - 21.6 min

The CPU column is the bench's own total, with one ngspice run at a time at slow and fast and two
at tt, on 8 cores shared with other work (a load of 12 to 18), so it runs high. At tt the start-up deck took 35 ms a time point
in a trial on a lighter load (50 ps step, run build/h_model/dev_tt_startup) and 60 to 68 ms in
the bench's runs. The slow figure includes 2.8 minutes of the noise
estimate (jitter_ps 5.73). Before these changes the bench took 26.5 CPU minutes at tt on the same
machine (run build/h_model/before_tt), with 20 points a cycle in its ring windows.

The three runs share one netlist. The run before the change had the mux without its enable
latches and the converter's earlier chain bias (vbt diode of 2 µm against 19.2 µm now).

Model bench CPU time
~~~~~~~~~~~~~~~~~~~~

Sessions on this machine run a faster build of ngspice 45, and CI runs the stock one. The model
bench at tt takes 2.97 CPU minutes with the session build (run build/h_model/base_tt) and 11.63
with the stock one on an unloaded machine (run build/h_model/stock_tt), with every printed figure
the same to the last digit. The same stock run took 14.61 CPU minutes while other benches shared
the machine (run build/h_model/final_tt), and CI, with eight benches at once, gave 18.5 to 21.9.

.. list-table:: Model bench by part, stock ngspice, unloaded, CPU seconds (runs build/h_model/stock_tt and stock_slow)
   :header-rows: 1

   * - Part
     - Runs
     - tt
     - slow
     - Time points at tt
   * - Supply-ramp start-up
     - 1
     - 75.5
     - 53.3
     - 2233
   * - Converter sweep
     - 1
     - 99.6
     - 77.8
     - 5973
   * - PFD
     - 1
     - 7.4
     - 7.0
     - 1383
   * - First ring windows (converter band at every code, top band at the coarse codes)
     - 2
     - 84.8
     - 83.3
     - 5421
   * - Ring windows of every other band
     - 7
     - 291.4
     - 276.1
     - 17846
   * - Extreme bands at every code
     - 2
     - 132.1
     - 128.3
     - 8496
   * - Noise estimate
     - 7
     - not run
     - 86.3
     - not run
   * - Whole bench
     -
     - 697.6
     - 719.0
     -

The ring windows take 73 % of the bench at tt: 140 windows (136 at slow) of about 227 time points,
where one settling and two counted cycles at 50 points a cycle need about 180. Each ring run also
spends about 1.5 s reading the kit's model libraries and 4.5 s in gmin stepping. The bandwidth rows
read the ring table to about one part in ten thousand, because the gain comes from frequencies
0.1 line of code apart that differ by about 0.5 %: random changes of 1e-4 rms in the table move
bw_min_mhz at tt between 1.47 and 1.59 MHz (ten draws on the parameters of run
build/h_model/base_tt, model). No lever on the windows' grid or start was found that keeps the
bandwidth figures within a tenth of their margin (see "Model bench over its CPU budget" in the
design failures).

The ring decks of the model bench, and the loop bench's block runs, which use the same decks, hold
rstn high and never reset the mux, so gmin stepping chooses the state of its enable flip-flops. At
tt the converter band's first run came up with the BYP side's enable high and every other run with
it low. At slow every run had it high, and at fast every run low (runs build/h_model/base_tt,
base_slow and base_fast). The mux's state moves the ring by up to about 5e-4, so the table at tt
mixes two loads. This is open (``ring_windows_mux_state`` in ``signoff/pending``).
