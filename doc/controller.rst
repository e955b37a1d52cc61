Lock controller
===============

The lock controller (``logic/talring_ctrl.sv``) runs on the 250 MHz reference
clock. It chooses the coarse band of both rings, sets the pump trim from the
measured fine gain, closes the replica loop, enables injection and tracks
ring B's trim, then watches both rings for as long as the part runs. All of
its decisions come from counts of the two divider outputs over windows of 128
reference cycles, in which a locked ring gives exactly 128.

The design is plain synchronous SystemVerilog (``always_ff`` and
``always_comb``, named states in an enum), one module a file. It passes
``yosys -p "read_slang logic/*.sv; synth -top talring_ctrl"`` with about 1780
generic cells and 300 flip-flops, none of them a latch.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Function
   * - ``talring_ctrl``
     - top level, output muxes for the overrides and the asynchronous clear of inj_en
   * - ``talring_calib``
     - window timing and the calibration state machine
   * - ``talring_count``
     - window gate into a divider's clock domain, its edge counter and the count's return
   * - ``talring_watchdog``
     - lost-reference detector clocked by ring A's divider
   * - ``talring_track``
     - ring B trim from the track samples
   * - ``talring_regs``
     - register block
   * - ``talring_sync``, ``talring_reset_sync``
     - two-flop synchroniser and reset synchroniser

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - reference clock, 250 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, released through a two-flop synchroniser in each clock domain
   * - div, divb
     - input
     - ring A and ring B divider outputs, asynchronous to clk, each the clock of its own counter
   * - late
     - input
     - track sample, high when ring B is slow, synchronised by two flops
   * - reg_write, reg_addr[2:0], reg_wdata[7:0]
     - input
     - register write port, synchronous to clk
   * - reg_rdata[7:0]
     - output
     - register read data, combinational from reg_addr
   * - coarse[4:0]
     - output
     - band of both rings
   * - trim[2:0]
     - output
     - pump trim, Icp = unit x (4 + trim)
   * - trim_b[5:0]
     - output
     - ring B trim, two's complement, + is faster
   * - preset[1:0]
     - output
     - 00 released, 01 0.40 vdd, 10 0.50 vdd, 11 0.60 vdd; the detector is held while not 00
   * - ratio[4:0]
     - output
     - divide ratio of both dividers
   * - inj_en
     - output
     - enables the injection pulses and the track sample clock
   * - status[4:0]
     - output
     - {reflost, calfail, inj, lockf, lockc}

Every output is 0 or 1 from the moment rst_n falls, with or without clocks.
After reset the outputs are band 16, pump trim 3, trim_b 0, preset 0.50 vdd,
ratio 20, inj_en low and status 0. The register port takes writes from the
third reference cycle after rst_n rises, because the reset synchroniser holds
the registers until then.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Use
   * - 0
     - RATIO
     - [4:0] ratio
     - 20
     - divide ratio; every write restarts calibration from COARSE and clears CALFAIL and REFLOST
   * - 1
     - BAND
     - [7] force, [4:0] band
     - 0
     - with force set, COARSE keeps this band and FINE does not retry; every write restarts calibration
   * - 2
     - INJ
     - [0] enable
     - 1
     - injection enable; clear freezes trim_b, set restarts TRACK from the last code that held INJ
   * - 3
     - TRIM
     - [7] force, [2:0] code
     - 3
     - with force set, the pump trim is this code instead of the one from GAIN
   * - 4
     - TRIM_B
     - [7] force, [5:0] code
     - 0
     - with force set, trim_b is this code, tracking stops and INJ needs only ring B's count
   * - 5
     - STATUS
     - [4:0] read only
     - 0
     - {reflost, calfail, inj, lockf, lockc}, as on the status port
   * - 6
     - CODES
     - [7:5] trim, [4:0] coarse, read only
     - 0x70
     - codes in use
   * - 7
     - CODE_B
     - [5:0] trim_b, read only
     - 0
     - ring B trim in use

Counting
--------

