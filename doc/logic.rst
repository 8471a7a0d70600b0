Logic
=====

The control logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with
``laupel_logic`` as its top. It brings the loop up from reset, picks the ring's band by a
frequency count, decides lock, watches the reference and the bypass clock, drives the
glitch-free mux and holds the register block. The ring and the divider run from power-up
(``en`` is tied to 1), so the FB domain always has a clock, whatever RST_N and REF do.

All figures on this page come from the RTL in Icarus 13, from Yosys and OpenSTA on the kit's
typical Liberty, or from the directed testbench ``tests/cases/rtl_loop_tb.sv``, which closes the
RTL around an ideal behavioural loop (band ratio 1.04, code reach ±6 %, rail flags beyond ±4.5 %
of mid code). That testbench is a check of the sequences, not of the loop dynamics. The logic
bench closes the RTL around the model for that.

Clock domains
-------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Domain
     - Clock
     - Contents
   * - REF
     - REF pin, 50 to 75 MHz
     - sequencer, band search, lock detector, ring watchdog (``clr_pll``), cal release (falling edge)
   * - FB
     - divider output, ring/8, 23 to 163 MHz over bands and corners
     - reference monitor, BYP monitor's timeout, bypass control, register port
   * - ring/4
     - divider tap, at most 330 MHz
     - the frequency counter alone (8-bit counter with a registered Gray output)
   * - BYP
     - BYP pin, 50 to 600 MHz
     - BYP divider of the stopped-clock monitor (5-bit counter, 3-bit Gray output), timed at 600 MHz

RST_N takes ``sel`` to BYP at once. Every domain sees it only through two FB flip-flops
(``late_reset``), asserted asynchronously from there and released through a two-flop reset
synchroniser per domain (``laupel_reset_sync``). The mux has then let the loop side go on the
ring's own falling edges before the band, ``cal`` or the mux reset move, and a pulse too short to
pass the two flip-flops resets no domain rather than some of them. Those two flip-flops have no
reset and settle within two FB cycles of power-up. Without REF the REF domain stays in reset, so
``band``, ``cal`` and ``clr_pll`` hold their reset values.

The mux's reset clears both flip-flops of each side at once. Each side's enable reaches its gate
through a kit latch that is open only while that side's clock is low and is cleared by that
side's clear alone, so a reset that comes while BYP is on CLK lets the BYP phase it lands in
finish, and ``clr_pll`` and ``clr_byp`` still drop a side whose clock stopped high. The logic
bench's mux (``GlitchFreeMux`` in ``benches/logic/harness.py``, zero delay) reads which
structure the netlist ``analog/gfmux.spice`` has and stops on any structure it does not know.
The zero-delay mux does not show the window, 2 to 16 ps wide and 245 to 610 ps before a rising
edge by corner, in which the transistor mux can still cut a phase (see "Reset sweep" in the
blocks). The logic bench gave 0 failures with this mux (run build/h_mux/logic).

Crossings
---------

Every signal that leaves its domain goes through one of three synchronisers: ``laupel_sync``
(two flip-flops, for a level or a Gray-coded word), ``laupel_bus_sync`` (a word with a toggle
request and acknowledge, the source holding the word until the acknowledge returns) and
``laupel_reset_sync``.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 22 28

   * - Signal
     - From
     - To
     - Synchroniser
     - Note
   * - ring/4 count, 8 bits
     - ring/4
     - REF
     - ``laupel_sync`` on Gray code
     - frequency count, slip phase, ring watchdog
   * - REF edge count, 6 bits
     - REF
     - FB
     - ``laupel_sync`` on Gray code
     - loss of reference, edge rate
   * - BYP divider, 3 bits
     - BYP
     - FB
     - ``laupel_sync`` on Gray code
     - stopped BYP
   * - lo, hi
     - converter
     - REF
     - ``laupel_sync``
     - rail flags
   * - FB and ring/4 levels
     - FB, ring/4
     - REF
     - ``laupel_sync``, 2 bits
     - quarter of the FB period that REF falls in, for the cal release
   * - locked
     - REF
     - FB
     - ``laupel_sync``
     - select, LOCKED pin, loop-off handshake
   * - cal (inverted)
     - REF
     - FB
     - ``laupel_sync``
     - loop closed, arms the edge-rate check
   * - lost_ref seen
     - REF
     - FB
     - ``laupel_sync``
     - acknowledge before LOST_REF clears
   * - lost_ref
     - FB
     - REF
     - ``laupel_sync``
     - restart on its rising edge
   * - loop_off
     - FB
     - REF
     - ``laupel_sync``
     - cal and band changes wait for it
   * - configuration, 14 bits
     - FB
     - REF
     - ``laupel_bus_sync``
     - enable, manual, manual band, lock window, restart toggle
   * - status, 19 bits
     - REF
     - FB
     - ``laupel_bus_sync``
     - cal_done, cal_fail, band, last count, state
   * - REQ
     - bus
     - FB
     - ``laupel_sync``
     - WE, ADDR and WDATA are held by the bus while REQ is high
   * - RST_N
     - pin
     - every domain
     - two FB flip-flops (``late_reset``), then ``laupel_reset_sync`` in each domain
     -

