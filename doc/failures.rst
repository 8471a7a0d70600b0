Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix that was
taken. The run that showed it is named with it.

Output buffer cut the BYP high phase
------------------------------------

The first outbuf drew its last stage as single 57 µm and 30 µm devices. The gate resistance
of the long fingers slowed one edge, and the BYP high phase at 600 MHz lost 51 ps at tt
(gfmux deck). The wide devices were split into fingers of at most 4 µm, which leaves about
1 ps of distortion.

BYP pin buffer turned edge asymmetry into duty error
----------------------------------------------------

A kit buffer driving the BYP pin's 50 fF gives unequal rise and fall slopes, and a balanced
first stage turned that into 7 to 20 ps of duty error over the corners (scratch bench of the
BYP path at 600 MHz). The PMOS to NMOS ratio of the first stage was trimmed to 1.65, which
leaves -1.5 to -5.6 ps over the corners.

gfmux deck counted the wrong side's phases
------------------------------------------

The first gfmux deck measured PLL phases in a window that ran past the ``sel`` change, so it
reported a BYP phase of 0.82 ns against the 0.9 ns bound of the PLL side. This was a fault of
the bench, not of the mux. The window now ends at the ``sel`` change.

One-sided Schmitt trigger offset the PFD
----------------------------------------

With a Schmitt trigger on ref alone, REF reached its flip-flop 276 ps later than FB, a static
offset between the two inputs (pfd deck, tt). An identical trigger was placed on fb, which
brings the offset to 0.5 ps at every corner.

Shared bench buffer made a false PFD offset
-------------------------------------------

One kit buffer driving the ref pins of all twelve PFD copies in the pfd deck gave a slow edge
and a false offset of 195 ps. Each PFD copy now has its own source buffer.

Divider ratio read during the supply ramp
-----------------------------------------

The first div8 deck counted d8 edges from time zero, while the supply was still ramping and
the TSPC stages toggled out of step. The ratio is now measured after 40 ns.

ZERO lines not restored by the strobe
-------------------------------------

The slow inverter's pull-down is current-limited, so a held line at ZERO pushed the inverter's
output up to 0.16 V through the pass gate during the strobe, and the line never returned to 0 V
(converter bench, tt). Each slow inverter now has an NMOS clamp driven by the tap two stages
later, which holds a finished ramp at 0 V.

Last chain stage ran fast
-------------------------

The eighth stage took 0.80 ns against 0.95 ns for the others, because its output had no slow
inverter to load it (converter bench, tt). A ninth stage and a dummy gate load were added.

lo flag kicked the first code line
----------------------------------

The lo flag's inverter kicked st1 by 30 mV through its Miller capacitance at every transition
(converter bench, tt). Its input devices were made 0.15 µm wide and 0.5 µm long.

Strobe opened late
------------------

The strobe opened 0.24 ns after up fell, through a three-high PMOS stack that also carried cal
(converter bench, tt). cal was moved to the stretched-up gate, and the strobe is now a
two-input NAND.

Dummy switches overcompensated injection
----------------------------------------

Half-size dummy switches driven by sb and s left ONE lines 17 mV below vdd, because sb rose
before s fell (converter bench, tt). One quarter-size NMOS dummy driven by the inverse of s
took their place.

Converter bench misread the code with the ring attached
-------------------------------------------------------

With the real ring on the code lines, samples of the lines at one instant misread the code by
about 0.2 lines because the ring's switches ripple them. The converter bench now averages each
line over 2 ns. This was a fault of the bench.

Wide single-finger header starved the ring
------------------------------------------

The first ring header was one PMOS finger of 300 µm. In the PDK's model it conducted 17 µA
where the same width in 30 fingers conducted 3.8 mA, so the ring ran from 0.6 V (ring design
deck, tt). Every wide device of the ring now has fingers of at most 5 µm, with the shared
diffusion areas of the PDK's formulas.

Ring did not start from a balanced state
----------------------------------------

Started from zero with ``uic``, the three-inverter ring sat at its balance point and did not
oscillate (ring design deck, tt). The first stage is now a NAND with en, which parks the ring in
a defined state that it always leaves when en rises.

