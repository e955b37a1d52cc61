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
B is slow. That instant is met within a few ps at tt and ss, not at ff
(see Tracking).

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
next rising edge (doc/notes/injection-lock-phase.rst). The width is set so
that W + d sits near half the period at the band nearest 5 GHz, which
balances the two sides at N = 20 (doc/notes/injection-pulse-width.rst).
The same choice places ring B's falling edge at the lock phase where the
switches begin to conduct, which is the instant the track flop samples.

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
leg is a stack of four devices that carries about a twentieth of the current
of the matching ring_source leg. The offset leg sits on pbias, the coarse legs
on gates that are switched between pbias and vdd by the coarse bits, and the
fine leg on pfine. ring_source itself holds every gate on pbias and steers
its coarse legs at the top of their stacks of eight (ring document), so the
replica follows its current but not its stack. The legs run continuously. A mirror switched at each edge
would kick pbias, and with it both rings, once a reference period.

The starved delay scales as the inverse of the ring current, while the ring
period grows more slowly than that, because vring rises with the current. Four
inverters behind the timing node and the nand add a fixed part of about 40 ps
at tt. Its share grows toward band 31 and keeps the ratio of width to period
near 0.4 at every corner and band.

The sample clock smp is taken from the nand output through one light
inverter (5-fin pMOS, 4-fin nMOS) beside the driver. Both edges start from
the same nand edge, and smp leads inj at vdd/2 by the driver's extra delay
into the 768 fins of switch gate less the light inverter's own, about 6 ps
at tt and 8 ps at ss. The flop then decides between ring B's falls at the
lock phase with ring B 0.05 % fast and 0.05 % slow at tt and ss (see
Tracking). smp is gated by the enable exactly as inj is, so the track flop
samples only while injection is on.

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
     - nMOS gate, 8 fins by 14
     - pulse end plus ring B's restart near half the period
   * - fixed delay
     - inverters of 2, 2, 1 and 1 fins
     - flattens the ratio over the bands
   * - nand, driver
     - 4 and 12 fins, 24 and 16 fins
     - drives the 768 fins of switch gate
   * - sample clock
     - inverter of 5/4 fins (pMOS/nMOS)
     - leads inj by the driver's extra delay less its own, into the 20-fin
       flop tail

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
pulse. With W + d near half the period it lands where the switches begin to
conduct, and a slow ring B's outp is still high there, while later the
switches pull every outp low whatever the ring's phase. The sample must
therefore come at that instant and not after it (see the results below).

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
     - 5 and 4-fin inverter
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
   At each of those bands ring B first runs free for 1.2 ns, which gives its
   period T. A second deck then sends one pulse at an unknown phase, one at
   the lock phase and pulses at offsets on both sides, four periods apart
   (the reset leaves the ring at the lock phase, so the spacing sets the
   next offset). Every ratio takes 24 offsets, ±0.02 to ±0.49 cycle. The
   two edges before each pulse give ring B's phase, and the two edges from
   1.5 periods after it give the step, counted edge by edge so that a
   swallowed or added edge shows as a step the wrong way. The lock phase is
   the falling zero of step against phase, and the share taken back is minus
   the step over the offset. The largest retard of a ring ahead and the
   largest advance of a ring behind, over N, bound the error ε on each side.

Locked runs
   At 0.95 of a side's bound (then 0.85 and 0.75 if the count is wrong),
   ring B runs against a reference at its own free-running frequency over
   N(1 + ε), for eight reference periods. The first pulse meets ring B at
   whatever phase the deck gives it and resets it, and the count runs over
   the eight periods from a quarter period before ring B's first rising edge
   more than half a period after that pulse
   (talring.injection.count_after_restart), so that both ends of the window
   sit between edges. A side counts only when ring B's rising edges over
   those periods number exactly 8N. Every ratio runs both sides, and its
   lock range is the smaller confirmed error (talring.injection.lock_range),
   0 where a side counted exactly at none of the three shares. The locked
   fast run at N = 20 also gives the pulses' own
   frequency shift, from the spacing of ring B's edges between pulses
   against its free-running period, counted from the second pulse and from
   1.5 periods after each pulse, so that ring B's restart stays out.

