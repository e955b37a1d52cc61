Ring B trimmed against its own count
====================================

Case
----

In the logic bench's case of a ring B 3.9 % slow at N = 24 (tt, test
parameters, model), beyond both its trim and its lock range, trim_b stayed at
0 and 1 for the whole run. Each window with a low count of ring B stepped
trim_b up, and the next block of track samples stepped it down again. INJ was
never raised, which is right, but ring B was never trimmed toward the target.

Cause
-----

A ring B that slips to N - 1 times the reference drifts a little less than a
whole cycle a period, and the pulse then finds it just ahead of its own phase,
so the track flop reads it as slightly fast. The samples alias, while the
count of ring B over the window is exact.

Fix
---

A window with pulses throughout in which ring B's count is not 128 now sets
the samples aside until a window reads 128 again, so only the count steps
trim_b while ring B slips. In the same case trim_b now walks to +31. The
bench checks it.
