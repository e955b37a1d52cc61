Track arbiter replica on ring B's vring
======================================

Case
----

The first form of the track arbiter (analog/track_arbiter.sp) ran its replica
stages on ring B's own vring, with a quarter copy of ring_source feeding that
node so that the stages brought their own current. Free-running at tt, band
10, the replica's rise came 0.6 ps before outp's. Locked 0.05 % fast and slow
at N = 20, it rose 15 to 21 ps after outp's rise following each pulse, so the
arbiter read both cases as slow. The run was of benches/blocks/track_arbiter.py
at tt on a working copy that was never committed, which differed from the
cell of commit 6ea900f in the replica's supply node and in the input
inverters (1-fin pMOS, 3-fin nMOS). The figures are from the schematic.

Cause
-----

The pulse's switch from outn up to vring, and the pull-down of outp against
stage 1's pMOS, draw vring from 0.38 V to 0.31 V for about 20 ps at the start
of each pulse. Ring B's low time across the pulse is set by its forced state
and restart, but the replica's three stages are free and run slower on the
lower supply for the whole of the droop, which adds some 14 ps to their half
period.

Fix
---

The replica runs on its own node vrep from its quarter copy of ring_source,
as the proposal asked (commit 6ea900f). A delay line on its own source is
more sensitive to its current than the ring, about 1.9 times the relative
error of its current or switching charge against 0.65 times for ring B, so
the loads on vrep must not switch on their own (doc/notes/track-arbiter-replica.rst).