Seeds
   64 decks, each one pair of rings at the band nearest 5 GHz with the
   pulses held off, mismatch on, and its own seed 1 to 64 in a copy of the
   corner header (doc/notes/injection-seed.rst). Every device carries
   delvtrand = 20 mV / sqrt(nfin m) times a seeded normal draw. The pair is
   run without its pulse generator, which is held off anyway, for 0.8 ns,
   and the frequencies are taken from 0.19 ns. The figure is 3 σ of
   (fB - fA)/fA. A seed whose pair finds no operating point, even at the
   shorter step, runs once more from zero (uic) with its ring outputs apart
   and 1.5 ns longer, its windows moved by as much, and the bench names it.

Trim and spur
   A deck without mismatch runs three pairs at trim_b -8, 0 and +8, which
   gives ring B over ring A at mid-scale and the step per code. The seed
   with the largest |fB - fA| is run again, with the same seed and the pulse
   generator last in the pair so that every other device draws the same
   offset, its trim_b at the code nearest to cancelling its error with the
   pulses' shift, and the reference at ring A's frequency over 20. Ring A
   runs free beside it, and the bench fails unless it is within 0.15 % of
   its seed run, against 0.7 % rms for a different draw. The spur is fitted
   to clkout's rising edges over the last four reference periods
   (talring.measure.spur_dbc), and the run must count 80.

Every deck starts its rings apart with .ic. The transfer and locked decks
take the operating point of the free run at their band as a ``.nodeset``
guess, and every pair takes that of the trim run's pair at mid-scale, which
the seeded pairs reach in about five Newton iterations instead of about 900
of gmin stepping. The guess only starts the solver, which still converges
to the deck's own operating point. The decks use a 2.5 ps step for
the single pulses, 3 ps for the locked and spur runs, 2 ps for the free runs
and 5 ps for the seeds, with minbreak and rshunt set, and a deck whose step
collapses is rerun at 2 ps (doc/notes/injection-timestep.rst,
doc/notes/injection-bench-cost.rst). The bench prints each transfer table,
each locked count, each seed, and cpu_s.

Results
-------

All figures are schematic figures with the wire loads of the netlist
conventions, from the injection bench at commit c4ed415, one
run a corner (tt, ss, ff). The single-pulse tables take the offset
from the lock phase, positive when ring B is ahead, and the step, positive
for an advance, counted edge by edge. A row whose step has the same sign as
its offset lost or gained a rising edge and is not a correction. The bench
took 15.1, 12.7 and 15.3 CPU minutes at tt, ss and ff, on cores shared with
other runs, against 34 to 36 before (doc/notes/injection-bench-cost.rst).
The per-offset table at ss was not kept, and its summary rows below come
from the same run.

.. list-table:: Single pulses at tt, N = 20, band 12 (5.1374 GHz free-running, pulse 0.391 of the period, lock phase 0.347)
   :header-rows: 1

   * - offset (cycle)
     - step (cycle)
     - share taken back
   * - -0.472
     - +0.458
     - 0.970
   * - -0.442
     - +0.426
     - 0.965
   * - -0.400
     - +0.383
     - 0.957
   * - -0.348
     - +0.328
     - 0.942
   * - -0.297
     - +0.274
     - 0.922
   * - -0.245
     - +0.220
     - 0.899
   * - -0.191
     - +0.171
     - 0.895
   * - -0.139
     - +0.125
     - 0.901
   * - -0.088
     - +0.080
     - 0.905
   * - -0.048
     - +0.044
     - 0.905
   * - -0.019
     - +0.018
     - 0.923
   * - -0.001
     - +0.001
     - 0.948
   * - +0.020
     - -0.019
     - 0.948
   * - +0.048
     - -0.046
     - 0.961
   * - +0.085
     - -0.083
     - 0.973
   * - +0.131
     - -0.130
     - 0.987
   * - +0.176
     - -0.177
     - 1.005
   * - +0.220
     - -0.223
     - 1.017
   * - +0.265
     - -0.271
     - 1.025
   * - +0.316
     - -0.325
     - 1.027
   * - +0.369
     - -0.380
     - 1.028
   * - +0.412
     - -0.424
     - 1.028
   * - +0.444
     - -0.456
     - 1.028
   * - +0.475
     - -0.489
     - 1.028
   * - +0.497
     - +0.490
     - -0.986

