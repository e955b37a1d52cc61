Dummy charge load on ring A's supply
====================================

Case
----

A dummy load on ring A's vring, driven at every reference edge and never
held off by skip, was proposed to move the spur's least point near zero
offset. Ring A would then lose the charge that ring B's pulses take, and
the replica loop would supply it to both rings.

The gap reads ring B's own frequency against the reference, and ring A
does not enter that reading. A dummy on ring A makes the loop raise the
fine current until ring A, with its load, runs at N times the reference,
so ring B's free-running frequency rises by the dummy's shift as well. The
offset that a gap reads and ring B's frequency between pulses then move
together, and the spur's least point, expressed as the offset that a gap
reads, stays where it was.

Trial
-----

The injection bench's ``pair`` deck (ring A, ring B with its pulse
generator, track flop and buffer) at tt, N = 20, band 8, with ring B 0.08 %
fast of the bench's free run, ran five locked periods and then a gap of four
with inj_en low, at a 3 ps step. The dummy was a capacitor switched from
vringa to vss by a 16-fin nMOS on smp, which runs at every reference edge
without the enable, and discharged by another 16-fin nMOS between pulses.
It was placed in the deck alone, not in the cells.

.. list-table:: Pair deck, tt, N = 20, against the bench's free run of ring B
   :header-rows: 1

   * - Dummy on vringa
     - Ring A, periods 3 to 9 (%)
     - Ring B between pulses (%)
     - Ring B in the gap, periods 2 to 4 (%)
     - Pulses' shift against the gap (%)
     - Spur, last four periods (dBc)
   * - none
     - +0.030 to +0.033
     - -0.0851
     - -0.0864
     - +0.0013
     - -51.09
   * - 20 fF
     - +0.025 to +0.027
     - -0.0866
     - -0.0875
     - +0.0009
     - -50.43

The spur of the pair deck was not steady over four periods (its
single-period levels rose by 1.1 and 1.0 dB), so it shows only that
ring B stayed near its least spur. The dummy slowed ring A by about
0.006 % and ring B by about 0.001 %
through the shared bias. The pulses' shift against the gap, where the
spur is least in the offset that a gap reads, moved by 0.0004 %. A
100 fF dummy on a 64-fin switch kicked ring A by 45 ps in one period and
lost it two edges, so it was not sized further.

Result
------

The dummy cannot move the spur's least point in the offset that a gap
reads, and that point already lies within 0.007 % of zero without it
(doc/notes/spur-offset-time-step.rst). The route is not taken, and
pulsegen needs no ungated pulse output.
