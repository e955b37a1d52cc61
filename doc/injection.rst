Injection, pulse generator and track flop
=========================================

A pulse at each rising reference edge resets ring B. The pulse drives four
nMOS switches on ring B's first two stages at once: on stage 1 one pulls outp
to vss and one pulls outn up to vring, and on stage 2 the same two switches
pull n2 down and p2 up. With both stages forced, the ring's whole state at the
end of the pulse is the same whatever its phase was when the pulse came, so a
pulse takes back the whole phase error on either side. Ring A carries the
same switches with their gates at vss, as does ring B's third stage, so both
rings carry the same load. The pulse generator also gives the track flop its
sample clock smp, and the track flop samples ring B's outp on smp, which is
meant to be the instant where ring B's edge would cross if ring B ran at
exactly N times the reference. A high sample means ring B came late, so ring
B is slow. That instant is not yet met closely enough (see Tracking).

Injection switches
------------------

Each ring_stage holds an nMOS from outp to vss, gate injp, and an nMOS from
outn to vring, gate injn. The ring instances stage 2 with both its input and
output pairs swapped (inp on outn, outp on n2), which is the same logic, so
that its own two switches pull n2 to vss and p2 to vring while stage 1's pull
outp to vss and outn to vring. In ring B the pulse inj drives all four gates
of stages 1 and 2, and stage 3's gates are at vss. In ring A every gate is at
vss.

.. list-table:: Switch sizes
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Nip, outp to vss
     - 32 fins by 4
     - overpowers the stage's pMOS stack and latch within the pulse at ss
   * - Nin, outn to vring
     - 32 fins by 8
     - its gate drive is only vdd - vring, so it is twice the pull-down

The four driven switches are 768 fins of gate on inj, twelve times the
earlier single 64-fin switch. The pulse edges at the switch gates are
therefore 26 to 37 ps (10 to 90 %) with the present 24 and 16-fin driver,
against 8 to 13 ps before (doc/notes/pulsegen-inj-load.rst).

Timed pulse end or forced second stage
--------------------------------------

Forcing stage 1 alone advances a slow ring B at once, but a fast ring B,
whose stage 1 has already fallen, is only held, and a lead smaller than
T/2 - W is never taken back (W the pulse width, T the ring period). Two
cures were open: end the pulse at half the ring period within about 3 ps at
every band and corner, or force stage 2 as well. The second was chosen on
the single-pulse phase transfer. On a settled free-running ring B at the
band nearest 5 GHz (band 10 at tt, 16 at ss and 10 at ff in the first
trials), 24 single pulses with both stages forced took back 0.93 to 1.03 of
the offset at tt, 0.89 to 1.02 at ss and 0.95 to 1.03 at ff, for offsets
from 0.02 to 0.45 period on both sides, with the existing pulse generator
whose width is 0.43 to 0.48 of the period. A timed end would have needed the
width to follow half the ring period to about 1.5 %, while the same
generator spans 0.36 to 0.48 of the period over the bands and corners.

Forcing both stages leaves the width one job. The ring restarts from the
forced state when the pulse ends, so the lock phase is set by the end of the
pulse. A slow ring B loses a rising edge when its edge has not come by the
time the switches act, and a fast one gains an edge when its next edge comes
before them. The count over eight reference periods is exact only inside
those two points, which lie about 1 - (W + d)/T and (W + d)/T of a cycle from
the lock phase, where d is the time from the end of the pulse to ring B's
next rising edge. W + d is below half the period at ss and above it at tt
and ff, so the slow side ends between 0.34 and 0.48 cycle over the ratios
and corners, and it sets the lock range below
(doc/notes/injection-lock-phase.rst).

Pulse generator
---------------

ref is buffered by two inverters into rd. The pulse is the nand of rd, a
delayed and inverted copy of rd, and the latched enable, followed by a
driver of 24 and 16 fins. The width is the time from the rise of rd to the
fall of the delayed copy.