.. list-table:: Single pulses at ff, N = 20, band 9 (5.0633 GHz free-running, pulse 0.408 of the period, lock phase 0.343)
   :header-rows: 1

   * - offset (cycle)
     - step (cycle)
     - share taken back
   * - -0.470
     - +0.460
     - 0.978
   * - -0.440
     - +0.430
     - 0.977
   * - -0.399
     - +0.389
     - 0.974
   * - -0.349
     - +0.338
     - 0.969
   * - -0.297
     - +0.286
     - 0.960
   * - -0.245
     - +0.233
     - 0.949
   * - -0.194
     - +0.181
     - 0.934
   * - -0.142
     - +0.135
     - 0.952
   * - -0.091
     - +0.089
     - 0.972
   * - -0.051
     - +0.050
     - 0.983
   * - -0.020
     - +0.020
     - 0.989
   * - -0.002
     - +0.002
     - 0.997
   * - +0.020
     - -0.020
     - 0.997
   * - +0.050
     - -0.050
     - 1.005
   * - +0.089
     - -0.090
     - 1.010
   * - +0.137
     - -0.139
     - 1.012
   * - +0.183
     - -0.186
     - 1.017
   * - +0.227
     - -0.233
     - 1.023
   * - +0.277
     - -0.284
     - 1.027
   * - +0.328
     - -0.336
     - 1.027
   * - +0.379
     - -0.388
     - 1.025
   * - +0.419
     - -0.429
     - 1.024
   * - +0.450
     - -0.460
     - 1.023
   * - +0.479
     - -0.490
     - 1.022
   * - +0.499
     - -0.510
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
     - 20
     - 12
     - 5.1374
     - 0.391
     - 0.347
     - 0.894
     - 2.443 / 2.290
     - 4.4
   * - tt
     - 14
     - 2
     - 3.3329
     - 0.347
     - 0.427
     - 0.943
     - 3.288 / 3.501
     - -3.4
   * - tt
     - 24
     - 19
     - 6.1121
     - 0.414
     - 0.305
     - 0.877
     - 2.029 / 1.903
     - 6.5
   * - ss
     - 20
     - 16
     - 5.1354
     - 0.394
     - 0.313
     - 0.846
     - 2.258 / 2.274
     - 3.2
   * - ss
     - 14
     - 4
     - 3.4826
     - 0.340
     - 0.411
     - -1.226
     - 2.992 / 3.265
     - -7.5
   * - ss
     - 24
     - 25
     - 6.0077
     - 0.425
     - 0.259
     - 0.837
     - 1.877 / 1.894
     - 6.8
   * - ff
     - 20
     - 9
     - 5.0633
     - 0.408
     - 0.343
     - 0.934
     - 2.550 / 2.298
     - 10.1
   * - ff
     - 14
     - 1
     - 3.3578
     - 0.377
     - 0.402
     - 0.973
     - 3.502 / 3.287
     - 8.5
   * - ff
     - 24
     - 15
     - 6.0792
     - 0.426
     - 0.308
     - 0.914
     - 2.127 / 1.909
     - 10.7

