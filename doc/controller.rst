Lock controller
===============

The lock controller (``logic/talring_ctrl.sv``) runs on the 250 MHz reference
clock. It chooses the coarse band of both rings, sets the pump trim from the
measured fine gain, closes the replica loop, enables injection and searches
ring B's trim, then watches both rings for as long as the part runs. All of
its decisions come from counts of the two divider outputs over windows of 128
reference cycles, in which a locked ring gives exactly 128.

The design is plain synchronous SystemVerilog (``always_ff`` and
``always_comb``, named states in an enum), one module a file. It passes
``yosys -p "read_slang logic/*.sv; synth -top talring_ctrl"`` with 2061
generic cells and 330 flip-flops, none of them a latch, and
``verilator --lint-only -Wall`` with no warning.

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
   * - ``talring_trim``
     - ring B trim search from the track flop's reading after each gap, and skip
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
     - track sample, high when ring B's outp was still high at the sample (ring B slow), synchronised by two flops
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
     - enables the injection pulses
   * - skip
     - output
     - holds the pulses off for a gap of TRIM while the track sample clock runs; the pulse generator latches it while ref is low
   * - status[4:0]
     - output
     - {reflost, calfail, inj, lockf, lockc}

Every output is 0 or 1 from the moment rst_n falls, with or without clocks.
After reset the outputs are band 16, pump trim 3, trim_b 0, preset 0.50 vdd,
ratio 20, inj_en and skip low and status 0. The register port takes writes from the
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
     - [7] target force, [6:3] target, [0] enable
     - 0, 0, 1
     - injection enable; clearing it holds trim_b, and every write with enable set repeats TRIM from the last code that held INJ; with target force set, TRIM ends at the target (two's complement, in trim_b codes) instead of 0
   * - 3
     - TRIM
     - [7] force, [2:0] code
     - 3
     - with force set, the pump trim is this code instead of the one from GAIN
   * - 4
     - TRIM_B
     - [7] force, [5:0] code
     - 0
     - with force set, trim_b is this code, TRIM does not search and INJ needs only ring B's count; every write repeats TRIM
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
     - two in a row give LOCKF and TRIM (LOCKED if the INJ register is clear); after 16 windows the neighbouring band toward the target is tried once, then FAILED
   * - TRIM
     - inj_en high, skip during the gaps
     - searches trim_b from the track flop's reading after gaps of 1 to 32 periods; sums (count - 128) of ring A
     - the last code decided and ring B's count exactly 128 over a window with pulses throughout and no gap: INJ, LOCKED; after 10 us, or with trim_b at either end, one retry from mid-scale, then FAILED
   * - LOCKED
     - inj_en from the INJ register
     - trim_b held; the running sum goes on, and the code is kept as the last that held INJ
     - see fallback
   * - FAILED
     - preset 0.50 vdd, inj_en low, trim_b held
     - CALFAIL
     - a write to RATIO or BAND, or reset
   * - NOREF
     - preset 0.50 vdd, inj_en low
     - REFLOST, waits for the watchdog's release
     - release, then COARSE

The pump trim is round(440 / D) - 4, held to 0 to 7, with halves rounded up.
D is the count at 0.60 vdd minus the count at 0.40 vdd summed over 8 windows,
which is proportional to Kv / N, so one table serves every ratio. The constant
440 puts the model's crossover near 5 MHz at N = 20 for the 5 uA pump unit,
the 9.6 kohm filter and the ladder at 0.7 V. The trim can only add to the
pump's base of four units, so where D is over 97 (ff at N = 14 and 20) the
trim sits at 0 and the crossover follows Kv and R above the table's aim.

.. list-table:: Pump trim against D
   :header-rows: 1

   * - D
     - 41 or less
     - 42 to 46
     - 47 to 51
     - 52 to 58
     - 59 to 67
     - 68 to 80
     - 81 to 97
     - over 97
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

Ring B trim search
------------------

A pulse takes back most of ring B's phase error, so a sample taken in lock
hardly moves with ring B's offset. TRIM therefore reads ring B while its
pulses are held off. For a gap of M, skip is raised on the clock edge of a
pulse and held for M - 1 reference cycles, so the pulses of the next M - 1
edges are withheld, and the track flop's sample at the M-th edge, which also
pulses again, is the reading. Ring B has then drifted from its lock phase by
about M eps T_ref. The reading comes through the two-flop synchroniser, so it
is taken three cycles after that edge, and an older sample is never used. M =
1 is the plain sample in lock. After each reading trim_b steps at once, and
the next gap starts after a fixed 8 pulses at the new code, which relock ring
B. A gap of M therefore costs M + 11 reference cycles. Ring B's count is not
awaited between gaps.

The search runs in stages. Each starts with a reading at the present code,
steps trim_b by the stage's step in the direction that the reading asks (up
when late, because + is faster), and goes on until a reading flips. The next
stage then doubles M and halves the step, down to one code. A step that would
pass +31 or -32 stops there. A reading of the first stage (M = 1) that asks
to go on from that end hands over to the second stage at that code, because
the first stage's bias alone, (s + o) / T_ref, can ask there for a ring B
that the end still reaches (up to 0.34 % with the flop 5 ps early at ss and
N = 24, doc/notes/search-first-gap-end.rst). In any later stage such a
reading ends the search. The last stage, M = 16 at every ratio, walks by
one code. Where its reading flips, the lowest code that read fast plus the
target (a localparam of 0 codes, or the INJ register's override) is the final
code. The target is 0 because the gap reads ring B at its frequency between
pulses to within 0.007 %, so the spur is least where a gap reads zero offset
(doc/notes/spur-offset-time-step.rst). Every search begins with 32 pulses at its start code, which is the last
code that held INJ (0 after reset), and starts with M = 1 and a step of 8.

.. list-table:: Stages
   :header-rows: 1

   * - Stage
     - 1
     - 2
     - 3
     - 4
     - 5
   * - M (reference periods)
     - 1
     - 2
     - 4
     - 8
     - 16
   * - step (codes)
     - 8
     - 4
     - 2
     - 1
     - 1

A gap reads late only where ring B is slower than s / (M T_ref), where s is
the skew of the sample after ring B's lock-phase fall plus the flop's
offset, and its reading aliases once a fast ring B's drift passes T/2 - s,
with T ring B's own period at the ratio. A stage leaves ring B within its
step of its own threshold, so on the side of the skew it can leave the bias
plus the step. The table gives the worst of each at |s| = 19 ps and 0.051 %
a code, with T_ref = 4 ns. The reach on the skew's side is
(T/2 + |s|) / (M T_ref) and on the other side (T/2 - |s|) / (M T_ref), where
the stage before leaves at most its step less its bias. The margin is the
least, over |s| from 0 to 19 ps and both sides, of the time between the
drift at the sample and the reading's aliasing point.

.. list-table:: Reach and bias (%, margin in ps at the sample)
   :header-rows: 1

   * - N
     - M
     - bias s / (M T_ref)
     - reach, other side
     - reach, skew's side
     - left by the stage before, skew's side
     - margin
   * - 14
     - 1, 2, 4, 8, 16
     - 0.475, 0.237, 0.119, 0.059, 0.030
     - 3.096, 1.548, 0.774, 0.387, 0.194
     - 4.046, 2.023, 1.012, 0.506, 0.253
     - -, 0.883, 0.441, 0.221, 0.110
     - -, 91, 91, 91, 91
   * - 20
     - 1, 2, 4, 8, 16
     - 0.475, 0.237, 0.119, 0.059, 0.030
     - 2.025, 1.012, 0.506, 0.253, 0.127
     - 2.975, 1.487, 0.744, 0.372, 0.186
     - -, 0.883, 0.441, 0.221, 0.110
     - -, 48, 48, 48, 48
   * - 24
     - 1, 2, 4, 8, 16
     - 0.475, 0.237, 0.119, 0.059, 0.030
     - 1.608, 0.804, 0.402, 0.201, 0.101
     - 2.558, 1.279, 0.640, 0.320, 0.160
     - -, 0.883, 0.441, 0.221, 0.110
     - -, 32, 32, 32, 32

The first stage's reach of 1.6 % or more covers a 3-sigma ring B (0.75 %)
with the pulses' shift, and its step of 8 codes keeps its bias from pushing
ring B out of the lock range. A gap reads ring B at its frequency between
pulses to within 0.007 % on transistors, so the pulses' shift does not bias
the reading. The last stage's bias plus half a step is 0.055 % at |s| = 19
ps and 0.044 % at the largest skew plus flop offset measured, 12.1 ps at ss
and N = 14 (track bench). One code moves the drift at M = 16 by 23 to 33 ps,
so one gap decides each step of the last stage. The last stage was at M = 32
for N of 20 or less while the skew reached 28.6 ps, and moved to 16 at every
ratio once the sample clock came from ref (doc/notes/track-gap-skew.rst),
which halves the track bench's gap runs.

A search that has not ended within 10 us of entering TRIM (2500 reference
cycles, counted until INJ), or whose final code is at +31 or -32, is run
once more from mid-scale. A second such search raises CALFAIL. TRIM then
clears LOCKC and LOCKF and stops in FAILED, because ring B cannot be brought
into its spur window. Once the code is decided, INJ needs ring B's count to
be exactly 128 over a window with pulses throughout and no gap. trim_b is
held in LOCKED. Clearing the INJ register in TRIM returns trim_b to the code
that it held before the search and goes to LOCKED without pulses. A write of
the INJ register with enable set, or any write of TRIM_B, repeats TRIM from
the last code that held INJ. With trim_b forced, TRIM does not search and
waits only for ring B's count. Clearing the INJ register clears inj_en and
INJ at the next reference edge, and LOCKED goes on watching ring A alone.

Fallback
--------

From LOCKF on, the controller keeps a running sum of (count - 128) over ring
A's windows. TRIM and LOCKED fall back to COARSE when the sum leaves -2 to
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
   * - TRIM
     - 32 at the start, M + 11 a reading, then up to two windows for ring B's count

With the fitted files of model/params, cold start to INJ took 13.8 to 23.6
us over ratios 14, 20 and 24 at the three corners, and TRIM took 1.52 to
2.05 us in every case that reached INJ (logic bench at commit ba0b9e3,
model). The search itself ends within about 1.3 us, and the rest is the wait
for a whole window of pulses for ring B's count.

.. list-table:: Cold start to INJ (us), logic bench, commit ba0b9e3, model, fitted parameters
   :header-rows: 1

   * - Corner
     - N = 14
     - N = 20
     - N = 24
   * - tt
     - 22.4
     - 18.4
     - 15.0
   * - ss
     - 22.4
     - 17.1
     - 13.8
   * - ff
     - 23.6
     - 19.6
     - 15.8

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
     - INJ within 200 us; TRIM under 10 us; the kept band is one that COARSE's rule can reach from some reading of each count; GAIN's count difference within 10 % of the open-loop one and the trim within one code of round(440 / D) - 4; 20 windows held after INJ; ring A on N fref, detector error under 5 ps, ring B free-running within 0.09 % of the target (the target in codes times trimb_step), fine control within 10 to 90 % of its span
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
     - tt, N = 24, INJ register cleared for 100 windows in LOCKED, then set; then the target overridden to +3 codes
     - no fallback, trim_b held, TRIM restarts from the last code that held INJ, INJ again within 40 windows and TRIM under 10 us; with the override, ring B within 0.09 % of 3 codes
   * - search (DR32, DR34)
     - N = 14, 20 and 24 at tt, ss and ff, ring B 0.85 % fast and 0.85 % slow, each with the flop's skew 5 ps later and 5 ps earlier than the corner's fit; the first search from reset, each other from trim_b forced to 0
     - INJ with trim_b forced, each TRIM under 10 us, ring B within 0.09 % of the target after each, INJ never high within two windows of a slip, no fallback and no CALFAIL
   * - slip in the search
     - tt, N = 20, ring B 0.85 % slow, 8 % fast for two reference periods with pulses just after a gap of the fourth stage
     - the premise (ring B slipped), TRIM under 10 us, ring B within 0.09 % of the target
   * - reference stop in a gap (DR11)
     - tt, N = 20, ring B 0.85 % fast, reference stopped for 5 us two edges into a gap of the fourth stage or later
     - inj_en falls within 10 divider cycles, REFLOST, no pulse and skip low on the first 64 returning edges, INJ again, TRIM under 10 us, ring B within 0.09 % of the target
   * - INJ cleared in the search
     - tt, N = 24, ring B 0.85 % fast, INJ register cleared in the third stage, set again after 4 windows
     - LOCKED at once with inj_en and skip low, trim_b back at its code before the search, no fallback, INJ again, TRIM under 10 us, ring B within 0.09 % of the target
   * - ratio write in the search
     - tt, N = 20 to 21, ring B 0.85 % slow, written in the third stage
     - COARSE at once with inj_en and skip low, INJ at 21, TRIM under 10 us, ring B within 0.09 % of the target
   * - ring B out of reach (DR32)
     - tt, ring B 1.9 % fast at N = 20 (inside the lock range, past trim_b's reach) and 3.9 % slow at N = 24 (past both)
     - LOCKF, CALFAIL within 21 us of it after one retry from mid-scale, FAILED, no INJ, inj_en and skip low
   * - track flop stuck late
     - tt, N = 20, late forced high at the controller
     - as ring B out of reach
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

All of the cases above passed on the fitted files of ``model/params`` (make
params at f27e2e6's circuits) in a logic bench run at commit ba0b9e3:
failures = 0 and reset_unknowns = 0, in 107 CPU seconds. The cold starts
ended TRIM at trim_b +1 or +2 at every corner and ratio.

.. list-table:: TRIM (us), logic bench, commit ba0b9e3, model, fitted parameters
   :header-rows: 1

   * - Case
     - N = 14
     - N = 20
     - N = 24
   * - cold start, ring B at 0, tt, ss, ff
     - 1.54, 1.54, 2.05
     - 1.54, 1.54, 2.05
     - 2.05, 1.54, 1.54
   * - search, tt (each of the four runs)
     - 1.54, 1.52, 1.53, 1.53
     - 2.05, 1.52, 2.03, 1.52
     - 1.54, 2.04, 1.53, 1.53
   * - search, ss
     - 2.05, 2.04, 1.52, 2.03
     - 2.05, 2.04, 1.52, 1.52
     - 1.54, 1.52, 2.04, 2.04
   * - search, ff
     - 1.54, 1.53, 2.04, 1.53
     - 1.54, 2.03, 2.03, 2.03
     - 1.54, 2.04, 2.04, 2.04

The four runs of a search case are ring B 0.85 % fast with the flop 5 ps
late, then 5 ps early, then 0.85 % slow with the flop 5 ps late and 5 ps
early. They ended at trim_b -17 and +21 at tt, -22 to -21 and +25 or +26 at
ss, and -14 and +19 at ff, each with ring B within the spur window. The
slip, the stopped reference, the cleared INJ register and the ratio write
took 1.54, 1.54, 1.58 and 1.54 us in the TRIM that reached INJ. Ring B 1.9 %
fast ran trim_b to -32 in both searches, and CALFAIL came 0.79 us after TRIM
began. The track flop stuck late ran it to +31 in the same time. Ring B 3.9 %
slow never counted 128, so both searches ran out their 10 us and CALFAIL came
20.0 us after TRIM began.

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

.. list-table:: Routed controller, ``signoff sim signoff/talring.toml flow --corner tt`` at commit 816ed13
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst
   * - setup slack (ns)
     - 1.364
     - 1.683
     - 1.364
   * - hold slack (ns)
     - 0.081
     - 0.028
     - 0.026
   * - unconstrained endpoints
     - 0
     - 0
     -
   * - detailed-route violations
     -
     -
     - 0

The worst hold slack, 26.1 ps, comes from the flow's session with both
corners loaded; each corner timed alone gives 80.7 and 27.7 ps. The block is
31.8 by 31.8 um with 3081 instances and 355 um2 of cells, 47 % of the core,
after synthesis gave 2238 cells (330 flip-flops). The flow's power estimate
at its default switching activity is 0.33 mW at the slow corner and 0.52 mW
at the fast one. The transistor-level power row of the loop bench does not
include the controller. The flow bench took 547 CPU seconds. The figure
below is still the layout of commit 628275f, before TRIM, because the plot
was not made again.

.. figure:: img/controller_routed.png
   :width: 50 %

   The routed controller, M1 to M6 (``make flow-plot`` from the GDS of
   ``make flow`` at commit 628275f, routed layout).
