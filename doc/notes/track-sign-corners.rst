Track sign across corners and ratios
====================================

Case
----

The track flop read ring B 0.05 % fast as slow at ff at N = 20, and it had
never been run at N = 14 or 24. The track bench (benches/track.py) now
locks ring B 0.05 % fast and 0.05 % slow at N = 14, 20 and 24 with its own
pulse generator and track flop, and counts the wrong signs as track_errors.

Cause
-----

Ring B's edge moves against the pulse by only 2 ps at 0.05 %, so the flop
must decide within about 2 ps of ring B's fall at the lock phase. That fall
sits W + d - T/2 after the start of the pulse (W the width, d ring B's
restart delay, T its period), while smp is timed from the start of the pulse.
W comes from a starved ramp whose swing follows vdd, and ring B's period
follows vring, so W + d - T/2 moves with the corner: on the single-pulse
decks of commit b187af0 ring B's lock-phase fall at N = 20 lies 19 ps
before the mid point of inj at tt, 27 ps at ss and 9 ps at ff. It also
moves with the ratio, by about 9 ps from N = 14 to 24 at tt and 5 ps at ff.
A sample clock with a fixed lead on inj can meet one corner only.

Attempts
--------

1. The 8-fin and then 5-fin pull-up of the sample clock inverter (commits
   c4ed415 to bcc1322) put the decision between the falls at tt and ss at
   N = 20, and left ff reading slow on both sides.
2. With the tapered driver and the shorter pulse, a sample clock three
   light inverters after the taper came 20 to 44 ps after the lock-phase
   fall at every corner (single-pulse decks, N = 20), so every sample would
   read fast.
3. The sample clock from the nand through one light inverter (commit
   b187af0) meets ring B's fall within 1 ps at ff at N = 20 on the
   single-pulse decks, and comes 5 to 14 ps after it at tt and 8 to 26 ps
   at ss. The track bench gives the counts in doc/injection.rst.
4. The track arbiter (analog/track_arbiter.sp, commit e209def) reads the
   sign of the pulse's own correction from outp's low time across the pulse
   against a quarter replica of ring B's half period. At block level it
   reads every case right at N = 20 at tt, ss and ff, and gives 1, 2 and 1
   wrong signs of six at tt, ss and ff over N = 14, 20 and 24 (see Attempt 4
   below).

Status
------

Open, and listed as track_errors after the four attempts above. A fixed
advance cannot follow W + d - T/2 over the corners. Either the width must follow
ring B's period at every corner and ratio to about 1 ps, which needs a swing
on the timing node that follows vring rather than vdd, or the flop must read
the sign of the pulse's own correction, which does not depend on where the
sample falls. The first is not built, and the second was built at block
level as attempt 4 and misses.

The second form was proposed as follows. With no frequency
error the pulse leaves ring B's waveform as it was, so outp's low time across
the pulse is the free-running half period. A fast ring B is held and its low
time grows by N eps T, and a slow one is pulled in and its low time shrinks
by as much. A chain of three ring-stage replicas, on a copy of ring B's
current source with the same code and trim_b, would delay outp's fall across
the pulse by half a period, and an arbiter would compare that edge with
outp's rise after the pulse. W, d and the pulse strength would then drop out
of the decision, and only the replica's match to ring B's half period would
remain, estimated at 0.3 to 0.5 ps for quarter-size stages from the rings' measured
spread against the 2 ps that 0.05 % gives at N = 20. The replica's stages
must not share ring B's vring, because they would take its current. This was
the proposal before attempt 4, which built it and found that outp's low time
at zero error is not the free-running half period (Attempt 4).

Attempt 4
---------

Design
~~~~~~