.. list-table:: Locked runs (one run-in period, then four at N = 20 and two at N = 14 and 24)
   :header-rows: 1

   * - corner
     - N
     - side
     - ring B error %
     - count
     - expected
   * - tt
     - 20
     - fast
     - +2.321
     - 80
     - 80
   * - tt
     - 20
     - slow
     - -2.175
     - 80
     - 80
   * - tt
     - 14
     - fast
     - +3.123
     - 28
     - 28
   * - tt
     - 24
     - slow
     - -1.808
     - 48
     - 48
   * - ss
     - 20
     - fast
     - +2.145
     - 80
     - 80
   * - ss
     - 20
     - slow
     - -2.161
     - 80
     - 80
   * - ss
     - 14
     - fast
     - +2.842
     - 28
     - 28
   * - ss
     - 24
     - fast
     - +1.783
     - 48
     - 48
   * - ff
     - 20
     - fast
     - +2.422
     - 80
     - 80
   * - ff
     - 20
     - slow
     - -2.183
     - 80
     - 80
   * - ff
     - 14
     - slow
     - -3.123
     - 28
     - 28
   * - ff
     - 24
     - slow
     - -1.814
     - 48
     - 48

.. list-table:: Injection bench figures
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - lock_range_pct
     - 2.175
     - 2.145
     - 2.183
   * - lock_range_n14_pct
     - 3.123
     - 2.842
     - 3.123
   * - lock_range_n24_pct
     - 1.808
     - 1.783
     - 1.814
   * - transfer_fraction_n20
     - 0.8945
     - 0.8464
     - 0.9345
   * - mismatch_sigma_pct
     - 0.7222
     - 0.5078
     - 0.9107
   * - mismatch_3sigma_pct
     - 2.167
     - 1.523
     - 2.732
   * - range_to_mismatch
     - 1.004
     - 1.408
     - 0.799
   * - spur_3sigma_trimmed_dbc
     - -20.35
     - -17.56
     - -17.54
   * - inj_shift_pct
     - -0.1488
     - -0.1464
     - -0.1526
   * - trimb_step_pct
     - 0.03353
     - 0.02614
     - 0.04023
   * - ringb_ratio
     - 0.9988
     - 0.999
     - 0.9986
   * - trim_b_null
     - 8
     - 9
     - 7
   * - cpu_s
     - 905.8
     - 762.8
     - 917

tt: spur seed 57 at 1.752 %, trim_b -32, count 80, ring A +0.0532 % from its seed run; 64 of 64 seeds, mean -0.150 %

ss: spur seed 5 at -1.339 %, trim_b 31, count 80, ring A +0.1256 % from its seed run; 64 of 64 seeds, mean -0.067 %

ff: spur seed 57 at 2.271 %, trim_b -32, count 80, ring A +0.0448 % from its seed run; 64 of 64 seeds, mean -0.136 %

At N = 20 the pulse is now 0.39 to 0.41 of the period, and the smaller
transfer bound is 2.29 % at tt, 2.26 % at ss and 2.30 % at ff, against
2.15 % at tt and 1.95 % at ff with the earlier width. Every single pulse
from 0.02 to 0.45 cycle took back at least 0.85 of its offset at N = 20,
and both locked runs at 0.95 of the bounds counted 80 edges over four
periods, so the lock range is 2.18 % at tt, 2.15 % at ss and 2.18 % at ff,
against the 2.2 % aimed at. W + d is still a little above half the period
at tt and ff, where the slow side is the shorter, and a little below at
ss. At N = 14 the pulse is 0.34 to 0.38 of the period. At ss a fast ring B
there gains an edge from 0.43 cycle ahead, inside the 0.45 cycle of the
transfer check (the negative least share), while the locked runs hold
2.8 % or more at every corner. N = 24 stays below the 2.0 % stretch row at
1.78 to 1.81 %.

The trim step is 0.026 to 0.040 % a code, not the 0.05 % aimed at, so
trim_b spans less than ±1.3 %, and the worst of the 64 seeds, 1.8 % off at
tt, 1.3 % at ss and 2.3 % at ff, runs out of trim. Its trimmed spur,
although the run counts exactly, is -20 dBc at tt and -18 dBc at ss and ff
against the -35 dBc row. σ between the rings is 0.72 % at tt, 0.51 % at ss
and 0.91 % at ff, so the lock range is 1.0, 1.4 and 0.8 times 3σ. trim_b_null is the code that nulls ring B with the pulses
on and no mismatch. It is not the loop bench's preset, which comes from the
model's tracking loop. Every seed at every corner
found an operating point with its rings started apart
(doc/notes/injection-seed-operating-point.rst). A deck whose step collapsed
was rerun at 2 ps (one seed and the spur run at ff). Ring A in the spur run
came within 0.05 % of its seed run at tt and ff and 0.13 % at ss.