The delay is a starved stage. A timing node with a 144-fin nMOS gate is
precharged while ref is low and is discharged from the rise of rd by an nMOS
mirror. The mirror carries twice the current of a local diode (nrep), and the
diode takes the sum of seven pMOS legs that copy the ring_source legs. Each
leg is a stack of four devices with a tenth of the fins of the matching
ring_source leg, so the replica carries about a twentieth of the ring current.
The offset leg sits on pbias, the coarse legs on gates that are switched
between pbias and vdd by the coarse bits exactly as in ring_source, and the
fine leg on pfine. The legs run continuously. A mirror switched at each edge
would kick pbias, and with it both rings, once a reference period.

The starved delay scales as the inverse of the ring current, while the ring
period grows more slowly than that, because vring rises with the current. Four
inverters behind the timing node and the nand add a fixed part of about 40 ps
at tt. Its share grows toward band 31 and keeps the ratio of width to period
near 0.4 at every corner and band.

The sample clock smp is taken from the nand output through three light
inverters (1, 2 and 8-fin nMOS). It rises about 5 ps before inj crosses
vdd/2 at the band nearest 5 GHz at tt, because inj is slowed by the 768 fins
of switch gate, and the flop decides about 1.5 ps after smp. Both come from
the same nand, so smp is gated by the enable exactly as inj is, and the
track flop samples only while injection is on.

inj_en passes through a latch that is open while ref is low. The enable can
therefore only change while no pulse is running, and a pulse is either whole
or absent. A change of inj_en just after a reference edge, as the controller
makes it, acts on the next edge. While the reference is stopped low, the latch
follows inj_en, so the watchdog's clear holds off the returning edge. While
it is stopped high, the latch opens on the first falling edge, before the next
pulse.

.. list-table:: Pulse generator sizes
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - replica legs
     - stacks of four, a tenth of the ring_source fins (8, 1, 2, 4, 8, 16, 5)
     - the same ratios as the ring current at a twentieth of it
   * - nrep diode, mirror
     - 8 and 16 fins
     - twice the replica current into the timing node
   * - timing capacitor
     - nMOS gate, 8 fins by 18
     - width near 0.4 of the ring period
   * - fixed delay
     - inverters of 2, 2, 1 and 1 fins
     - flattens the ratio over the bands
   * - nand, driver
     - 4 and 12 fins, 24 and 16 fins
     - drives the 768 fins of switch gate
   * - sample clock
     - inverters of 2/1, 4/2 and 12/8 fins (pMOS/nMOS)
     - smp near ring B's edge at lock, into the 20-fin flop tail

Track flop
----------

outp swings only from vss to vring, 0.30 to 0.43 V over the bands, so the flop
starts with a sense amplifier rather than a CMOS input. The amplifier is
clocked by smp alone through a 20-fin nMOS tail, so no clock inverter delays
the decision. While smp is low its two pMOS inputs hold both outputs at vdd,
which needs no reset device and draws no current. When smp rises the tail
pulls both outputs down through a cross-coupled latch, and the side whose
input carries less current falls first. One input has its gate on outp and
7 fins, the other has its gate on vss and 5 fins, which puts the threshold
at 0.15 V at ss, 0.16 V at tt and 0.19 V at ff, near mid swing. A nand latch
holds the decision after smp falls, and an inverter drives late.

.. list-table:: Track flop sizes
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - inputs
     - 7 fins on outp, 5 fins on vss
     - threshold near mid swing, 0.2 to 0.5 fF on ring B's outp
   * - latch and tail
     - 10 and 20 fins
     - decision within a few ps of the smp edge
   * - nand latch, output
     - 1 and 2 fins, 2 fins
     - holds the sample for the whole reference period

The sampling instant matters far more than the flop's resolution. Ring B's
edge moves against the pulse by only ε T_ref a reference period, 2 ps at
ε = 0.05 %, and the tracking loop settles where the samples balance, so a
skew s between the flop's decision and ring B's edge at the lock phase leaves
ring B off by s / T_ref, 0.025 % a picosecond. Because the lock phase is set
by the end of the pulse, that edge sits W + d - T/2 after the start of the
pulse, and it moves with the pulse width over bands and corners while smp
moves with the start (see the results below).

