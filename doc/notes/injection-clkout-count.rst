Injection bench counted a runt that clkout never shows
======================================================

Case
----

The injection bench counted ring B's rising edges on outp - outn. On the
slow side at N = 20 its confirming runs counted 20 zero crossings a
reference period while clkout had 19 edges, at tt, ss and ff, and 23 for 24
at N = 24. The slow sides of 2.185, 2.172 and 2.037 % that it printed were
never confirmed on the clock that the user receives.

Cause
-----

A ring B about 0.4 cycle behind the lock phase rises just before the
switches act, and the switches pull it down again after 16 to 20 ps. The
differential crosses zero for that runt, but the buffer passes it only when
the runt is wide enough for its own offset and speed, so the count on
outp - outn is not the count on clkout.

Fix
---

Every count, lock and spur of the bench is read on clkout with
talring.clkout. An edge counts only after clkout crosses 0.2 and then 0.8
vdd. The single-pulse steps and their bounds are taken on clkout's edges
too, so a runt that the buffer drops shows as a lost edge. A locked run
holds only where its count over eight reference periods is exactly 8 N and
the delay from each reference edge to clkout's next rising edge moves by
less than 0.1 ps a period over the last four periods. Every locked run
prints clkout's narrowest high and low time, and the slow side runs again
with the buffer seed whose high time is the shortest (doc/injection.rst).

On this measure the pulse generator of commit 56b9cc0 gave slow bounds of
1.93 % at tt and 1.90 to 1.95 % at ff at N = 20, below the 2.0 % of the
specification, which the pulse generator was then changed for
(injection-slow-side-clkout.rst).