The bench was run again at tt at commit 16e70df, with the
pulse shift counted from 1.5 periods after each pulse and the sample
clock's 5-fin pull-up. It took 11.7 CPU minutes. The lock range, the
transfer figures and the seeds came out as in the table above (lock_range_pct
2.175, range_to_mismatch 1.004, spur_3sigma_trimmed_dbc -20.37). inj_shift_pct
is now -0.0129 where it was -0.1488, and trim_b_null +4 where it was +8.
lock_fall_after_smp is 2.0 ps at N = 20, -5.8 ps at N = 14 and 4.1 ps at
N = 24, against 4.4, -3.4 and 6.5 ps with the 8-fin pull-up. The pair
decks of this bench give ring B over ring A at mid-scale of 0.9988, where
the model bench reads 0.9994 against ring A's fitted quadratic, which with
the shift explains the +4 against the model's +1. ss and ff were not rerun.

The present figures come from the injection bench at commit 1e5bb12 at tt, ss
and ff with the stacked ring sources, the bench starting its decks from the
operating points it already has and its locked runs counting from ring B's
restart (doc/notes/ci-cpu-time.rst). Before, each is the run with four
locked periods at N = 20, two at N = 14 and 24, one side at the stretch
ratios and 12 offsets there, which gave the figures of the clean-clone run
at f7d3785 within 0.001 point and 0.02 dB. After, every ratio takes 24
offsets and runs both sides locked over eight reference periods.

.. list-table:: Injection bench at commit 1e5bb12, schematic, before / after eight locked periods
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - lock_range_pct
     - 2.185 / 2.185
     - 2.171 / 2.171
     - 2.038 / 2.038
   * - lock_range_n14_pct
     - 3.133 / 3.131
     - 3.099 / 3.099
     - 2.922 / 2.919
   * - lock_range_n24_pct
     - 1.622 / 1.622
     - 1.806 / 1.618
     - 1.321 / 1.532
   * - mismatch_sigma_pct
     - 0.2853 / 0.2853
     - 0.2020 / 0.2020
     - 0.3184 / 0.3184
   * - range_to_mismatch
     - 2.553 / 2.553
     - 3.582 / 3.582
     - 2.133 / 2.133
   * - spur_3sigma_trimmed_dbc
     - -22.42 / -22.42
     - -25.01 / -25.01
     - -33.86 / -33.86
   * - inj_shift_pct
     - -0.0884 / -0.0883
     - -0.1631 / -0.1644
     - -0.0755 / -0.0756
   * - transfer_edge_n24_pct
     - 1.908 / 1.908
     - 1.901 / 1.904
     - 1.391 / 1.613
   * - cpu_s
     - 964.7 / 1708
     - 875.8 / 1230
     - 1083 / 1991

.. list-table:: Locked runs at commit 1e5bb12, eight reference periods from ring B's restart
   :header-rows: 1

   * - corner
     - N
     - side
     - ring B error %
     - count
     - expected
   * - tt
     - 20
     - fast
     - +2.424
     - 160
     - 160
   * - tt
     - 20
     - slow
     - -2.185
     - 160
     - 160
   * - tt
     - 14
     - fast
     - +3.331
     - 112
     - 112
   * - tt
     - 14
     - slow
     - -3.131
     - 112
     - 112
   * - tt
     - 24
     - fast
     - +2.020
     - 192
     - 192
   * - tt
     - 24
     - slow
     - -1.812
     - 191
     - 192
   * - tt
     - 24
     - slow
     - -1.622
     - 192
     - 192
   * - ss
     - 20
     - fast
     - +2.307
     - 160
     - 160
   * - ss
     - 20
     - slow
     - -2.171
     - 160
     - 160
   * - ss
     - 14
     - fast
     - +3.099
     - 112
     - 112
   * - ss
     - 14
     - slow
     - -3.112
     - 112
     - 112
   * - ss
     - 24
     - fast
     - +2.023
     - 192
     - 192
   * - ss
     - 24
     - slow
     - -1.808
     - 186
     - 192
   * - ss
     - 24
     - slow
     - -1.618
     - 192
     - 192
   * - ff
     - 20
     - fast
     - +2.422
     - 160
     - 160
   * - ff
     - 20
     - slow
     - -2.038
     - 160
     - 160
   * - ff
     - 14
     - fast
     - +3.461
     - 112
     - 112
   * - ff
     - 14
     - slow
     - -2.919
     - 112
     - 112
   * - ff
     - 24
     - fast
     - +2.021
     - 192
     - 192
   * - ff
     - 24
     - slow
     - -1.532
     - 192
     - 192