At the lock phase outp falls before the switches act (9 to 27 ps before the
mid point of inj's rise at N = 20), so the fall that opens the low time
holding the pulse is ring B's own and carries its phase, and the rise that
closes it comes d after the pulse ends. A fast ring B falls early and is
held, which lengthens that low time, and a slow one falls late, which
shortens it. The arbiter delays the fall by a replica of ring B's half
period and races it against the rise.

.. list-table:: Track arbiter, analog/track_arbiter.sp
   :header-rows: 1

   * - Part
     - Devices
     - Reason
   * - replica source
     - ring_source at a quarter of the fins, stacks of the same length, the
       same coarse bits, pbias, pfine and trim bits, into its own vrep
     - follows ring B's current over bands, corners and trim_b
   * - replica stages a, b, c
     - ring_stage at a quarter, switches held off, wired as ring stages 2, 3
       and 1 on outn and outp
     - each stage sees the input waveform of its counterpart, so cp rises
       three stage delays after outp falls
   * - loads on cp and cn
     - plain gates for a quarter of ring stage 2's input, and a gate load
       for the rest of outp's load, cut to 20 fins
     - the cut sets the race's offset (doc/notes/track-arbiter-replica.rst)
   * - input inverters
     - stack of three 1-fin pMOS, 3-fin nMOS, one on outp and one on cp
     - threshold 0.24 to 0.27 V on the 0 to vring swing
   * - sticky latches, mutual exclusion, output latch
     - nand pairs of 1 and 2 fins, mutual exclusion of 2 and 4 fins
     - reset while smp is high, the first rise after the reset wins, late
       holds to the next decision

The replica must not run on ring B's vring, which the pulse pulls down by up
to 70 mV for some 20 ps (doc/notes/track-arbiter-shared-vring.rst). On its
own node it is a delay line driven at ring B's frequency, whose vrep settles
where the copy's current meets the stages' charge at that frequency. With the
copy and every load at a quarter, vrep equals ring B's vring at every band,
corner and trim code, and the replica's half period equals ring B's. It is
more sensitive than the ring, though. The delay goes as V/(V - Vt)^1.3 at a
vrep of V that moves with the current, so 1 % of current or switching charge
moves it by about 1.9 % (V about 0.37 V and V - Vt about 0.18 V), against
0.65 % for ring B's half period.

Mismatch, from the rings' figures and not simulated in full: a ring's
free-running spread is about 0.20 % at tt (mismatch_sigma_pct 0.285 %
between two rings), taken here as 0.13 % from its source (0.2 % of current)
and 0.155 % from its stages and fine leg. The quarter copy has twice the
source's spread, and trim_b, which nulls ring B, moves the copy's current by
ring B's whole error over 0.65. The replica's half period then errs by
1.9 times the two sources' errors (0.85 %), 2.9 times ring B's stage share
(0.45 %), and its own quarter stages and ring B's duty (0.3 %), about 1.0 %
or 1.0 ps sigma at N = 20 (1.4 ps at N = 14, 0.8 ps at 24), against the
2 ps that 0.05 % gives at every ratio (0.05 % of the reference period). In
the tracking loop 1 ps of offset is 0.025 % at the balance, within the
0.09 % that -35 dBc allows at 3.6 sigma. The estimate leaves out the
arbiter's own offset, which the seeded runs below show to be far larger.

What was run
~~~~~~~~~~~~

``python3 benches/blocks/track_arbiter.py CORNER --ratios N`` builds the
track bench's decks (benches/track.py) with the arbiter added to ring B on
its outp, outn and the generator's smp, and the existing track flop left in
place. Ring B runs free at the band nearest each ratio's frequency, found
with the arbiter on it, and is then locked 0.05 % fast and slow against its
measured frequency for six pulses. The arbiter's late is read half a
reference period after pulses 3, 4 and 5, and a case is right when the three
samples have the sign of the error and clkout counts exactly 2N over the
last two periods, as the track bench counts them. The bench also prints
outp's low time across each sampled pulse and how far outp's rise after it
advances cp's, and the same advance free-running. The figures are from the
schematic without mismatch, with the cell of commit e209def (N = 20 at that
commit, N = 14 and 24 on a copy that differs from it in comments only). The
CPU seconds are each run's cpu_s, its two band runs included.

.. list-table:: Track arbiter, block bench, schematic, cell of commit e209def
   :header-rows: 1

   * - corner
     - N, band
     - low time ps, +0.05 / -0.05 %
     - half period ps
     - outp advance ps, +0.05 / -0.05 %
     - free-running advance ps
     - wrong signs
     - CPU s
   * - tt
     - 20, 9
     - 106.2 / 102.1
     - 100.3
     - -2.8 / +1.3
     - -1.9
     - 0
     - 240
   * - tt
     - 14, 1
     - 160.2 / 155.8
     - 151.7
     - -6.3 / -2.1
     - -5.0
     - 1 (slow read fast)
     - 557 with N = 24
   * - tt
     - 24, 16
     - 86.8 / 82.5
     - 81.3
     - -2.3 / +1.8
     - -1.0
     - 0
     -
   * - ss
     - 20, 12
     - 102.6 / 98.3
     - 98.2
     - -2.2 / +1.7
     - -1.2
     - 0
     - 223
   * - ss
     - 14, 2
     - 151.3 / 147.0
     - 147.3
     - -4.3 / -0.4
     - -5.3
     - 1 (slow read fast)
     - 516 with N = 24
   * - ss
     - 24, 21
     - 90.9 / 86.6
     - 81.5
     - -6.2 / -2.1
     - -0.4
     - 1 (slow read fast)
     -
   * - ff
     - 20, 7
     - 107.8 / 103.8
     - 101.4
     - -2.4 / +1.3
     - -2.0
     - 0
     - 235
   * - ff
     - 14, 0
     - 164.5 / 160.1
     - 153.9
     - -7.8 / -4.1
     - -3.8
     - 1 (slow read fast)
     - 671 with N = 24
   * - ff
     - 24, 13
     - 87.1 / 83.0
     - 82.1
     - -1.1 / +2.8
     - -1.2
     - 0
     -

A positive advance means outp rose first, which the arbiter reads as slow. The
half period is half of ring B's free-running period with the arbiter on it. The
low time moves by 4.0 to 4.4 ps between the two errors at every corner and
ratio, as the 2 ps of correction on each side predicts, and the three
samples of each case agree. The counts are 1, 2 and 1 wrong of six at tt,
ss and ff, 4 of 18, against 2, 3 and 2 for the track flop on the track
bench. Every wrong case is a slow ring B read fast. The earlier forms of
the cell read one side wrong at every corner at N = 20
(doc/notes/track-arbiter-replica.rst).

Seven seeded runs at tt and N = 20 (``--seed 1`` to ``7``, every device with
its mismatch, cell of e209def, 235 to 258 CPU s each) read 5 of the 14 cases
wrong. The race itself moved little: the mean of each seed's two advances sat
1.1 ps rms from the nominal one, as the estimate above gives for the replica.
The arbiter did not: the time from each input's rise to its sticky latch
differed between the two sides by -9.0 to +8.0 ps from the nominal, 5.4 ps
rms. The input inverters take the edge near the top of its 0 to vring swing,
where it climbs about 7 mV a picosecond, and they and the sticky latches
after them are of 1 to 3-fin devices of 12 to 20 mV sigma.

Why it misses
~~~~~~~~~~~~~

The proposal assumed that at zero error outp's low time across the pulse is
ring B's free-running half period and that the replica's delay across the
pulse is its free-running one. Neither holds. The mean of each case's two
low times lies 3.4 to 6.3 ps above the half period at tt, 1.9 to 7.3 ps at
ss and 2.9 to 8.4 ps at ff, because ring B's first rise after the pulse comes
late against the line of its later edges (its first period after the pulse
was 2.1 to 4.6 ps longer than the rest at N = 20 with the cell of commit
6ea900f). The replica across the pulse comes 3.2 to 7.1 ps later than
free-running, because the pulse holds outn at ring B's
drooping vring. The two are alike at N = 20, which the cut load on cp uses,
but apart by 2.4 to 6.0 ps at N = 14 and by 4.2 ps at ss at N = 24, against
the 2 ps of a 0.05 % error. Fitting the replica's free-running advance to each case would
need -3.0 to +3.8 ps over the nine corners and ratios, so even a replica
whose advance held the same at every band, which this one does not (-5.3 to
-0.4 ps), would read about two cases of 18 wrong.

What is left
~~~~~~~~~~~~

The low time across the pulse carries the pulse's own disturbance, some
2 to 8 ps, which a replica of the free-running ring cannot follow over
the corners and ratios. A reading of the correction clear of the restart,
such as ring B's edges 1.5 periods after the pulse against the edges before
it, would carry the pulses' shift of ring B between pulses (0.07 to 0.13 %
at N = 20 in the runs of commit 6ea900f, the injection bench's
inj_shift_pct), which exceeds the
0.05 % of the test, so it would read a ring 0.05 % fast free-running as slow
with pulses on. The track bench counts the sign against ring B's
free-running frequency, and the tracking loop needs the sign of ring B's
error with pulses on. These differ by more than the test's 0.05 %, and that
difference needs a decision before a fifth design.

The arbiter's own offset must also come down by a factor of about twenty. A
single-ended threshold near the top of the swing cannot do that with
reasonable load on outp, and at the lowest bands it sits in the flat top of
the edge (0.27 V against a vring of 0.32 V at ff, band 0), where outp and cp
differ most in shape. Racing the zero crossings of outp - outn and
cp - cn, which climb 17 and 26 mV a picosecond, through pMOS pairs like the
buffer's input would need about 4 mV of pair offset for 0.2 ps. That was
not built. Only tt was run with mismatch, and only at N = 20. Nothing of
the arbiter is in the top, the model or CI.