Interface
---------

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Load or drive
   * - pulsegen ref
     - 0.27 to 0.36 fF (a 2-fin inverter and two 1-fin latch gates)
   * - pulsegen inj_en
     - two 1-fin gates, latched while ref is high
   * - pulsegen coarse4..0
     - two 1-fin gates each
   * - pulsegen pbias, pfine
     - gates only, no current (32 fins on pbias plus the selected coarse legs,
       up to 124 fins through 1-fin pass devices, and 20 fins on pfine)
   * - pulsegen inj
     - 24 and 16-fin driver, into 768 fins of switch gate in ring B
   * - pulsegen smp
     - 12 and 8-fin inverter
   * - track smp
     - 20-fin nMOS gate
   * - track outp
     - 0.19 to 0.50 fF (7-fin pMOS gate, charge of a rising edge over its swing)
   * - track late
     - 2-fin inverter

The pulse generator draws its replica current from vdd, about a twentieth of
the ring current, so its supply current follows the band. The track flop adds
its input to ring B's outp, which ring A does not carry. A 7-fin pMOS gate on
ring A's outp, with its source and drain at vdd, would balance the two rings;
without it, the trim of ring B absorbs the difference.

inj_en must be stable from about 20 ps before a rising reference edge until
the edge. A change made after the edge, as the controller makes it, acts on
the next edge. late settles within 60 ps of the rising edge of smp and holds
until the next pulse, so the controller can take it on the next reference
edge.

Injection bench
---------------

``signoff sim signoff/talring.toml injection --corner <corner>`` runs
``benches/injection.py`` on the corner's header and the leaf cells bias,
ring_source, ring_stage, vtoi, pulsegen, track and buffer, with ring.sp
included above them. Each deck instances ring B with its own bias, vtoi,
pulse generator, track flop and buffer (5 fF at clkout), and ring A where it
is needed, at vctrl = 0.50 vdd. The coarse and trim_b bits, ref and inj_en
arrive through kit inverters, and iref through 1 MΩ and 50 fF.

Bands
   Ring B runs free at bands 6 and 26, and a power law in the ring current
   gives the band nearest 3.5, 5.0 and 6.0 GHz for N = 14, 20 and 24.

Single-pulse phase transfer
   At each of those bands ring B first runs free for 1.5 ns, which gives its
   period T. A second deck then sends one pulse at an unknown phase, one at
   the lock phase and 24 at offsets of ±0.02 to ±0.49 cycle, four periods
   apart (the reset leaves the ring at the lock phase, so the spacing sets
   the next offset). The two edges before each pulse give ring B's phase, and
   the two edges from 1.5 periods after it give the step, counted edge by
   edge so that a swallowed or added edge shows as a step the wrong way. The
   lock phase is the falling zero of step against phase, and the share taken
   back is minus the step over the offset. The largest retard of a ring ahead
   and the largest advance of a ring behind, over N, bound the error ε on
   each side.

Locked runs
   At 0.95 of each side's bound (then 0.85 and 0.75 if the count is wrong),
   ring B runs against a reference at its own free-running frequency over
   N(1 + ε), for one lead-in and eight reference periods. The side counts
   only when ring B's rising edges over the eight periods number exactly 8N,
   and the lock range is the smaller of the two confirmed errors. The locked
   fast run at N = 20 also gives the pulses' own frequency shift, from the
   spacing of ring B's edges between pulses against its free-running period.

Seeds
   64 decks, each one pair of rings at the band nearest 5 GHz with the
   pulses held off, mismatch on, and its own seed 1 to 64 in a copy of the
   corner header (doc/notes/injection-seed.rst). Every device carries
   delvtrand = 20 mV / sqrt(nfin m) times a seeded normal draw. The figure is
   3 σ of (fB - fA)/fA.

Trim and spur
   A deck without mismatch runs three pairs at trim_b -8, 0 and +8, which
   gives ring B over ring A at mid-scale and the step per code. The seed
   with the largest |fB - fA| is run again, with the same seed, its trim_b at
   the code nearest to cancelling its error with the pulses' shift, and the
   reference at ring A's frequency over 20. The spur is fitted to clkout's
   rising edges over the last eight reference periods
   (talring.measure.spur_dbc), and the run must count 160.