One output combines domains. ``sel`` is the FB domain's select, forced to BYP by the REF
domain's ring watchdog (the same flip-flop drives ``clr_pll``), because a dead ring also stops
FB. The mux synchronises ``sel`` on its own clocks, so the combination needs no synchroniser.

Normal operation
----------------

The sequencer leaves reset in IDLE and starts at once, because CONTROL resets with its enable
bit set. It first waits until the FB domain reports the loop side off, then searches the band
with ``cal`` asserted, releases ``cal``, and waits for lock.

.. list-table:: Sequencer states (register SEQUENCER reads the code)
   :header-rows: 1
   :widths: 8 14 78

   * - Code
     - State
     - Action
   * - 0
     - IDLE
     - ``cal`` = 1. Leaves when CONTROL.enable is set.
   * - 1
     - LOOP_OFF
     - Waits for ``loop_off`` from the FB domain, then asserts ``cal`` and starts the search.
   * - 2
     - SEARCH
     - Binary search from band 16, 5 steps of 19 REF cycles, or one count at the manual band.
   * - 3
     - ALIGN
     - Search done, ``cal`` still 1. Releases ``cal`` next to an FB rising edge.
   * - 4
     - ACQUIRE
     - Loop closed. Lock windows run. After 32 cycles of blanking, rail and slip checks run.
   * - 5
     - LOCKED
     - LOCKED asserted, CLK moves to the loop. Tracking steps on a rail flag.
   * - 6
     - LEAVE
     - Drops the lock flag once the FB domain has seen it raised.
   * - 7
     - FAIL
     - ``cal_fail``, ``cal`` = 1, CLK stays on BYP.

Band search
~~~~~~~~~~~

Each step sets the trial band, lets the ring settle for one REF cycle and counts ring/4 edges
over the next 16 REF cycles. At 8 × REF the count is 32. A higher band runs faster, so a count
at or below 32 keeps the trial bit and a higher count clears it. The count resolves 3.1 %, and
the last trial is not counted again, so the search ends within one band of the target's band.
Rail flags are ignored during the search, because ``cal`` holds the code at mid.

Release of cal
~~~~~~~~~~~~~~

The tri-state PFD keeps pairing edges while ``cal`` is asserted. With the ring fast at mid code
it pairs FB first, and with the ring slow it pairs REF first. A release far from an FB edge
therefore starts the loop with a long DN or UP pulse, and the code sits at a rail until the phase
has walked back. An earlier release rule (FB low at two REF edges) left the code at the lo rail
for 46 cycles in the logic bench's manual-band case and raised a false ``cal_fail``. We release
next to an FB rising edge, where either pairing gives a short first pulse.

The REF domain samples FB and ring/4 at every REF rising edge. Since FB toggles on ring/4's
rising edges, the two levels give the quarter of the FB period that REF falls in (11, 10, 01, 00
from the FB rising edge on). A step from 00 to FB high, or from 11 to FB low, means that REF has
just passed an FB rising edge in either direction. ``cal`` then falls on the next REF falling
edge, so the FB edge next to the REF rising edge has already passed and the first edge after
release is REF. With the phase moving by less than 3.1 % of a period a cycle no step may come,
so the release is forced after 32 cycles. With a code reach of at least ±5.5 %, a frequency
error that small leaves the code at a rail for at most about 38 cycles, inside the 48 cycles of
blanking and rail timer.

Lock
~~~~

The lock detector runs windows of LOCK_WINDOW REF cycles (16 after reset, 8 at least). A window
is good when it holds 2W ± 1 ring/4 edges and neither rail flag was seen in it. Two consecutive
good windows whose total is 4W ± 1 assert LOCKED. The output then moves to the loop side if
CONTROL.auto is set and force bypass is clear.

Special cases
-------------

Rail zone and slips (R1)
~~~~~~~~~~~~~~~~~~~~~~~~

After release and after every band step the lock detector blanks its rail and slip checks for
32 REF cycles, because the pairing left from ``cal`` can hold the code at a rail for up to 16
cycles. Then a rail flag held for 16 cycles, or a phase error of 3 ring/4 edges (one FB cycle
and one count of quantisation), steps one band toward the flag or the phase error. A second such
event, a manual band, the end of the band range, or 511 cycles in ACQUIRE without lock raise
``cal_fail``.