A free-running phase counter marks the end of each 128-cycle window, and at
each end the controller toggles a window gate. The gate crosses into each
divider's clock domain through two flops. There an edge counter counts every
divider edge, and at the edge where the synchronised gate changes it copies its
count to a holding register and starts again from one. Every divider edge
therefore falls in exactly one window, and the sum of consecutive counts is the
number of edges between the first and the last window end to within one, which
is what the running lock sum relies on. The flop that detects the change goes
back through two flops into the reference domain as the acknowledgement. The
holding register changed on the same divider edge, so it is stable when the
acknowledgement matches the gate, and it is read then. A divider that gives
no acknowledgement within 64 reference cycles reads as a count of zero.

A change of band, preset or release is followed by 32 reference cycles of
settling (128 ns, longer than the preset's 100 ns), after which the window is
restarted at once. The short window that this closes is dropped, so the first
count after a change covers 128 cycles at the new setting.

States
------

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Action
     - Ends when
   * - COARSE
     - preset 0.50 vdd
     - starts at band 16 (or the forced band) and steps the band by one each window toward 128 counts
     - the count reaches or crosses 128; the band of the last two whose count is nearer 128 is kept (the later one on a tie), LOCKC; an end band whose count is still on one side is kept too
   * - GAIN_LOW
     - preset 0.40 vdd
     - sums 8 window counts
     - 8 windows
   * - GAIN_HIGH
     - preset 0.60 vdd
     - sums 8 window counts, then sets the pump trim from the difference D
     - 8 windows
   * - FINE
     - preset 0.50 vdd for the settling time, then 00
     - the loop runs; counts the windows of exactly 128 in a row
     - two in a row give LOCKF and TRACK; after 16 windows the neighbouring band toward the target is tried once, then FAILED
   * - TRACK
     - inj_en from the INJ register
     - steps trim_b from the track samples; sums (count - 128) of ring A
     - samples balanced and ring B's count exactly 128 over a window with pulses throughout: INJ, LOCKED
   * - LOCKED
     - inj_en from the INJ register
     - tracking and the running sum go on, and the code is kept as the last that held INJ
     - see fallback
   * - FAILED
     - preset 0.50 vdd, inj_en low
     - CALFAIL
     - a write to RATIO or BAND, or reset
   * - NOREF
     - preset 0.50 vdd, inj_en low
     - REFLOST, waits for the watchdog's release
     - release, then COARSE

The pump trim is round(225 / D) - 4, held to 0 to 7, with halves rounded up.
D is the count at 0.60 vdd minus the count at 0.40 vdd summed over 8 windows,
which is proportional to Kv / N, so one table serves every ratio. The constant
225 keeps Icp R Kv / (2 pi N) near 5 MHz for the 5 uA pump unit, 16 kohm and
the ladder at 0.7 V. With the 3.5 LSB fine span the trim sits at 0 or 1 at
every corner, because the pump unit could not yet be lowered to 2.5 uA
(doc/notes/cp-balance-loop.rst).

.. list-table:: Pump trim against D
   :header-rows: 1

   * - D
     - 21 or less
     - 22 to 23
     - 24 to 26
     - 27 to 30
     - 31 to 34
     - 35 to 40
     - 41 to 50
     - over 50
   * - trim
     - 7
     - 6
     - 5
     - 4
     - 3
     - 2
     - 1
     - 0

The retry after a FINE timeout takes the band above when the summed error of
the FINE windows is negative (ring A too slow) and the band below otherwise.
An end band with no neighbour in that direction, or a forced band, goes
straight to FAILED.

Tracking and injection
----------------------

The tracker counts the late samples over blocks of 64 reference cycles while
inj_en is high, after the first three cycles of pulses. 40 or more late steps
trim_b up by one LSB, 24 or fewer step it down, and anything between is
balanced. A step that reverses the previous one also counts as balanced,
because a noiseless ring B dithers between the two codes around balance and
never gives a mixed block. trim_b stops at +31 and -32.

A window with pulses throughout in which ring B's count is not 128 means ring
B slipped, and its samples then balance although ring B is not locked. In
TRACK such a window steps trim_b one LSB toward 128 instead, and the samples
are set aside until a window reads 128 again. A ring B that has slipped to
N - 1 times the reference, for example, samples as slightly fast and would
otherwise be trimmed the wrong way. INJ is raised
when the latest block was balanced and ring B counted exactly 128 over a
window with pulses throughout. Ring B's count is tested only over such
windows, because a trimmed ring B without pulses runs fast and would read 129.

A track flop that reads ring B slow on both sides of its true balance, as
the ff flop does at 0.05 %, moves the tracking loop's balance to the first
fast offset that the flop reads as fast, and a flop that reads slow at
every offset drives trim_b up to +31. The controller cannot tell either
from a sound flop, since it has no other sign of ring B's offset. What it
must do, and does, is keep the meaning of INJ: INJ rises only in a block
that balanced while ring B counted exactly 128 over a window with pulses
throughout, so it is never reported while ring B slips. Ring A stays locked
and LOCKF held, and ring B stays injection-locked wherever trim_b ends,
which holds while trim_b's reach (about 1.5 %) lies inside ring B's lock
range on the fast side. Ring B then runs off its null by the flop's error,
which raises the reference spur (doc/model.rst, track flop).

Clearing the INJ register clears inj_en and INJ at the next reference edge and
freezes trim_b, and LOCKED goes on watching ring A alone. Setting it again
loads the last code that held INJ and returns to TRACK.

Fallback
--------

From LOCKF on, the controller keeps a running sum of (count - 128) over ring
A's windows. TRACK and LOCKED fall back to COARSE when the sum leaves -2 to
+2, which a frequency error of 0.09 % does in about 17 windows. LOCKED also
falls back when ring B's count over a window with pulses throughout is not
128. A fallback clears LOCKC, LOCKF, INJ and inj_en and starts again from band
16.

Lost reference
--------------

The watchdog cannot run on the reference, which is what it watches. A
two-bit Gray count of reference cycles is synchronised into ring A's divider
domain, and when six divider edges in a row see no change it raises lost. Up
to 2.3 divider edges fit in a reference cycle at the fastest band and ratio
14, so a running reference never looks quiet that long. lost clears inj_en
and the LOCKF and INJ status bits at once through gates, whatever the
reference clock does, and raises REFLOST. The flop also goes through two flops
into the reference domain. When the reference returns, the calibration
machine sees it there, moves to NOREF and clears its own inj_en before the
watchdog may release lost, because the release also waits for that
synchronised copy to come back into the divider domain. The returning edges
therefore never see inj_en high, and calibration restarts from COARSE once
lost falls. A part in FAILED stays there. REFLOST stays set until the next
LOCKF or a write to RATIO or BAND.

Timing
------

.. list-table:: Durations in reference cycles (4 ns)
   :header-rows: 1

   * - Step
     - Cycles
   * - settling after a band or preset change
     - 32, plus up to 64 while a count is returned
   * - one COARSE step
     - 128 + 32 + about 8 for the count's return
   * - GAIN
     - 2 x (32 + 8 x 128)
   * - FINE
     - 32, then two to sixteen windows
   * - TRACK
     - 64 a trim step, 64 a block after the start

With the test parameter files of tests/cases/logic_params, cold start to INJ took 13.4 to
24.1 us over ratios 14, 20 and 24 at the three corners (logic bench at
commit bf6d851, model), as at commit 5c58057. With the fitted files of
``model/params`` it took 14.3 to 24.1 us.

Synchronisers
-------------

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Scheme
   * - window gate (clk)
     - div and divb domains
     - two flops
   * - gate_last (div, divb)
     - clk
     - two flops, the acknowledgement that qualifies the held count
   * - held count (div, divb)
     - clk
     - qualified by the acknowledgement
   * - Gray count of reference cycles (clk)
     - div domain
     - two flops a bit, one bit changes a cycle
   * - lost (div)
     - clk
     - two flops; the output gates are asynchronous by design
   * - lost_sync (clk)
     - div
     - two flops, the release handshake
   * - late (track flop)
     - clk
     - two flops
   * - rst_n
     - clk, div, divb
     - reset synchronisers, asserted at once and released on the second edge

A divider edge that falls within the synchroniser's aperture of a reference
edge can move a window boundary by one count. Ring A's running sum absorbs
it, because the next window gains what this one lost. Ring B's test of exactly
128 in each window does not, so a ring B whose divided edge sits at the
reference edge can read 127 and 129 in two windows and leave LOCKED. The model
puts ring B's divided edge a fixed, arbitrary time after the reference edge
and does not show this.

Verification
------------

The ``logic`` bench (``benches/logic.py``) compiles the controller, the model
and ``benches/logic/tb_logic.sv`` with Icarus Verilog and runs each case as its
own simulation, with the corner's parameter file from ``model/params`` (or the
folder given by ``--params``). Every case ends with the model's assertion
count, so a detector that moves during a preset, a control voltage outside the
rails or a pulse after a lost reference fails whichever case it happens in. A
compile error, a missing parameter file, a simulation that stops early or a
log whose counts do not add up makes the bench exit with an error. It prints
``failures`` and ``reset_unknowns``.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Runs
     - Checks
   * - cold start (DR9)
     - N = 14, 20 and 24 at tt, ss and ff
     - INJ within 200 us; the kept band is one that COARSE's rule can reach from some reading of each count; GAIN's count difference within 10 % of the open-loop one and the trim within one code of round(225 / D) - 4; 20 windows held after INJ; ring A on N fref, detector error under 5 ps, ring B within 0.1 %, fine control within 10 to 90 % of its span
   * - ratio write (DR6)
     - 20 to 21 at tt, the band chosen at 20 shifted to end 0.27 % short of 21 fref
     - the premise, the restart at once, INJ again at 21 in another band
   * - drift (DR6)
     - tt, both rings drifting down 0.05 % a window after INJ
     - LOCKF falls within 20 windows of the fine control reaching its end, then INJ again
   * - band sweep (DR7)
     - ss, nine offsets over one band (2.4 %) searching down from band 16, nine searching up
     - as cold start
   * - FINE retry (DR7)
     - tt, both rings moved up after LOCKC until the kept band cannot come down to 5 GHz
     - one retry from the band below, INJ, no CALFAIL
   * - band 0 at 3.54 GHz (DR5)
     - N = 14 at ff and tt, band 0 at 3.54 GHz at mid fine current
     - as cold start, and band 0 kept
   * - reference stop (DR11)
     - tt, N = 20, reference stopped for 5 us in LOCKED
     - inj_en and LOCKF fall within 10 divider cycles, REFLOST, no pulse on the first 64 returning edges, COARSE again, INJ again
   * - injection toggle (R2, DR18)
     - tt, N = 24, INJ register cleared for 100 windows in LOCKED, then set
     - no fallback, trim_b frozen, TRACK restarts from the last code that held INJ, INJ again within 40 windows
   * - ring B beyond its trim (R2)
     - tt, N = 24, ring B 3.9 % slow, past trim and lock range
     - INJ never raised although its samples balance, LOCKF held, no CALFAIL
   * - track flop of the worst corner (DR24, DR29)
     - ff, N = 20, the model's flop table from the ff parameter file with late read at 0.05 % fast as at 0.05 % slow, as the track bench read it at ff; again with late read at every offset
     - the premise, INJ never high within two windows of a slipped cycle of ring B, LOCKF held with no fallback and no CALFAIL for 20 windows, no slip of ring B over them; with late everywhere, trim_b at +31 and no INJ
   * - no band reaches (calibration fails)
     - ss at N = 24 with both rings 20 % slow, ff at N = 14 with both 40 % fast (band 0 at no fine current is 2.64 GHz at ff, so 20 % fast still reaches 3.5 GHz)
     - the target outside every band at the case's offset, CALFAIL, no INJ and no inj_en for 20 windows, a ratio write clears CALFAIL, fails again with no inj_en
   * - temperature (R1)
     - tt, ss and ff, calibrated at 0 C and ramped to 100 C and back, and the reverse, 100 C in 40 us each way
     - INJ and LOCKF held, no fallback, fine control within 10 to 90 % of its span throughout