lock_range_pct and the seeds' figures held at every corner, and so did the
fast and slow bounds at N = 20, which the same deck gives. At N = 24 the
slow run at 0.95 of its bound failed at tt and ss, and the side held at
0.85. At tt it lost one edge, at the second pulse, the first after the one
that met ring B at an unknown phase, and gave 24 a period from there on. At
ss ring B settled over three pulses into a state that lost one edge every
period, 23 a period from the third period on, so it was locked one edge
short, which a count over two periods did not see. lock_range_n24_pct at ss
is therefore 1.618 %, not 1.806 %. At ff the 24 offsets at N = 24 found a
larger advance on the slow side, 1.613 % against 1.391 % with 12, and the
run at 0.95 of it counted 192, so lock_range_n24_pct is 1.532 % there. The
smaller bound at N = 14 moved by 0.002 points with the 24 offsets, and the
fast side at N = 14, which had not run locked, confirmed at 3.1 to 3.5 %.
With the added offsets the least share taken back from 0.02 to 0.45 cycle
at N = 14 fell from 0.935 to 0.881 at tt and from 0.872 to 0.837 at ss, and
at N = 24 from 0.882 to 0.858 at tt. The other transfer figures held.

At ff the transfer decks at N = 14 and 24, the slow locked run at N = 20
and seed 48 collapsed at their 2.5, 3 and 5 ps steps and ran again at 2 ps.

Tracking
--------

The track bench (``make bench BLOCK=track CORNER=<corner>``) runs ring B at
the band nearest 5 GHz (12 at tt, 16 at ss and 9 at ff, the bands of the
injection bench) with its own pulse generator and track flop
(``benches/blocks/pulsegen.sp``). Ring B first runs free, then it is locked
at N = 20 against a reference set 0.05 % slow and then 0.05 % fast against
its measured frequency, and late is read before each of the last three
reference edges. It then runs the vernier decks of
``benches/blocks/track.sp``, which sweep the offset between a stand-in outp
edge and smp in 1.25 ps steps for the flop's aperture.

The injection bench prints where ring B's outp falls at the lock phase
against the rise of smp (fall after smp in the summary above), from ring
B's phase in the single-pulse runs. The track bench's locked runs give the
falls themselves. With the 8-fin pull-up of the earlier sample clock, ring
B's outp crossed mid-swing 0.2 ps before smp rose when ring B ran 0.05 %
fast and 3.7 ps after it when slow at tt, 0.3 and 4.4 ps after it at ss,
and 4.5 and 6.4 ps after it at ff, and every sample read high. The flop
decides within about half a picosecond of smp, so the decision came before
both falls. The 5-fin pull-up puts smp about 2 ps later at tt and 3 ps
later at ss, between the falls. At ff the two falls are only 1.9 ps apart,
since they land within 3 ps of inj's mid point, where the switches
already pull outp low, and the decision would have to come about 5.5 ps
after smp there (doc/notes/track-sample-clock.rst).

.. list-table:: Track bench, locked at N = 20, late at the last three of six reference periods (``make bench BLOCK=track``, commit bcc1322)
   :header-rows: 1

   * - ring B error
     - tt, band 12
     - ss, band 16
     - ff, band 9
     - expected
   * - +0.05 % (fast)
     - 0, 0, 0
     - 0, 0, 0
     - 1, 1, 1 (wrong)
     - 0
   * - -0.05 % (slow)
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1