The decks use a 2 ps step where pulses run (3 ps for the locked runs of the
tt run below, rerun at 2 ps where they collapsed) and 5 ps for the seeds,
with minbreak and rshunt set (doc/notes/injection-timestep.rst). The bench
prints each transfer table, each locked count, each seed, and cpu_s.

Results
-------

All figures are schematic figures with the wire loads of the netlist
conventions. The tt figures come from the injection bench at commit 2f5b31a
of this branch (locked runs at 3 ps, rerun at 2 ps where they collapsed).
The single-pulse tables take the offset from the lock phase, positive when
ring B is ahead, and the step, positive for an advance, counted edge by
edge. A row whose step has the same sign as its offset lost or gained a
rising edge and is not a correction. The bench took 34 CPU minutes at tt and
36 at ff, three times its budget of 12, most of it in the six locked runs of
eight reference periods and the 64 seeds.

.. list-table:: Single pulses at tt, N = 20, band 11 (5.0133 GHz free-running, pulse 0.436 of the period, lock phase 0.305)
   :header-rows: 1

   * - offset (cycle)
     - step (cycle)
     - share taken back
   * - -0.470
     - -0.541
     - -1.152
   * - -0.440
     - +0.429
     - 0.976
   * - -0.399
     - +0.389
     - 0.974
   * - -0.348
     - +0.337
     - 0.968
   * - -0.297
     - +0.285
     - 0.960
   * - -0.243
     - +0.231
     - 0.948
   * - -0.192
     - +0.179
     - 0.932
   * - -0.141
     - +0.133
     - 0.941
   * - -0.090
     - +0.087
     - 0.971
   * - -0.050
     - +0.049
     - 0.974
   * - -0.020
     - +0.020
     - 0.979
   * - -0.006
     - +0.006
     - 0.981
   * - +0.020
     - -0.019
     - 0.981
   * - +0.049
     - -0.049
     - 0.988
   * - +0.088
     - -0.088
     - 0.996
   * - +0.137
     - -0.137
     - 1.003
   * - +0.181
     - -0.182
     - 1.007
   * - +0.226
     - -0.230
     - 1.016
   * - +0.277
     - -0.283
     - 1.022
   * - +0.328
     - -0.336
     - 1.024
   * - +0.379
     - -0.388
     - 1.024
   * - +0.420
     - -0.429
     - 1.023
   * - +0.449
     - -0.459
     - 1.022
   * - +0.479
     - -0.489
     - 1.022
   * - +0.499
     - -0.510
     - 1.021

.. list-table:: Single pulses at ff, N = 20, band 10 (5.1128 GHz free-running, pulse 0.470 of the period, lock phase 0.279)
   :header-rows: 1

   * - offset (cycle)
     - step (cycle)
     - share taken back
   * - -0.500
     - -0.510
     - -1.021
   * - -0.470
     - -0.540
     - -1.149
   * - -0.440
     - -0.570
     - -1.294
   * - -0.400
     - +0.391
     - 0.976
   * - -0.349
     - +0.341
     - 0.975
   * - -0.298
     - +0.290
     - 0.972
   * - -0.247
     - +0.239
     - 0.967
   * - -0.196
     - +0.188
     - 0.963
   * - -0.144
     - +0.138
     - 0.955
   * - -0.092
     - +0.089
     - 0.961
   * - -0.051
     - +0.052
     - 1.014
   * - -0.021
     - +0.021
     - 1.018
   * - -0.005
     - +0.005
     - 1.019
   * - +0.019
     - -0.020
     - 1.019
   * - +0.050
     - -0.051
     - 1.019
   * - +0.090
     - -0.092
     - 1.025
   * - +0.136
     - -0.140
     - 1.029
   * - +0.183
     - -0.188
     - 1.029
   * - +0.232
     - -0.239
     - 1.027
   * - +0.281
     - -0.289
     - 1.028
   * - +0.331
     - -0.341
     - 1.028
   * - +0.381
     - -0.391
     - 1.026
   * - +0.420
     - -0.430
     - 1.024
   * - +0.450
     - -0.460
     - 1.022
   * - +0.479
     - -0.489
     - 1.021