Tracking (R2)
~~~~~~~~~~~~~

While locked, a rail flag held for a whole lock window steps one band toward it. LOCKED stays
asserted and CLK stays on the loop. The lock detector blanks again for 32 cycles after the step.
A slip in lock leaves lock and restarts calibration.

Loss of reference (R6, R7, C6)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The FB domain compares the synchronised Gray count of REF edges from one FB cycle to the next.
Once locked, two FB cycles without a change assert LOST_REF. Before lock FB may run at 3.3 times
REF, so the timeout is 16 FB cycles then. ``sel`` is taken on the falling edge of FB, half a cycle
after that verdict, through a short path (a flag armed on the previous cycle and a 6-bit compare),
and LOST_REF and the fall of LOCKED follow on the next rising edge. In the directed testbench (REF
4 ns ahead of FB, as in lock) ``sel`` moves 3.70 to 3.80 REF periods after the last REF edge at
50, 62.5 and 75 MHz. The mux then needs two ring falling edges and two BYP falling edges, and the
first BYP rising edge follows half a BYP period later, up to 54 ns at BYP 50 MHz. The logic
bench, with the RTL around the model at the plan's parameters and a zero-delay mux, measures
7.03 periods from the last REF edge to the first BYP edge at CLK at a 62.5 MHz reference with
BYP at 50 MHz, 4.19 with BYP at 600 MHz, and 7.74 at a 75 MHz reference with BYP at 50 MHz.
Taking ``sel`` on the rising edge, half a cycle later, gave 8.25 periods in that last case. The
bypass bench measures the whole path on transistors.

On the way to the loop, ``sel`` follows LOCKED by half an FB cycle.

From lock until ``cal`` is asserted again, the FB domain also counts REF edges per 8 FB cycles,
and a count outside 7 to 9 asserts LOST_REF. A chattering REF usually drops lock by a slip
first, so ``loop_off`` (which ``cal`` waits for) is held until one rate verdict has followed the
loss of lock. LOST_REF clears after the REF domain has seen it and REF edges have come for 63 FB
cycles. Its rising edge restarts calibration.

Stopped clocks (R8, C1)
~~~~~~~~~~~~~~~~~~~~~~~

The BYP monitor counts BYP in its own domain and hands a 3-bit Gray word, which moves every 4
BYP cycles and wraps every 32, to the FB domain. At 600 MHz that word cannot stand still between
two FB samples for FB down to 23 MHz, so BYP at an exact multiple of FB is never taken for a
stopped clock. No change for 32 FB cycles sets ``clr_byp``. With BYP stopped, ``sel`` takes the
loop side whenever the lock flag stands, also after LOST_REF, because the held code keeps the
ring near its frequency. A recalibration still needs the loop side off, so CLK has no clock
during it while BYP is dead.

The REF domain watches the ring/4 count. No change for 8 REF cycles sets ``clr_pll`` and forces
``sel`` to BYP. The ring never stops in normal operation, because ``en`` is tied high.