A first tt run with the same sample clock read the samples at the third
to fifth of four periods and gave 1, 0, 0 fast and 1, 1, 1 slow: the first
read sample still carried part of the first pulse's offset. ff
returns no sign for a fast ring B, so the tracking loop would leave it fast
there, and ff is open.

.. list-table:: Track flop vernier decks (commit bcc1322, 5/4-fin stand-in)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - wrong samples 10 ps or more from the edge
     - 0
     - 1 (10.7 ps, 0.32 V stand-in)
     - 0
   * - span of the wrong samples, 0.32 V and 0.43 V stand-ins (ps)
     - 0.7 to 2.0, -2.7 to 5.7
     - -3.2 to 10.7, -7.7 to 8.1
     - -4.0 to 3.0, -0.9 to 2.5
   * - smp to late, largest (ps)
     - 37.9
     - 48.2
     - 34.0
   * - ngspice CPU of the bench (s)
     - 839
     - 902
     - 829

The aperture at ss still has one sample wrong beyond 10 ps, at 10.7 ps
against 11.4 ps with the first cut (doc/notes/track-aperture.rst).

Figures for the loop bench and the model
----------------------------------------

The model takes inj_shift, trimb_step and ringb_ratio from its own block
runs, and the loop bench presets trim_b at the code that the model's
tracking loop reaches. The inj_shift_pct and trim_b_null of the table
above counted ring B's restart after each pulse as a slower ring, so they
read -0.15 % and +7 to +9 where the restart belongs to the pulse's phase
step (see the note on the pulse shift read with ring B's restart). The
bench now counts from 1.5 periods after each pulse, as the model bench does.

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

Block runs with the four switches
---------------------------------

``make bench BLOCK=pulsegen CORNER=<corner>`` was run again at commit
2d5a2a2, whose cells are those of the clean-clone run at 052012c, with the
four switches on inj. The deck and its criteria are those of the first cut
(width 0.3 to 0.5 of the ring period, edges under 15 ps, a whole pulse
above 0.9 vdd), so the edges and the widest ratio fail them.

.. list-table:: Pulsegen block bench with the four switches, at vctrl 0.50 vdd
   :header-rows: 1

   * - Corner
     - Band 0
     - Band nearest 5 GHz
     - Band 31
     - Edges (10 to 90 %)
     - Supply
     - Gating deck
   * - tt
     - 0.371 (3.172 GHz)
     - 0.420 (band 8, 5.001 GHz)
     - 0.506 (8.483 GHz)
     - 29.6 to 33.9 ps
     - 47.6 uA
     - 71.0 ps pulses, peak 0.652 V, no runt
   * - ss
     - 0.357 (3.071 GHz)
     - 0.421 (band 10, 5.030 GHz)
     - 0.503 (7.347 GHz)
     - 34.9 to 41.0 ps
     - 49.3 uA
     - 72.1 ps pulses, peak 0.582 V (0.875 vdd), each counted as a runt
   * - ff
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run

At ff the deck of band 0 stopped in its operating point (timestep too
small), so no figure came out. In the gating deck at ss the 768-fin
stand-in for the switch gates holds the pulse 0.083 V short of vdd, while
the width runs on ring B's own switches reach 0.635 to 0.660 V. The injection
bench, which runs the real switches, meets its rows at every corner, so the
pulse still forces the stage. The pulse generator's driver has not been
resized for the four switches (doc/notes/pulsegen-inj-load.rst).

Not run
-------

The crossings and the runs with doubled wire loads were not run on the
injection path. The pulsegen block bench gave no figure at ff, where its
deck stops in the operating point, and its criteria are still those of the
first cut's timed pulse end.
The seeded pairs run without the pulse generator, so its mismatch and the
flop's are in the trimmed spur run only, and the flop's offset under
mismatch was not measured; the input pair alone gives about 12 mV one
sigma, which moves its sampling instant by about 3 ps on the slowest ring
edges. The trimmed spur was run on the single worst seed of the 64 only.