.. list-table:: Phase transfer summary (fast and slow bounds are the largest corrections over N)
   :header-rows: 1

   * - corner
     - N
     - band
     - ring B GHz
     - pulse / period
     - lock phase
     - least share, 0.02 to 0.45
     - bound fast / slow %
     - fall after smp ps
   * - tt
     - 14
     - 2
     - 3.455
     - 0.415
     - 0.357
     - 0.971
     - 3.502 / 3.079
     - 4.4
   * - tt
     - 20
     - 11
     - 5.013
     - 0.436
     - 0.305
     - 0.932
     - 2.550 / 2.146
     - 1.7
   * - tt
     - 24
     - 19
     - 6.098
     - 0.457
     - 0.262
     - 0.900
     - 2.030 / 1.778
     - 1.7
   * - ff
     - 14
     - 1
     - 3.380
     - 0.465
     - 0.312
     - -1.541
     - 3.500 / 2.434
     - 24.9
   * - ff
     - 20
     - 10
     - 5.113
     - 0.470
     - 0.279
     - -1.294
     - 2.446 / 1.953
     - 12.4
   * - ff
     - 24
     - 16
     - 6.036
     - 0.480
     - 0.252
     - -1.308
     - 2.036 / 1.617
     - 10.2

.. list-table:: Locked runs (eight reference periods after one lead-in)
   :header-rows: 1

   * - corner
     - N
     - side
     - ring B error %
     - count
     - 8N
   * - tt
     - 20
     - fast
     - +2.422
     - 160
     - 160
   * - tt
     - 20
     - slow
     - -2.039
     - 160
     - 160
   * - tt
     - 14
     - fast
     - +3.327
     - 112
     - 112
   * - tt
     - 14
     - slow
     - -2.925
     - 112
     - 112
   * - tt
     - 24
     - fast
     - +1.928
     - 192
     - 192
   * - tt
     - 24
     - slow
     - -1.689
     - 192
     - 192
   * - ff
     - 20
     - fast
     - +2.324
     - 160
     - 160
   * - ff
     - 20
     - slow
     - -1.855
     - 160
     - 160
   * - ff
     - 14
     - fast
     - +3.325
     - 112
     - 112
   * - ff
     - 14
     - slow
     - -2.313
     - 112
     - 112
   * - ff
     - 24
     - fast
     - +1.934
     - 192
     - 192
   * - ff
     - 24
     - slow
     - -1.537
     - 192
     - 192

.. list-table:: Injection bench figures
   :header-rows: 1

   * - figure
     - tt
     - ff
   * - lock_range_pct
     - 2.039
     - 1.855
   * - lock_range_n14_pct
     - 2.925
     - 2.313
   * - lock_range_n24_pct
     - 1.689
     - 1.537
   * - mismatch_sigma_pct
     - 0.6997
     - 0.8913
   * - mismatch_3sigma_pct
     - 2.099
     - 2.674
   * - range_to_mismatch
     - 0.9714
     - 0.6937
   * - spur_3sigma_trimmed_dbc
     - -12.62
     - -9.603
   * - inj_shift_pct
     - -0.1422
     - -0.1542
   * - trimb_step_pct
     - 0.03508
     - 0.03422
   * - ringb_ratio
     - 0.9985
     - 0.999
   * - trim_b_null
     - 8
     - 8
   * - cpu_s
     - 2066
     - 2163

tt: spur note: seed 60 at -1.880 %, trim_b 31, count 160; mismatch note: 64 seeds, mean -0.141 %
ff: spur note: seed 60 at -2.488 %, trim_b 31, count 160; mismatch note: 64 of 64 seeds, mean -0.177 %

At tt every single pulse from 0.02 to 0.45 cycle took back at least 0.93 of
its offset at N = 20 (0.97 at N = 14 and 0.90 at N = 24). The fast side
reaches 0.49 cycle or more at every ratio. The slow side ends where the pulse
swallows ring B's rising edge, between 0.44 and 0.47 cycle at N = 20, so the
smaller bound is 2.15 % and the locked runs at 0.95 of it counted exactly
160. N = 24 stays below the 2.0 % stretch row for the same reason.