The reset test (``benches/logic/tb_reset.sv``) holds talring_ctrl alone in
reset with every input unknown and no clock, then with the clocks running,
releases it, reads every register, stops the reference with the divider
running and resets again. It counts every output bit that is not 0 or 1 at
each of these points.

All of the cases above passed at commit bf6d851 with the test parameter
files of ``tests/cases/logic_params``, which are not fitted to the ring
bench (see the model's document) and hold a track flop that reads the sign:
failures = 0 and reset_unknowns = 0, in 187 CPU seconds on two jobs.

``signoff sim signoff/talring.toml logic --corner tt`` at commit bf6d851,
with the files of ``model/params`` that ``make params`` fitted at commit
7fde752, gave failures = 39 and reset_unknowns = 0 in 174 CPU seconds. Every
failure is the final ring B check of a case that tracks: ring B ends 0.13
to 0.28 % fast, with trim_b at +4 to +9, against the check's 0.1 %. The
fitted track flop reads ring B slow from -1.0 to +0.1 % and fast from +0.3 %
at every corner, so tracking balances between them (doc/notes/track-flop-lock-band.rst).
Both cases of the ff flop pass with the fitted files and with the test
files. With the fitted ff flop INJ comes at +0.18 % with trim_b at +5, and
with late at every offset trim_b reaches +31, ring B runs 1.52 % fast and
locked, LOCKF holds and INJ never rises. The miss is listed in
signoff/pending (talring:spec:logic_bench).

.. list-table:: Cold start to INJ (us), logic bench, commit bf6d851, model
   :header-rows: 1

   * - Corner
     - N = 14
     - N = 20
     - N = 24
   * - tt, test parameters
     - 23.4
     - 17.4
     - 14.8
   * - ss, test parameters
     - 21.4
     - 13.4
     - 20.8
   * - ff, test parameters
     - 24.1
     - 18.8
     - 14.1
   * - tt, fitted parameters
     - 23.4
     - 18.9
     - 14.9
   * - ss, fitted parameters
     - 23.9
     - 18.1
     - 14.3
   * - ff, fitted parameters
     - 24.1
     - 19.6
     - 16.3

``python3 benches/replay.py`` prints each step of cold start and calibration
at N = 20 at every corner (time, state, band, pump trim, trim_b, preset,
status and vctrl) and the lock time, from ``model/params`` or ``--params``.

Physical implementation
-----------------------

The controller is placed and routed by the stock OpenROAD flow of the
installed ORFS for asap7 (``flow/run.sh`` with ``flow/config.mk`` and
``flow/constraint.sdc``). Yosys reads the SystemVerilog through its slang
front end and maps it at the slow library (CORNER = WC). Placement, the clock
tree and repair see the slow and fast libraries together (CORNERS = slow
fast), and the SDC applies a 5 % derate to every delay, late and early. The
flow's ``make lvs`` fails as installed and is not run. After the flow,
``flow/corner_timing.tcl`` times the routed database again with one corner's
libraries loaded at a time, because a session with both corners loaded gives
the fast corner the slow corner's clock latencies. The ``flow`` bench reports
the worst of the flow's own figures and of the two single-corner runs.

.. list-table:: Clocks of the SDC (ps)
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Reason
   * - ref
     - clk
     - 4000
     - the 250 MHz reference
   * - div, divb
     - div, divb
     - 2000
     - ring A and ring B divided by 14 at 7 GHz, the fastest that the band search can see

The three clocks are asynchronous groups, because every crossing goes
through a synchroniser of the table above. Data inputs and outputs are
timed against ref with 20 % of its period outside the block. The release of
rst_n is synchronised on each clock, so the port itself is a false path. The
hold margin of the repair is 30 ps. With a margin of 10 ps the worst hold slack of the routed
block was 7.2 ps.

.. list-table:: Routed controller, ``make flow`` at commit 628275f (RTL of a00b55d)
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst
   * - setup slack (ns)
     - 1.331
     - 1.668
     - 1.331
   * - hold slack (ns)
     - 0.084
     - 0.029
     - 0.026
   * - unconstrained endpoints
     - 0
     - 0
     -
   * - detailed-route violations
     -
     -
     - 0

The worst hold slack, 26.3 ps, comes from the flow's session with both
corners loaded; each corner timed alone gives 84.0 and 28.6 ps. The block is
29.8 by 29.8 um with 2707 instances and 312 um2 of cells, 47 % of the core,
after synthesis gave 1891 cells (305 flip-flops). The flow's power estimate
at its default switching activity is 0.26 mW at the slow corner and 0.42 mW
at the fast one. The transistor-level power row of the loop bench does not
include the controller. The flow took 834 CPU seconds on two threads. The
flow bench of the clean-clone sign-off run at 05798b2 gave the same slacks
and no violation in 11.7 CPU minutes.

.. figure:: img/controller_routed.png
   :width: 50 %

   The routed controller, M1 to M6 (``make flow-plot`` from the GDS of
   ``make flow`` at commit 628275f, routed layout).