Loop side off before cal (C3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``analog/gfmux.spice`` has no status output. Each side has two flip-flops on its own clock's
falling edge, so the loop side is off two ring falling edges after ``sel`` moves. The FB domain
reports ``loop_off`` when it has seen the lock flag low and ``sel`` has been at BYP for two FB
cycles, which hold 16 ring falling edges, eight times what the mux needs at any band. The
sequencer asserts ``cal`` and changes the band, other than a tracking step, only after
``loop_off`` has come through its synchroniser. It drops its lock flag only after the FB domain
has seen it raised, so the ``loop_off`` it then waits for is never a stale one.

Registers
---------

The port is four-phase: the bus sets WE, ADDR and WDATA, raises REQ, waits for ACK, lowers REQ
and waits for ACK to fall. REQ is synchronised to FB, so any bus clock can drive it. RDATA holds
the last read.

.. list-table::
   :header-rows: 1
   :widths: 8 16 50 10 16

   * - Address
     - Register
     - Fields
     - Reset
     - Access
   * - 0x0
     - CONTROL
     - [0] enable, [1] auto switch, [2] force bypass, [3] manual band, [4] restart (reads 0)
     - 0x03
     - read/write
   * - 0x1
     - STATUS
     - [0] locked, [1] lost_ref, [2] cal_done, [3] cal_fail, [4] in_bypass, [5] BYP stopped
     - 0x10
     - read only
   * - 0x2
     - BAND
     - [4:0] band in use
     - 0x10
     - read only
   * - 0x3
     - MANUAL_BAND
     - [4:0] band used when CONTROL.manual is set
     - 0x10
     - read/write
   * - 0x4
     - COUNT
     - ring/4 edges in the last search step or lock window
     - 0x00
     - read only
   * - 0x5
     - LOCK_WINDOW
     - [5:0] REF cycles a lock window, 8 at least
     - 0x10
     - read/write
   * - 0x6
     - SEQUENCER
     - [3:0] state code
     - 0x0
     - read only

Other addresses read 0. Calibration restarts on a CONTROL write with bit 4 set, on a CONTROL
write that changes the manual bit, on a MANUAL_BAND write while the manual bit is set, on
LOST_REF rising, and when the enable bit is set after being cleared. A read-modify-write of
CONTROL therefore never restarts by itself.

Outputs in reset
----------------

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Output
     - RST_N low
     - Note
   * - band[4:0]
     - 16
     - REF domain. All outputs but ``sel`` and ``en`` take their reset values two FB cycles
       after RST_N falls.
   * - cal
     - 1
     - REF domain, falling-edge flip-flop
   * - en
     - 1
     - tied high, whatever RST_N does
   * - sel
     - 1 (BYP)
     - 0 selects the loop side, as in ``analog/gfmux.spice``
   * - clr_pll, clr_byp
     - 0
     -
   * - mux_rst_n
     - 0
     - 
   * - locked, lost_ref, ack
     - 0
     -
   * - rdata[7:0]
     - 0
     -

``benches/logic/reset_tb.sv`` checks every output every 200 ps for unknown or floating values,
``sel`` and ``en`` 1 ns after RST_N falls, and every output against the table above 60 ns after
it, at power-up with REF absent, with REF starting, under a reset with
every clock running, after the release, and under resets with BYP and then REF stopped.
``tests/test_rtl_reset.py`` runs it and shows that it reports an unreset ACK flip-flop, an
unreset ``cal`` flip-flop seen only without REF, and a floating ``en`` (planted in copies by
the patches in ``tests/cases/``).

Synthesis and power
-------------------

Yosys 0.69 with ``read_slang`` maps the RTL to the kit's typical Liberty
(``sg13g2_stdcell_typ_1p20V_25C``) in ``tools/logic_power.py``. The result has 1634 cells, 378 of
them flip-flops (``sg13g2_dfrbpq_1``), no latch, and 31 220 µm² of cell area. Yosys gives no
warning apart from ABC's note that a network is combinational.

The power comes from OpenSTA on that netlist, with activity from a gate-level Icarus run on the
kit's cell models through cold start into lock, recorded for 2 µs in lock (REF and FB at 62.5
MHz, ring/4 at 125 MHz, BYP at 600 MHz). It is 1.93 mW at typical, 97 % of it the internal power
of the flip-flops on their clocks (run ``python tools/logic_power.py build/rtl/power``). That
is above the architecture's 0.5 mW budget for the logic, and with the analog 3.0 mW it stays far
inside the 14 mW of the specification. The figure is
from the synthesised netlist, before placement, so it carries no clock tree or wire load.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Test
     - What it runs
   * - ``tests/test_rtl_loop.py``
     - the directed testbench: cold start at 50, 62.5 and 75 MHz, band steps with a 5 % offset
       of the cal code, the release of ``cal`` with the ring 3 to 4 % off target at mid code
       (nearest FB rise within 0.2 of a period of the REF rise), cal_fail, REF stopped and
       returning, chattering REF, REF absent at reset, BYP stopped and restarted (also with
       REF lost), restart and manual band from lock, a read-modify-write of CONTROL, a ±10 %
       drift after lock, and cold starts over 12 target bands at each reference
   * - ``tests/test_rtl_reset.py``
     - the reset test and its planted faults
   * - ``tests/test_rtl_synth.py``
     - synthesis without latches or warnings
   * - ``tests/test_rtl_power.py``
     - the power tool on a probe whose power doubles with its clock, a garbled report, a
       wrong VCD scope, and the logic in lock
   * - ``tests/test_cosim_smoke.py``
     - ngspice 45 loads the d_cosim wrapper and the reset values and presets come out

Over targets from band 1 to band 30 in steps of 0.2 band, the directed testbench locks within
3.78 µs of reset release at 50 MHz, 3.02 µs at 62.5 MHz and 2.51 µs at 75 MHz. With the cal code
5 % above or below the middle of the code's reach, so that one band step is needed, the worst is
4.70 µs at 50 MHz. These figures come from the ideal behavioural loop, not from the model.

Co-simulation wrapper
---------------------

``benches/cosim/logic_cosim.sv`` wraps the top for ngspice's ``d_cosim`` with Icarus
(``simulation="ivlng"``). It has one input vector and one output vector, and presets the logic
at the end of band search or in lock by forcing its registers at 11 ps. It is bench-only and
never part of ``rtl/``. ``benches/cosim/cosim.py`` compiles it and writes the bridges and the
``d_cosim`` line with every delay set to 1 ps.