The seeds give σ of 0.70 % between the rings, so 3σ is 2.10 % against a lock
range of 2.04 %. The trim step is 0.035 % a code, not the 0.05 % aimed at,
so trim_b spans about -1.1 to +1.1 %. The worst seed (60, ring B 1.88 %
slow) needs about 57 codes with the pulses' own shift and stops at +31, and
its trimmed run, although it still counts 160, has a spur of -12.6 dBc.

At ss the injection bench has not completed. Its first run (commit f3d3b69)
finished the transfer and locked runs and stopped at its 21st seed, whose
pair has no operating point: the bias input node iref goes to nan, and a
second run (commit 586c0ce, outputs started apart) stopped the same way at
seed 52. The figures below were read from the first run's own results before
its folder was overwritten, and no ss seed figure exists.

.. list-table:: ss, phase transfer and locked runs (commit f3d3b69)
   :header-rows: 1

   * - N
     - band
     - ring B GHz
     - lock phase
     - least share, 0.02 to 0.45
     - bound fast / slow %
     - locked at 0.95 of each bound
   * - 20
     - 17
     - 5.053
     - 0.277
     - 0.89
     - 2.48 / 2.40
     - 160 and 160, lock range 2.28 %
   * - 14
     - 4
     - 3.415
     - 0.359
     - 0.94
     - 3.61 / 3.39
     - 112 and 112, lock range 3.22 %
   * - 24
     - 28
     - 6.048
     - 0.216
     - 0.88
     - 2.08 / 1.83
     - 192 and 192, lock range 1.74 %

The ff figures come from the injection bench at commit 810268f of this
branch. The pulse is 0.47 of the period at ff against 0.44 at tt, so the
lock phase sits earlier and the slow side ends sooner: the pulse swallows
ring B's edge from 0.43 cycle behind at N = 20, from 0.34 at N = 14 and from
0.43 at N = 24, inside the 0.45 cycle over which every offset should be
taken back, and the lock range is 1.86 % at N = 20, below the 2.0 % row.
The fast side reaches 0.49 cycle at every ratio. σ between the rings is
0.89 %, and the worst seed (60, ring B 2.49 % slow) again runs out of trim.

The cure is to end the pulse earlier at ff and at the high bands, so that
the pulse width plus the restart delay sits at half the period: a pulse
about 0.05 period shorter at ff and tt would put both sides near 0.45 cycle
at every corner, 2.1 % or more at N = 20. It was not made, because it moves
the lock phase and with it the sample clock, and neither was rerun.

Tracking
--------

The track bench (``make bench BLOCK=track CORNER=<corner>``) runs ring B at
the band nearest 5 GHz with its own pulse generator and track flop
(``benches/blocks/pulsegen.sp``). Ring B first runs free, then it is locked
at N = 20 against a reference set 0.05 % slow and then 0.05 % fast against
its measured frequency, and late is read before each of the last three
reference edges. It then runs the vernier decks of ``benches/blocks/track.sp``,
which sweep the offset between a stand-in outp edge and smp in 2.5 ps steps
for the flop's aperture.

The injection bench prints where ring B's outp would fall at the lock phase
against the rise of smp (lock_fall_after_smp). The flop decides about 1.5 ps
after smp on the vernier decks, so a fall at that instant would balance the
samples at ε = 0.

.. list-table:: ring B's fall at the lock phase after smp rises, ps (injection bench)
   :header-rows: 1

   * - Corner
     - N = 14
     - N = 20
     - N = 24
   * - tt
     - 4.4
     - 1.7
     - 1.7
   * - ff
     - 24.9
     - 12.5
     - 10.2

.. list-table:: Track bench (this branch, commit 810268f), 626, 551 and 584 CPU s at tt, ss and ff
   :header-rows: 1

   * - Corner
     - late, ring B 0.05 % fast (expect 0)
     - late, ring B 0.05 % slow (expect 1)
     - wrong samples within (0.32 V stand-in)
     - wrong samples within (0.43 V stand-in)
     - smp to late
   * - tt
     - 0, 0, 0
     - 0, 0, 0 (wrong)
     - 0.8 to 2.0 ps
     - -2.6 to 5.8 ps
     - 39.3 ps
   * - ss
     - 0, 0, 0
     - 0, 0, 0 (wrong)
     - -5.0 to 11.4 ps, one wrong at +11.4 ps
     - -6.9 to 6.4 ps
     - 46.8 ps
   * - ff
     - 0, 0, 0
     - 0, 0, 0 (wrong)
     - -1.8 to 2.7 ps
     - -1.1 to 4.8 ps
     - 36.8 ps


