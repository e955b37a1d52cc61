Transistor run disturbed by its own start
=========================================

Case
----

The ten-cycle run of the whole top at tt (band 10, pump trim 3, trim_b 2,
reference 10 ps ahead of the first divider edge) read a spur of -19.7 dBc and
a largest detector error of 41.8 ps. The detector error went from +10.0 ps at
the first edge to +41.8 ps at the second and fell back to -2.3 ps by the
eleventh, and ring B's divider gave periods of 4.07 ns for the first two
reference cycles and 4.000 ns after them. Ring B's count was exactly 160.

Cause
-----

The run starts from node voltages of an operating point in which neither ring
oscillates, so each ring's supply node vring is not where the running ring
holds it. Over the first cycles both rings run slow while vring settles: ring
A loses about 32 ps against the reference, and ring B about 1.8 % until the
pulses pull it in. The spur fit over ten cycles that include this start
reads the start itself rather than the injection lock.

Fix
---

The run now lasts two more reference cycles, and every figure comes from its
last ten (the count from its last eight). The start error and the largest
error over the first three edges are printed beside them. The ring A phase
lost in the start is a phase step for the replica loop, which it takes out
over its own time constants, so transistor_error_ps is not the lock figure;
lock_error_ps comes from the settling run.
