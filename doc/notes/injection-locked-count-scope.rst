Locked runs counted over too few periods
========================================

Case
----

From commit c4ed415 the injection bench confirmed the lock range with
locked runs that counted four reference periods at N = 20 and two at
N = 14 and 24, and at the stretch ratios it ran only the side with the
smaller bound and 12 single pulses. The lock range counts only where ring
B's own count over 8 reference periods is exactly 8N, on both sides.

Cause
-----

The counts were shortened to hold the bench's CPU time, and the scope was
not restored when the time was found elsewhere.

Fix
---

At commit 1e5bb12 every ratio takes 24 single-pulse offsets and a locked
run just inside each edge, fast and slow, counted over 8 whole reference
periods from ring B's restart after the first pulse. The lock range is the
smaller side whose count is exactly 8N (talring.injection.lock_range). At
N = 24 the slow run at 0.95 of its bound counted 186 of 192 at ss, losing an
edge every period from the third on, which two periods had not seen, and
the side confirmed at 0.85: injection_range_n24 reads 1.624 / 1.616 /
1.532 % at tt / ss / ff in the clean-clone run at 052012c. N = 20 and 14
held their figures. The bench costs about 10 CPU minutes a corner more.