The flop itself resolves the edge to about 6 ps at tt and 11.4 ps at ss: on
the vernier decks one sample at ss, a slow 0.32 V rising edge 11.4 ps after
smp, was sampled high, against the 10 ps aimed at (track-aperture.rst), and
every other sample 10 ps or more from the edge is right. The locked runs fail at every corner because the
sampling instant and ring B's edge at the lock phase are a few ps apart in
the real deck, where smp and outp come from the pulse generator and ring B
rather than from stand-ins: a 0.05 % slow ring B still falls before the flop
decides. The skew needed is within about 2 ps, and it moves with the pulse
width, by 10 ps or more from tt to ff. The tracking loop would therefore
settle ring B off by s / T_ref, 0.25 % or more at ff, which the trim_b preset
of the loop bench does not hide. Timing the sample from the same edge that
ends the pulse, or the pulse end at half the period within about 2 ps, is
needed, and neither is built.

Figures for the loop bench and the model
----------------------------------------

The model takes inj_shift, trimb_step and ringb_ratio from the same bench
(table above), and the loop bench presets trim_b to the code nearest to
nulling ring B with the pulses on, which is trim_b_null: +8 (001000) at tt
and at ff, from ring B at 0.9985 and 0.9990 of ring A at mid-scale, pulses
shifting it by -0.142 and -0.154 %, and 0.035 and 0.034 % a code. The ss
code was not measured.

Earlier block runs
------------------

The tables below come from ``make bench BLOCK=pulsegen CORNER=<corner>`` and
``make bench BLOCK=track CORNER=<corner>`` on the first cut, with the single
64-fin injection switch on inj and the track flop clocked by inj. They were
not rerun with the four switches, which load inj twelve times as much, so
the edges in particular no longer hold (doc/notes/pulsegen-inj-load.rst).
The widths of the injection bench above are the present ones at the bands
it ran.

The pulsegen deck (``benches/blocks/pulsegen.sp``) runs bias, vtoi, ring B
with its trim at mid-scale, the pulsegen and the track flop, with vctrl at
0.50 vdd and ref and inj_en from kit inverters. Ring B runs free until inj_en
rises, which gives its period, and the width is taken at its injection gate at
vdd/2. The gating deck (``benches/blocks/pulsegen_gate.sp``) changes inj_en
30 ps after, 100 ps and 20 ps before reference edges, and while the reference
is stopped low and stopped high, and checks that each pulse is either whole
or absent as the latch dictates. Its stand-in gate now carries 768 fins.

.. list-table:: Pulse width over ring period, first cut, at vctrl 0.50 vdd
   :header-rows: 1

   * - Corner
     - Band 0
     - Band nearest 5 GHz
     - Band 31
     - Edges (10 to 90 %)
     - Supply
     - Gating
   * - tt
     - 0.404 (3.113 GHz)
     - 0.420 (band 10, 4.981 GHz)
     - 0.465 (7.561 GHz)
     - 9.4 ps
     - 46.6 uA
     - pass, no runt
   * - ss
     - 0.363 (2.785 GHz)
     - 0.409 (band 15, 4.949 GHz)
     - 0.456 (6.387 GHz)
     - 12.6 ps
     - 51.3 uA
     - pass, no runt
   * - ff
     - 0.461 (3.231 GHz)
     - 0.457 (band 9, 5.061 GHz)
     - 0.480 (8.039 GHz)
     - 8.1 ps
     - 47.5 uA
     - pass, no runt

Not run
-------

The crossings and the runs with doubled wire loads were not run on the
injection path. The pulsegen block bench and its gating deck were not rerun
with the four switches. Mismatch of the pulse generator and the track flop
is present in the seeded pairs, which run with the pulses off, but the
flop's offset under mismatch was not measured; the input pair alone gives
about 12 mV one sigma, which moves its sampling instant by about 3 ps on the
slowest ring edges. The trimmed spur was run on the single worst seed of the
64 only.