Drive switch ignored en
-----------------------

The first ring switched a second inverter into every stage for the upper bands, and that path
ignored en, so the first stage was still driven while the ring was stopped (ring design deck).
Its rail switches were gated by NAND(band4, en).

Code loads behind narrow switches widened the span
--------------------------------------------------

With narrow code switches, the switch RC was comparable to the ring's edge time, and the span
grew from 15 % to 25 % toward the low bands (ring bench, tt). The switches were widened, and the
code load of each bank unit was scaled with that unit.

Ring bench measured before the bias had started
-----------------------------------------------

The ring bench measured the first band of each run before the bias block had settled (about
50 ns), which gave spans of 18 % and a negative band step. It now counts from 70 ns, and fails
any window whose period drifts by more than 1 %. This was a fault of the bench.

Drive-switched bands were not monotonic over corners
----------------------------------------------------

A 5-bit bank that is linear in capacitance cannot cover 270 to 900 MHz with band steps of at
most 5 %, so the first ring switched a second inverter into every stage for bands 16 to 31 and
used a 4-bit capacitor bank below it. The drive step moved with the corner, from 1.8 % at tt to
7.2 % at slow and -7 % at fast, so at fast band 16 (all ONE, 550 MHz) ran below band 15
(591 MHz) (ring bench, fast). Band search needs the bands in order. This is still open.

A bank of MOS capacitors alone, which track each other over corners, in four graded segments
with a 3-bit bank in each, was tried next. It kept the bands in order at every corner, with
steps of 2.3 to 7.2 % (ring bench, all three corners). In the whole loop at tt, however, the
pulse width crept on for over 20 cycles after the first fast decay, so the run did not meet the
lock rule within 0.65 µs (loop bench, tt, on that ring). The creep points to a slow node behind
two switches in series, the segment switch and the code switch. The ring bench found the same
hazard from the other side: after a segment change, the newly connected segment's node needed
several cycles to settle. The ring therefore stays at its drive-switched version until the
capacitor bank settles within a few cycles. A later, retuned capacitor-only candidate is kept in
``dev/ring_segmented.spice`` (391 devices, steps of 2.4 to 4.9 % at tt and 2.3 to 5.3 % at
fast, not yet run at slow).

PFD came out of its operating point with DN set
-----------------------------------------------

In the development loop, with the transistor PFD, divider and bias swapped in, the first REF
edge only reset a DN that the operating point had left set, so every FB edge was paired with
the following REF edge. At cal release the loop saw FB 10.3 ns early, drove the code to all ONE
and slewed for 12 cycles before it locked (``dev/loop.py``, tt). The development bench now
clears the PFD with a REF pulse before the ring starts. The same pairing can occur in the IP
during cal, so the loop may sit at a rail for up to about 16 cycles after release, as long as
the rail-flag rule of the band search allows. That rule's count must start later after release
(case R1 in the design review table).

Ring swap did not lock at band 14
---------------------------------

With the first ring swapped into the development loop at band 14, the ring ran at 457 MHz at
mid code and reached only 492 MHz at all ZERO, so 500 MHz lay outside the band and the code
stayed at its rail (``dev/loop.py``, tt). The ring's own table gave about 508 MHz at mid code,
and one open-loop run of the same deck did reach 507 MHz, so that ring's frequency depended on
how it started. Its fast-drive inverters left two rails floating and shared by the three stages
in the lower bands. The loop locked at band 15. The rebuilt ring has no such rails, and a
ring deck at band 14 gives 468.7 MHz whether en is high from power-up or rises at 30 ns.

Loop bench missed its phase preset at fast
------------------------------------------

The loop bench placed the first REF edge after cal release from the FB edges of a separate,
shorter run. At fast the divider's phase at release differed between the two runs, because REF
edges during cal disturbed the start-up, and the first REF edge came 7.5 ns after FB instead of
0.5 ns before it. The pulse width then wrapped at half a period, and the bench could not pair
the edges (loop bench, fast). REF now stays low through cal in both runs, as it may at power-up,
so the divider's phase at release is the same in both, and the first REF edge comes 0.5 ns after
an FB edge. This was a fault of the bench.

